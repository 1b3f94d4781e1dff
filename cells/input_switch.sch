v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Subset input switch} -400 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=BUSP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=BUSN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=SP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SPB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=SN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=SNB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {straight, INP to BUSP} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNAP W=6 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BUSP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tracks 32 units and the bus
to 0.1 LSB in 28 ns from 100 ohm} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPAP W=12 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=INP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SPB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=BUSP}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDDA}
T {twice the n width keeps the
path flat over 0 to 1.2 V} 60 150 0 0 0.2 0.2 {}
T {straight, INN to BUSN} -20 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MNAN W=6 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 420 0 1 {name=l9 lab=BUSN}
C {lab_pin.sym} -20 450 0 0 {name=l10 lab=SP}
C {lab_pin.sym} 20 480 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 20 450 0 1 {name=l12 lab=VSS}
T {as MNAP} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=MPAN W=12 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 20 620 0 1 {name=l13 lab=INN}
C {lab_pin.sym} -20 650 0 0 {name=l14 lab=SPB}
C {lab_pin.sym} 20 680 0 1 {name=l15 lab=BUSN}
C {lab_pin.sym} 20 650 0 1 {name=l16 lab=VDDA}
T {as MPAP} 60 600 0 0 0.2 0.2 {}
T {crossed, INN to BUSP} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNXP W=6 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=BUSP}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=SN}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=INN}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
T {as MNAP} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MPXP W=12 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=INN}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=SNB}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=BUSP}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VDDA}
T {as MPAP} 460 150 0 0 0.2 0.2 {}
T {crossed, INP to BUSN} 380 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=MNXN W=6 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 420 0 1 {name=l25 lab=BUSN}
C {lab_pin.sym} 380 450 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 420 480 0 1 {name=l27 lab=INP}
C {lab_pin.sym} 420 450 0 1 {name=l28 lab=VSS}
T {as MNAP} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 650 0 0 {name=MPXN W=12 L=0.35 model=pfet_01v8_lvt}
C {lab_pin.sym} 420 620 0 1 {name=l29 lab=INP}
C {lab_pin.sym} 380 650 0 0 {name=l30 lab=SNB}
C {lab_pin.sym} 420 680 0 1 {name=l31 lab=BUSN}
C {lab_pin.sym} 420 650 0 1 {name=l32 lab=VDDA}
T {as MPAP} 460 600 0 0 0.2 0.2 {}
