v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by scripts/draw_switch_cells.py, edit the script and run it again} -400 -80 0 0 0.3 0.3 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=BOT}
C {iopin.sym} -400 80 0 0 {name=p2 lab=BUS}
C {ipin.sym} -400 120 0 0 {name=p3 lab=SG}
C {ipin.sym} -400 160 0 0 {name=p4 lab=SGB}
C {ipin.sym} -400 200 0 0 {name=p5 lab=UB}
C {ipin.sym} -400 240 0 0 {name=p6 lab=D}
C {ipin.sym} -400 280 0 0 {name=p7 lab=CM}
C {ipin.sym} -400 320 0 0 {name=p8 lab=CMS}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VREFP}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VCM}
C {iopin.sym} -400 440 0 0 {name=p11 lab=VREFN}
C {iopin.sym} -400 480 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -400 520 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 20 -30 20 -50 {lab=BOT}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=BOT}
N 20 30 20 50 {lab=BUS}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=BUS}
N -20 0 -60 0 {lab=SG}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=SG}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
T {sample gate n, minimum LVT} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 20 170 20 150 {lab=BUS}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=BUS}
N 20 230 20 250 {lab=BOT}
C {lab_pin.sym} 20 250 0 1 {name=l6 lab=BOT}
N -20 200 -60 200 {lab=SGB}
C {lab_pin.sym} -60 200 0 0 {name=l7 lab=SGB}
N 20 200 60 200 {lab=VDDA}
C {lab_pin.sym} 60 200 0 1 {name=l8 lab=VDDA}
T {sample gate p, minimum LVT at its shortest length} 90 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MRP
W=1.1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 20 370 20 350 {lab=VREFP}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=VREFP}
N 20 430 20 450 {lab=BOT}
C {lab_pin.sym} 20 450 0 1 {name=l10 lab=BOT}
N -20 400 -60 400 {lab=UB}
C {lab_pin.sym} -60 400 0 0 {name=l11 lab=UB}
N 20 400 60 400 {lab=VDDA}
C {lab_pin.sym} 60 400 0 1 {name=l12 lab=VDDA}
T {VREFP, p only, on-resistance near MRN's so a common-mode kick on TC stays common mode, set between the fs and ss crossings} 90 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MRN
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 20 570 20 550 {lab=BOT}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=BOT}
N 20 630 20 650 {lab=VREFN}
C {lab_pin.sym} 20 650 0 1 {name=l14 lab=VREFN}
N -20 600 -60 600 {lab=D}
C {lab_pin.sym} -60 600 0 0 {name=l15 lab=D}
N 20 600 60 600 {lab=VSS}
C {lab_pin.sym} 60 600 0 1 {name=l16 lab=VSS}
T {VREFN, n only, long so its on-resistance matches MRP at every corner} 90 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MCG
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 20 770 20 750 {lab=BOT}
C {lab_pin.sym} 20 750 0 1 {name=l17 lab=BOT}
N 20 830 20 850 {lab=CMX}
C {lab_pin.sym} 20 850 0 1 {name=l18 lab=CMX}
N -20 800 -60 800 {lab=CM}
C {lab_pin.sym} -60 800 0 0 {name=l19 lab=CM}
N 20 800 60 800 {lab=VSS}
C {lab_pin.sym} 60 800 0 1 {name=l20 lab=VSS}
T {VCM, group half of the series pair} 90 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MCS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 20 970 20 950 {lab=CMX}
C {lab_pin.sym} 20 950 0 1 {name=l21 lab=CMX}
N 20 1030 20 1050 {lab=VCM}
C {lab_pin.sym} 20 1050 0 1 {name=l22 lab=VCM}
N -20 1000 -60 1000 {lab=CMS}
C {lab_pin.sym} -60 1000 0 0 {name=l23 lab=CMS}
N 20 1000 60 1000 {lab=VSS}
C {lab_pin.sym} 60 1000 0 1 {name=l24 lab=VSS}
T {VCM, subset half of the series pair} 90 960 0 0 0.2 0.2 {}
