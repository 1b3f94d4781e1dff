* Okeweave capacitor DAC

.subckt cdac INP INN TCP TCN SAMPLEG0 SAMPLEG1 SAMPLEG2 SAMPLEG3 SIGNG0 SIGNG1 SIGNG2 SIGNG3
+ TOPG0 TOPG1 TOPG2 TOPG3 JOINP JOINN RSTG
+ UPG0 UPG1 UPG2 UPG3 UPG4 UPG5 UPG6
+ DNG0 DNG1 DNG2 DNG3 DNG4 DNG5 DNG6
+ VREFP VCM VREFN VDDA VSS

* sign selection, one pair of buses a subset
xina INP INN buspa busna SIGNG0 VDDA VSS input_switch
xinb INP INN buspb busnb SIGNG1 VDDA VSS input_switch
xinc INP INN buspc busnc SIGNG2 VDDA VSS input_switch
xind INP INN buspd busnd SIGNG3 VDDA VSS input_switch

* unit array with top, join and reset switches
xarray TCP TCN tpa tpb tpc tpd tna tnb tnc tnd
+ bpa16 bpa8 bpa4 bpa2 bpa1 bpb16 bpb8 bpb4 bpb2 bpb1 bpc16 bpc8 bpc4 bpc2 bpc1 bpd16 bpd8 bpd4 bpd2 bpd1 bpdx
+ bna16 bna8 bna4 bna2 bna1 bnb16 bnb8 bnb4 bnb2 bnb1 bnc16 bnc8 bnc4 bnc2 bnc1 bnd16 bnd8 bnd4 bnd2 bnd1 bndx
+ TOPG0 TOPG1 TOPG2 TOPG3 JOINP JOINN RSTG VCM VSS cdac_array

* bottom-plate switches, P side: group i steps to VREFP on up
xspa16 bpa16 buspa SAMPLEG0 UPG6 DNG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspa8 bpa8 buspa SAMPLEG0 UPG5 DNG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspa4 bpa4 buspa SAMPLEG0 UPG4 DNG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspa2 bpa2 buspa SAMPLEG0 UPG3 DNG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspa1 bpa1 buspa SAMPLEG0 UPG2 DNG2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspb16 bpb16 buspb SAMPLEG1 UPG6 DNG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspb8 bpb8 buspb SAMPLEG1 UPG5 DNG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspb4 bpb4 buspb SAMPLEG1 UPG4 DNG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspb2 bpb2 buspb SAMPLEG1 UPG3 DNG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspb1 bpb1 buspb SAMPLEG1 UPG2 DNG2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspc16 bpc16 buspc SAMPLEG2 UPG6 DNG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspc8 bpc8 buspc SAMPLEG2 UPG5 DNG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspc4 bpc4 buspc SAMPLEG2 UPG4 DNG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspc2 bpc2 buspc SAMPLEG2 UPG3 DNG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspc1 bpc1 buspc SAMPLEG2 UPG1 DNG1 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspd16 bpd16 buspd SAMPLEG3 UPG6 DNG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspd8 bpd8 buspd SAMPLEG3 UPG5 DNG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspd4 bpd4 buspd SAMPLEG3 UPG4 DNG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspd2 bpd2 buspd SAMPLEG3 UPG3 DNG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspd1 bpd1 buspd SAMPLEG3 UPG0 DNG0 VREFP VCM VREFN VDDA VSS bottom_switch m=1
xspdx bpdx buspd SAMPLEG3 VSS VSS VREFP VCM VREFN VDDA VSS bottom_switch m=1

* bottom-plate switches, N side: up and down swap so the side moves the other way
xsna16 bna16 busna SAMPLEG0 DNG6 UPG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsna8 bna8 busna SAMPLEG0 DNG5 UPG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsna4 bna4 busna SAMPLEG0 DNG4 UPG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsna2 bna2 busna SAMPLEG0 DNG3 UPG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsna1 bna1 busna SAMPLEG0 DNG2 UPG2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnb16 bnb16 busnb SAMPLEG1 DNG6 UPG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsnb8 bnb8 busnb SAMPLEG1 DNG5 UPG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsnb4 bnb4 busnb SAMPLEG1 DNG4 UPG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsnb2 bnb2 busnb SAMPLEG1 DNG3 UPG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnb1 bnb1 busnb SAMPLEG1 DNG2 UPG2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnc16 bnc16 busnc SAMPLEG2 DNG6 UPG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsnc8 bnc8 busnc SAMPLEG2 DNG5 UPG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsnc4 bnc4 busnc SAMPLEG2 DNG4 UPG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsnc2 bnc2 busnc SAMPLEG2 DNG3 UPG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnc1 bnc1 busnc SAMPLEG2 DNG1 UPG1 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnd16 bnd16 busnd SAMPLEG3 DNG6 UPG6 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsnd8 bnd8 busnd SAMPLEG3 DNG5 UPG5 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsnd4 bnd4 busnd SAMPLEG3 DNG4 UPG4 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsnd2 bnd2 busnd SAMPLEG3 DNG3 UPG3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnd1 bnd1 busnd SAMPLEG3 DNG0 UPG0 VREFP VCM VREFN VDDA VSS bottom_switch m=1
xsndx bndx busnd SAMPLEG3 VSS VSS VREFP VCM VREFN VDDA VSS bottom_switch m=1

* estimated wire loads
cwtpa tpa VSS 12f
cwtna tna VSS 12f
cwtpb tpb VSS 12f
cwtnb tnb VSS 12f
cwtpc tpc VSS 12f
cwtnc tnc VSS 12f
cwtpd tpd VSS 12f
cwtnd tnd VSS 12f
cwbpa buspa VSS 25f
cwbna busna VSS 25f
cwbpb buspb VSS 25f
cwbnb busnb VSS 25f
cwbpc buspc VSS 25f
cwbnc busnc VSS 25f
cwbpd buspd VSS 25f
cwbnd busnd VSS 25f
cwbpa16 bpa16 VSS 9.6f
cwbpa8 bpa8 VSS 4.8f
cwbpa4 bpa4 VSS 2.4f
cwbpa2 bpa2 VSS 1.2f
cwbpa1 bpa1 VSS 1.2f
cwbpb16 bpb16 VSS 9.6f
cwbpb8 bpb8 VSS 4.8f
cwbpb4 bpb4 VSS 2.4f
cwbpb2 bpb2 VSS 1.2f
cwbpb1 bpb1 VSS 1.2f
cwbpc16 bpc16 VSS 9.6f
cwbpc8 bpc8 VSS 4.8f
cwbpc4 bpc4 VSS 2.4f
cwbpc2 bpc2 VSS 1.2f
cwbpc1 bpc1 VSS 1.2f
cwbpd16 bpd16 VSS 9.6f
cwbpd8 bpd8 VSS 4.8f
cwbpd4 bpd4 VSS 2.4f
cwbpd2 bpd2 VSS 1.2f
cwbpd1 bpd1 VSS 0.6f
cwbpdx bpdx VSS 0.6f
cwbna16 bna16 VSS 9.6f
cwbna8 bna8 VSS 4.8f
cwbna4 bna4 VSS 2.4f
cwbna2 bna2 VSS 1.2f
cwbna1 bna1 VSS 1.2f
cwbnb16 bnb16 VSS 9.6f
cwbnb8 bnb8 VSS 4.8f
cwbnb4 bnb4 VSS 2.4f
cwbnb2 bnb2 VSS 1.2f
cwbnb1 bnb1 VSS 1.2f
cwbnc16 bnc16 VSS 9.6f
cwbnc8 bnc8 VSS 4.8f
cwbnc4 bnc4 VSS 2.4f
cwbnc2 bnc2 VSS 1.2f
cwbnc1 bnc1 VSS 1.2f
cwbnd16 bnd16 VSS 9.6f
cwbnd8 bnd8 VSS 4.8f
cwbnd4 bnd4 VSS 2.4f
cwbnd2 bnd2 VSS 1.2f
cwbnd1 bnd1 VSS 0.6f
cwbndx bndx VSS 0.6f
cwtcp TCP VSS 25f
cwtcn TCN VSS 25f
.ends cdac
