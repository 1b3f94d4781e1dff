* switch driver power, N = 1
* Gear integration, because trapezoidal stalls at the sample edge with the whole array loaded
.option num_threads=1 method=gear

vdda vdda 0 {vdd}
* loads on their own copy of the rail, so only well and gate leakage of the switches shows there
vddl vddl 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
vcm vcm 0 0.6
vrn vrefn 0 0

* input a quarter of full scale from a 100 ohm source
vip inp_src 0 0.75
rip inp_src inp 100
vin inn_src 0 0.45
rin inn_src inn 100

* one N = 1 slot of controller activity, repeated: VDDD level, 100 ps edges, 100 ohm source
vtop0 top0_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rtop0 top0_src TOP0 100
vsample0 sample0_src 0 pwl(0 {vddd} 3.1250n {vddd} 3.2250n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rsample0 sample0_src SAMPLE0 100
vsign0 sign0_src 0 pwl(0 0 68.75n 0 68.85n {vddd} 168.75n {vddd} 168.85n 0)
rsign0 sign0_src SIGN0 100
vtop1 top1_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rtop1 top1_src TOP1 100
vsample1 sample1_src 0 pwl(0 {vddd} 3.1250n {vddd} 3.2250n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rsample1 sample1_src SAMPLE1 100
vsign1 sign1_src 0 pwl(0 {vddd} 68.75n {vddd} 68.85n 0 168.75n 0 168.85n {vddd})
rsign1 sign1_src SIGN1 100
vtop2 top2_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rtop2 top2_src TOP2 100
vsample2 sample2_src 0 pwl(0 {vddd} 3.1250n {vddd} 3.2250n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rsample2 sample2_src SAMPLE2 100
vsign2 sign2_src 0 pwl(0 0 100n 0) r=0
rsign2 sign2_src SIGN2 100
vtop3 top3_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rtop3 top3_src TOP3 100
vsample3 sample3_src 0 pwl(0 {vddd} 3.1250n {vddd} 3.2250n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rsample3 sample3_src SAMPLE3 100
vsign3 sign3_src 0 pwl(0 0 100n 0) r=0
rsign3 sign3_src SIGN3 100
vjoin join_src 0 pwl(0 0 3.1250n 0 3.2250n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rjoin join_src JOIN 100
vtc_reset tc_reset_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 65.6250n 0 65.7250n {vddd} 100n {vddd}) r=0
rtc_reset tc_reset_src TC_RESET 100
vup0 up0_src 0 pwl(0 0 43.7500n 0 43.8500n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rup0 up0_src UP0 100
vdn0 dn0_src 0 pwl(0 0 100n 0) r=0
rdn0 dn0_src DN0 100
vup1 up1_src 0 pwl(0 0 100n 0) r=0
rup1 up1_src UP1 100
vdn1 dn1_src 0 pwl(0 0 37.5000n 0 37.6000n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rdn1 dn1_src DN1 100
vup2 up2_src 0 pwl(0 0 31.2500n 0 31.3500n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rup2 up2_src UP2 100
vdn2 dn2_src 0 pwl(0 0 100n 0) r=0
rdn2 dn2_src DN2 100
vup3 up3_src 0 pwl(0 0 100n 0) r=0
rup3 up3_src UP3 100
vdn3 dn3_src 0 pwl(0 0 25.0000n 0 25.1000n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rdn3 dn3_src DN3 100
vup4 up4_src 0 pwl(0 0 18.7500n 0 18.8500n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rup4 up4_src UP4 100
vdn4 dn4_src 0 pwl(0 0 100n 0) r=0
rdn4 dn4_src DN4 100
vup5 up5_src 0 pwl(0 0 100n 0) r=0
rup5 up5_src UP5 100
vdn5 dn5_src 0 pwl(0 0 12.5000n 0 12.6000n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rdn5 dn5_src DN5 100
vup6 up6_src 0 pwl(0 0 6.2500n 0 6.3500n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rup6 up6_src UP6 100
vdn6 dn6_src 0 pwl(0 0 100n 0) r=0
rdn6 dn6_src DN6 100
vtrim_step trim_step_src 0 pwl(0 0 6.2500n 0 6.3500n {vddd} 65.6250n {vddd} 65.7250n 0 100n 0) r=0
rtrim_step trim_step_src TRIM_STEP 100
vcmp_req cmp_req_src 0 pulse(0 {vddd} 6.25n 0.1n 0.1n 3.025n 6.25n 8)
vcmp_req2 cmp_req_2 cmp_req_src pulse(0 {vddd} 106.25n 0.1n 0.1n 3.025n 6.25n 8)
rcmp_req cmp_req_2 CMP_REQ 100

xdut TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 TRIM_STEP CMP_REQ TOPG0 TOPG1 TOPG2 TOPG3 SG0 SG1 SG2 SG3 SGB0 SGB1 SGB2 SGB3 CMS0 CMS1 CMS2 CMS3 SP0 SP1 SP2 SP3 SPB0 SPB1 SPB2 SPB3 SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3 JOINP JOINN RSTG UPG0 UPG1 UPG2 UPG3 UPG4 UPG5 UPG6 UPGB0 UPGB1 UPGB2 UPGB3 UPGB4 UPGB5 UPGB6 DNG0 DNG1 DNG2 DNG3 DNG4 DNG5 DNG6 DNGB0 DNGB1 DNGB2 DNGB3 DNGB4 DNGB5 DNGB6 CM0 CM1 CM2 CM3 CM4 CM5 CM6 TRIMG CMPCLK TCP TCN vdda vss switch_driver

* 20 fF of wiring on every output
cw_topg0 TOPG0 0 20f
cw_topg1 TOPG1 0 20f
cw_topg2 TOPG2 0 20f
cw_topg3 TOPG3 0 20f
cw_sg0 SG0 0 20f
cw_sg1 SG1 0 20f
cw_sg2 SG2 0 20f
cw_sg3 SG3 0 20f
cw_sgb0 SGB0 0 20f
cw_sgb1 SGB1 0 20f
cw_sgb2 SGB2 0 20f
cw_sgb3 SGB3 0 20f
cw_cms0 CMS0 0 20f
cw_cms1 CMS1 0 20f
cw_cms2 CMS2 0 20f
cw_cms3 CMS3 0 20f
cw_sp0 SP0 0 20f
cw_sp1 SP1 0 20f
cw_sp2 SP2 0 20f
cw_sp3 SP3 0 20f
cw_spb0 SPB0 0 20f
cw_spb1 SPB1 0 20f
cw_spb2 SPB2 0 20f
cw_spb3 SPB3 0 20f
cw_sn0 SN0 0 20f
cw_sn1 SN1 0 20f
cw_sn2 SN2 0 20f
cw_sn3 SN3 0 20f
cw_snb0 SNB0 0 20f
cw_snb1 SNB1 0 20f
cw_snb2 SNB2 0 20f
cw_snb3 SNB3 0 20f
cw_joinp JOINP 0 20f
cw_joinn JOINN 0 20f
cw_rstg RSTG 0 20f
cw_upg0 UPG0 0 20f
cw_upg1 UPG1 0 20f
cw_upg2 UPG2 0 20f
cw_upg3 UPG3 0 20f
cw_upg4 UPG4 0 20f
cw_upg5 UPG5 0 20f
cw_upg6 UPG6 0 20f
cw_upgb0 UPGB0 0 20f
cw_upgb1 UPGB1 0 20f
cw_upgb2 UPGB2 0 20f
cw_upgb3 UPGB3 0 20f
cw_upgb4 UPGB4 0 20f
cw_upgb5 UPGB5 0 20f
cw_upgb6 UPGB6 0 20f
cw_dng0 DNG0 0 20f
cw_dng1 DNG1 0 20f
cw_dng2 DNG2 0 20f
cw_dng3 DNG3 0 20f
cw_dng4 DNG4 0 20f
cw_dng5 DNG5 0 20f
cw_dng6 DNG6 0 20f
cw_dngb0 DNGB0 0 20f
cw_dngb1 DNGB1 0 20f
cw_dngb2 DNGB2 0 20f
cw_dngb3 DNGB3 0 20f
cw_dngb4 DNGB4 0 20f
cw_dngb5 DNGB5 0 20f
cw_dngb6 DNGB6 0 20f
cw_cm0 CM0 0 20f
cw_cm1 CM1 0 20f
cw_cm2 CM2 0 20f
cw_cm3 CM3 0 20f
cw_cm4 CM4 0 20f
cw_cm5 CM5 0 20f
cw_cm6 CM6 0 20f
cw_trimg TRIMG 0 20f
cw_cmpclk CMPCLK 0 20f

* input switches and subset buses
xin0 inp inn busp0 busn0 SP0 SPB0 SN0 SNB0 vddl vss input_switch
xin1 inp inn busp1 busn1 SP1 SPB1 SN1 SNB1 vddl vss input_switch
xin2 inp inn busp2 busn2 SP2 SPB2 SN2 SNB2 vddl vss input_switch
xin3 inp inn busp3 busn3 SP3 SPB3 SN3 SNB3 vddl vss input_switch
cbusp0 busp0 0 20f
cbusn0 busn0 0 20f
cbusp1 busp1 0 20f
cbusn1 busn1 0 20f
cbusp2 busp2 0 20f
cbusn2 busn2 0 20f
cbusp3 busp3 0 20f
cbusn3 busn3 0 20f

* array, 21 nodes a side, each subset on its own top plate
* P side
xbp0g6 botp0g6 busp0 SG0 SGB0 UPGB6 DNG6 CM6 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp0g6 tpp0 botp0g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp0g5 botp0g5 busp0 SG0 SGB0 UPGB5 DNG5 CM5 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp0g5 tpp0 botp0g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp0g4 botp0g4 busp0 SG0 SGB0 UPGB4 DNG4 CM4 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp0g4 tpp0 botp0g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp0g3 botp0g3 busp0 SG0 SGB0 UPGB3 DNG3 CM3 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp0g3 tpp0 botp0g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp1g6 botp1g6 busp1 SG1 SGB1 UPGB6 DNG6 CM6 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp1g6 tpp1 botp1g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp1g5 botp1g5 busp1 SG1 SGB1 UPGB5 DNG5 CM5 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp1g5 tpp1 botp1g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp1g4 botp1g4 busp1 SG1 SGB1 UPGB4 DNG4 CM4 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp1g4 tpp1 botp1g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp1g3 botp1g3 busp1 SG1 SGB1 UPGB3 DNG3 CM3 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp1g3 tpp1 botp1g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp2g6 botp2g6 busp2 SG2 SGB2 UPGB6 DNG6 CM6 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp2g6 tpp2 botp2g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp2g5 botp2g5 busp2 SG2 SGB2 UPGB5 DNG5 CM5 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp2g5 tpp2 botp2g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp2g4 botp2g4 busp2 SG2 SGB2 UPGB4 DNG4 CM4 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp2g4 tpp2 botp2g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp2g3 botp2g3 busp2 SG2 SGB2 UPGB3 DNG3 CM3 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp2g3 tpp2 botp2g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp3g6 botp3g6 busp3 SG3 SGB3 UPGB6 DNG6 CM6 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp3g6 tpp3 botp3g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp3g5 botp3g5 busp3 SG3 SGB3 UPGB5 DNG5 CM5 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp3g5 tpp3 botp3g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp3g4 botp3g4 busp3 SG3 SGB3 UPGB4 DNG4 CM4 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp3g4 tpp3 botp3g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp3g3 botp3g3 busp3 SG3 SGB3 UPGB3 DNG3 CM3 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp3g3 tpp3 botp3g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp0g2 botp0g2 busp0 SG0 SGB0 UPGB2 DNG2 CM2 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp0g2 tpp0 botp0g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp1g2 botp1g2 busp1 SG1 SGB1 UPGB2 DNG2 CM2 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp1g2 tpp1 botp1g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp2g1 botp2g1 busp2 SG2 SGB2 UPGB1 DNG1 CM1 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp2g1 tpp2 botp2g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp3g0 botp3g0 busp3 SG3 SGB3 UPGB0 DNG0 CM0 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcp3g0 tpp3 botp3g0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xbp3d botp3d busp3 SG3 SGB3 vddl vss vddl CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcp3d tpp3 botp3d sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
* N side
xbn0g6 botn0g6 busn0 SG0 SGB0 DNGB6 UPG6 CM6 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn0g6 tpn0 botn0g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn0g5 botn0g5 busn0 SG0 SGB0 DNGB5 UPG5 CM5 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn0g5 tpn0 botn0g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn0g4 botn0g4 busn0 SG0 SGB0 DNGB4 UPG4 CM4 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn0g4 tpn0 botn0g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn0g3 botn0g3 busn0 SG0 SGB0 DNGB3 UPG3 CM3 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn0g3 tpn0 botn0g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn1g6 botn1g6 busn1 SG1 SGB1 DNGB6 UPG6 CM6 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn1g6 tpn1 botn1g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn1g5 botn1g5 busn1 SG1 SGB1 DNGB5 UPG5 CM5 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn1g5 tpn1 botn1g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn1g4 botn1g4 busn1 SG1 SGB1 DNGB4 UPG4 CM4 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn1g4 tpn1 botn1g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn1g3 botn1g3 busn1 SG1 SGB1 DNGB3 UPG3 CM3 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn1g3 tpn1 botn1g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn2g6 botn2g6 busn2 SG2 SGB2 DNGB6 UPG6 CM6 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn2g6 tpn2 botn2g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn2g5 botn2g5 busn2 SG2 SGB2 DNGB5 UPG5 CM5 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn2g5 tpn2 botn2g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn2g4 botn2g4 busn2 SG2 SGB2 DNGB4 UPG4 CM4 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn2g4 tpn2 botn2g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn2g3 botn2g3 busn2 SG2 SGB2 DNGB3 UPG3 CM3 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn2g3 tpn2 botn2g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn3g6 botn3g6 busn3 SG3 SGB3 DNGB6 UPG6 CM6 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn3g6 tpn3 botn3g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn3g5 botn3g5 busn3 SG3 SGB3 DNGB5 UPG5 CM5 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn3g5 tpn3 botn3g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn3g4 botn3g4 busn3 SG3 SGB3 DNGB4 UPG4 CM4 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn3g4 tpn3 botn3g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn3g3 botn3g3 busn3 SG3 SGB3 DNGB3 UPG3 CM3 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn3g3 tpn3 botn3g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn0g2 botn0g2 busn0 SG0 SGB0 DNGB2 UPG2 CM2 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn0g2 tpn0 botn0g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn1g2 botn1g2 busn1 SG1 SGB1 DNGB2 UPG2 CM2 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn1g2 tpn1 botn1g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn2g1 botn2g1 busn2 SG2 SGB2 DNGB1 UPG1 CM1 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn2g1 tpn2 botn2g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn3g0 botn3g0 busn3 SG3 SGB3 DNGB0 UPG0 CM0 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcn3g0 tpn3 botn3g0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xbn3d botn3d busn3 SG3 SGB3 vddl vss vddl CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcn3d tpn3 botn3d sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* top-plate switches and joins of each subset
xtopp0 tpp0 TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinp0 tpp0 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn0 tpn0 TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinn0 tpn0 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp1 tpp1 TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinp1 tpp1 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn1 tpn1 TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinn1 tpn1 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp2 tpp2 TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinp2 tpp2 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn2 tpn2 TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinn2 tpn2 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp3 tpp3 TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinp3 tpp3 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn3 tpn3 TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoinn3 tpn3 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tc_reset, comparator input and trim capacitors on TC, trim and clock inputs
xrstp TCP RSTG vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstn TCN RSTG vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
ctcp TCP 0 40f
ctcn TCN 0 40f
ctrim TRIMG 0 20f
cclk CMPCLK 0 40f

.save i(vdda) i(vddl) v(vdda) v(vddl)
.tran 50p 200n
.control
set num_threads=1
run

* VDDA energy over the second slot
let p_vdda = -i(vdda) * v(vdda)
meas tran e_slot integ p_vdda from=100n to=200n
let p_vddl = -i(vddl) * v(vddl)
meas tran e_load integ p_vddl from=100n to=200n
let driver_power_uw = e_slot / 100n * 1e6
let load_power_uw = e_load / 100n * 1e6
let switch_power_uw = driver_power_uw + load_power_uw
print driver_power_uw load_power_uw switch_power_uw
.endc
.end
