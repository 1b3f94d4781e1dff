* Okeweave capacitor DAC

.subckt cdac INP INN TCP TCN
+ SG0 SG1 SG2 SG3 SGB0 SGB1 SGB2 SGB3 CMS0 CMS1 CMS2 CMS3
+ SP0 SP1 SP2 SP3 SPB0 SPB1 SPB2 SPB3 SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3
+ TOPG0 TOPG1 TOPG2 TOPG3 JOINP JOINN RSTG
+ UPG0 UPG1 UPG2 UPG3 UPG4 UPG5 UPG6 UPGB0 UPGB1 UPGB2 UPGB3 UPGB4 UPGB5 UPGB6
+ DNG0 DNG1 DNG2 DNG3 DNG4 DNG5 DNG6 DNGB0 DNGB1 DNGB2 DNGB3 DNGB4 DNGB5 DNGB6 CM0 CM1 CM2 CM3 CM4 CM5 CM6
+ VREFP VCM VREFN VDDA VSS

* sign selection, one pair of buses a subset
xina INP INN buspa busna SP0 SPB0 SN0 SNB0 VDDA VSS input_switch
xinb INP INN buspb busnb SP1 SPB1 SN1 SNB1 VDDA VSS input_switch
xinc INP INN buspc busnc SP2 SPB2 SN2 SNB2 VDDA VSS input_switch
xind INP INN buspd busnd SP3 SPB3 SN3 SNB3 VDDA VSS input_switch

* unit array with top, join and reset switches
xarray TCP TCN tpa tpb tpc tpd tna tnb tnc tnd
+ bpa16 bpa8 bpa4 bpa2 bpa1 bpb16 bpb8 bpb4 bpb2 bpb1 bpc16 bpc8 bpc4 bpc2 bpc1 bpd16 bpd8 bpd4 bpd2 bpd1 bpdx
+ bna16 bna8 bna4 bna2 bna1 bnb16 bnb8 bnb4 bnb2 bnb1 bnc16 bnc8 bnc4 bnc2 bnc1 bnd16 bnd8 bnd4 bnd2 bnd1 bndx
+ TOPG0 TOPG1 TOPG2 TOPG3 JOINP JOINN RSTG VCM VSS cdac_array

* bottom-plate switches, P side: up takes group g to VREFP
xspa16 bpa16 buspa SG0 SGB0 UPGB6 DNG6 CM6 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspa8 bpa8 buspa SG0 SGB0 UPGB5 DNG5 CM5 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspa4 bpa4 buspa SG0 SGB0 UPGB4 DNG4 CM4 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspa2 bpa2 buspa SG0 SGB0 UPGB3 DNG3 CM3 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspa1 bpa1 buspa SG0 SGB0 UPGB2 DNG2 CM2 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspb16 bpb16 buspb SG1 SGB1 UPGB6 DNG6 CM6 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspb8 bpb8 buspb SG1 SGB1 UPGB5 DNG5 CM5 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspb4 bpb4 buspb SG1 SGB1 UPGB4 DNG4 CM4 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspb2 bpb2 buspb SG1 SGB1 UPGB3 DNG3 CM3 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspb1 bpb1 buspb SG1 SGB1 UPGB2 DNG2 CM2 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspc16 bpc16 buspc SG2 SGB2 UPGB6 DNG6 CM6 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspc8 bpc8 buspc SG2 SGB2 UPGB5 DNG5 CM5 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspc4 bpc4 buspc SG2 SGB2 UPGB4 DNG4 CM4 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspc2 bpc2 buspc SG2 SGB2 UPGB3 DNG3 CM3 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspc1 bpc1 buspc SG2 SGB2 UPGB1 DNG1 CM1 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspd16 bpd16 buspd SG3 SGB3 UPGB6 DNG6 CM6 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xspd8 bpd8 buspd SG3 SGB3 UPGB5 DNG5 CM5 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xspd4 bpd4 buspd SG3 SGB3 UPGB4 DNG4 CM4 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xspd2 bpd2 buspd SG3 SGB3 UPGB3 DNG3 CM3 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xspd1 bpd1 buspd SG3 SGB3 UPGB0 DNG0 CM0 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=1
xspdx bpdx buspd SG3 SGB3 VDDA VSS VDDA CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=1

* bottom-plate switches, N side: up and down swap, so the side moves the other way
xsna16 bna16 busna SG0 SGB0 DNGB6 UPG6 CM6 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsna8 bna8 busna SG0 SGB0 DNGB5 UPG5 CM5 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsna4 bna4 busna SG0 SGB0 DNGB4 UPG4 CM4 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsna2 bna2 busna SG0 SGB0 DNGB3 UPG3 CM3 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsna1 bna1 busna SG0 SGB0 DNGB2 UPG2 CM2 CMS0 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnb16 bnb16 busnb SG1 SGB1 DNGB6 UPG6 CM6 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsnb8 bnb8 busnb SG1 SGB1 DNGB5 UPG5 CM5 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsnb4 bnb4 busnb SG1 SGB1 DNGB4 UPG4 CM4 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsnb2 bnb2 busnb SG1 SGB1 DNGB3 UPG3 CM3 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnb1 bnb1 busnb SG1 SGB1 DNGB2 UPG2 CM2 CMS1 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnc16 bnc16 busnc SG2 SGB2 DNGB6 UPG6 CM6 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsnc8 bnc8 busnc SG2 SGB2 DNGB5 UPG5 CM5 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsnc4 bnc4 busnc SG2 SGB2 DNGB4 UPG4 CM4 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsnc2 bnc2 busnc SG2 SGB2 DNGB3 UPG3 CM3 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnc1 bnc1 busnc SG2 SGB2 DNGB1 UPG1 CM1 CMS2 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnd16 bnd16 busnd SG3 SGB3 DNGB6 UPG6 CM6 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=16
xsnd8 bnd8 busnd SG3 SGB3 DNGB5 UPG5 CM5 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=8
xsnd4 bnd4 busnd SG3 SGB3 DNGB4 UPG4 CM4 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=4
xsnd2 bnd2 busnd SG3 SGB3 DNGB3 UPG3 CM3 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=2
xsnd1 bnd1 busnd SG3 SGB3 DNGB0 UPG0 CM0 CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=1
xsndx bndx busnd SG3 SGB3 VDDA VSS VDDA CMS3 VREFP VCM VREFN VDDA VSS bottom_switch m=1

* estimated wire loads outside the drawn array
* cdac_array is simulated from its extraction (signoff/okeweave.toml gives it
* its layout), which holds the top plates, the bottom-plate nodes up to the
* array's south edge and the TC lines by the joins, so their estimates are
* gone. Left here is what lies outside the array: the subset buses from the
* input switches to the sample gates, kept at 25 fF; each bottom-plate node
* from the array's edge to its bottom_switch cells, about 40 um of met2 at
* 0.05 fF/um whatever the node's size, so 2 fF; and each TC from the array's
* north edge to the comparator, about 100 um of met2 and met3, so 8 fF.
cwbuspa buspa VSS 25f
cwbusna busna VSS 25f
cwbuspb buspb VSS 25f
cwbusnb busnb VSS 25f
cwbuspc buspc VSS 25f
cwbusnc busnc VSS 25f
cwbuspd buspd VSS 25f
cwbusnd busnd VSS 25f
cwbpa16 bpa16 VSS 2f
cwbpa8 bpa8 VSS 2f
cwbpa4 bpa4 VSS 2f
cwbpa2 bpa2 VSS 2f
cwbpa1 bpa1 VSS 2f
cwbpb16 bpb16 VSS 2f
cwbpb8 bpb8 VSS 2f
cwbpb4 bpb4 VSS 2f
cwbpb2 bpb2 VSS 2f
cwbpb1 bpb1 VSS 2f
cwbpc16 bpc16 VSS 2f
cwbpc8 bpc8 VSS 2f
cwbpc4 bpc4 VSS 2f
cwbpc2 bpc2 VSS 2f
cwbpc1 bpc1 VSS 2f
cwbpd16 bpd16 VSS 2f
cwbpd8 bpd8 VSS 2f
cwbpd4 bpd4 VSS 2f
cwbpd2 bpd2 VSS 2f
cwbpd1 bpd1 VSS 2f
cwbpdx bpdx VSS 2f
cwbna16 bna16 VSS 2f
cwbna8 bna8 VSS 2f
cwbna4 bna4 VSS 2f
cwbna2 bna2 VSS 2f
cwbna1 bna1 VSS 2f
cwbnb16 bnb16 VSS 2f
cwbnb8 bnb8 VSS 2f
cwbnb4 bnb4 VSS 2f
cwbnb2 bnb2 VSS 2f
cwbnb1 bnb1 VSS 2f
cwbnc16 bnc16 VSS 2f
cwbnc8 bnc8 VSS 2f
cwbnc4 bnc4 VSS 2f
cwbnc2 bnc2 VSS 2f
cwbnc1 bnc1 VSS 2f
cwbnd16 bnd16 VSS 2f
cwbnd8 bnd8 VSS 2f
cwbnd4 bnd4 VSS 2f
cwbnd2 bnd2 VSS 2f
cwbnd1 bnd1 VSS 2f
cwbndx bndx VSS 2f
cwtcp TCP VSS 8f
cwtcn TCN VSS 8f
.ends cdac
