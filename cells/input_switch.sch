v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by scripts/draw_switch_cells.py, edit the script and run it again} -400 -80 0 0 0.3 0.3 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 80 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=BUSP}
C {iopin.sym} -400 160 0 0 {name=p4 lab=BUSN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=SP}
C {ipin.sym} -400 240 0 0 {name=p6 lab=SPB}
C {ipin.sym} -400 280 0 0 {name=p7 lab=SN}
C {ipin.sym} -400 320 0 0 {name=p8 lab=SNB}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNAP
W=6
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
N 20 -30 20 -50 {lab=BUSP}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=BUSP}
N 20 30 20 50 {lab=INP}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=INP}
N -20 0 -60 0 {lab=SP}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=SP}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
T {LVT n, tracks 32 units and the bus to 0.1 LSB in 28 ns with 100 ohm} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPAP
W=12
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
N 20 170 20 150 {lab=INP}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=INP}
N 20 230 20 250 {lab=BUSP}
C {lab_pin.sym} 20 250 0 1 {name=l6 lab=BUSP}
N -20 200 -60 200 {lab=SPB}
C {lab_pin.sym} -60 200 0 0 {name=l7 lab=SPB}
N 20 200 60 200 {lab=VDDA}
C {lab_pin.sym} 60 200 0 1 {name=l8 lab=VDDA}
T {LVT p, twice the n width keeps the path flat over 0 to 1.2 V} 90 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNAN
W=6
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
N 20 370 20 350 {lab=BUSN}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=BUSN}
N 20 430 20 450 {lab=INN}
C {lab_pin.sym} 20 450 0 1 {name=l10 lab=INN}
N -20 400 -60 400 {lab=SP}
C {lab_pin.sym} -60 400 0 0 {name=l11 lab=SP}
N 20 400 60 400 {lab=VSS}
C {lab_pin.sym} 60 400 0 1 {name=l12 lab=VSS}
T {LVT n, tracks 32 units and the bus to 0.1 LSB in 28 ns with 100 ohm} 90 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPAN
W=12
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
N 20 570 20 550 {lab=INN}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=INN}
N 20 630 20 650 {lab=BUSN}
C {lab_pin.sym} 20 650 0 1 {name=l14 lab=BUSN}
N -20 600 -60 600 {lab=SPB}
C {lab_pin.sym} -60 600 0 0 {name=l15 lab=SPB}
N 20 600 60 600 {lab=VDDA}
C {lab_pin.sym} 60 600 0 1 {name=l16 lab=VDDA}
T {LVT p, twice the n width keeps the path flat over 0 to 1.2 V} 90 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNXP
W=6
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
N 20 770 20 750 {lab=BUSP}
C {lab_pin.sym} 20 750 0 1 {name=l17 lab=BUSP}
N 20 830 20 850 {lab=INN}
C {lab_pin.sym} 20 850 0 1 {name=l18 lab=INN}
N -20 800 -60 800 {lab=SN}
C {lab_pin.sym} -60 800 0 0 {name=l19 lab=SN}
N 20 800 60 800 {lab=VSS}
C {lab_pin.sym} 60 800 0 1 {name=l20 lab=VSS}
T {LVT n, tracks 32 units and the bus to 0.1 LSB in 28 ns with 100 ohm} 90 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPXP
W=12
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
N 20 970 20 950 {lab=INN}
C {lab_pin.sym} 20 950 0 1 {name=l21 lab=INN}
N 20 1030 20 1050 {lab=BUSP}
C {lab_pin.sym} 20 1050 0 1 {name=l22 lab=BUSP}
N -20 1000 -60 1000 {lab=SNB}
C {lab_pin.sym} -60 1000 0 0 {name=l23 lab=SNB}
N 20 1000 60 1000 {lab=VDDA}
C {lab_pin.sym} 60 1000 0 1 {name=l24 lab=VDDA}
T {LVT p, twice the n width keeps the path flat over 0 to 1.2 V} 90 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNXN
W=6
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
N 20 1170 20 1150 {lab=BUSN}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=BUSN}
N 20 1230 20 1250 {lab=INP}
C {lab_pin.sym} 20 1250 0 1 {name=l26 lab=INP}
N -20 1200 -60 1200 {lab=SN}
C {lab_pin.sym} -60 1200 0 0 {name=l27 lab=SN}
N 20 1200 60 1200 {lab=VSS}
C {lab_pin.sym} 60 1200 0 1 {name=l28 lab=VSS}
T {LVT n, tracks 32 units and the bus to 0.1 LSB in 28 ns with 100 ohm} 90 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPXN
W=12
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
N 20 1370 20 1350 {lab=INP}
C {lab_pin.sym} 20 1350 0 1 {name=l29 lab=INP}
N 20 1430 20 1450 {lab=BUSN}
C {lab_pin.sym} 20 1450 0 1 {name=l30 lab=BUSN}
N -20 1400 -60 1400 {lab=SNB}
C {lab_pin.sym} -60 1400 0 0 {name=l31 lab=SNB}
N 20 1400 60 1400 {lab=VDDA}
C {lab_pin.sym} 60 1400 0 1 {name=l32 lab=VDDA}
T {LVT p, twice the n width keeps the path flat over 0 to 1.2 V} 90 1360 0 0 0.2 0.2 {}
