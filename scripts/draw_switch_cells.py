#!/usr/bin/env python3
"""Switch cell schematics."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NOTE = "drawn by scripts/draw_switch_cells.py, edit the script and run it again"

FET_PROPERTIES = """W={w}
L={l}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""

ROWS = 8
COLUMN = 520
ROW = 200


def size(value):
    return f"{value:.2f}".rstrip("0").rstrip(".")


def nfet(name, drain, gate, source, w, note, l=0.15, model="nfet_01v8"):
    return ("fet", model, name, drain, source, gate, "VSS", w, l, note)


def pfet(name, drain, gate, source, w, note, l=0.15, model="pfet_01v8", body="VDDA"):
    # the symbol has its source on top
    return ("fet", model, name, source, drain, gate, body, w, l, note)


def inverter(name, output, input_, wn, wp, note):
    return [nfet(f"MN{name}", output, input_, "VSS", wn, note),
            pfet(f"MP{name}", output, input_, "VDDA", wp, note)]


def nand2(name, output, late, early, wn, wp, note):
    # the late input sits next to the output
    middle = f"{output}_N"
    return [nfet(f"MN{name}A", output, late, middle, wn, note),
            nfet(f"MN{name}B", middle, early, "VSS", wn, note),
            pfet(f"MP{name}A", output, late, "VDDA", wp, note),
            pfet(f"MP{name}B", output, early, "VDDA", wp, note)]


def nor(name, output, inputs, wn, wp, note):
    # inputs run from the supply to the output
    devices = []
    above = "VDDA"
    for index, input_ in enumerate(inputs):
        below = output if index == len(inputs) - 1 else f"{output}_P{index + 1}"
        devices.append(pfet(f"MP{name}{chr(65 + index)}", below, input_, above, wp, note))
        above = below
    for index, input_ in enumerate(inputs):
        width = wn[index] if isinstance(wn, (list, tuple)) else wn
        devices.append(nfet(f"MN{name}{chr(65 + index)}", output, input_, "VSS", width, note))
    return devices


def pins_text(pins):
    lines = []
    for index, (kind, label) in enumerate(pins):
        lines.append(f"C {{{kind}.sym}} -400 {40 * (index + 1)} 0 0 {{name=p{index + 1} lab={label}}}")
    return lines


def devices_text(devices):
    lines = []
    label = 0
    for index, device in enumerate(devices):
        column, row = divmod(index, ROWS)
        x, y = column * COLUMN, row * ROW
        if device[0] == "cap":
            _, name, top, bottom, w, l, note = device
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                         f"{{name={name} model=cap_mim_m3_1 W={size(w)} L={size(l)} MF=1 spiceprefix=X}}")
            for net, y_end, y_pin in ((top, y - 50, y - 30), (bottom, y + 50, y + 30)):
                label += 1
                lines.append(f"N {x} {y_pin} {x} {y_end} {{lab={net}}}")
                lines.append(f"C {{lab_pin.sym}} {x} {y_end} 0 1 {{name=l{label} lab={net}}}")
            lines.append(f"T {{{note}}} {x + 90} {y - 40} 0 0 0.2 0.2 {{}}")
            continue
        _, model, name, top, bottom, gate, body, w, l, note = device
        properties = FET_PROPERTIES.format(w=size(w), l=size(l), model=model)
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n{properties}}}")
        ends = ((x + 20, y - 30, x + 20, y - 50, top, 1),
                (x + 20, y + 30, x + 20, y + 50, bottom, 1),
                (x - 20, y, x - 60, y, gate, 0),
                (x + 20, y, x + 60, y, body, 1))
        for x_pin, y_pin, x_end, y_end, net, flip in ends:
            label += 1
            lines.append(f"N {x_pin} {y_pin} {x_end} {y_end} {{lab={net}}}")
            lines.append(f"C {{lab_pin.sym}} {x_end} {y_end} 0 {flip} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{note}}} {x + 90} {y - 40} 0 0 0.2 0.2 {{}}")
    return lines


def write(cell, pins, devices):
    text = [HEADER.rstrip("\n"), f"T {{{NOTE}}} -400 -80 0 0 0.3 0.3 {{}}"]
    text += pins_text(pins)
    text += devices_text(devices)
    path = ROOT / "cells" / f"{cell}.sch"
    path.write_text("\n".join(text) + "\n")
    fets = sum(1 for device in devices if device[0] == "fet")
    print(f"wrote {path.relative_to(ROOT)}: {fets} MOSFETs")


def bottom_switch():
    pins = [("iopin", "BOT"), ("iopin", "BUS"), ("ipin", "SG"), ("ipin", "SGB"), ("ipin", "UB"),
            ("ipin", "D"), ("ipin", "CM"), ("ipin", "CMS"), ("iopin", "VREFP"), ("iopin", "VCM"),
            ("iopin", "VREFN"), ("iopin", "VDDA"), ("iopin", "VSS")]
    lvt_n, lvt_p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    devices = [
        nfet("MSN", "BOT", "SG", "BUS", 0.42, "sample gate n, minimum LVT", model=lvt_n),
        pfet("MSP", "BOT", "SGB", "BUS", 0.42,
             "sample gate p, minimum LVT at its shortest length", l=0.35, model=lvt_p),
        pfet("MRP", "BOT", "UB", "VREFP", 1.1,
             "VREFP, p only, on-resistance near MRN's so a common-mode kick on TC stays common mode, "
             "set between the fs and ss crossings", l=0.35, model=lvt_p),
        nfet("MRN", "BOT", "D", "VREFN", 0.42,
             "VREFN, n only, long so its on-resistance matches MRP at every corner", l=0.7, model=lvt_n),
        nfet("MCG", "BOT", "CM", "CMX", 0.42, "VCM, group half of the series pair", model=lvt_n),
        nfet("MCS", "CMX", "CMS", "VCM", 0.42, "VCM, subset half of the series pair", model=lvt_n),
    ]
    write("bottom_switch", pins, devices)


def input_switch():
    pins = [("iopin", "INP"), ("iopin", "INN"), ("iopin", "BUSP"), ("iopin", "BUSN"), ("ipin", "SP"),
            ("ipin", "SPB"), ("ipin", "SN"), ("ipin", "SNB"), ("iopin", "VDDA"), ("iopin", "VSS")]
    lvt_n, lvt_p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    note_n = "LVT n, tracks 32 units and the bus to 0.1 LSB in 28 ns with 100 ohm"
    note_p = "LVT p, twice the n width keeps the path flat over 0 to 1.2 V"
    devices = [
        nfet("MNAP", "BUSP", "SP", "INP", 6, note_n, model=lvt_n),
        pfet("MPAP", "BUSP", "SPB", "INP", 12, note_p, l=0.35, model=lvt_p),
        nfet("MNAN", "BUSN", "SP", "INN", 6, note_n, model=lvt_n),
        pfet("MPAN", "BUSN", "SPB", "INN", 12, note_p, l=0.35, model=lvt_p),
        nfet("MNXP", "BUSP", "SN", "INN", 6, note_n, model=lvt_n),
        pfet("MPXP", "BUSP", "SNB", "INN", 12, note_p, l=0.35, model=lvt_p),
        nfet("MNXN", "BUSN", "SN", "INP", 6, note_n, model=lvt_n),
        pfet("MPXN", "BUSN", "SNB", "INP", 12, note_p, l=0.35, model=lvt_p),
    ]
    write("input_switch", pins, devices)


# Group output scale, set by 2^g unit gates against the 20 fF of wire
GROUP_SCALE = [1, 1, 1, 1, 1.5, 2.5, 4]

# Width of each p in the four-high CM stack, which loses about half its
# drive to body effect at slow
CM_STACK = [3, 3, 3, 3, 3.5, 4.5, 6]


def switch_driver():
    inputs = ([f"TOP{k}" for k in range(4)] + [f"SAMPLE{k}" for k in range(4)]
              + [f"SIGN{k}" for k in range(4)] + ["JOIN", "TC_RESET"]
              + [f"UP{g}" for g in range(7)] + [f"DN{g}" for g in range(7)] + ["TRIM_STEP", "CMP_REQ"])
    outputs = ([f"TOPG{k}" for k in range(4)]
               + [f"{name}{k}" for name in ("SG", "SGB", "CMS") for k in range(4)]
               + [f"{name}{k}" for name in ("SP", "SPB", "SN", "SNB") for k in range(4)]
               + ["JOINP", "JOINN", "RSTG"]
               + [f"{name}{g}" for name in ("UPG", "UPGB", "DNG", "DNGB", "CM") for g in range(7)]
               + ["TRIMG", "CMPCLK"])
    pins = ([("ipin", name) for name in inputs] + [("opin", name) for name in outputs]
            + [("iopin", name) for name in ("TCP", "TCN", "VDDA", "VSS")])

    devices = []

    # top-plate switch gates
    for k in range(4):
        devices += inverter(f"TOPG{k}A", f"TOPG{k}_B", f"TOP{k}", 0.42, 0.84,
                            "input stage on VDDA, one small load on the controller")
        devices += inverter(f"TOPG{k}", f"TOPG{k}", f"TOPG{k}_B", 0.84, 1.68,
                            "two W=4 top switches and 20 fF of wire")

    # sample gates and the subset VCM enable
    for k in range(4):
        devices += nand2(f"SGB{k}", f"SGB{k}", f"CMS{k}_OFF", f"SAMPLE{k}", 1.5, 2.0,
                         "low only once CMS is low, drives 64 sample p gates")
        devices += inverter(f"SG{k}", f"SG{k}", f"SGB{k}", 1.5, 1.68,
                            "follows SGB, so SG low means the whole gate is off")
        devices += nor(f"CMS{k}", f"CMS{k}", [f"SG{k}", f"SAMPLE{k}"], 0.64, 1.68,
                       "high only once SG is low, drives 64 series n gates")
        devices += inverter(f"CMS{k}_OFF", f"CMS{k}_OFF", f"CMS{k}", 0.42, 0.84,
                            "CMS off flag for the SGB gate")

    # sign paths of each input switch
    for k in range(4):
        devices += nand2(f"SPB{k}", f"SPB{k}", f"SNB{k}", f"SIGN{k}", 2.0, 2.5,
                         "low only once SNB is high, drives two W=12 p gates")
        devices += inverter(f"SP{k}", f"SP{k}", f"SPB{k}", 1.2, 1.28,
                            "follows SPB, so SP low means the straight path is off")
        devices += nor(f"SN{k}", f"SN{k}", [f"SP{k}", f"SIGN{k}"], 0.64, 2.0,
                       "high only once SP is low, drives two W=6 n gates")
        devices += inverter(f"SNB{k}", f"SNB{k}", f"SN{k}", 1.0, 2.0,
                            "follows SN, so SNB high means the crossed path is off")

    # join bootstraps and tc_reset, as before
    devices += inverter("RSTGA", "RSTG_B", "TC_RESET", 0.42, 0.84,
                        "input stage on VDDA, one small load on the controller")
    devices += inverter("RSTG", "RSTG", "RSTG_B", 0.42, 0.84, "two W=0.5 reset switches and wire")
    devices += inverter("JB", "JOIN_B", "JOIN", 0.84, 1.68, "drives both bootstraps' precharge gates")
    devices += inverter("JD", "JOIN_D", "JOIN_B", 0.84, 1.68, "drives both bootstraps' enable and lift gates")
    for side in ("P", "N"):
        bottom, top, gate, join, middle = f"CB{side}", f"CT{side}", f"PG{side}", f"JOIN{side}", f"MID{side}"
        devices += [
            ("cap", f"CB{side}", bottom, top, 10, 10,
             "holds VDDA, capm plate on the TC side to keep the charge drawn from TC low"),
            nfet(f"MCHN{side}", bottom, "JOIN_B", "VSS", 0.42, "precharge, bottom to VSS"),
            pfet(f"MCHP{side}", "VDDA", join, top, 0.42,
                 "precharge, top to VDDA, with its well on the top plate because that rises above VDDA", body=top),
            pfet(f"MGT{side}", join, gate, top, 1, "places the top plate on the join gates", body=top),
            nfet(f"MIN{side}", f"TC{side}", join, bottom, 1,
                 "places TC on the bottom plate, gate boosted like the joins"),
            nfet(f"MPE{side}", gate, "JOIN_D", bottom, 0.42, "pulls MGT's gate down at turn-on"),
            nfet(f"MPB{side}", gate, join, bottom, 0.42,
                 "keeps MGT's gate on the bottom plate so its Vgs stays at -VDDA"),
            pfet(f"MPU{side}", gate, "JOIN_D", "VDDA", 0.42, "turns MGT off while JOIN is low"),
            nfet(f"MOC{side}", join, "VDDA", middle, 2, "cascode, keeps the boosted gate off MOF's drain"),
            nfet(f"MOF{side}", middle, "JOIN_B", "VSS", 2,
                 "holds the join gate at VSS against the array's tc_reset and top-plate edges"),
            nfet(f"MLF{side}", "VDDA", "JOIN_D", join, 6,
                 "lifts the join gate from VDDA at turn-on, so the bottom plate stays above VSS until MIN conducts"),
        ]

    # DAC groups with their VCM enable
    # The feedback inputs of each NOR sit next to VDDA. Next to the output, the
    # stack's precharged nodes would lift CM, CMS or SN before the other path is off.
    for g in range(7):
        scale = GROUP_SCALE[g]
        load = f"{2 ** g} unit"
        devices += nor(f"CM{g}", f"CM{g}", [f"UPG{g}", f"DNG{g}", f"UP{g}", f"DN{g}"],
                       [0.42, 0.42, 0.84 * scale, 0.84 * scale], CM_STACK[g],
                       f"falls on UP or DN at once and rises only once UPG and DNG are low, drives {2 * 2 ** g} series n gates")
        devices += inverter(f"CM{g}_OFF", f"CM{g}_OFF", f"CM{g}", 0.42, 0.84,
                            "CM off flag for the reference gates")
        for name, request in (("UP", f"UP{g}"), ("DN", f"DN{g}")):
            devices += nand2(f"{name}GB{g}", f"{name}GB{g}", f"CM{g}_OFF", request,
                             1.2 * scale, 0.84 * scale, f"low only once CM is low, drives {load} VREFP p gates")
            devices += inverter(f"{name}G{g}", f"{name}G{g}", f"{name}GB{g}", 1.8 * scale, 1.6 * scale,
                                f"follows {name}GB, so {name}G low means both reference gates are off, drives {load} "
                                "VREFN n gates, whose long channel needs the stronger pull-down to keep the gap before CM")

    # trim step and comparator clock, as before
    devices += inverter("TRIMGA", "TRIMG_B", "TRIM_STEP", 0.42, 0.84,
                        "input stage on VDDA, one small load on the controller")
    devices += inverter("TRIMG", "TRIMG", "TRIMG_B", 0.84, 1.68, "comparator trim step input, about 20 fF")
    # Request delay: three current-starved stages. The starving devices sit at the
    # rails with static gates, so their channel charge never reaches a stage output.
    # Long-channel inverters in their place kick each node about 0.5 V past a rail.
    # The first stage takes the controller's sharp edge, so it gets the heavier load.
    stages = (("RQ1", "CMP_REQ", 0.85, 0.64, 0.2, 2), ("RQ2", "RQ1", 1.8, 0.42, 0.32, 1),
              ("CMPCLK_B", "RQ2", 1.8, 0.42, 0.32, 1))
    for stage, (output, input_, n_length, p_width, p_length, load) in enumerate(stages):
        devices += [
            nfet(f"MNRQ{stage}", output, input_, f"{output}_N", 0.42, "switch, short so it couples little into the output"),
            nfet(f"MNLQ{stage}", f"{output}_N", "VDDA", "VSS", 0.42,
                 "starves the falling edge, 2.6 ns for the chain at slow and 1.595 V", l=n_length),
            pfet(f"MPRQ{stage}", output, input_, f"{output}_P", 0.84, "switch, short so it couples little into the output"),
            pfet(f"MPLQ{stage}", f"{output}_P", "VSS", "VDDA", p_width,
                 "starves the rising edge, balanced against the falling one", l=p_length),
            nfet(f"MNCQ{stage}", "VSS", output, "VSS", load,
                 "gate load, inverted while the node is high, damps coupling there", l=0.5),
            pfet(f"MPCQ{stage}", "VDDA", output, "VDDA", load,
                 "gate load, inverted while the node is low, damps coupling there", l=0.5),
        ]
    devices += inverter("CK", "CMPCLK", "CMPCLK_B", 0.84, 1.68, "drives the comparator clock, about 40 fF")

    write("switch_driver", pins, devices)


def main():
    # Draw every cell
    bottom_switch()
    input_switch()
    switch_driver()
    return 0


if __name__ == "__main__":
    sys.exit(main())
