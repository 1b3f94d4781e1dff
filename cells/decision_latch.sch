v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision latch} -400 -620 0 0 0.5 0.5 {}
T {Each side's rail pull-up sits in series with its hold pull-up. While the side is clear the take is a
complementary NAND with its trip near 1 V, and once the side holds, nothing fights the hold.} -400 -560 0 0 0.25 0.25 {}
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
T {take and hold up} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPUK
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
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=UP}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDDA}
T {opens once up holds, as wide as MPUR} 40 -440 0 0 0.15 0.15 {}
N 20 -370 20 -330 {lab=KEEP_UP}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=KEEP_UP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPUR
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
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=OA}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=UP_B}
T {wide against the four in series, so a rail below about 0.95 V never takes} 40 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNUX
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=DN_B}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=UP_B}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSS}
T {blocks the take once dn holds, as MNDX} 40 -240 0 0 0.15 0.15 {}
N 20 -170 20 -130 {lab=TAKE_UP}
C {lab_pin.sym} 20 -150 0 1 {name=l11 lab=TAKE_UP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNUR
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
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=OA}
C {lab_pin.sym} 20 -100 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l14 lab=FOOT}
T {minimum, one small load on the rail} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MNUK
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
C {lab_pin.sym} 220 -200 0 0 {name=l15 lab=UP}
C {lab_pin.sym} 260 -230 0 1 {name=l16 lab=UP_B}
C {lab_pin.sym} 260 -200 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 260 -170 0 1 {name=l18 lab=RELEASE}
T {keeps the held state, minimum. Its source is RELEASE, so a release
lifts UP_B here while MNUL pulls UP down, and the two fight MPUO only briefly.} 280 -250 0 0 0.15 0.15 {}
T {armed and evaluating} 500 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNARM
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l19 lab=ARM}
C {lab_pin.sym} 520 -130 0 1 {name=l20 lab=FOOT}
C {lab_pin.sym} 520 -100 0 1 {name=l21 lab=VSS}
T {shared by both takes, twice minimum for the set time at ss} 540 -140 0 0 0.15 0.15 {}
T {Arm above the clock, so that an unarmed latch shares only FOOT with its floating node.} 540 -60 0 0 0.15 0.15 {}
N 520 -70 520 -30 {lab=FOOT_CLK}
C {lab_pin.sym} 520 -50 0 1 {name=l22 lab=FOOT_CLK}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNCLK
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l23 lab=CLK}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 30 0 1 {name=l25 lab=VSS}
T {as MNARM, the only load of the latch on the clock} 540 -10 0 0 0.15 0.15 {}
T {take and hold dn, default to dn} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPDK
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
C {lab_pin.sym} 980 -400 0 0 {name=l26 lab=DN}
C {lab_pin.sym} 1020 -430 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1020 -400 0 1 {name=l28 lab=VDDA}
T {as MPUK} 1040 -440 0 0 0.15 0.15 {}
N 1020 -370 1020 -330 {lab=KEEP_DN}
C {lab_pin.sym} 1020 -350 0 1 {name=l29 lab=KEEP_DN}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPDR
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
C {lab_pin.sym} 980 -300 0 0 {name=l30 lab=OB}
C {lab_pin.sym} 1020 -300 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1020 -270 0 1 {name=l32 lab=DN_B}
T {as MPUR, loads OB as MPUR loads OA} 1040 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MNDX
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=UP_B}
C {lab_pin.sym} 1020 -230 0 1 {name=l34 lab=DN_B}
C {lab_pin.sym} 1020 -200 0 1 {name=l35 lab=VSS}
T {blocks the take once up holds, twice minimum because the default path
pulls through it against both pull-ups} 1040 -250 0 0 0.15 0.15 {}
N 1020 -170 1020 -130 {lab=TAKE_DN}
C {lab_pin.sym} 1020 -150 0 1 {name=l36 lab=TAKE_DN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNDR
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
C {lab_pin.sym} 980 -100 0 0 {name=l37 lab=OB}
C {lab_pin.sym} 1020 -100 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 lab=FOOT}
T {as MNUR} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=MNNX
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 0 {name=l40 lab=ARM_NEXT}
C {lab_pin.sym} 1260 -130 0 1 {name=l41 lab=TAKE_DN}
C {lab_pin.sym} 1260 -100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1260 -70 0 1 {name=l43 lab=VSS}
T {as MNDX, the default to dn is not timed} 1280 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -200 0 0 {name=MNDK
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
C {lab_pin.sym} 1220 -200 0 0 {name=l44 lab=DN}
C {lab_pin.sym} 1260 -230 0 1 {name=l45 lab=DN_B}
C {lab_pin.sym} 1260 -200 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1260 -170 0 1 {name=l47 lab=RELEASE}
T {as MNUK} 1280 -240 0 0 0.15 0.15 {}
T {outputs and release} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPUO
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l48 lab=UP_B}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l50 lab=VDDA}
T {group decode gates and about 25 fF of wire, weak enough for MNUL to overcome} 40 160 0 0 0.15 0.15 {}
N 20 230 20 270 {lab=UP}
C {lab_pin.sym} 20 250 0 1 {name=l51 lab=UP}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNUO
W=0.5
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
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=UP_B}
C {lab_pin.sym} 20 300 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l54 lab=VSS}
T {half of MPUO} 40 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MNUL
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l55 lab=RELEASE}
C {lab_pin.sym} 260 270 0 1 {name=l56 lab=UP}
C {lab_pin.sym} 260 300 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 260 330 0 1 {name=l58 lab=VSS}
T {clears, pulls UP below the hold's trip point against MPUO} 280 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPDO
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l59 lab=DN_B}
C {lab_pin.sym} 720 170 0 1 {name=l60 lab=VDDA}
C {lab_pin.sym} 720 200 0 1 {name=l61 lab=VDDA}
T {as MPUO} 740 160 0 0 0.15 0.15 {}
N 720 230 720 270 {lab=DN}
C {lab_pin.sym} 720 250 0 1 {name=l62 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNDO
W=0.5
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
C {lab_pin.sym} 680 300 0 0 {name=l63 lab=DN_B}
C {lab_pin.sym} 720 300 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 720 330 0 1 {name=l65 lab=VSS}
T {half of MPDO} 740 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=MNDL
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 300 0 0 {name=l66 lab=RELEASE}
C {lab_pin.sym} 960 270 0 1 {name=l67 lab=DN}
C {lab_pin.sym} 960 300 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 960 330 0 1 {name=l69 lab=VSS}
T {as MNUL} 980 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPDC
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
C {lab_pin.sym} 1280 200 0 0 {name=l70 lab=UP_B}
C {lab_pin.sym} 1320 170 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1320 200 0 1 {name=l72 lab=VDDA}
T {controller input, about 10 fF, read cycles later} 1340 160 0 0 0.15 0.15 {}
N 1320 230 1320 270 {lab=DEC}
C {lab_pin.sym} 1320 250 0 1 {name=l73 lab=DEC}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MNDC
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
C {lab_pin.sym} 1280 300 0 0 {name=l74 lab=UP_B}
C {lab_pin.sym} 1320 300 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1320 330 0 1 {name=l76 lab=VSS}
T {minimum} 1340 310 0 0 0.15 0.15 {}
