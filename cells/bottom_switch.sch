v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate switch, one unit} -400 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BOT}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BUS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SG}
C {ipin.sym} -400 120 0 0 {name=p4 lab=SGB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=UB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=D}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=CMS}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VREFP}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VCM}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VREFN}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
T {sample gate} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSN W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BOT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BUS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {minimum LVT, the bus side is driven} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSP W=0.42 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=BUS}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SGB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=BOT}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDA}
T {minimum LVT width, the
shortest length this model allows} 60 150 0 0 0.2 0.2 {}
T {references} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MRP W=1.1 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VREFP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=UB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=BOT}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDDA}
T {on-resistance close to MRN's, set
between the fs and ss crossings, so a
common-mode kick on TC stays common mode} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MRN W=0.42 L=0.7 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=BOT}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=D}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VREFN}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {long, so its on-resistance
tracks MRP at every corner} 460 150 0 0 0.2 0.2 {}
T {VCM, group and subset in series} 780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MCG W=0.84 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=BOT}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=CM}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=VSS}
N 820 30 820 170 {lab=CMX}
C {lab_pin.sym} 820 100 0 1 {name=l20 lab=CMX}
T {pair gives about 126 uS a unit at slow, so a
node resting at VCM recovers from the coupling
of a neighbour's step before the next firing} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MCS W=0.84 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 780 200 0 0 {name=l21 lab=CMS}
C {lab_pin.sym} 820 230 0 1 {name=l22 lab=VCM}
C {lab_pin.sym} 820 200 0 1 {name=l23 lab=VSS}
T {matches MCG, the series pair
needs both halves wide} 860 150 0 0 0.2 0.2 {}
