v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 80 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=BUSP}
C {iopin.sym} -400 160 0 0 {name=p4 lab=BUSN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=SIGN}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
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
N -20 0 -60 0 {lab=STN}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=STN}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
T {LVT n: in series with 32 sample gates and 100 ohm, tracks 296 fF to 0.1 LSB in 28 ns} 90 -40 0 0 0.2 0.2 {}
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
N -20 200 -60 200 {lab=STP}
C {lab_pin.sym} -60 200 0 0 {name=l7 lab=STP}
N 20 200 60 200 {lab=VDDA}
C {lab_pin.sym} 60 200 0 1 {name=l8 lab=VDDA}
T {LVT p: twice the n width to keep the on-resistance flat over 0 to 1.2 V} 90 160 0 0 0.2 0.2 {}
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
N -20 400 -60 400 {lab=STN}
C {lab_pin.sym} -60 400 0 0 {name=l11 lab=STN}
N 20 400 60 400 {lab=VSS}
C {lab_pin.sym} 60 400 0 1 {name=l12 lab=VSS}
T {LVT n: in series with 32 sample gates and 100 ohm, tracks 296 fF to 0.1 LSB in 28 ns} 90 360 0 0 0.2 0.2 {}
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
N -20 600 -60 600 {lab=STP}
C {lab_pin.sym} -60 600 0 0 {name=l15 lab=STP}
N 20 600 60 600 {lab=VDDA}
C {lab_pin.sym} 60 600 0 1 {name=l16 lab=VDDA}
T {LVT p: twice the n width to keep the on-resistance flat over 0 to 1.2 V} 90 560 0 0 0.2 0.2 {}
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
N -20 800 -60 800 {lab=CRN}
C {lab_pin.sym} -60 800 0 0 {name=l19 lab=CRN}
N 20 800 60 800 {lab=VSS}
C {lab_pin.sym} 60 800 0 1 {name=l20 lab=VSS}
T {LVT n: in series with 32 sample gates and 100 ohm, tracks 296 fF to 0.1 LSB in 28 ns} 90 760 0 0 0.2 0.2 {}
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
N -20 1000 -60 1000 {lab=CRP}
C {lab_pin.sym} -60 1000 0 0 {name=l23 lab=CRP}
N 20 1000 60 1000 {lab=VDDA}
C {lab_pin.sym} 60 1000 0 1 {name=l24 lab=VDDA}
T {LVT p: twice the n width to keep the on-resistance flat over 0 to 1.2 V} 90 960 0 0 0.2 0.2 {}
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
N -20 1200 -60 1200 {lab=CRN}
C {lab_pin.sym} -60 1200 0 0 {name=l27 lab=CRN}
N 20 1200 60 1200 {lab=VSS}
C {lab_pin.sym} 60 1200 0 1 {name=l28 lab=VSS}
T {LVT n: in series with 32 sample gates and 100 ohm, tracks 296 fF to 0.1 LSB in 28 ns} 90 1160 0 0 0.2 0.2 {}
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
N -20 1400 -60 1400 {lab=CRP}
C {lab_pin.sym} -60 1400 0 0 {name=l31 lab=CRP}
N 20 1400 60 1400 {lab=VDDA}
C {lab_pin.sym} 60 1400 0 1 {name=l32 lab=VDDA}
T {LVT p: twice the n width to keep the on-resistance flat over 0 to 1.2 V} 90 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNSB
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
model=nfet_01v8
spiceprefix=X}
N 540 -30 540 -50 {lab=SIGNB}
C {lab_pin.sym} 540 -50 0 1 {name=l33 lab=SIGNB}
N 540 30 540 50 {lab=VSS}
C {lab_pin.sym} 540 50 0 1 {name=l34 lab=VSS}
N 500 0 460 0 {lab=SIGN}
C {lab_pin.sym} 460 0 0 0 {name=l35 lab=SIGN}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l36 lab=VSS}
T {minimum, one load on the driver} 610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPSB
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
model=pfet_01v8
spiceprefix=X}
N 540 170 540 150 {lab=VDDA}
C {lab_pin.sym} 540 150 0 1 {name=l37 lab=VDDA}
N 540 230 540 250 {lab=SIGNB}
C {lab_pin.sym} 540 250 0 1 {name=l38 lab=SIGNB}
N 500 200 460 200 {lab=SIGN}
C {lab_pin.sym} 460 200 0 0 {name=l39 lab=SIGN}
N 540 200 580 200 {lab=VDDA}
C {lab_pin.sym} 580 200 0 1 {name=l40 lab=VDDA}
T {minimum, one load on the driver} 610 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNST0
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
model=nfet_01v8
spiceprefix=X}
N 540 370 540 350 {lab=STN}
C {lab_pin.sym} 540 350 0 1 {name=l41 lab=STN}
N 540 430 540 450 {lab=VSS}
C {lab_pin.sym} 540 450 0 1 {name=l42 lab=VSS}
N 500 400 460 400 {lab=SIGNB}
C {lab_pin.sym} 460 400 0 0 {name=l43 lab=SIGNB}
N 540 400 580 400 {lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l44 lab=VSS}
T {NOR pull-down} 610 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNST1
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
model=nfet_01v8
spiceprefix=X}
N 540 570 540 550 {lab=STN}
C {lab_pin.sym} 540 550 0 1 {name=l45 lab=STN}
N 540 630 540 650 {lab=VSS}
C {lab_pin.sym} 540 650 0 1 {name=l46 lab=VSS}
N 500 600 460 600 {lab=CRON}
C {lab_pin.sym} 460 600 0 0 {name=l47 lab=CRON}
N 540 600 580 600 {lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l48 lab=VSS}
T {holds this path open while the other is closed} 610 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPST0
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
model=pfet_01v8
spiceprefix=X}
N 540 770 540 750 {lab=VDDA}
C {lab_pin.sym} 540 750 0 1 {name=l49 lab=VDDA}
N 540 830 540 850 {lab=NST}
C {lab_pin.sym} 540 850 0 1 {name=l50 lab=NST}
N 500 800 460 800 {lab=SIGNB}
C {lab_pin.sym} 460 800 0 0 {name=l51 lab=SIGNB}
N 540 800 580 800 {lab=VDDA}
C {lab_pin.sym} 580 800 0 1 {name=l52 lab=VDDA}
T {NOR pull-up} 610 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPST1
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
model=pfet_01v8
spiceprefix=X}
N 540 970 540 950 {lab=NST}
C {lab_pin.sym} 540 950 0 1 {name=l53 lab=NST}
N 540 1030 540 1050 {lab=STN}
C {lab_pin.sym} 540 1050 0 1 {name=l54 lab=STN}
N 500 1000 460 1000 {lab=CRON}
C {lab_pin.sym} 460 1000 0 0 {name=l55 lab=CRON}
N 540 1000 580 1000 {lab=VDDA}
C {lab_pin.sym} 580 1000 0 1 {name=l56 lab=VDDA}
T {NOR pull-up} 610 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MNSTP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 540 1170 540 1150 {lab=STP}
C {lab_pin.sym} 540 1150 0 1 {name=l57 lab=STP}
N 540 1230 540 1250 {lab=VSS}
C {lab_pin.sym} 540 1250 0 1 {name=l58 lab=VSS}
N 500 1200 460 1200 {lab=STN}
C {lab_pin.sym} 460 1200 0 0 {name=l59 lab=STN}
N 540 1200 580 1200 {lab=VSS}
C {lab_pin.sym} 580 1200 0 1 {name=l60 lab=VSS}
T {p gates of the path} 610 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPSTP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 540 1370 540 1350 {lab=VDDA}
C {lab_pin.sym} 540 1350 0 1 {name=l61 lab=VDDA}
N 540 1430 540 1450 {lab=STP}
C {lab_pin.sym} 540 1450 0 1 {name=l62 lab=STP}
N 500 1400 460 1400 {lab=STN}
C {lab_pin.sym} 460 1400 0 0 {name=l63 lab=STN}
N 540 1400 580 1400 {lab=VDDA}
C {lab_pin.sym} 580 1400 0 1 {name=l64 lab=VDDA}
T {p gates of the path} 610 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNSTO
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
model=nfet_01v8
spiceprefix=X}
N 1060 -30 1060 -50 {lab=STON}
C {lab_pin.sym} 1060 -50 0 1 {name=l65 lab=STON}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 0 1 {name=l66 lab=VSS}
N 1020 0 980 0 {lab=STP}
C {lab_pin.sym} 980 0 0 0 {name=l67 lab=STP}
N 1060 0 1100 0 {lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l68 lab=VSS}
T {path closed flag, falls only after both gates are off} 1130 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPSTO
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
model=pfet_01v8
spiceprefix=X}
N 1060 170 1060 150 {lab=VDDA}
C {lab_pin.sym} 1060 150 0 1 {name=l69 lab=VDDA}
N 1060 230 1060 250 {lab=STON}
C {lab_pin.sym} 1060 250 0 1 {name=l70 lab=STON}
N 1020 200 980 200 {lab=STP}
C {lab_pin.sym} 980 200 0 0 {name=l71 lab=STP}
N 1060 200 1100 200 {lab=VDDA}
C {lab_pin.sym} 1100 200 0 1 {name=l72 lab=VDDA}
T {path closed flag, falls only after both gates are off} 1130 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MNCR0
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
model=nfet_01v8
spiceprefix=X}
N 1060 370 1060 350 {lab=CRN}
C {lab_pin.sym} 1060 350 0 1 {name=l73 lab=CRN}
N 1060 430 1060 450 {lab=VSS}
C {lab_pin.sym} 1060 450 0 1 {name=l74 lab=VSS}
N 1020 400 980 400 {lab=SIGN}
C {lab_pin.sym} 980 400 0 0 {name=l75 lab=SIGN}
N 1060 400 1100 400 {lab=VSS}
C {lab_pin.sym} 1100 400 0 1 {name=l76 lab=VSS}
T {NOR pull-down} 1130 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNCR1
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
model=nfet_01v8
spiceprefix=X}
N 1060 570 1060 550 {lab=CRN}
C {lab_pin.sym} 1060 550 0 1 {name=l77 lab=CRN}
N 1060 630 1060 650 {lab=VSS}
C {lab_pin.sym} 1060 650 0 1 {name=l78 lab=VSS}
N 1020 600 980 600 {lab=STON}
C {lab_pin.sym} 980 600 0 0 {name=l79 lab=STON}
N 1060 600 1100 600 {lab=VSS}
C {lab_pin.sym} 1100 600 0 1 {name=l80 lab=VSS}
T {holds this path open while the other is closed} 1130 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPCR0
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
model=pfet_01v8
spiceprefix=X}
N 1060 770 1060 750 {lab=VDDA}
C {lab_pin.sym} 1060 750 0 1 {name=l81 lab=VDDA}
N 1060 830 1060 850 {lab=NCR}
C {lab_pin.sym} 1060 850 0 1 {name=l82 lab=NCR}
N 1020 800 980 800 {lab=SIGN}
C {lab_pin.sym} 980 800 0 0 {name=l83 lab=SIGN}
N 1060 800 1100 800 {lab=VDDA}
C {lab_pin.sym} 1100 800 0 1 {name=l84 lab=VDDA}
T {NOR pull-up} 1130 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPCR1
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
model=pfet_01v8
spiceprefix=X}
N 1060 970 1060 950 {lab=NCR}
C {lab_pin.sym} 1060 950 0 1 {name=l85 lab=NCR}
N 1060 1030 1060 1050 {lab=CRN}
C {lab_pin.sym} 1060 1050 0 1 {name=l86 lab=CRN}
N 1020 1000 980 1000 {lab=STON}
C {lab_pin.sym} 980 1000 0 0 {name=l87 lab=STON}
N 1060 1000 1100 1000 {lab=VDDA}
C {lab_pin.sym} 1100 1000 0 1 {name=l88 lab=VDDA}
T {NOR pull-up} 1130 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MNCRP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1060 1170 1060 1150 {lab=CRP}
C {lab_pin.sym} 1060 1150 0 1 {name=l89 lab=CRP}
N 1060 1230 1060 1250 {lab=VSS}
C {lab_pin.sym} 1060 1250 0 1 {name=l90 lab=VSS}
N 1020 1200 980 1200 {lab=CRN}
C {lab_pin.sym} 980 1200 0 0 {name=l91 lab=CRN}
N 1060 1200 1100 1200 {lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l92 lab=VSS}
T {p gates of the path} 1130 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MPCRP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1060 1370 1060 1350 {lab=VDDA}
C {lab_pin.sym} 1060 1350 0 1 {name=l93 lab=VDDA}
N 1060 1430 1060 1450 {lab=CRP}
C {lab_pin.sym} 1060 1450 0 1 {name=l94 lab=CRP}
N 1020 1400 980 1400 {lab=CRN}
C {lab_pin.sym} 980 1400 0 0 {name=l95 lab=CRN}
N 1060 1400 1100 1400 {lab=VDDA}
C {lab_pin.sym} 1100 1400 0 1 {name=l96 lab=VDDA}
T {p gates of the path} 1130 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNCRO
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
model=nfet_01v8
spiceprefix=X}
N 1580 -30 1580 -50 {lab=CRON}
C {lab_pin.sym} 1580 -50 0 1 {name=l97 lab=CRON}
N 1580 30 1580 50 {lab=VSS}
C {lab_pin.sym} 1580 50 0 1 {name=l98 lab=VSS}
N 1540 0 1500 0 {lab=CRP}
C {lab_pin.sym} 1500 0 0 0 {name=l99 lab=CRP}
N 1580 0 1620 0 {lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=VSS}
T {path closed flag, falls only after both gates are off} 1650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPCRO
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
model=pfet_01v8
spiceprefix=X}
N 1580 170 1580 150 {lab=VDDA}
C {lab_pin.sym} 1580 150 0 1 {name=l101 lab=VDDA}
N 1580 230 1580 250 {lab=CRON}
C {lab_pin.sym} 1580 250 0 1 {name=l102 lab=CRON}
N 1540 200 1500 200 {lab=CRP}
C {lab_pin.sym} 1500 200 0 0 {name=l103 lab=CRP}
N 1580 200 1620 200 {lab=VDDA}
C {lab_pin.sym} 1620 200 0 1 {name=l104 lab=VDDA}
T {path closed flag, falls only after both gates are off} 1650 160 0 0 0.2 0.2 {}
