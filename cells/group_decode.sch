v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC group decode} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=DN}
C {opin.sym} -400 80 0 0 {name=p3 lab=UPG}
C {opin.sym} -400 120 0 0 {name=p4 lab=UPGB}
C {opin.sym} -400 160 0 0 {name=p5 lab=DNG}
C {opin.sym} -400 200 0 0 {name=p6 lab=DNGB}
C {opin.sym} -400 240 0 0 {name=p7 lab=CM}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {Sizes are for one unit group. The bank scales
the cell with m for the 16-, 32- and 64-unit groups.} -400 380 0 0 0.25 0.25 {}
T {CM from up and dn alone} -20 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCMA W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DN}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
N 20 30 20 130 {lab=CM_P}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPCMB W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} -20 160 0 0 {name=l4 lab=UP}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=CM}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNCMA W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=CM}
C {lab_pin.sym} -20 360 0 0 {name=l8 lab=UP}
C {lab_pin.sym} 20 390 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MNCMB W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=CM}
C {lab_pin.sym} 180 360 0 0 {name=l12 lab=DN}
C {lab_pin.sym} 220 390 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 220 360 0 1 {name=l14 lab=VSS}
T {n pair opens the VCM switches as soon as the
latch sets; the p stack closes them again as
the latch clears, while the reference gates
are still turning off (make-before-break)} -20 430 0 0 0.2 0.2 {}
T {CM off flag} 480 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPCO W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MNCO W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 520 190 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l18 lab=VSS}
N 480 0 440 0 {lab=CM}
N 440 0 440 160 {lab=CM}
N 440 160 480 160 {lab=CM}
C {lab_pin.sym} 440 80 0 0 {name=l19 lab=CM}
N 520 30 520 130 {lab=CM_OFF}
C {lab_pin.sym} 520 80 0 1 {name=l20 lab=CM_OFF}
T {two NAND inputs} 480 230 0 0 0.2 0.2 {}
T {up: UPGB falls only once CM is low} 780 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPUGA W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=CM_OFF}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=UPGB}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPUGB W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=UP}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=UPGB}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNUGA W=1.2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=UPGB}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=CM_OFF}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=VSS}
N 920 230 920 330 {lab=UPGB_N}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MNUGB W=1.2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 880 360 0 0 {name=l32 lab=UP}
C {lab_pin.sym} 920 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 920 360 0 1 {name=l34 lab=VSS}
T {drives the VREFP p gates of the P-side
units; the n stack is wide because the
step starts on this edge} 780 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPUG W=1.6 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1320 -30 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MNUG W=1.8 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1320 190 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1320 160 0 1 {name=l38 lab=VSS}
N 1280 0 1240 0 {lab=UPGB}
N 1240 0 1240 160 {lab=UPGB}
N 1240 160 1280 160 {lab=UPGB}
C {lab_pin.sym} 1240 80 0 0 {name=l39 lab=UPGB}
N 1320 30 1320 130 {lab=UPG}
C {lab_pin.sym} 1320 80 0 1 {name=l40 lab=UPG}
T {drives the long VREFN n gates
of the N-side units, about five
minimum gates each} 1280 230 0 0 0.2 0.2 {}
T {dn: DNGB falls only once CM is low} 780 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MPDGA W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 670 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=CM_OFF}
C {lab_pin.sym} 820 730 0 1 {name=l43 lab=DNGB}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPDGB W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 670 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 980 700 0 0 {name=l46 lab=DN}
C {lab_pin.sym} 1020 730 0 1 {name=l47 lab=DNGB}
C {lab_pin.sym} 1020 700 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNDGA W=1.2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 870 0 1 {name=l49 lab=DNGB}
C {lab_pin.sym} 880 900 0 0 {name=l50 lab=CM_OFF}
C {lab_pin.sym} 920 900 0 1 {name=l51 lab=VSS}
N 920 930 920 1030 {lab=DNGB_N}
C {sky130_fd_pr/nfet_01v8.sym} 900 1060 0 0 {name=MNDGB W=1.2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 880 1060 0 0 {name=l52 lab=DN}
C {lab_pin.sym} 920 1090 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 920 1060 0 1 {name=l54 lab=VSS}
T {as the up NAND, for the
N-side VREFP p gates} 780 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MPDG W=1.6 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1320 670 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1320 700 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 860 0 0 {name=MNDG W=1.8 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1320 890 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1320 860 0 1 {name=l58 lab=VSS}
N 1280 700 1240 700 {lab=DNGB}
N 1240 700 1240 860 {lab=DNGB}
N 1240 860 1280 860 {lab=DNGB}
C {lab_pin.sym} 1240 780 0 0 {name=l59 lab=DNGB}
N 1320 730 1320 830 {lab=DNG}
C {lab_pin.sym} 1320 780 0 1 {name=l60 lab=DNG}
T {as the up inverter, for the
P-side VREFN n gates} 1280 930 0 0 0.2 0.2 {}
