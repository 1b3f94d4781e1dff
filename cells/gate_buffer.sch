v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate buffer} -400 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {input stage} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=VSS}
N -20 0 -60 0 {lab=IN}
N -60 0 -60 160 {lab=IN}
N -60 160 -20 160 {lab=IN}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=IN}
N 20 30 20 80 {lab=MID}
N 20 80 20 130 {lab=MID}
N 20 80 240 80 {lab=MID}
C {lab_pin.sym} 120 80 0 1 {name=l6 lab=MID}
T {minimum n, p twice for equal edges,
one small load on the controller's pin} -160 240 0 0 0.2 0.2 {}
T {output stage} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN2 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 190 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l10 lab=VSS}
N 280 0 240 0 {lab=MID}
N 240 0 240 80 {lab=MID}
N 240 80 240 160 {lab=MID}
N 240 160 280 160 {lab=MID}
N 320 30 320 80 {lab=OUT}
N 320 80 320 130 {lab=OUT}
C {lab_pin.sym} 320 80 0 1 {name=l11 lab=OUT}
T {two 4 um top-plate switches and 20 fF
of wire, also the trim step input
and the release of eight latches} 160 240 0 0 0.2 0.2 {}
