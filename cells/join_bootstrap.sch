v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Join bootstrap, one side} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=JOIN_B}
C {ipin.sym} -400 40 0 0 {name=p2 lab=JOIN_D}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TC}
C {opin.sym} -400 120 0 0 {name=p4 lab=GATE}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {bootstrap capacitor} -20 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB W=12 L=12 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=CB}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=CT}
T {about 0.29 pF holds VDDA against the
join gates, so they sit 1.47 V over TC
at slow; capm plate on the TC side
keeps the charge drawn from TC low} 40 -50 0 0 0.2 0.2 {}
T {precharge while JOIN is low} -20 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCHN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=CB}
C {lab_pin.sym} -20 300 0 0 {name=l4 lab=JOIN_B}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l6 lab=VSS}
T {bottom plate to VSS} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MCHP W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 470 0 1 {name=l7 lab=CT}
C {lab_pin.sym} -20 500 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 20 530 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 20 500 0 1 {name=l10 lab=CT}
T {top plate to VDDA; its well sits on
the top plate, which rises above VDDA} 60 450 0 0 0.2 0.2 {}
T {boost while JOIN is high} 380 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MGT W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=CT}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=CT}
T {places the top plate on the join
gates; 2 um so the gates follow TC
within 0.1 V while the plates share} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIN W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=TC}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=CB}
C {lab_pin.sym} 420 200 0 1 {name=l18 lab=VSS}
T {places TC on the bottom plate,
boosted like the joins} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MPE W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 370 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 380 400 0 0 {name=l20 lab=JOIN_D}
C {lab_pin.sym} 420 430 0 1 {name=l21 lab=CB}
C {lab_pin.sym} 420 400 0 1 {name=l22 lab=VSS}
T {pulls MGT's gate down at turn-on} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MPB W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 570 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 380 600 0 0 {name=l24 lab=GATE}
C {lab_pin.sym} 420 630 0 1 {name=l25 lab=CB}
C {lab_pin.sym} 420 600 0 1 {name=l26 lab=VSS}
T {keeps MGT's gate on the bottom
plate, so its Vgs stays at -VDDA} 460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPU W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 770 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 380 800 0 0 {name=l28 lab=JOIN_D}
C {lab_pin.sym} 420 830 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 420 800 0 1 {name=l30 lab=VDDA}
T {turns MGT off while JOIN is low} 460 750 0 0 0.2 0.2 {}
T {hold and lift} 880 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MOC W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 -30 0 1 {name=l31 lab=GATE}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 920 0 0 1 {name=l33 lab=VSS}
N 920 30 920 170 {lab=MID}
C {lab_pin.sym} 920 100 0 1 {name=l34 lab=MID}
T {cascode, keeps the boosted
gate off MOF's drain} 960 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MOF W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=JOIN_B}
C {lab_pin.sym} 920 230 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l37 lab=VSS}
T {holds the join gates at VSS against
the tc_reset and top-plate edges} 960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MLF W=6 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 370 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 880 400 0 0 {name=l39 lab=JOIN_D}
C {lab_pin.sym} 920 430 0 1 {name=l40 lab=GATE}
C {lab_pin.sym} 920 400 0 1 {name=l41 lab=VSS}
T {lifts the join gates from VDDA at
turn-on, so the bottom plate stays
above VSS until MIN conducts} 960 350 0 0 0.2 0.2 {}
