v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=BOT}
C {iopin.sym} -400 80 0 0 {name=p2 lab=BUS}
C {ipin.sym} -400 120 0 0 {name=p3 lab=S}
C {ipin.sym} -400 160 0 0 {name=p4 lab=U}
C {ipin.sym} -400 200 0 0 {name=p5 lab=D}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VREFP}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VCM}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -400 360 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VSS}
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
N -20 0 -60 0 {lab=GSN}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=GSN}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
T {sample gate n: 32 in parallel on a subset bus settle well inside 28 ns} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSP
W=0.84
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
N -20 200 -60 200 {lab=GSP}
C {lab_pin.sym} -60 200 0 0 {name=l7 lab=GSP}
N 20 200 60 200 {lab=VDDA}
C {lab_pin.sym} 60 200 0 1 {name=l8 lab=VDDA}
T {sample gate p: LVT minimum length, covers the top of the 0 to 1.2 V range} 90 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MRP
W=0.6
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
T {VREFP: p only, 1.2 V of gate drive below its source} 90 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MRN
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
N 20 570 20 550 {lab=BOT}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=BOT}
N 20 630 20 650 {lab=VREFN}
C {lab_pin.sym} 20 650 0 1 {name=l14 lab=VREFN}
N -20 600 -60 600 {lab=DN}
C {lab_pin.sym} -60 600 0 0 {name=l15 lab=DN}
N 20 600 60 600 {lab=VSS}
C {lab_pin.sym} 60 600 0 1 {name=l16 lab=VSS}
T {VREFN: n only, full VDDA of overdrive at 0 V} 90 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MCN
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
N 20 830 20 850 {lab=VCM}
C {lab_pin.sym} 20 850 0 1 {name=l18 lab=VCM}
N -20 800 -60 800 {lab=VCN}
C {lab_pin.sym} -60 800 0 0 {name=l19 lab=VCN}
N 20 800 60 800 {lab=VSS}
C {lab_pin.sym} 60 800 0 1 {name=l20 lab=VSS}
T {VCM gate n: only 1 V of gate drive at 0.6 V, so LVT} 90 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MCP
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
N 20 970 20 950 {lab=VCM}
C {lab_pin.sym} 20 950 0 1 {name=l21 lab=VCM}
N 20 1030 20 1050 {lab=BOT}
C {lab_pin.sym} 20 1050 0 1 {name=l22 lab=BOT}
N -20 1000 -60 1000 {lab=VCP}
C {lab_pin.sym} -60 1000 0 0 {name=l23 lab=VCP}
N 20 1000 60 1000 {lab=VDDA}
C {lab_pin.sym} 60 1000 0 1 {name=l24 lab=VDDA}
T {VCM gate p: minimum LVT, parallel to MCN} 90 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNUB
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
N 20 1170 20 1150 {lab=UB}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=UB}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l26 lab=VSS}
N -20 1200 -60 1200 {lab=U}
C {lab_pin.sym} -60 1200 0 0 {name=l27 lab=U}
N 20 1200 60 1200 {lab=VSS}
C {lab_pin.sym} 60 1200 0 1 {name=l28 lab=VSS}
T {U to VREFP gate, one stage to match the VCM turn-off} 90 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPUB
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
N 20 1370 20 1350 {lab=VDDA}
C {lab_pin.sym} 20 1350 0 1 {name=l29 lab=VDDA}
N 20 1430 20 1450 {lab=UB}
C {lab_pin.sym} 20 1450 0 1 {name=l30 lab=UB}
N -20 1400 -60 1400 {lab=U}
C {lab_pin.sym} -60 1400 0 0 {name=l31 lab=U}
N 20 1400 60 1400 {lab=VDDA}
C {lab_pin.sym} 60 1400 0 1 {name=l32 lab=VDDA}
T {U to VREFP gate, one stage to match the VCM turn-off} 90 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNDB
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
N 540 -30 540 -50 {lab=DB}
C {lab_pin.sym} 540 -50 0 1 {name=l33 lab=DB}
N 540 30 540 50 {lab=VSS}
C {lab_pin.sym} 540 50 0 1 {name=l34 lab=VSS}
N 500 0 460 0 {lab=D}
C {lab_pin.sym} 460 0 0 0 {name=l35 lab=D}
N 540 0 580 0 {lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l36 lab=VSS}
T {D buffer, keeps the D load to one minimum gate} 610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPDB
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
N 540 230 540 250 {lab=DB}
C {lab_pin.sym} 540 250 0 1 {name=l38 lab=DB}
N 500 200 460 200 {lab=D}
C {lab_pin.sym} 460 200 0 0 {name=l39 lab=D}
N 540 200 580 200 {lab=VDDA}
C {lab_pin.sym} 580 200 0 1 {name=l40 lab=VDDA}
T {D buffer, keeps the D load to one minimum gate} 610 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNDN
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
N 540 370 540 350 {lab=DN}
C {lab_pin.sym} 540 350 0 1 {name=l41 lab=DN}
N 540 430 540 450 {lab=VSS}
C {lab_pin.sym} 540 450 0 1 {name=l42 lab=VSS}
N 500 400 460 400 {lab=DB}
C {lab_pin.sym} 460 400 0 0 {name=l43 lab=DB}
N 540 400 580 400 {lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l44 lab=VSS}
T {second D stage drives MRN} 610 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MPDN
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
N 540 570 540 550 {lab=VDDA}
C {lab_pin.sym} 540 550 0 1 {name=l45 lab=VDDA}
N 540 630 540 650 {lab=DN}
C {lab_pin.sym} 540 650 0 1 {name=l46 lab=DN}
N 500 600 460 600 {lab=DB}
C {lab_pin.sym} 460 600 0 0 {name=l47 lab=DB}
N 540 600 580 600 {lab=VDDA}
C {lab_pin.sym} 580 600 0 1 {name=l48 lab=VDDA}
T {second D stage drives MRN} 610 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNV0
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
N 540 770 540 750 {lab=VCN}
C {lab_pin.sym} 540 750 0 1 {name=l49 lab=VCN}
N 540 830 540 850 {lab=VSS}
C {lab_pin.sym} 540 850 0 1 {name=l50 lab=VSS}
N 500 800 460 800 {lab=S}
C {lab_pin.sym} 460 800 0 0 {name=l51 lab=S}
N 540 800 580 800 {lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l52 lab=VSS}
T {VCM enable pull-down, sets how fast VCM opens on U or D} 610 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MNV1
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
N 540 970 540 950 {lab=VCN}
C {lab_pin.sym} 540 950 0 1 {name=l53 lab=VCN}
N 540 1030 540 1050 {lab=VSS}
C {lab_pin.sym} 540 1050 0 1 {name=l54 lab=VSS}
N 500 1000 460 1000 {lab=U}
C {lab_pin.sym} 460 1000 0 0 {name=l55 lab=U}
N 540 1000 580 1000 {lab=VSS}
C {lab_pin.sym} 580 1000 0 1 {name=l56 lab=VSS}
T {VCM enable pull-down, sets how fast VCM opens on U or D} 610 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MNV2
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
N 540 1170 540 1150 {lab=VCN}
C {lab_pin.sym} 540 1150 0 1 {name=l57 lab=VCN}
N 540 1230 540 1250 {lab=VSS}
C {lab_pin.sym} 540 1250 0 1 {name=l58 lab=VSS}
N 500 1200 460 1200 {lab=D}
C {lab_pin.sym} 460 1200 0 0 {name=l59 lab=D}
N 540 1200 580 1200 {lab=VSS}
C {lab_pin.sym} 580 1200 0 1 {name=l60 lab=VSS}
T {VCM enable pull-down, sets how fast VCM opens on U or D} 610 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MNV3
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
N 540 1370 540 1350 {lab=VCN}
C {lab_pin.sym} 540 1350 0 1 {name=l61 lab=VCN}
N 540 1430 540 1450 {lab=VSS}
C {lab_pin.sym} 540 1450 0 1 {name=l62 lab=VSS}
N 500 1400 460 1400 {lab=GSN}
C {lab_pin.sym} 460 1400 0 0 {name=l63 lab=GSN}
N 540 1400 580 1400 {lab=VSS}
C {lab_pin.sym} 580 1400 0 1 {name=l64 lab=VSS}
T {VCM enable pull-down, sets how fast VCM opens on U or D} 610 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPV0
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
N 1060 -30 1060 -50 {lab=VDDA}
C {lab_pin.sym} 1060 -50 0 1 {name=l65 lab=VDDA}
N 1060 30 1060 50 {lab=NV1}
C {lab_pin.sym} 1060 50 0 1 {name=l66 lab=NV1}
N 1020 0 980 0 {lab=S}
C {lab_pin.sym} 980 0 0 0 {name=l67 lab=S}
N 1060 0 1100 0 {lab=VDDA}
C {lab_pin.sym} 1100 0 0 1 {name=l68 lab=VDDA}
T {series pull-up, slow edge is fine: VCM closing is never timed} 1130 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPV1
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
N 1060 170 1060 150 {lab=NV1}
C {lab_pin.sym} 1060 150 0 1 {name=l69 lab=NV1}
N 1060 230 1060 250 {lab=NV2}
C {lab_pin.sym} 1060 250 0 1 {name=l70 lab=NV2}
N 1020 200 980 200 {lab=U}
C {lab_pin.sym} 980 200 0 0 {name=l71 lab=U}
N 1060 200 1100 200 {lab=VDDA}
C {lab_pin.sym} 1100 200 0 1 {name=l72 lab=VDDA}
T {series pull-up, slow edge is fine: VCM closing is never timed} 1130 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPV2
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
N 1060 370 1060 350 {lab=NV2}
C {lab_pin.sym} 1060 350 0 1 {name=l73 lab=NV2}
N 1060 430 1060 450 {lab=NV3}
C {lab_pin.sym} 1060 450 0 1 {name=l74 lab=NV3}
N 1020 400 980 400 {lab=D}
C {lab_pin.sym} 980 400 0 0 {name=l75 lab=D}
N 1060 400 1100 400 {lab=VDDA}
C {lab_pin.sym} 1100 400 0 1 {name=l76 lab=VDDA}
T {series pull-up, slow edge is fine: VCM closing is never timed} 1130 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MPV3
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
N 1060 570 1060 550 {lab=NV3}
C {lab_pin.sym} 1060 550 0 1 {name=l77 lab=NV3}
N 1060 630 1060 650 {lab=VCN}
C {lab_pin.sym} 1060 650 0 1 {name=l78 lab=VCN}
N 1020 600 980 600 {lab=GSN}
C {lab_pin.sym} 980 600 0 0 {name=l79 lab=GSN}
N 1060 600 1100 600 {lab=VDDA}
C {lab_pin.sym} 1100 600 0 1 {name=l80 lab=VDDA}
T {series pull-up, slow edge is fine: VCM closing is never timed} 1130 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNVC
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
N 1060 770 1060 750 {lab=VCP}
C {lab_pin.sym} 1060 750 0 1 {name=l81 lab=VCP}
N 1060 830 1060 850 {lab=VSS}
C {lab_pin.sym} 1060 850 0 1 {name=l82 lab=VSS}
N 1020 800 980 800 {lab=VCN}
C {lab_pin.sym} 980 800 0 0 {name=l83 lab=VCN}
N 1060 800 1100 800 {lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l84 lab=VSS}
T {VCM p gate} 1130 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPVC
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
N 1060 970 1060 950 {lab=VDDA}
C {lab_pin.sym} 1060 950 0 1 {name=l85 lab=VDDA}
N 1060 1030 1060 1050 {lab=VCP}
C {lab_pin.sym} 1060 1050 0 1 {name=l86 lab=VCP}
N 1020 1000 980 1000 {lab=VCN}
C {lab_pin.sym} 980 1000 0 0 {name=l87 lab=VCN}
N 1060 1000 1100 1000 {lab=VDDA}
C {lab_pin.sym} 1100 1000 0 1 {name=l88 lab=VDDA}
T {VCM p gate} 1130 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MNS0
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
N 1060 1170 1060 1150 {lab=GSP}
C {lab_pin.sym} 1060 1150 0 1 {name=l89 lab=GSP}
N 1060 1230 1060 1250 {lab=NS1}
C {lab_pin.sym} 1060 1250 0 1 {name=l90 lab=NS1}
N 1020 1200 980 1200 {lab=S}
C {lab_pin.sym} 980 1200 0 0 {name=l91 lab=S}
N 1060 1200 1100 1200 {lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l92 lab=VSS}
T {sample enable, series n} 1130 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MNS1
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
N 1060 1370 1060 1350 {lab=NS1}
C {lab_pin.sym} 1060 1350 0 1 {name=l93 lab=NS1}
N 1060 1430 1060 1450 {lab=VSS}
C {lab_pin.sym} 1060 1450 0 1 {name=l94 lab=VSS}
N 1020 1400 980 1400 {lab=VCP}
C {lab_pin.sym} 980 1400 0 0 {name=l95 lab=VCP}
N 1060 1400 1100 1400 {lab=VSS}
C {lab_pin.sym} 1100 1400 0 1 {name=l96 lab=VSS}
T {waits for the VCM p gate to open} 1130 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPS0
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
N 1580 -30 1580 -50 {lab=VDDA}
C {lab_pin.sym} 1580 -50 0 1 {name=l97 lab=VDDA}
N 1580 30 1580 50 {lab=GSP}
C {lab_pin.sym} 1580 50 0 1 {name=l98 lab=GSP}
N 1540 0 1500 0 {lab=S}
C {lab_pin.sym} 1500 0 0 0 {name=l99 lab=S}
N 1580 0 1620 0 {lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=VDDA}
T {opens the sample p gate first when S falls} 1650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPS1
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
N 1580 230 1580 250 {lab=GSP}
C {lab_pin.sym} 1580 250 0 1 {name=l102 lab=GSP}
N 1540 200 1500 200 {lab=VCP}
C {lab_pin.sym} 1500 200 0 0 {name=l103 lab=VCP}
N 1580 200 1620 200 {lab=VDDA}
C {lab_pin.sym} 1620 200 0 1 {name=l104 lab=VDDA}
T {NAND pull-up} 1650 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MNGS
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
N 1580 370 1580 350 {lab=GSN}
C {lab_pin.sym} 1580 350 0 1 {name=l105 lab=GSN}
N 1580 430 1580 450 {lab=VSS}
C {lab_pin.sym} 1580 450 0 1 {name=l106 lab=VSS}
N 1540 400 1500 400 {lab=GSP}
C {lab_pin.sym} 1500 400 0 0 {name=l107 lab=GSP}
N 1580 400 1620 400 {lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l108 lab=VSS}
T {sample n gate, opens after the p gate} 1650 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MPGS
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
N 1580 570 1580 550 {lab=VDDA}
C {lab_pin.sym} 1580 550 0 1 {name=l109 lab=VDDA}
N 1580 630 1580 650 {lab=GSN}
C {lab_pin.sym} 1580 650 0 1 {name=l110 lab=GSN}
N 1540 600 1500 600 {lab=GSP}
C {lab_pin.sym} 1500 600 0 0 {name=l111 lab=GSP}
N 1580 600 1620 600 {lab=VDDA}
C {lab_pin.sym} 1620 600 0 1 {name=l112 lab=VDDA}
T {sample n gate, opens after the p gate} 1650 560 0 0 0.2 0.2 {}
