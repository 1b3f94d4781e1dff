v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision latch} -400 -620 0 0 0.5 0.5 {}
T {Both hold gates are fully complementary, so a set never fights a keeper and the cell works
at ss and 0 C with small devices. Each hold gate stops taking its own side once the other side holds.} -400 -560 0 0 0.25 0.25 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=ARM}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=ARM_NEXT}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=CLK}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=OA}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=OB}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=RELEASE}
C {opin.sym} -340 -160 0 0 {name=p7 lab=UP}
C {opin.sym} -340 -120 0 0 {name=p8 lab=DN}
C {opin.sym} -340 -80 0 0 {name=p9 lab=DEC}
C {iopin.sym} -380 -40 0 1 {name=p10 lab=VDDA}
C {iopin.sym} -380 0 0 1 {name=p11 lab=VSS}
T {take up: OA, CLK and ARM high together} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPTU1
W=0.84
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
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=OA}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=TAKE_UP_B}
T {wide against the three in series, so a rail below about 0.85 V never takes} 40 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPTU2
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
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 220 -400 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 -370 0 1 {name=l8 lab=TAKE_UP_B}
T {minimum, one small load on the clock} 240 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPTU3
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
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=ARM}
C {lab_pin.sym} 420 -430 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 420 -400 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 -370 0 1 {name=l12 lab=TAKE_UP_B}
T {minimum} 440 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNTU1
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
C {lab_pin.sym} -20 -250 0 0 {name=l13 lab=OA}
C {lab_pin.sym} 20 -280 0 1 {name=l14 lab=TAKE_UP_B}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=VSS}
T {rail next to the output, it arrives last} 40 -290 0 0 0.15 0.15 {}
N 20 -220 20 -180 {lab=TAKE_UP_1}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=TAKE_UP_1}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MNTU2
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
C {lab_pin.sym} -20 -150 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 20 -150 0 1 {name=l18 lab=VSS}
T {minimum, one small load on the clock} 40 -160 0 0 0.15 0.15 {}
N 20 -120 20 -80 {lab=TAKE_UP_2}
C {lab_pin.sym} 20 -100 0 1 {name=l19 lab=TAKE_UP_2}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNTU3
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
C {lab_pin.sym} -20 -50 0 0 {name=l20 lab=ARM}
C {lab_pin.sym} 20 -50 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l22 lab=VSS}
T {minimum} 40 -60 0 0 0.15 0.15 {}
T {take dn: OB, CLK and ARM high together} 700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPTD1
W=0.84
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
C {lab_pin.sym} 680 -400 0 0 {name=l23 lab=OB}
C {lab_pin.sym} 720 -430 0 1 {name=l24 lab=VDDA}
C {lab_pin.sym} 720 -400 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 720 -370 0 1 {name=l26 lab=TAKE_DN_B}
T {as MPTU1, loads OB as MPTU1 loads OA} 740 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPTD2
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
C {lab_pin.sym} 880 -400 0 0 {name=l27 lab=CLK}
C {lab_pin.sym} 920 -430 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 920 -400 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 920 -370 0 1 {name=l30 lab=TAKE_DN_B}
T {minimum} 940 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPTD3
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
C {lab_pin.sym} 1080 -400 0 0 {name=l31 lab=ARM}
C {lab_pin.sym} 1120 -430 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 1120 -400 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1120 -370 0 1 {name=l34 lab=TAKE_DN_B}
T {minimum} 1140 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MNTD1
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
C {lab_pin.sym} 680 -250 0 0 {name=l35 lab=OB}
C {lab_pin.sym} 720 -280 0 1 {name=l36 lab=TAKE_DN_B}
C {lab_pin.sym} 720 -250 0 1 {name=l37 lab=VSS}
T {as MNTU1} 740 -290 0 0 0.15 0.15 {}
N 720 -220 720 -180 {lab=TAKE_DN_1}
C {lab_pin.sym} 720 -200 0 1 {name=l38 lab=TAKE_DN_1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MNTD2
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
C {lab_pin.sym} 680 -150 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 720 -150 0 1 {name=l40 lab=VSS}
T {minimum} 740 -160 0 0 0.15 0.15 {}
N 720 -120 720 -80 {lab=TAKE_DN_2}
C {lab_pin.sym} 720 -100 0 1 {name=l41 lab=TAKE_DN_2}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MNTD3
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
C {lab_pin.sym} 680 -50 0 0 {name=l42 lab=ARM}
C {lab_pin.sym} 720 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 -20 0 1 {name=l44 lab=VSS}
T {minimum} 740 -60 0 0 0.15 0.15 {}
T {next pointer, inverted} 1400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPNX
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
C {lab_pin.sym} 1420 -430 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1420 -400 0 1 {name=l46 lab=VDDA}
T {minimum, the default to dn is not timed} 1440 -440 0 0 0.15 0.15 {}
N 1420 -370 1420 -280 {lab=NEXT_B}
C {lab_pin.sym} 1420 -325 0 1 {name=l47 lab=NEXT_B}
N 1380 -400 1340 -400 {lab=ARM_NEXT}
N 1340 -400 1340 -250 {lab=ARM_NEXT}
N 1340 -250 1380 -250 {lab=ARM_NEXT}
C {lab_pin.sym} 1340 -325 0 0 {name=l48 lab=ARM_NEXT}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MNNX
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
C {lab_pin.sym} 1420 -250 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1420 -220 0 1 {name=l50 lab=VSS}
T {minimum} 1440 -260 0 0 0.15 0.15 {}
T {hold up: set by a take while dn is clear, kept until RELEASE} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPHU1
W=1.26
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
C {lab_pin.sym} -20 200 0 0 {name=l51 lab=RELEASE}
C {lab_pin.sym} 20 170 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l53 lab=VDDA}
T {first of three in the set path, wide for the set time at slow} 40 160 0 0 0.15 0.15 {}
N 20 230 20 270 {lab=HOLD_UP_P}
C {lab_pin.sym} 20 250 0 1 {name=l54 lab=HOLD_UP_P}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPHU3
W=1.26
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
C {lab_pin.sym} -20 300 0 0 {name=l55 lab=HOLD_DN}
C {lab_pin.sym} 20 300 0 1 {name=l56 lab=VDDA}
T {blocks the set once dn holds, as MPHU1} 40 290 0 0 0.15 0.15 {}
N 20 330 20 370 {lab=HOLD_UP_Q}
C {lab_pin.sym} 20 350 0 1 {name=l57 lab=HOLD_UP_Q}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPHU4
W=1.26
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
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=TAKE_UP_B}
C {lab_pin.sym} 20 400 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=HOLD_UP}
T {take next to the output, as MPHU1} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPHU2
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
C {lab_pin.sym} 180 300 0 0 {name=l61 lab=UP_B}
C {lab_pin.sym} 220 270 0 1 {name=l62 lab=HOLD_UP_P}
C {lab_pin.sym} 220 300 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 220 330 0 1 {name=l64 lab=HOLD_UP}
T {keeps the set state, minimum} 240 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNHU1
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
C {lab_pin.sym} -20 550 0 0 {name=l65 lab=RELEASE}
C {lab_pin.sym} 20 520 0 1 {name=l66 lab=HOLD_UP}
C {lab_pin.sym} 20 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l68 lab=VSS}
T {clears, minimum} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MNHU2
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
C {lab_pin.sym} 180 550 0 0 {name=l69 lab=UP_B}
C {lab_pin.sym} 220 520 0 1 {name=l70 lab=HOLD_UP}
C {lab_pin.sym} 220 550 0 1 {name=l71 lab=VSS}
T {keeps the clear state, minimum} 240 540 0 0 0.15 0.15 {}
N 220 580 220 620 {lab=HOLD_UP_N}
C {lab_pin.sym} 220 600 0 1 {name=l72 lab=HOLD_UP_N}
C {sky130_fd_pr/nfet_01v8.sym} 200 650 0 0 {name=MNHU3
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
C {lab_pin.sym} 180 650 0 0 {name=l73 lab=TAKE_UP_B}
C {lab_pin.sym} 220 650 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 220 680 0 1 {name=l75 lab=VSS}
T {lets go of the clear state during a take, minimum} 240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MNHU4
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
C {lab_pin.sym} 380 650 0 0 {name=l76 lab=HOLD_DN}
C {lab_pin.sym} 420 620 0 1 {name=l77 lab=HOLD_UP_N}
C {lab_pin.sym} 420 650 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 420 680 0 1 {name=l79 lab=VSS}
T {holds the clear state while dn holds, minimum} 440 640 0 0 0.15 0.15 {}
T {hold dn: set by a take or by ARM_NEXT while up is clear} 700 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPHD1
W=1.26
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
C {lab_pin.sym} 680 200 0 0 {name=l80 lab=RELEASE}
C {lab_pin.sym} 720 170 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 720 200 0 1 {name=l82 lab=VDDA}
T {as MPHU1} 740 160 0 0 0.15 0.15 {}
N 720 230 720 270 {lab=HOLD_DN_P}
C {lab_pin.sym} 720 250 0 1 {name=l83 lab=HOLD_DN_P}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MPHD3
W=1.26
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
C {lab_pin.sym} 680 300 0 0 {name=l84 lab=HOLD_UP}
C {lab_pin.sym} 720 300 0 1 {name=l85 lab=VDDA}
T {blocks the set once up holds, as MPHU1} 740 290 0 0 0.15 0.15 {}
N 720 330 720 370 {lab=HOLD_DN_Q}
C {lab_pin.sym} 720 350 0 1 {name=l86 lab=HOLD_DN_Q}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPHD4
W=1.26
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
C {lab_pin.sym} 680 400 0 0 {name=l87 lab=TAKE_DN_B}
C {lab_pin.sym} 720 400 0 1 {name=l88 lab=VDDA}
C {lab_pin.sym} 720 430 0 1 {name=l89 lab=HOLD_DN}
T {as MPHU4} 740 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPHD5
W=1.26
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
C {lab_pin.sym} 880 400 0 0 {name=l90 lab=NEXT_B}
C {lab_pin.sym} 920 370 0 1 {name=l91 lab=HOLD_DN_Q}
C {lab_pin.sym} 920 400 0 1 {name=l92 lab=VDDA}
C {lab_pin.sym} 920 430 0 1 {name=l93 lab=HOLD_DN}
T {default to dn, as MPHD4} 940 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPHD2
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
C {lab_pin.sym} 880 300 0 0 {name=l94 lab=DN_B}
C {lab_pin.sym} 920 270 0 1 {name=l95 lab=HOLD_DN_P}
C {lab_pin.sym} 920 300 0 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 920 330 0 1 {name=l97 lab=HOLD_DN}
T {keeps the set state, minimum} 940 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MNHD1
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
C {lab_pin.sym} 680 550 0 0 {name=l98 lab=RELEASE}
C {lab_pin.sym} 720 520 0 1 {name=l99 lab=HOLD_DN}
C {lab_pin.sym} 720 550 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 720 580 0 1 {name=l101 lab=VSS}
T {clears, minimum} 740 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MNHD2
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
C {lab_pin.sym} 880 550 0 0 {name=l102 lab=DN_B}
C {lab_pin.sym} 920 520 0 1 {name=l103 lab=HOLD_DN}
C {lab_pin.sym} 920 550 0 1 {name=l104 lab=VSS}
T {keeps the clear state, minimum} 940 540 0 0 0.15 0.15 {}
N 920 580 920 620 {lab=HOLD_DN_N}
C {lab_pin.sym} 920 600 0 1 {name=l105 lab=HOLD_DN_N}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MNHD3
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
C {lab_pin.sym} 880 650 0 0 {name=l106 lab=TAKE_DN_B}
C {lab_pin.sym} 920 650 0 1 {name=l107 lab=VSS}
T {lets go during a take, minimum} 940 640 0 0 0.15 0.15 {}
N 920 680 920 720 {lab=HOLD_DN_M}
C {lab_pin.sym} 920 700 0 1 {name=l108 lab=HOLD_DN_M}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MNHD4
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
C {lab_pin.sym} 880 750 0 0 {name=l109 lab=NEXT_B}
C {lab_pin.sym} 920 750 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l111 lab=VSS}
T {lets go when ARM_NEXT rises, minimum} 940 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=MNHD5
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
C {lab_pin.sym} 1080 650 0 0 {name=l112 lab=HOLD_UP}
C {lab_pin.sym} 1120 620 0 1 {name=l113 lab=HOLD_DN_N}
C {lab_pin.sym} 1120 650 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1120 680 0 1 {name=l115 lab=VSS}
T {holds the clear state while up holds, minimum} 1140 640 0 0 0.15 0.15 {}
T {outputs} 1400 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPUB
W=0.84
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
C {lab_pin.sym} 1380 200 0 0 {name=l116 lab=HOLD_UP}
C {lab_pin.sym} 1420 170 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1420 200 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 1420 230 0 1 {name=l119 lab=UP_B}
T {drives UP, DEC and the hold gate} 1440 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MNUB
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
C {lab_pin.sym} 1380 300 0 0 {name=l120 lab=HOLD_UP}
C {lab_pin.sym} 1420 270 0 1 {name=l121 lab=UP_B}
C {lab_pin.sym} 1420 300 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1420 330 0 1 {name=l123 lab=VSS}
T {half of MPUB} 1440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPUP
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
C {lab_pin.sym} 1580 200 0 0 {name=l124 lab=UP_B}
C {lab_pin.sym} 1620 170 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 1620 200 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 1620 230 0 1 {name=l127 lab=UP}
T {group decode gates and about 20 fF of wire, 0.2 ns at slow} 1640 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNUP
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
C {lab_pin.sym} 1580 300 0 0 {name=l128 lab=UP_B}
C {lab_pin.sym} 1620 270 0 1 {name=l129 lab=UP}
C {lab_pin.sym} 1620 300 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=l131 lab=VSS}
T {half of MPUP} 1640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPDC
W=0.84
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
C {lab_pin.sym} 1780 200 0 0 {name=l132 lab=UP_B}
C {lab_pin.sym} 1820 170 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 1820 200 0 1 {name=l134 lab=VDDA}
C {lab_pin.sym} 1820 230 0 1 {name=l135 lab=DEC}
T {controller input, about 10 fF, read cycles later} 1840 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNDC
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
C {lab_pin.sym} 1780 300 0 0 {name=l136 lab=UP_B}
C {lab_pin.sym} 1820 270 0 1 {name=l137 lab=DEC}
C {lab_pin.sym} 1820 300 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1820 330 0 1 {name=l139 lab=VSS}
T {minimum} 1840 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPDB
W=0.84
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
C {lab_pin.sym} 1380 500 0 0 {name=l140 lab=HOLD_DN}
C {lab_pin.sym} 1420 470 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 1420 500 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 1420 530 0 1 {name=l143 lab=DN_B}
T {as MPUB} 1440 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNDB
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
C {lab_pin.sym} 1380 600 0 0 {name=l144 lab=HOLD_DN}
C {lab_pin.sym} 1420 570 0 1 {name=l145 lab=DN_B}
C {lab_pin.sym} 1420 600 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1420 630 0 1 {name=l147 lab=VSS}
T {as MNUB} 1440 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MPDN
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
C {lab_pin.sym} 1580 500 0 0 {name=l148 lab=DN_B}
C {lab_pin.sym} 1620 470 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 1620 500 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 1620 530 0 1 {name=l151 lab=DN}
T {as MPUP} 1640 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNDN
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
C {lab_pin.sym} 1580 600 0 0 {name=l152 lab=DN_B}
C {lab_pin.sym} 1620 570 0 1 {name=l153 lab=DN}
C {lab_pin.sym} 1620 600 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1620 630 0 1 {name=l155 lab=VSS}
T {half of MPDN} 1640 590 0 0 0.15 0.15 {}
