v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator request chain} -400 -420 0 0 0.5 0.5 {}
T {Three stages and a driver. Only the edges that lead to the rising CMPCLK are starved (about 1 ns at ss,
0 C and 1.62 V), so the comparator resets about 0.5 ns after the request falls and its rails are low in time.
The starving devices sit at the rails with static gates, so their channel charge never
reaches a stage output. Long-channel inverters in their place kick each node about 0.5 V past a rail.} -400 -360 0 0 0.25 0.25 {}
C {ipin.sym} -380 -100 0 0 {name=p1 lab=REQ}
C {opin.sym} -340 -60 0 0 {name=p2 lab=CMPCLK}
C {iopin.sym} -380 -20 0 1 {name=p3 lab=VDDA}
C {iopin.sym} -380 20 0 1 {name=p4 lab=VSS}
T {first stage} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1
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
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDA}
T {switch, short so it couples little into the output} 40 -130 0 0 0.15 0.15 {}
N 20 -70 20 70 {lab=STAGE1}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=STAGE1}
N -20 -100 -60 -100 {lab=REQ}
N -60 -100 -60 100 {lab=REQ}
N -60 100 -20 100 {lab=REQ}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=REQ}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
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
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
T {switch, short so it couples little into the output} 40 110 0 0 0.15 0.15 {}
N 20 130 20 170 {lab=STAGE1_N}
C {lab_pin.sym} 20 150 0 1 {name=l62 lab=STAGE1_N}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNL1
W=0.42
L=0.4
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
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l10 lab=VSS}
T {starves the falling edge, length sets the chain delay} 40 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPC1
W=1
L=0.5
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
C {lab_pin.sym} 180 -100 0 0 {name=l11 lab=STAGE1}
C {lab_pin.sym} 220 -130 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 220 -100 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 220 -70 0 1 {name=l14 lab=VDDA}
T {gate load, inverted while the node is low, damps coupling there.
Heavier here because this stage takes the controller's sharp edge} 160 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNC1
W=1
L=0.5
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
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=STAGE1}
C {lab_pin.sym} 220 70 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l18 lab=VSS}
T {gate load, inverted while the node is high} 160 150 0 0 0.15 0.15 {}
T {second stage} 500 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPL2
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
C {lab_pin.sym} 520 -230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 480 -200 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l21 lab=VDDA}
N 520 -170 520 -130 {lab=STAGE2_P}
C {lab_pin.sym} 520 -150 0 1 {name=l63 lab=STAGE2_P}
T {starves the rising edge of STAGE2, set with MNL1 and MNL3 for the delay} 540 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MP2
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
C {lab_pin.sym} 520 -100 0 1 {name=l22 lab=VDDA}
T {as MP1} 540 -130 0 0 0.15 0.15 {}
N 520 -70 520 70 {lab=STAGE2}
C {lab_pin.sym} 520 0 0 1 {name=l23 lab=STAGE2}
N 480 -100 440 -100 {lab=STAGE1}
N 440 -100 440 100 {lab=STAGE1}
N 440 100 480 100 {lab=STAGE1}
C {lab_pin.sym} 440 0 0 0 {name=l24 lab=STAGE1}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2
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
C {lab_pin.sym} 520 100 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l26 lab=VSS}
T {as MN1} 540 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MPC2
W=0.42
L=0.5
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
C {lab_pin.sym} 680 -100 0 0 {name=l29 lab=STAGE2}
C {lab_pin.sym} 720 -130 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 720 -100 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 720 -70 0 1 {name=l32 lab=VDDA}
T {gate load, inverted while the node is low} 660 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNC2
W=0.42
L=0.5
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
C {lab_pin.sym} 680 100 0 0 {name=l33 lab=STAGE2}
C {lab_pin.sym} 720 70 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 130 0 1 {name=l36 lab=VSS}
T {gate load, inverted while the node is high} 660 150 0 0 0.15 0.15 {}
T {third stage} 1000 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP3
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
C {lab_pin.sym} 1020 -100 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=VDDA}
T {as MP1} 1040 -130 0 0 0.15 0.15 {}
N 1020 -70 1020 70 {lab=STAGE3}
C {lab_pin.sym} 1020 0 0 1 {name=l41 lab=STAGE3}
N 980 -100 940 -100 {lab=STAGE2}
N 940 -100 940 100 {lab=STAGE2}
N 940 100 980 100 {lab=STAGE2}
C {lab_pin.sym} 940 0 0 0 {name=l42 lab=STAGE2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN3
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
C {lab_pin.sym} 1020 100 0 1 {name=l43 lab=VSS}
T {as MN1} 1040 110 0 0 0.15 0.15 {}
N 1020 130 1020 170 {lab=STAGE3_N}
C {lab_pin.sym} 1020 150 0 1 {name=l66 lab=STAGE3_N}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNL3
W=0.42
L=0.4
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
C {lab_pin.sym} 980 200 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 1020 200 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l46 lab=VSS}
T {as MNL1} 1040 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPC3
W=0.42
L=0.5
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
C {lab_pin.sym} 1180 -100 0 0 {name=l47 lab=STAGE3}
C {lab_pin.sym} 1220 -130 0 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 1220 -100 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1220 -70 0 1 {name=l50 lab=VDDA}
T {gate load, inverted while the node is low} 1160 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNC3
W=0.42
L=0.5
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
C {lab_pin.sym} 1180 100 0 0 {name=l51 lab=STAGE3}
C {lab_pin.sym} 1220 70 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=l54 lab=VSS}
T {gate load, inverted while the node is high} 1160 150 0 0 0.15 0.15 {}
T {clock driver} 1500 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MPD
W=4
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
C {lab_pin.sym} 1520 -130 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1520 -100 0 1 {name=l56 lab=VDDA}
T {comparator clock, eight latch inputs and about 40 fF of wire} 1540 -130 0 0 0.15 0.15 {}
N 1520 -70 1520 70 {lab=CMPCLK}
C {lab_pin.sym} 1520 0 0 1 {name=l57 lab=CMPCLK}
N 1480 -100 1440 -100 {lab=STAGE3}
N 1440 -100 1440 100 {lab=STAGE3}
N 1440 100 1480 100 {lab=STAGE3}
C {lab_pin.sym} 1440 0 0 0 {name=l58 lab=STAGE3}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MND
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 100 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 130 0 1 {name=l60 lab=VSS}
T {half of MPD, a sharp falling edge resets the comparator sooner} 1540 110 0 0 0.15 0.15 {}
