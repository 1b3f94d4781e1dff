v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sign decode} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SIGN}
C {opin.sym} -400 40 0 0 {name=p2 lab=SP}
C {opin.sym} -400 80 0 0 {name=p3 lab=SPB}
C {opin.sym} -400 120 0 0 {name=p4 lab=SN}
C {opin.sym} -400 160 0 0 {name=p5 lab=SNB}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {SPB falls only once SNB is high} -20 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSPBA W=2.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SNB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SPB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPSPBB W=2.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SIGN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=SPB}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNSPBA W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=SPB}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=SNB}
C {lab_pin.sym} 120 200 0 1 {name=l11 lab=VSS}
N 120 230 120 330 {lab=SPB_N}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MNSPBB W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 80 360 0 0 {name=l12 lab=SIGN}
C {lab_pin.sym} 120 390 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l14 lab=VSS}
T {drives two 12 um p gates of the
straight path; late input at the output} 0 430 0 0 0.2 0.2 {}
T {SP follows SPB} 480 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPSP W=1.28 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MNSP W=1.2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 520 190 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l18 lab=VSS}
N 480 0 440 0 {lab=SPB}
N 440 0 440 160 {lab=SPB}
N 440 160 480 160 {lab=SPB}
C {lab_pin.sym} 440 80 0 0 {name=l19 lab=SPB}
N 520 30 520 130 {lab=SP}
C {lab_pin.sym} 520 80 0 1 {name=l20 lab=SP}
T {drives two 6 um n gates, so SP low
means the straight path is off} 480 230 0 0 0.2 0.2 {}
T {SN rises only once SP is low} 880 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPSNA W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=SP}
C {lab_pin.sym} 920 0 0 1 {name=l23 lab=VDDA}
N 920 30 920 130 {lab=SN_P}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MPSNB W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 880 160 0 0 {name=l24 lab=SIGN}
C {lab_pin.sym} 920 190 0 1 {name=l25 lab=SN}
C {lab_pin.sym} 920 160 0 1 {name=l26 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MNSNA W=0.64 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 330 0 1 {name=l27 lab=SN}
C {lab_pin.sym} 880 360 0 0 {name=l28 lab=SP}
C {lab_pin.sym} 920 390 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 920 360 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MNSNB W=0.64 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1120 330 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 1080 360 0 0 {name=l32 lab=SIGN}
C {lab_pin.sym} 1120 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 360 0 1 {name=l34 lab=VSS}
T {drives two 6 um n gates of the crossed
path; SP next to VDDA keeps the stack's
precharged node from lifting SN early} 880 430 0 0 0.2 0.2 {}
T {SNB follows SN} 1380 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPSNBI W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -30 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNSNBI W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 190 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l38 lab=VSS}
N 1380 0 1340 0 {lab=SN}
N 1340 0 1340 160 {lab=SN}
N 1340 160 1380 160 {lab=SN}
C {lab_pin.sym} 1340 80 0 0 {name=l39 lab=SN}
N 1420 30 1420 130 {lab=SNB}
C {lab_pin.sym} 1420 80 0 1 {name=l40 lab=SNB}
T {drives two 12 um p gates, so SNB high
means the crossed path is off} 1380 230 0 0 0.2 0.2 {}
