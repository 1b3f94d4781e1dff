#!/usr/bin/env python3
"""Draw the Okeweave unit array as an xschem schematic."""

from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "cells" / "cdac_array.sch"

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {Written by scripts/draw_cdac_array.py; edit the script, not this file} -400 -260 0 0 0.3 0.3 {}']
label = [0]
def lab(x, y, net):
    label[0] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label[0]} sig_type=std_logic lab={net}}}')

ports = (['TCP', 'TCN', 'TPA', 'TPB', 'TPC', 'TPD', 'TNA', 'TNB', 'TNC', 'TND']
         + [f'B{s}{k}{n}' for s in 'PN' for k, n in [('A',16),('A',8),('A',4),('A',2),('A',1),('B',16),('B',8),('B',4),('B',2),('B',1),('C',16),('C',8),('C',4),('C',2),('C',1),('D',16),('D',8),('D',4),('D',2),('D',1),('D','X')]]
         + ['TOPG0', 'TOPG1', 'TOPG2', 'TOPG3', 'JOINP', 'JOINN', 'RSTG', 'VCM', 'VSS'])
lines.append('T {Ports} -400 -200 0 0 0.4 0.4 {}')
for i, p in enumerate(ports):
    lines.append(f'C {{iopin.sym}} -400 {-150 + 20*i} 0 1 {{name=p{i+1} lab={p}}}')

nodes = {'A': [16, 8, 4, 2, 1], 'B': [16, 8, 4, 2, 1], 'C': [16, 8, 4, 2, 1], 'D': [16, 8, 4, 2, 1, 'X']}
count = {16: 16, 8: 8, 4: 4, 2: 2, 1: 2, 'X': 1}
count_d = {16: 16, 8: 8, 4: 4, 2: 2, 1: 1, 'X': 1}
for row, side in enumerate('PN'):
    y = 200 + row * 500
    lines.append(f'T {{{side} side units, 2 x 2 um cap_mim_m3_1 (9.25 fF): 128 units make about 1.2 pF a side}} 0 {y - 150} 0 0 0.3 0.3 {{}}')
    x = 0
    for subset in 'ABCD':
        for n in nodes[subset]:
            k = (count_d if subset == 'D' else count)[n]
            name = f'C{side}{subset}{n}' + (f'[{k-1}:0]' if k > 1 else '')
            lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}}')
            lab(x, y - 30, f'T{side}{subset}')
            lab(x, y + 30, f'B{side}{subset}{n}')
            x += 80
        x += 60

    # top, join and reset switches
    y2 = y + 200
    x = 0
    for k, subset in enumerate('ABCD'):
        lines.append(f'C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y2} 0 0 {{name=MT{side}{subset} L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}')
        lab(x + 20, y2 - 30, f'T{side}{subset}'); lab(x - 20, y2, f'TOPG{k}'); lab(x + 20, y2 + 30, 'VCM'); lab(x + 20, y2, 'VSS')
        x += 140
        lines.append(f'C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y2} 0 0 {{name=MJ{side}{subset} L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}')
        lab(x + 20, y2 - 30, f'T{side}{subset}'); lab(x - 20, y2, f'JOIN{side}'); lab(x + 20, y2 + 30, f'TC{side}'); lab(x + 20, y2, 'VSS')
        x += 160
    lines.append(f'C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y2} 0 0 {{name=MR{side} L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}')
    lab(x + 20, y2 - 30, f'TC{side}'); lab(x - 20, y2, 'RSTG'); lab(x + 20, y2 + 30, 'VCM'); lab(x + 20, y2, 'VSS')
    lines.append(f'T {{MT: top[k] to VCM, W=4 so the top plate settles back to VCM within the 28 ns tracking window at slow; standard Vt to keep the held charge}} 0 {y2 + 70} 0 0 0.25 0.25 {{}}')
    lines.append(f'T {{MJ: join, W=1 with its gate boosted to TC + VDDA, about 1.2 kohm over 0.03 to 1.17 V at slow; narrow because its channel charge, formed at the level of the held plates, follows the signal at N = 2 and 4; standard Vt to keep the held charge}} 0 {y2 + 100} 0 0 0.25 0.25 {{}}')
    lines.append(f'T {{MR: tc_reset, W=0.5 because it only resets the comparator node and its wiring}} 0 {y2 + 130} 0 0 0.25 0.25 {{}}')
OUTPUT.write_text('\n'.join(lines) + '\n')
print(f'wrote {OUTPUT}')
