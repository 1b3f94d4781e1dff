v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/draw_cdac_array.py; edit the script, not this file} -400 -260 0 0 0.3 0.3 {}
T {Ports} -400 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 -150 0 1 {name=p1 lab=TCP}
C {iopin.sym} -400 -130 0 1 {name=p2 lab=TCN}
C {iopin.sym} -400 -110 0 1 {name=p3 lab=TPA}
C {iopin.sym} -400 -90 0 1 {name=p4 lab=TPB}
C {iopin.sym} -400 -70 0 1 {name=p5 lab=TPC}
C {iopin.sym} -400 -50 0 1 {name=p6 lab=TPD}
C {iopin.sym} -400 -30 0 1 {name=p7 lab=TNA}
C {iopin.sym} -400 -10 0 1 {name=p8 lab=TNB}
C {iopin.sym} -400 10 0 1 {name=p9 lab=TNC}
C {iopin.sym} -400 30 0 1 {name=p10 lab=TND}
C {iopin.sym} -400 50 0 1 {name=p11 lab=BPA16}
C {iopin.sym} -400 70 0 1 {name=p12 lab=BPA8}
C {iopin.sym} -400 90 0 1 {name=p13 lab=BPA4}
C {iopin.sym} -400 110 0 1 {name=p14 lab=BPA2}
C {iopin.sym} -400 130 0 1 {name=p15 lab=BPA1}
C {iopin.sym} -400 150 0 1 {name=p16 lab=BPB16}
C {iopin.sym} -400 170 0 1 {name=p17 lab=BPB8}
C {iopin.sym} -400 190 0 1 {name=p18 lab=BPB4}
C {iopin.sym} -400 210 0 1 {name=p19 lab=BPB2}
C {iopin.sym} -400 230 0 1 {name=p20 lab=BPB1}
C {iopin.sym} -400 250 0 1 {name=p21 lab=BPC16}
C {iopin.sym} -400 270 0 1 {name=p22 lab=BPC8}
C {iopin.sym} -400 290 0 1 {name=p23 lab=BPC4}
C {iopin.sym} -400 310 0 1 {name=p24 lab=BPC2}
C {iopin.sym} -400 330 0 1 {name=p25 lab=BPC1}
C {iopin.sym} -400 350 0 1 {name=p26 lab=BPD16}
C {iopin.sym} -400 370 0 1 {name=p27 lab=BPD8}
C {iopin.sym} -400 390 0 1 {name=p28 lab=BPD4}
C {iopin.sym} -400 410 0 1 {name=p29 lab=BPD2}
C {iopin.sym} -400 430 0 1 {name=p30 lab=BPD1}
C {iopin.sym} -400 450 0 1 {name=p31 lab=BPDX}
C {iopin.sym} -400 470 0 1 {name=p32 lab=BNA16}
C {iopin.sym} -400 490 0 1 {name=p33 lab=BNA8}
C {iopin.sym} -400 510 0 1 {name=p34 lab=BNA4}
C {iopin.sym} -400 530 0 1 {name=p35 lab=BNA2}
C {iopin.sym} -400 550 0 1 {name=p36 lab=BNA1}
C {iopin.sym} -400 570 0 1 {name=p37 lab=BNB16}
C {iopin.sym} -400 590 0 1 {name=p38 lab=BNB8}
C {iopin.sym} -400 610 0 1 {name=p39 lab=BNB4}
C {iopin.sym} -400 630 0 1 {name=p40 lab=BNB2}
C {iopin.sym} -400 650 0 1 {name=p41 lab=BNB1}
C {iopin.sym} -400 670 0 1 {name=p42 lab=BNC16}
C {iopin.sym} -400 690 0 1 {name=p43 lab=BNC8}
C {iopin.sym} -400 710 0 1 {name=p44 lab=BNC4}
C {iopin.sym} -400 730 0 1 {name=p45 lab=BNC2}
C {iopin.sym} -400 750 0 1 {name=p46 lab=BNC1}
C {iopin.sym} -400 770 0 1 {name=p47 lab=BND16}
C {iopin.sym} -400 790 0 1 {name=p48 lab=BND8}
C {iopin.sym} -400 810 0 1 {name=p49 lab=BND4}
C {iopin.sym} -400 830 0 1 {name=p50 lab=BND2}
C {iopin.sym} -400 850 0 1 {name=p51 lab=BND1}
C {iopin.sym} -400 870 0 1 {name=p52 lab=BNDX}
C {iopin.sym} -400 890 0 1 {name=p53 lab=TOPG0}
C {iopin.sym} -400 910 0 1 {name=p54 lab=TOPG1}
C {iopin.sym} -400 930 0 1 {name=p55 lab=TOPG2}
C {iopin.sym} -400 950 0 1 {name=p56 lab=TOPG3}
C {iopin.sym} -400 970 0 1 {name=p57 lab=JOINP}
C {iopin.sym} -400 990 0 1 {name=p58 lab=JOINN}
C {iopin.sym} -400 1010 0 1 {name=p59 lab=RSTG}
C {iopin.sym} -400 1030 0 1 {name=p60 lab=VCM}
C {iopin.sym} -400 1050 0 1 {name=p61 lab=VSS}
T {P side units, 2 x 2 um cap_mim_m3_1 (9.25 fF): 128 units make about 1.2 pF a side} 0 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CPA16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l1 sig_type=std_logic lab=TPA}
C {lab_pin.sym} 0 230 0 0 {name=l2 sig_type=std_logic lab=BPA16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 200 0 0 {name=CPA8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 170 0 0 {name=l3 sig_type=std_logic lab=TPA}
C {lab_pin.sym} 80 230 0 0 {name=l4 sig_type=std_logic lab=BPA8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=CPA4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l5 sig_type=std_logic lab=TPA}
C {lab_pin.sym} 160 230 0 0 {name=l6 sig_type=std_logic lab=BPA4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=CPA2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l7 sig_type=std_logic lab=TPA}
C {lab_pin.sym} 240 230 0 0 {name=l8 sig_type=std_logic lab=BPA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=CPA1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=TPA}
C {lab_pin.sym} 320 230 0 0 {name=l10 sig_type=std_logic lab=BPA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=CPB16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l11 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 460 230 0 0 {name=l12 sig_type=std_logic lab=BPB16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 200 0 0 {name=CPB8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 540 230 0 0 {name=l14 sig_type=std_logic lab=BPB8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=CPB4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l15 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 620 230 0 0 {name=l16 sig_type=std_logic lab=BPB4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CPB2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l17 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 700 230 0 0 {name=l18 sig_type=std_logic lab=BPB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CPB1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l19 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 780 230 0 0 {name=l20 sig_type=std_logic lab=BPB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 200 0 0 {name=CPC16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l21 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 920 230 0 0 {name=l22 sig_type=std_logic lab=BPC16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CPC8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l23 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 1000 230 0 0 {name=l24 sig_type=std_logic lab=BPC8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=CPC4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l25 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 1080 230 0 0 {name=l26 sig_type=std_logic lab=BPC4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 200 0 0 {name=CPC2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l27 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 1160 230 0 0 {name=l28 sig_type=std_logic lab=BPC2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=CPC1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l29 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 1240 230 0 0 {name=l30 sig_type=std_logic lab=BPC1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 200 0 0 {name=CPD16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l31 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1380 230 0 0 {name=l32 sig_type=std_logic lab=BPD16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 200 0 0 {name=CPD8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l33 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1460 230 0 0 {name=l34 sig_type=std_logic lab=BPD8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 200 0 0 {name=CPD4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=l35 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1540 230 0 0 {name=l36 sig_type=std_logic lab=BPD4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 200 0 0 {name=CPD2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l37 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1620 230 0 0 {name=l38 sig_type=std_logic lab=BPD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CPD1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l39 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1700 230 0 0 {name=l40 sig_type=std_logic lab=BPD1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 200 0 0 {name=CPDX model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l41 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1780 230 0 0 {name=l42 sig_type=std_logic lab=BPDX}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MTPA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=TPA}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=TOPG0}
C {lab_pin.sym} 20 430 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 400 0 0 {name=MJPA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l47 sig_type=std_logic lab=TPA}
C {lab_pin.sym} 120 400 0 0 {name=l48 sig_type=std_logic lab=JOINP}
C {lab_pin.sym} 160 430 0 0 {name=l49 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 160 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MTPB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l51 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 280 400 0 0 {name=l52 sig_type=std_logic lab=TOPG1}
C {lab_pin.sym} 320 430 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MJPB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l55 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=JOINP}
C {lab_pin.sym} 460 430 0 0 {name=l57 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 460 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MTPC L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l59 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 580 400 0 0 {name=l60 sig_type=std_logic lab=TOPG2}
C {lab_pin.sym} 620 430 0 0 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 400 0 0 {name=MJPC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l63 sig_type=std_logic lab=TPC}
C {lab_pin.sym} 720 400 0 0 {name=l64 sig_type=std_logic lab=JOINP}
C {lab_pin.sym} 760 430 0 0 {name=l65 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 760 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MTPD L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l67 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 880 400 0 0 {name=l68 sig_type=std_logic lab=TOPG3}
C {lab_pin.sym} 920 430 0 0 {name=l69 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MJPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l71 sig_type=std_logic lab=TPD}
C {lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=JOINP}
C {lab_pin.sym} 1060 430 0 0 {name=l73 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 1060 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MRP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l75 sig_type=std_logic lab=TCP}
C {lab_pin.sym} 1180 400 0 0 {name=l76 sig_type=std_logic lab=RSTG}
C {lab_pin.sym} 1220 430 0 0 {name=l77 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {MT: top[k] to VCM, W=4 so the top plate settles back to VCM within the 28 ns tracking window at slow; standard Vt to keep the held charge} 0 470 0 0 0.25 0.25 {}
T {MJ: join, W=1 with its gate boosted to TC + VDDA, about 1.2 kohm over 0.03 to 1.17 V at slow; narrow because its channel charge, formed at the level of the held plates, follows the signal at N = 2 and 4; standard Vt to keep the held charge} 0 500 0 0 0.25 0.25 {}
T {MR: tc_reset, W=0.5 because it only resets the comparator node and its wiring} 0 530 0 0 0.25 0.25 {}
T {N side units, 2 x 2 um cap_mim_m3_1 (9.25 fF): 128 units make about 1.2 pF a side} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CNA16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l79 sig_type=std_logic lab=TNA}
C {lab_pin.sym} 0 730 0 0 {name=l80 sig_type=std_logic lab=BNA16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 700 0 0 {name=CNA8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 670 0 0 {name=l81 sig_type=std_logic lab=TNA}
C {lab_pin.sym} 80 730 0 0 {name=l82 sig_type=std_logic lab=BNA8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 700 0 0 {name=CNA4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 670 0 0 {name=l83 sig_type=std_logic lab=TNA}
C {lab_pin.sym} 160 730 0 0 {name=l84 sig_type=std_logic lab=BNA4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 700 0 0 {name=CNA2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 670 0 0 {name=l85 sig_type=std_logic lab=TNA}
C {lab_pin.sym} 240 730 0 0 {name=l86 sig_type=std_logic lab=BNA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 700 0 0 {name=CNA1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l87 sig_type=std_logic lab=TNA}
C {lab_pin.sym} 320 730 0 0 {name=l88 sig_type=std_logic lab=BNA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 700 0 0 {name=CNB16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 670 0 0 {name=l89 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 460 730 0 0 {name=l90 sig_type=std_logic lab=BNB16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 700 0 0 {name=CNB8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l91 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 540 730 0 0 {name=l92 sig_type=std_logic lab=BNB8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 700 0 0 {name=CNB4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l93 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 620 730 0 0 {name=l94 sig_type=std_logic lab=BNB4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CNB2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l95 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 700 730 0 0 {name=l96 sig_type=std_logic lab=BNB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 700 0 0 {name=CNB1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 670 0 0 {name=l97 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 780 730 0 0 {name=l98 sig_type=std_logic lab=BNB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 700 0 0 {name=CNC16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l99 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 920 730 0 0 {name=l100 sig_type=std_logic lab=BNC16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CNC8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l101 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 1000 730 0 0 {name=l102 sig_type=std_logic lab=BNC8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 700 0 0 {name=CNC4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 670 0 0 {name=l103 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 1080 730 0 0 {name=l104 sig_type=std_logic lab=BNC4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 700 0 0 {name=CNC2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 0 {name=l105 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 1160 730 0 0 {name=l106 sig_type=std_logic lab=BNC2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 700 0 0 {name=CNC1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 670 0 0 {name=l107 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 1240 730 0 0 {name=l108 sig_type=std_logic lab=BNC1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 700 0 0 {name=CND16[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 0 {name=l109 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1380 730 0 0 {name=l110 sig_type=std_logic lab=BND16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 700 0 0 {name=CND8[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 0 {name=l111 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1460 730 0 0 {name=l112 sig_type=std_logic lab=BND8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 700 0 0 {name=CND4[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 670 0 0 {name=l113 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1540 730 0 0 {name=l114 sig_type=std_logic lab=BND4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 700 0 0 {name=CND2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l115 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1620 730 0 0 {name=l116 sig_type=std_logic lab=BND2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=CND1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l117 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1700 730 0 0 {name=l118 sig_type=std_logic lab=BND1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 700 0 0 {name=CNDX model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 670 0 0 {name=l119 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1780 730 0 0 {name=l120 sig_type=std_logic lab=BNDX}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTNA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l121 sig_type=std_logic lab=TNA}
C {lab_pin.sym} -20 900 0 0 {name=l122 sig_type=std_logic lab=TOPG0}
C {lab_pin.sym} 20 930 0 0 {name=l123 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 900 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 900 0 0 {name=MJNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 870 0 0 {name=l125 sig_type=std_logic lab=TNA}
C {lab_pin.sym} 120 900 0 0 {name=l126 sig_type=std_logic lab=JOINN}
C {lab_pin.sym} 160 930 0 0 {name=l127 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 160 900 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MTNB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l129 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 280 900 0 0 {name=l130 sig_type=std_logic lab=TOPG1}
C {lab_pin.sym} 320 930 0 0 {name=l131 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 900 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 900 0 0 {name=MJNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 870 0 0 {name=l133 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 420 900 0 0 {name=l134 sig_type=std_logic lab=JOINN}
C {lab_pin.sym} 460 930 0 0 {name=l135 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 460 900 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MTNC L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l137 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 580 900 0 0 {name=l138 sig_type=std_logic lab=TOPG2}
C {lab_pin.sym} 620 930 0 0 {name=l139 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 900 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 900 0 0 {name=MJNC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 870 0 0 {name=l141 sig_type=std_logic lab=TNC}
C {lab_pin.sym} 720 900 0 0 {name=l142 sig_type=std_logic lab=JOINN}
C {lab_pin.sym} 760 930 0 0 {name=l143 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 760 900 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MTND L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l145 sig_type=std_logic lab=TND}
C {lab_pin.sym} 880 900 0 0 {name=l146 sig_type=std_logic lab=TOPG3}
C {lab_pin.sym} 920 930 0 0 {name=l147 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 900 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MJND L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l149 sig_type=std_logic lab=TND}
C {lab_pin.sym} 1020 900 0 0 {name=l150 sig_type=std_logic lab=JOINN}
C {lab_pin.sym} 1060 930 0 0 {name=l151 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 1060 900 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l153 sig_type=std_logic lab=TCN}
C {lab_pin.sym} 1180 900 0 0 {name=l154 sig_type=std_logic lab=RSTG}
C {lab_pin.sym} 1220 930 0 0 {name=l155 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 900 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {MT: top[k] to VCM, W=4 so the top plate settles back to VCM within the 28 ns tracking window at slow; standard Vt to keep the held charge} 0 970 0 0 0.25 0.25 {}
T {MJ: join, W=1 with its gate boosted to TC + VDDA, about 1.2 kohm over 0.03 to 1.17 V at slow; narrow because its channel charge, formed at the level of the held plates, follows the signal at N = 2 and 4; standard Vt to keep the held charge} 0 1000 0 0 0.25 0.25 {}
T {MR: tc_reset, W=0.5 because it only resets the comparator node and its wiring} 0 1030 0 0 0.25 0.25 {}
