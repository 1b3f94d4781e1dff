v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Subset decode} -400 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SAMPLE}
C {opin.sym} -400 40 0 0 {name=p2 lab=SG}
C {opin.sym} -400 80 0 0 {name=p3 lab=SGB}
C {opin.sym} -400 120 0 0 {name=p4 lab=CMS}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {SGB falls only once CMS is low} -20 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSGBA W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CMS_OFF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SGB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPSGBB W=8 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SAMPLE}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=SGB}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNSGBA W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=SGB}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=CMS_OFF}
C {lab_pin.sym} 120 200 0 1 {name=l11 lab=VSS}
N 120 230 120 330 {lab=SGB_N}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MNSGBB W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 80 360 0 0 {name=l12 lab=SAMPLE}
C {lab_pin.sym} 120 390 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l14 lab=VSS}
T {drives 64 sample p gates; the late
input CMS_OFF sits next to the output.
The SAMPLE p device is wide so the
turn-off starts the VCM move early} 0 430 0 0 0.2 0.2 {}
T {SG follows SGB} 480 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPSG W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MNSG W=5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 520 190 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l18 lab=VSS}
N 480 0 440 0 {lab=SGB}
N 440 0 440 160 {lab=SGB}
N 440 160 480 160 {lab=SGB}
C {lab_pin.sym} 440 80 0 0 {name=l19 lab=SGB}
N 520 30 520 130 {lab=SG}
C {lab_pin.sym} 520 80 0 1 {name=l20 lab=SG}
T {drives 64 sample n gates, so SG
low means the whole gate is off. Wide
n device so SG is off 0.25 ns after
SAMPLE falls at slow} 480 230 0 0 0.2 0.2 {}
T {CMS rises only once SG is low} 880 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPCMSA W=16 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=SG}
C {lab_pin.sym} 920 0 0 1 {name=l23 lab=VDDA}
N 920 30 920 130 {lab=CMS_P}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MPCMSB W=16 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 880 160 0 0 {name=l24 lab=SAMPLE}
C {lab_pin.sym} 920 190 0 1 {name=l25 lab=CMS}
C {lab_pin.sym} 920 160 0 1 {name=l26 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MNCMSA W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 330 0 1 {name=l27 lab=CMS}
C {lab_pin.sym} 880 360 0 0 {name=l28 lab=SG}
C {lab_pin.sym} 920 390 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 920 360 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MNCMSB W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1120 330 0 1 {name=l31 lab=CMS}
C {lab_pin.sym} 1080 360 0 0 {name=l32 lab=SAMPLE}
C {lab_pin.sym} 1120 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1120 360 0 1 {name=l34 lab=VSS}
T {drives 64 series VCM gates. The n pair is wide so
CMS is off before CMS_OFF lets SGB fall, 37 ps ahead
at fast with the 0.84 um VCM pair. SG sits next to
VDDA, because next to the output the stack's
precharged node would lift CMS before SG is off.
The p pair is wide because the first comparison
fires 2.5 ns after sample falls at slow, and the
joined top plates need most of that time to share
their charge once the bottom plates are at VCM} 880 430 0 0 0.2 0.2 {}
T {CMS off flag} 1380 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPCO W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -30 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNCO W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 190 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l38 lab=VSS}
N 1380 0 1340 0 {lab=CMS}
N 1340 0 1340 160 {lab=CMS}
N 1340 160 1380 160 {lab=CMS}
C {lab_pin.sym} 1340 80 0 0 {name=l39 lab=CMS}
N 1420 30 1420 130 {lab=CMS_OFF}
C {lab_pin.sym} 1420 80 0 1 {name=l40 lab=CMS_OFF}
T {one NAND input, minimum} 1380 230 0 0 0.2 0.2 {}
