* switch driver timing, break-before-make and join bootstrap
* Gear integration, because trapezoidal stalls at the sample edge with the whole array loaded
.option num_threads=1 method=gear

vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
vcm vcm 0 0.6
vrn vrefn 0 0
vhigh high 0 {vddd}

* input a quarter of full scale from a 100 ohm source
vip inp_src 0 0.75
rip inp_src inp 100
vin inn_src 0 0.45
rin inn_src inn 100

* controller outputs: VDDD level, 100 ps edges, 100 ohm source
* UP and DN take turns, and no group leaves VCM while the sample gates are closed
vtop0 top0_src 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 82n 0 82.1n {vddd})
rtop0 top0_src TOP0 100
vtop1 top1_src 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 82n 0 82.1n {vddd})
rtop1 top1_src TOP1 100
vtop2 top2_src 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 82n 0 82.1n {vddd})
rtop2 top2_src TOP2 100
vtop3 top3_src 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 82n 0 82.1n {vddd})
rtop3 top3_src TOP3 100
vtc_reset tc_reset_src 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 82n 0 82.1n {vddd})
rtc_reset tc_reset_src TC_RESET 100
vjoin join_src 0 pwl(0 0 8n 0 8.1n {vddd} 80n {vddd} 80.1n 0)
rjoin join_src JOIN 100
vsample0 sample0_src 0 pwl(0 0 10n 0 10.1n {vddd} 16n {vddd} 16.1n 0)
rsample0 sample0_src SAMPLE0 100
vsample1 sample1_src 0 pwl(0 0 10n 0 10.1n {vddd} 16n {vddd} 16.1n 0)
rsample1 sample1_src SAMPLE1 100
vsample2 sample2_src 0 pwl(0 0 10n 0 10.1n {vddd} 16n {vddd} 16.1n 0)
rsample2 sample2_src SAMPLE2 100
vsample3 sample3_src 0 pwl(0 0 10n 0 10.1n {vddd} 16n {vddd} 16.1n 0)
rsample3 sample3_src SAMPLE3 100
vsign0 sign0_src 0 pwl(0 0 2n 0 2.1n {vddd} 18n {vddd} 18.1n 0)
rsign0 sign0_src SIGN0 100
vsign1 sign1_src 0 pwl(0 0 2n 0 2.1n {vddd} 18n {vddd} 18.1n 0)
rsign1 sign1_src SIGN1 100
vsign2 sign2_src 0 pwl(0 0 2n 0 2.1n {vddd} 18n {vddd} 18.1n 0)
rsign2 sign2_src SIGN2 100
vsign3 sign3_src 0 pwl(0 0 2n 0 2.1n {vddd} 18n {vddd} 18.1n 0)
rsign3 sign3_src SIGN3 100
vup0 up0_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup0 up0_src UP0 100
vup1 up1_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup1 up1_src UP1 100
vup2 up2_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup2 up2_src UP2 100
vup3 up3_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup3 up3_src UP3 100
vup4 up4_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup4 up4_src UP4 100
vup5 up5_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup5 up5_src UP5 100
vup6 up6_src 0 pwl(0 0 20n 0 20.1n {vddd} 26n {vddd} 26.1n 0)
rup6 up6_src UP6 100
vdn0 dn0_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn0 dn0_src DN0 100
vdn1 dn1_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn1 dn1_src DN1 100
vdn2 dn2_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn2 dn2_src DN2 100
vdn3 dn3_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn3 dn3_src DN3 100
vdn4 dn4_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn4 dn4_src DN4 100
vdn5 dn5_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn5 dn5_src DN5 100
vdn6 dn6_src 0 pwl(0 0 28n 0 28.1n {vddd} 34n {vddd} 34.1n 0)
rdn6 dn6_src DN6 100
vtrim_step trim_step_src 0 pwl(0 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0)
rtrim_step trim_step_src TRIM_STEP 100
vcmp_req cmp_req_src 0 pulse(0 {vddd} 40n 0.1n 0.1n 3.025n 6.25n 4)
rcmp_req cmp_req_src CMP_REQ 100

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

* bottom switches of the array as gate loads, 21 nodes a side, top plates on VCM
* P side
xbp0g6 botp0g6 busp0 SG0 SGB0 UPGB6 DNG6 CM6 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp0g6 vcm botp0g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp0g5 botp0g5 busp0 SG0 SGB0 UPGB5 DNG5 CM5 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp0g5 vcm botp0g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp0g4 botp0g4 busp0 SG0 SGB0 UPGB4 DNG4 CM4 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp0g4 vcm botp0g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp0g3 botp0g3 busp0 SG0 SGB0 UPGB3 DNG3 CM3 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp0g3 vcm botp0g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp1g6 botp1g6 busp1 SG1 SGB1 UPGB6 DNG6 CM6 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp1g6 vcm botp1g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp1g5 botp1g5 busp1 SG1 SGB1 UPGB5 DNG5 CM5 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp1g5 vcm botp1g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp1g4 botp1g4 busp1 SG1 SGB1 UPGB4 DNG4 CM4 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp1g4 vcm botp1g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp1g3 botp1g3 busp1 SG1 SGB1 UPGB3 DNG3 CM3 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp1g3 vcm botp1g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp2g6 botp2g6 busp2 SG2 SGB2 UPGB6 DNG6 CM6 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp2g6 vcm botp2g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp2g5 botp2g5 busp2 SG2 SGB2 UPGB5 DNG5 CM5 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp2g5 vcm botp2g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp2g4 botp2g4 busp2 SG2 SGB2 UPGB4 DNG4 CM4 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp2g4 vcm botp2g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp2g3 botp2g3 busp2 SG2 SGB2 UPGB3 DNG3 CM3 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp2g3 vcm botp2g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp3g6 botp3g6 busp3 SG3 SGB3 UPGB6 DNG6 CM6 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp3g6 vcm botp3g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp3g5 botp3g5 busp3 SG3 SGB3 UPGB5 DNG5 CM5 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp3g5 vcm botp3g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp3g4 botp3g4 busp3 SG3 SGB3 UPGB4 DNG4 CM4 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp3g4 vcm botp3g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp3g3 botp3g3 busp3 SG3 SGB3 UPGB3 DNG3 CM3 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp3g3 vcm botp3g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp0g2 botp0g2 busp0 SG0 SGB0 UPGB2 DNG2 CM2 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp0g2 vcm botp0g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp1g2 botp1g2 busp1 SG1 SGB1 UPGB2 DNG2 CM2 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp1g2 vcm botp1g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp2g1 botp2g1 busp2 SG2 SGB2 UPGB1 DNG1 CM1 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp2g1 vcm botp2g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp3g0 botp3g0 busp3 SG3 SGB3 UPGB0 DNG0 CM0 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcp3g0 vcm botp3g0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xbp3d botp3d busp3 SG3 SGB3 vddl vss vddl CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcp3d vcm botp3d sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
* N side
xbn0g6 botn0g6 busn0 SG0 SGB0 DNGB6 UPG6 CM6 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn0g6 vcm botn0g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn0g5 botn0g5 busn0 SG0 SGB0 DNGB5 UPG5 CM5 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn0g5 vcm botn0g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn0g4 botn0g4 busn0 SG0 SGB0 DNGB4 UPG4 CM4 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn0g4 vcm botn0g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn0g3 botn0g3 busn0 SG0 SGB0 DNGB3 UPG3 CM3 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn0g3 vcm botn0g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn1g6 botn1g6 busn1 SG1 SGB1 DNGB6 UPG6 CM6 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn1g6 vcm botn1g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn1g5 botn1g5 busn1 SG1 SGB1 DNGB5 UPG5 CM5 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn1g5 vcm botn1g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn1g4 botn1g4 busn1 SG1 SGB1 DNGB4 UPG4 CM4 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn1g4 vcm botn1g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn1g3 botn1g3 busn1 SG1 SGB1 DNGB3 UPG3 CM3 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn1g3 vcm botn1g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn2g6 botn2g6 busn2 SG2 SGB2 DNGB6 UPG6 CM6 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn2g6 vcm botn2g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn2g5 botn2g5 busn2 SG2 SGB2 DNGB5 UPG5 CM5 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn2g5 vcm botn2g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn2g4 botn2g4 busn2 SG2 SGB2 DNGB4 UPG4 CM4 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn2g4 vcm botn2g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn2g3 botn2g3 busn2 SG2 SGB2 DNGB3 UPG3 CM3 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn2g3 vcm botn2g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn3g6 botn3g6 busn3 SG3 SGB3 DNGB6 UPG6 CM6 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn3g6 vcm botn3g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn3g5 botn3g5 busn3 SG3 SGB3 DNGB5 UPG5 CM5 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn3g5 vcm botn3g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn3g4 botn3g4 busn3 SG3 SGB3 DNGB4 UPG4 CM4 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn3g4 vcm botn3g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn3g3 botn3g3 busn3 SG3 SGB3 DNGB3 UPG3 CM3 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn3g3 vcm botn3g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn0g2 botn0g2 busn0 SG0 SGB0 DNGB2 UPG2 CM2 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn0g2 vcm botn0g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn1g2 botn1g2 busn1 SG1 SGB1 DNGB2 UPG2 CM2 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn1g2 vcm botn1g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn2g1 botn2g1 busn2 SG2 SGB2 DNGB1 UPG1 CM1 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn2g1 vcm botn2g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn3g0 botn3g0 busn3 SG3 SGB3 DNGB0 UPG0 CM0 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcn3g0 vcm botn3g0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xbn3d botn3d busn3 SG3 SGB3 vddl vss vddl CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcn3d vcm botn3d sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* top-plate switches and tc_reset
xtopp0 tpp0 TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn0 tpn0 TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopp1 tpp1 TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn1 tpn1 TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopp2 tpp2 TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn2 tpn2 TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopp3 tpp3 TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn3 tpn3 TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstp TCP RSTG vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstn TCN RSTG vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* joins and the array: each subset top plate has 300 fF to its bottom plates, which the bench moves
xjp0 tpp0 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn0 tpn0 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap0 tpp0 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan0 tpn0 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xjp1 tpp1 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn1 tpn1 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1 tpp1 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan1 tpn1 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xjp2 tpp2 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn2 tpn2 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2 tpp2 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan2 tpn2 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xjp3 tpp3 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn3 tpn3 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap3 tpp3 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan3 tpn3 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
* comparator input and trim capacitors on TC
ctcp TCP 0 40f
ctcn TCN 0 40f
vbp botp_src 0 pwl(0 0.6 12n 0.6 17n 0 77n 1.2 79n 0.6)
rbp botp_src botp 10
vbn botn_src 0 pwl(0 0.6 12n 0.6 17n 1.2 77n 0 79n 0.6)
rbn botn_src botn 10

* trim step and comparator clock inputs
ctrim TRIMG 0 20f
cclk CMPCLK 0 40f

.save v(CM0) v(CM1) v(CM2) v(CM3) v(CM4) v(CM5) v(CM6) v(CMPCLK) v(CMP_REQ) v(CMS0) v(CMS1) v(CMS2) v(CMS3) v(DN0) v(DN1) v(DN2) v(DN3) v(DN4) v(DN5) v(DN6) v(DNG0) v(DNG1) v(DNG2) v(DNG3) v(DNG4) v(DNG5) v(DNG6) v(DNGB0) v(DNGB1) v(DNGB2) v(DNGB3) v(DNGB4) v(DNGB5) v(DNGB6) v(JOINN) v(JOINP) v(RSTG) v(SAMPLE0) v(SAMPLE1) v(SAMPLE2) v(SAMPLE3) v(SG0) v(SG1) v(SG2) v(SG3) v(SGB0) v(SGB1) v(SGB2) v(SGB3) v(SIGN0) v(SIGN1) v(SIGN2) v(SIGN3) v(SN0) v(SN1) v(SN2) v(SN3) v(SNB0) v(SNB1) v(SNB2) v(SNB3) v(SP0) v(SP1) v(SP2) v(SP3) v(SPB0) v(SPB1) v(SPB2) v(SPB3) v(TCN) v(TCP) v(TC_RESET) v(TOP0) v(TOP1) v(TOP2) v(TOP3) v(TOPG0) v(TOPG1) v(TOPG2) v(TOPG3) v(TRIMG) v(TRIM_STEP) v(UP0) v(UP1) v(UP2) v(UP3) v(UP4) v(UP5) v(UP6) v(UPG0) v(UPG1) v(UPG2) v(UPG3) v(UPG4) v(UPG5) v(UPG6) v(UPGB0) v(UPGB1) v(UPGB2) v(UPGB3) v(UPGB4) v(UPGB5) v(UPGB6) v(high) v(vdda)
.tran 20p 85n
.control
set num_threads=1
run
let hin = v(high)[0] / 2
let hout = v(vdda)[0] / 2
let nlow = 0.25
let phigh = 0.95

* driver delays, both edges
meas tran dr_topg0 trig v(TOP0) val=$&hin cross=1 targ v(TOPG0) val=$&hout cross=1
meas tran df_topg0 trig v(TOP0) val=$&hin cross=2 targ v(TOPG0) val=$&hout cross=2
meas tran dr_topg1 trig v(TOP1) val=$&hin cross=1 targ v(TOPG1) val=$&hout cross=1
meas tran df_topg1 trig v(TOP1) val=$&hin cross=2 targ v(TOPG1) val=$&hout cross=2
meas tran dr_topg2 trig v(TOP2) val=$&hin cross=1 targ v(TOPG2) val=$&hout cross=1
meas tran df_topg2 trig v(TOP2) val=$&hin cross=2 targ v(TOPG2) val=$&hout cross=2
meas tran dr_topg3 trig v(TOP3) val=$&hin cross=1 targ v(TOPG3) val=$&hout cross=1
meas tran df_topg3 trig v(TOP3) val=$&hin cross=2 targ v(TOPG3) val=$&hout cross=2
meas tran dr_sg0 trig v(SAMPLE0) val=$&hin cross=1 targ v(SG0) val=$&hout cross=1
meas tran df_sg0 trig v(SAMPLE0) val=$&hin cross=2 targ v(SG0) val=$&hout cross=2
meas tran dr_sg1 trig v(SAMPLE1) val=$&hin cross=1 targ v(SG1) val=$&hout cross=1
meas tran df_sg1 trig v(SAMPLE1) val=$&hin cross=2 targ v(SG1) val=$&hout cross=2
meas tran dr_sg2 trig v(SAMPLE2) val=$&hin cross=1 targ v(SG2) val=$&hout cross=1
meas tran df_sg2 trig v(SAMPLE2) val=$&hin cross=2 targ v(SG2) val=$&hout cross=2
meas tran dr_sg3 trig v(SAMPLE3) val=$&hin cross=1 targ v(SG3) val=$&hout cross=1
meas tran df_sg3 trig v(SAMPLE3) val=$&hin cross=2 targ v(SG3) val=$&hout cross=2
meas tran dr_sgb0 trig v(SAMPLE0) val=$&hin cross=1 targ v(SGB0) val=$&hout cross=1
meas tran df_sgb0 trig v(SAMPLE0) val=$&hin cross=2 targ v(SGB0) val=$&hout cross=2
meas tran dr_sgb1 trig v(SAMPLE1) val=$&hin cross=1 targ v(SGB1) val=$&hout cross=1
meas tran df_sgb1 trig v(SAMPLE1) val=$&hin cross=2 targ v(SGB1) val=$&hout cross=2
meas tran dr_sgb2 trig v(SAMPLE2) val=$&hin cross=1 targ v(SGB2) val=$&hout cross=1
meas tran df_sgb2 trig v(SAMPLE2) val=$&hin cross=2 targ v(SGB2) val=$&hout cross=2
meas tran dr_sgb3 trig v(SAMPLE3) val=$&hin cross=1 targ v(SGB3) val=$&hout cross=1
meas tran df_sgb3 trig v(SAMPLE3) val=$&hin cross=2 targ v(SGB3) val=$&hout cross=2
meas tran dr_cms0 trig v(SAMPLE0) val=$&hin cross=1 targ v(CMS0) val=$&hout cross=1
meas tran df_cms0 trig v(SAMPLE0) val=$&hin cross=2 targ v(CMS0) val=$&hout cross=2
meas tran dr_cms1 trig v(SAMPLE1) val=$&hin cross=1 targ v(CMS1) val=$&hout cross=1
meas tran df_cms1 trig v(SAMPLE1) val=$&hin cross=2 targ v(CMS1) val=$&hout cross=2
meas tran dr_cms2 trig v(SAMPLE2) val=$&hin cross=1 targ v(CMS2) val=$&hout cross=1
meas tran df_cms2 trig v(SAMPLE2) val=$&hin cross=2 targ v(CMS2) val=$&hout cross=2
meas tran dr_cms3 trig v(SAMPLE3) val=$&hin cross=1 targ v(CMS3) val=$&hout cross=1
meas tran df_cms3 trig v(SAMPLE3) val=$&hin cross=2 targ v(CMS3) val=$&hout cross=2
meas tran dr_sp0 trig v(SIGN0) val=$&hin cross=1 targ v(SP0) val=$&hout cross=1
meas tran df_sp0 trig v(SIGN0) val=$&hin cross=2 targ v(SP0) val=$&hout cross=2
meas tran dr_sp1 trig v(SIGN1) val=$&hin cross=1 targ v(SP1) val=$&hout cross=1
meas tran df_sp1 trig v(SIGN1) val=$&hin cross=2 targ v(SP1) val=$&hout cross=2
meas tran dr_sp2 trig v(SIGN2) val=$&hin cross=1 targ v(SP2) val=$&hout cross=1
meas tran df_sp2 trig v(SIGN2) val=$&hin cross=2 targ v(SP2) val=$&hout cross=2
meas tran dr_sp3 trig v(SIGN3) val=$&hin cross=1 targ v(SP3) val=$&hout cross=1
meas tran df_sp3 trig v(SIGN3) val=$&hin cross=2 targ v(SP3) val=$&hout cross=2
meas tran dr_spb0 trig v(SIGN0) val=$&hin cross=1 targ v(SPB0) val=$&hout cross=1
meas tran df_spb0 trig v(SIGN0) val=$&hin cross=2 targ v(SPB0) val=$&hout cross=2
meas tran dr_spb1 trig v(SIGN1) val=$&hin cross=1 targ v(SPB1) val=$&hout cross=1
meas tran df_spb1 trig v(SIGN1) val=$&hin cross=2 targ v(SPB1) val=$&hout cross=2
meas tran dr_spb2 trig v(SIGN2) val=$&hin cross=1 targ v(SPB2) val=$&hout cross=1
meas tran df_spb2 trig v(SIGN2) val=$&hin cross=2 targ v(SPB2) val=$&hout cross=2
meas tran dr_spb3 trig v(SIGN3) val=$&hin cross=1 targ v(SPB3) val=$&hout cross=1
meas tran df_spb3 trig v(SIGN3) val=$&hin cross=2 targ v(SPB3) val=$&hout cross=2
meas tran dr_sn0 trig v(SIGN0) val=$&hin cross=1 targ v(SN0) val=$&hout cross=1
meas tran df_sn0 trig v(SIGN0) val=$&hin cross=2 targ v(SN0) val=$&hout cross=2
meas tran dr_sn1 trig v(SIGN1) val=$&hin cross=1 targ v(SN1) val=$&hout cross=1
meas tran df_sn1 trig v(SIGN1) val=$&hin cross=2 targ v(SN1) val=$&hout cross=2
meas tran dr_sn2 trig v(SIGN2) val=$&hin cross=1 targ v(SN2) val=$&hout cross=1
meas tran df_sn2 trig v(SIGN2) val=$&hin cross=2 targ v(SN2) val=$&hout cross=2
meas tran dr_sn3 trig v(SIGN3) val=$&hin cross=1 targ v(SN3) val=$&hout cross=1
meas tran df_sn3 trig v(SIGN3) val=$&hin cross=2 targ v(SN3) val=$&hout cross=2
meas tran dr_snb0 trig v(SIGN0) val=$&hin cross=1 targ v(SNB0) val=$&hout cross=1
meas tran df_snb0 trig v(SIGN0) val=$&hin cross=2 targ v(SNB0) val=$&hout cross=2
meas tran dr_snb1 trig v(SIGN1) val=$&hin cross=1 targ v(SNB1) val=$&hout cross=1
meas tran df_snb1 trig v(SIGN1) val=$&hin cross=2 targ v(SNB1) val=$&hout cross=2
meas tran dr_snb2 trig v(SIGN2) val=$&hin cross=1 targ v(SNB2) val=$&hout cross=1
meas tran df_snb2 trig v(SIGN2) val=$&hin cross=2 targ v(SNB2) val=$&hout cross=2
meas tran dr_snb3 trig v(SIGN3) val=$&hin cross=1 targ v(SNB3) val=$&hout cross=1
meas tran df_snb3 trig v(SIGN3) val=$&hin cross=2 targ v(SNB3) val=$&hout cross=2
meas tran dr_rstg trig v(TC_RESET) val=$&hin cross=1 targ v(RSTG) val=$&hout cross=1
meas tran df_rstg trig v(TC_RESET) val=$&hin cross=2 targ v(RSTG) val=$&hout cross=2
meas tran dr_upg0 trig v(UP0) val=$&hin cross=1 targ v(UPG0) val=$&hout cross=1
meas tran df_upg0 trig v(UP0) val=$&hin cross=2 targ v(UPG0) val=$&hout cross=2
meas tran dr_upg1 trig v(UP1) val=$&hin cross=1 targ v(UPG1) val=$&hout cross=1
meas tran df_upg1 trig v(UP1) val=$&hin cross=2 targ v(UPG1) val=$&hout cross=2
meas tran dr_upg2 trig v(UP2) val=$&hin cross=1 targ v(UPG2) val=$&hout cross=1
meas tran df_upg2 trig v(UP2) val=$&hin cross=2 targ v(UPG2) val=$&hout cross=2
meas tran dr_upg3 trig v(UP3) val=$&hin cross=1 targ v(UPG3) val=$&hout cross=1
meas tran df_upg3 trig v(UP3) val=$&hin cross=2 targ v(UPG3) val=$&hout cross=2
meas tran dr_upg4 trig v(UP4) val=$&hin cross=1 targ v(UPG4) val=$&hout cross=1
meas tran df_upg4 trig v(UP4) val=$&hin cross=2 targ v(UPG4) val=$&hout cross=2
meas tran dr_upg5 trig v(UP5) val=$&hin cross=1 targ v(UPG5) val=$&hout cross=1
meas tran df_upg5 trig v(UP5) val=$&hin cross=2 targ v(UPG5) val=$&hout cross=2
meas tran dr_upg6 trig v(UP6) val=$&hin cross=1 targ v(UPG6) val=$&hout cross=1
meas tran df_upg6 trig v(UP6) val=$&hin cross=2 targ v(UPG6) val=$&hout cross=2
meas tran dr_upgb0 trig v(UP0) val=$&hin cross=1 targ v(UPGB0) val=$&hout cross=1
meas tran df_upgb0 trig v(UP0) val=$&hin cross=2 targ v(UPGB0) val=$&hout cross=2
meas tran dr_upgb1 trig v(UP1) val=$&hin cross=1 targ v(UPGB1) val=$&hout cross=1
meas tran df_upgb1 trig v(UP1) val=$&hin cross=2 targ v(UPGB1) val=$&hout cross=2
meas tran dr_upgb2 trig v(UP2) val=$&hin cross=1 targ v(UPGB2) val=$&hout cross=1
meas tran df_upgb2 trig v(UP2) val=$&hin cross=2 targ v(UPGB2) val=$&hout cross=2
meas tran dr_upgb3 trig v(UP3) val=$&hin cross=1 targ v(UPGB3) val=$&hout cross=1
meas tran df_upgb3 trig v(UP3) val=$&hin cross=2 targ v(UPGB3) val=$&hout cross=2
meas tran dr_upgb4 trig v(UP4) val=$&hin cross=1 targ v(UPGB4) val=$&hout cross=1
meas tran df_upgb4 trig v(UP4) val=$&hin cross=2 targ v(UPGB4) val=$&hout cross=2
meas tran dr_upgb5 trig v(UP5) val=$&hin cross=1 targ v(UPGB5) val=$&hout cross=1
meas tran df_upgb5 trig v(UP5) val=$&hin cross=2 targ v(UPGB5) val=$&hout cross=2
meas tran dr_upgb6 trig v(UP6) val=$&hin cross=1 targ v(UPGB6) val=$&hout cross=1
meas tran df_upgb6 trig v(UP6) val=$&hin cross=2 targ v(UPGB6) val=$&hout cross=2
meas tran dr_dng0 trig v(DN0) val=$&hin cross=1 targ v(DNG0) val=$&hout cross=1
meas tran df_dng0 trig v(DN0) val=$&hin cross=2 targ v(DNG0) val=$&hout cross=2
meas tran dr_dng1 trig v(DN1) val=$&hin cross=1 targ v(DNG1) val=$&hout cross=1
meas tran df_dng1 trig v(DN1) val=$&hin cross=2 targ v(DNG1) val=$&hout cross=2
meas tran dr_dng2 trig v(DN2) val=$&hin cross=1 targ v(DNG2) val=$&hout cross=1
meas tran df_dng2 trig v(DN2) val=$&hin cross=2 targ v(DNG2) val=$&hout cross=2
meas tran dr_dng3 trig v(DN3) val=$&hin cross=1 targ v(DNG3) val=$&hout cross=1
meas tran df_dng3 trig v(DN3) val=$&hin cross=2 targ v(DNG3) val=$&hout cross=2
meas tran dr_dng4 trig v(DN4) val=$&hin cross=1 targ v(DNG4) val=$&hout cross=1
meas tran df_dng4 trig v(DN4) val=$&hin cross=2 targ v(DNG4) val=$&hout cross=2
meas tran dr_dng5 trig v(DN5) val=$&hin cross=1 targ v(DNG5) val=$&hout cross=1
meas tran df_dng5 trig v(DN5) val=$&hin cross=2 targ v(DNG5) val=$&hout cross=2
meas tran dr_dng6 trig v(DN6) val=$&hin cross=1 targ v(DNG6) val=$&hout cross=1
meas tran df_dng6 trig v(DN6) val=$&hin cross=2 targ v(DNG6) val=$&hout cross=2
meas tran dr_dngb0 trig v(DN0) val=$&hin cross=1 targ v(DNGB0) val=$&hout cross=1
meas tran df_dngb0 trig v(DN0) val=$&hin cross=2 targ v(DNGB0) val=$&hout cross=2
meas tran dr_dngb1 trig v(DN1) val=$&hin cross=1 targ v(DNGB1) val=$&hout cross=1
meas tran df_dngb1 trig v(DN1) val=$&hin cross=2 targ v(DNGB1) val=$&hout cross=2
meas tran dr_dngb2 trig v(DN2) val=$&hin cross=1 targ v(DNGB2) val=$&hout cross=1
meas tran df_dngb2 trig v(DN2) val=$&hin cross=2 targ v(DNGB2) val=$&hout cross=2
meas tran dr_dngb3 trig v(DN3) val=$&hin cross=1 targ v(DNGB3) val=$&hout cross=1
meas tran df_dngb3 trig v(DN3) val=$&hin cross=2 targ v(DNGB3) val=$&hout cross=2
meas tran dr_dngb4 trig v(DN4) val=$&hin cross=1 targ v(DNGB4) val=$&hout cross=1
meas tran df_dngb4 trig v(DN4) val=$&hin cross=2 targ v(DNGB4) val=$&hout cross=2
meas tran dr_dngb5 trig v(DN5) val=$&hin cross=1 targ v(DNGB5) val=$&hout cross=1
meas tran df_dngb5 trig v(DN5) val=$&hin cross=2 targ v(DNGB5) val=$&hout cross=2
meas tran dr_dngb6 trig v(DN6) val=$&hin cross=1 targ v(DNGB6) val=$&hout cross=1
meas tran df_dngb6 trig v(DN6) val=$&hin cross=2 targ v(DNGB6) val=$&hout cross=2
meas tran dr_cm0 trig v(UP0) val=$&hin cross=1 targ v(CM0) val=$&hout cross=1
meas tran df_cm0 trig v(UP0) val=$&hin cross=2 targ v(CM0) val=$&hout cross=2
meas tran dr_cm1 trig v(UP1) val=$&hin cross=1 targ v(CM1) val=$&hout cross=1
meas tran df_cm1 trig v(UP1) val=$&hin cross=2 targ v(CM1) val=$&hout cross=2
meas tran dr_cm2 trig v(UP2) val=$&hin cross=1 targ v(CM2) val=$&hout cross=1
meas tran df_cm2 trig v(UP2) val=$&hin cross=2 targ v(CM2) val=$&hout cross=2
meas tran dr_cm3 trig v(UP3) val=$&hin cross=1 targ v(CM3) val=$&hout cross=1
meas tran df_cm3 trig v(UP3) val=$&hin cross=2 targ v(CM3) val=$&hout cross=2
meas tran dr_cm4 trig v(UP4) val=$&hin cross=1 targ v(CM4) val=$&hout cross=1
meas tran df_cm4 trig v(UP4) val=$&hin cross=2 targ v(CM4) val=$&hout cross=2
meas tran dr_cm5 trig v(UP5) val=$&hin cross=1 targ v(CM5) val=$&hout cross=1
meas tran df_cm5 trig v(UP5) val=$&hin cross=2 targ v(CM5) val=$&hout cross=2
meas tran dr_cm6 trig v(UP6) val=$&hin cross=1 targ v(CM6) val=$&hout cross=1
meas tran df_cm6 trig v(UP6) val=$&hin cross=2 targ v(CM6) val=$&hout cross=2
meas tran dr_trimg trig v(TRIM_STEP) val=$&hin cross=1 targ v(TRIMG) val=$&hout cross=1
meas tran df_trimg trig v(TRIM_STEP) val=$&hin cross=2 targ v(TRIMG) val=$&hout cross=2
let worst = 0
let worst = max(worst, max(dr_topg0, df_topg0))
let worst = max(worst, max(dr_topg1, df_topg1))
let worst = max(worst, max(dr_topg2, df_topg2))
let worst = max(worst, max(dr_topg3, df_topg3))
let worst = max(worst, max(dr_sg0, df_sg0))
let worst = max(worst, max(dr_sg1, df_sg1))
let worst = max(worst, max(dr_sg2, df_sg2))
let worst = max(worst, max(dr_sg3, df_sg3))
let worst = max(worst, max(dr_sgb0, df_sgb0))
let worst = max(worst, max(dr_sgb1, df_sgb1))
let worst = max(worst, max(dr_sgb2, df_sgb2))
let worst = max(worst, max(dr_sgb3, df_sgb3))
let worst = max(worst, max(dr_cms0, df_cms0))
let worst = max(worst, max(dr_cms1, df_cms1))
let worst = max(worst, max(dr_cms2, df_cms2))
let worst = max(worst, max(dr_cms3, df_cms3))
let worst = max(worst, max(dr_sp0, df_sp0))
let worst = max(worst, max(dr_sp1, df_sp1))
let worst = max(worst, max(dr_sp2, df_sp2))
let worst = max(worst, max(dr_sp3, df_sp3))
let worst = max(worst, max(dr_spb0, df_spb0))
let worst = max(worst, max(dr_spb1, df_spb1))
let worst = max(worst, max(dr_spb2, df_spb2))
let worst = max(worst, max(dr_spb3, df_spb3))
let worst = max(worst, max(dr_sn0, df_sn0))
let worst = max(worst, max(dr_sn1, df_sn1))
let worst = max(worst, max(dr_sn2, df_sn2))
let worst = max(worst, max(dr_sn3, df_sn3))
let worst = max(worst, max(dr_snb0, df_snb0))
let worst = max(worst, max(dr_snb1, df_snb1))
let worst = max(worst, max(dr_snb2, df_snb2))
let worst = max(worst, max(dr_snb3, df_snb3))
let worst = max(worst, max(dr_rstg, df_rstg))
let worst = max(worst, max(dr_upg0, df_upg0))
let worst = max(worst, max(dr_upg1, df_upg1))
let worst = max(worst, max(dr_upg2, df_upg2))
let worst = max(worst, max(dr_upg3, df_upg3))
let worst = max(worst, max(dr_upg4, df_upg4))
let worst = max(worst, max(dr_upg5, df_upg5))
let worst = max(worst, max(dr_upg6, df_upg6))
let worst = max(worst, max(dr_upgb0, df_upgb0))
let worst = max(worst, max(dr_upgb1, df_upgb1))
let worst = max(worst, max(dr_upgb2, df_upgb2))
let worst = max(worst, max(dr_upgb3, df_upgb3))
let worst = max(worst, max(dr_upgb4, df_upgb4))
let worst = max(worst, max(dr_upgb5, df_upgb5))
let worst = max(worst, max(dr_upgb6, df_upgb6))
let worst = max(worst, max(dr_dng0, df_dng0))
let worst = max(worst, max(dr_dng1, df_dng1))
let worst = max(worst, max(dr_dng2, df_dng2))
let worst = max(worst, max(dr_dng3, df_dng3))
let worst = max(worst, max(dr_dng4, df_dng4))
let worst = max(worst, max(dr_dng5, df_dng5))
let worst = max(worst, max(dr_dng6, df_dng6))
let worst = max(worst, max(dr_dngb0, df_dngb0))
let worst = max(worst, max(dr_dngb1, df_dngb1))
let worst = max(worst, max(dr_dngb2, df_dngb2))
let worst = max(worst, max(dr_dngb3, df_dngb3))
let worst = max(worst, max(dr_dngb4, df_dngb4))
let worst = max(worst, max(dr_dngb5, df_dngb5))
let worst = max(worst, max(dr_dngb6, df_dngb6))
let worst = max(worst, max(dr_cm0, df_cm0))
let worst = max(worst, max(dr_cm1, df_cm1))
let worst = max(worst, max(dr_cm2, df_cm2))
let worst = max(worst, max(dr_cm3, df_cm3))
let worst = max(worst, max(dr_cm4, df_cm4))
let worst = max(worst, max(dr_cm5, df_cm5))
let worst = max(worst, max(dr_cm6, df_cm6))
let worst = max(worst, max(dr_trimg, df_trimg))
let driver_delay_ns = worst * 1e9
let up_launch = max(df_upgb6, dr_upg6)
let dn_launch = max(df_dngb6, dr_dng6)
let upg6_delay_ns = max(up_launch, dn_launch) * 1e9
print driver_delay_ns upg6_delay_ns

* break-before-make: an n gate is off below 0.25 V, and a p gate above 0.95 V,
* because no p switch has its source above 1.2 V
* subset 0: sample gate against the subset VCM enable
meas tran sg_off0 when v(SG0)=$&nlow fall=1
meas tran sgb_off0 when v(SGB0)=$&phigh rise=1
meas tran cms_on0 when v(CMS0)=$&nlow rise=1 td=16n
meas tran cms_off0 when v(CMS0)=$&nlow fall=1
meas tran sg_on0 when v(SG0)=$&nlow rise=1
meas tran sgb_on0 when v(SGB0)=$&phigh fall=1
let gap_cms_on0 = cms_on0 - max(sg_off0, sgb_off0)
let gap_sg_on0 = min(sg_on0, sgb_on0) - cms_off0
* subset 0: straight against crossed input path
meas tran sn_off0 when v(SN0)=$&nlow fall=1
meas tran snb_off0 when v(SNB0)=$&phigh rise=1
meas tran sp_on0 when v(SP0)=$&nlow rise=1
meas tran spb_on0 when v(SPB0)=$&phigh fall=1
meas tran sp_off0 when v(SP0)=$&nlow fall=1
meas tran spb_off0 when v(SPB0)=$&phigh rise=1
meas tran sn_on0 when v(SN0)=$&nlow rise=1 td=3n
meas tran snb_on0 when v(SNB0)=$&phigh fall=1 td=3n
let gap_sp_on0 = min(sp_on0, spb_on0) - max(sn_off0, snb_off0)
let gap_sn_on0 = min(sn_on0, snb_on0) - max(sp_off0, spb_off0)
* subset 1: sample gate against the subset VCM enable
meas tran sg_off1 when v(SG1)=$&nlow fall=1
meas tran sgb_off1 when v(SGB1)=$&phigh rise=1
meas tran cms_on1 when v(CMS1)=$&nlow rise=1 td=16n
meas tran cms_off1 when v(CMS1)=$&nlow fall=1
meas tran sg_on1 when v(SG1)=$&nlow rise=1
meas tran sgb_on1 when v(SGB1)=$&phigh fall=1
let gap_cms_on1 = cms_on1 - max(sg_off1, sgb_off1)
let gap_sg_on1 = min(sg_on1, sgb_on1) - cms_off1
* subset 1: straight against crossed input path
meas tran sn_off1 when v(SN1)=$&nlow fall=1
meas tran snb_off1 when v(SNB1)=$&phigh rise=1
meas tran sp_on1 when v(SP1)=$&nlow rise=1
meas tran spb_on1 when v(SPB1)=$&phigh fall=1
meas tran sp_off1 when v(SP1)=$&nlow fall=1
meas tran spb_off1 when v(SPB1)=$&phigh rise=1
meas tran sn_on1 when v(SN1)=$&nlow rise=1 td=3n
meas tran snb_on1 when v(SNB1)=$&phigh fall=1 td=3n
let gap_sp_on1 = min(sp_on1, spb_on1) - max(sn_off1, snb_off1)
let gap_sn_on1 = min(sn_on1, snb_on1) - max(sp_off1, spb_off1)
* subset 2: sample gate against the subset VCM enable
meas tran sg_off2 when v(SG2)=$&nlow fall=1
meas tran sgb_off2 when v(SGB2)=$&phigh rise=1
meas tran cms_on2 when v(CMS2)=$&nlow rise=1 td=16n
meas tran cms_off2 when v(CMS2)=$&nlow fall=1
meas tran sg_on2 when v(SG2)=$&nlow rise=1
meas tran sgb_on2 when v(SGB2)=$&phigh fall=1
let gap_cms_on2 = cms_on2 - max(sg_off2, sgb_off2)
let gap_sg_on2 = min(sg_on2, sgb_on2) - cms_off2
* subset 2: straight against crossed input path
meas tran sn_off2 when v(SN2)=$&nlow fall=1
meas tran snb_off2 when v(SNB2)=$&phigh rise=1
meas tran sp_on2 when v(SP2)=$&nlow rise=1
meas tran spb_on2 when v(SPB2)=$&phigh fall=1
meas tran sp_off2 when v(SP2)=$&nlow fall=1
meas tran spb_off2 when v(SPB2)=$&phigh rise=1
meas tran sn_on2 when v(SN2)=$&nlow rise=1 td=3n
meas tran snb_on2 when v(SNB2)=$&phigh fall=1 td=3n
let gap_sp_on2 = min(sp_on2, spb_on2) - max(sn_off2, snb_off2)
let gap_sn_on2 = min(sn_on2, snb_on2) - max(sp_off2, spb_off2)
* subset 3: sample gate against the subset VCM enable
meas tran sg_off3 when v(SG3)=$&nlow fall=1
meas tran sgb_off3 when v(SGB3)=$&phigh rise=1
meas tran cms_on3 when v(CMS3)=$&nlow rise=1 td=16n
meas tran cms_off3 when v(CMS3)=$&nlow fall=1
meas tran sg_on3 when v(SG3)=$&nlow rise=1
meas tran sgb_on3 when v(SGB3)=$&phigh fall=1
let gap_cms_on3 = cms_on3 - max(sg_off3, sgb_off3)
let gap_sg_on3 = min(sg_on3, sgb_on3) - cms_off3
* subset 3: straight against crossed input path
meas tran sn_off3 when v(SN3)=$&nlow fall=1
meas tran snb_off3 when v(SNB3)=$&phigh rise=1
meas tran sp_on3 when v(SP3)=$&nlow rise=1
meas tran spb_on3 when v(SPB3)=$&phigh fall=1
meas tran sp_off3 when v(SP3)=$&nlow fall=1
meas tran spb_off3 when v(SPB3)=$&phigh rise=1
meas tran sn_on3 when v(SN3)=$&nlow rise=1 td=3n
meas tran snb_on3 when v(SNB3)=$&phigh fall=1 td=3n
let gap_sp_on3 = min(sp_on3, spb_on3) - max(sn_off3, snb_off3)
let gap_sn_on3 = min(sn_on3, snb_on3) - max(sp_off3, spb_off3)
* group 0: reference gates against the group VCM enable
meas tran cm_off_up0 when v(CM0)=$&nlow fall=1
meas tran upgb_on0 when v(UPGB0)=$&phigh fall=1
meas tran upg_on0 when v(UPG0)=$&nlow rise=1
meas tran upgb_off0 when v(UPGB0)=$&phigh rise=1
meas tran upg_off0 when v(UPG0)=$&nlow fall=1
meas tran cm_on_up0 when v(CM0)=$&nlow rise=1
meas tran cm_off_dn0 when v(CM0)=$&nlow fall=2
meas tran dngb_on0 when v(DNGB0)=$&phigh fall=1
meas tran dng_on0 when v(DNG0)=$&nlow rise=1
meas tran dngb_off0 when v(DNGB0)=$&phigh rise=1
meas tran dng_off0 when v(DNG0)=$&nlow fall=1
meas tran cm_on_dn0 when v(CM0)=$&nlow rise=2
let gap_up_on0 = min(upgb_on0, upg_on0) - cm_off_up0
let gap_cm_up0 = cm_on_up0 - max(upgb_off0, upg_off0)
let gap_dn_on0 = min(dngb_on0, dng_on0) - cm_off_dn0
let gap_cm_dn0 = cm_on_dn0 - max(dngb_off0, dng_off0)
* group 1: reference gates against the group VCM enable
meas tran cm_off_up1 when v(CM1)=$&nlow fall=1
meas tran upgb_on1 when v(UPGB1)=$&phigh fall=1
meas tran upg_on1 when v(UPG1)=$&nlow rise=1
meas tran upgb_off1 when v(UPGB1)=$&phigh rise=1
meas tran upg_off1 when v(UPG1)=$&nlow fall=1
meas tran cm_on_up1 when v(CM1)=$&nlow rise=1
meas tran cm_off_dn1 when v(CM1)=$&nlow fall=2
meas tran dngb_on1 when v(DNGB1)=$&phigh fall=1
meas tran dng_on1 when v(DNG1)=$&nlow rise=1
meas tran dngb_off1 when v(DNGB1)=$&phigh rise=1
meas tran dng_off1 when v(DNG1)=$&nlow fall=1
meas tran cm_on_dn1 when v(CM1)=$&nlow rise=2
let gap_up_on1 = min(upgb_on1, upg_on1) - cm_off_up1
let gap_cm_up1 = cm_on_up1 - max(upgb_off1, upg_off1)
let gap_dn_on1 = min(dngb_on1, dng_on1) - cm_off_dn1
let gap_cm_dn1 = cm_on_dn1 - max(dngb_off1, dng_off1)
* group 2: reference gates against the group VCM enable
meas tran cm_off_up2 when v(CM2)=$&nlow fall=1
meas tran upgb_on2 when v(UPGB2)=$&phigh fall=1
meas tran upg_on2 when v(UPG2)=$&nlow rise=1
meas tran upgb_off2 when v(UPGB2)=$&phigh rise=1
meas tran upg_off2 when v(UPG2)=$&nlow fall=1
meas tran cm_on_up2 when v(CM2)=$&nlow rise=1
meas tran cm_off_dn2 when v(CM2)=$&nlow fall=2
meas tran dngb_on2 when v(DNGB2)=$&phigh fall=1
meas tran dng_on2 when v(DNG2)=$&nlow rise=1
meas tran dngb_off2 when v(DNGB2)=$&phigh rise=1
meas tran dng_off2 when v(DNG2)=$&nlow fall=1
meas tran cm_on_dn2 when v(CM2)=$&nlow rise=2
let gap_up_on2 = min(upgb_on2, upg_on2) - cm_off_up2
let gap_cm_up2 = cm_on_up2 - max(upgb_off2, upg_off2)
let gap_dn_on2 = min(dngb_on2, dng_on2) - cm_off_dn2
let gap_cm_dn2 = cm_on_dn2 - max(dngb_off2, dng_off2)
* group 3: reference gates against the group VCM enable
meas tran cm_off_up3 when v(CM3)=$&nlow fall=1
meas tran upgb_on3 when v(UPGB3)=$&phigh fall=1
meas tran upg_on3 when v(UPG3)=$&nlow rise=1
meas tran upgb_off3 when v(UPGB3)=$&phigh rise=1
meas tran upg_off3 when v(UPG3)=$&nlow fall=1
meas tran cm_on_up3 when v(CM3)=$&nlow rise=1
meas tran cm_off_dn3 when v(CM3)=$&nlow fall=2
meas tran dngb_on3 when v(DNGB3)=$&phigh fall=1
meas tran dng_on3 when v(DNG3)=$&nlow rise=1
meas tran dngb_off3 when v(DNGB3)=$&phigh rise=1
meas tran dng_off3 when v(DNG3)=$&nlow fall=1
meas tran cm_on_dn3 when v(CM3)=$&nlow rise=2
let gap_up_on3 = min(upgb_on3, upg_on3) - cm_off_up3
let gap_cm_up3 = cm_on_up3 - max(upgb_off3, upg_off3)
let gap_dn_on3 = min(dngb_on3, dng_on3) - cm_off_dn3
let gap_cm_dn3 = cm_on_dn3 - max(dngb_off3, dng_off3)
* group 4: reference gates against the group VCM enable
meas tran cm_off_up4 when v(CM4)=$&nlow fall=1
meas tran upgb_on4 when v(UPGB4)=$&phigh fall=1
meas tran upg_on4 when v(UPG4)=$&nlow rise=1
meas tran upgb_off4 when v(UPGB4)=$&phigh rise=1
meas tran upg_off4 when v(UPG4)=$&nlow fall=1
meas tran cm_on_up4 when v(CM4)=$&nlow rise=1
meas tran cm_off_dn4 when v(CM4)=$&nlow fall=2
meas tran dngb_on4 when v(DNGB4)=$&phigh fall=1
meas tran dng_on4 when v(DNG4)=$&nlow rise=1
meas tran dngb_off4 when v(DNGB4)=$&phigh rise=1
meas tran dng_off4 when v(DNG4)=$&nlow fall=1
meas tran cm_on_dn4 when v(CM4)=$&nlow rise=2
let gap_up_on4 = min(upgb_on4, upg_on4) - cm_off_up4
let gap_cm_up4 = cm_on_up4 - max(upgb_off4, upg_off4)
let gap_dn_on4 = min(dngb_on4, dng_on4) - cm_off_dn4
let gap_cm_dn4 = cm_on_dn4 - max(dngb_off4, dng_off4)
* group 5: reference gates against the group VCM enable
meas tran cm_off_up5 when v(CM5)=$&nlow fall=1
meas tran upgb_on5 when v(UPGB5)=$&phigh fall=1
meas tran upg_on5 when v(UPG5)=$&nlow rise=1
meas tran upgb_off5 when v(UPGB5)=$&phigh rise=1
meas tran upg_off5 when v(UPG5)=$&nlow fall=1
meas tran cm_on_up5 when v(CM5)=$&nlow rise=1
meas tran cm_off_dn5 when v(CM5)=$&nlow fall=2
meas tran dngb_on5 when v(DNGB5)=$&phigh fall=1
meas tran dng_on5 when v(DNG5)=$&nlow rise=1
meas tran dngb_off5 when v(DNGB5)=$&phigh rise=1
meas tran dng_off5 when v(DNG5)=$&nlow fall=1
meas tran cm_on_dn5 when v(CM5)=$&nlow rise=2
let gap_up_on5 = min(upgb_on5, upg_on5) - cm_off_up5
let gap_cm_up5 = cm_on_up5 - max(upgb_off5, upg_off5)
let gap_dn_on5 = min(dngb_on5, dng_on5) - cm_off_dn5
let gap_cm_dn5 = cm_on_dn5 - max(dngb_off5, dng_off5)
* group 6: reference gates against the group VCM enable
meas tran cm_off_up6 when v(CM6)=$&nlow fall=1
meas tran upgb_on6 when v(UPGB6)=$&phigh fall=1
meas tran upg_on6 when v(UPG6)=$&nlow rise=1
meas tran upgb_off6 when v(UPGB6)=$&phigh rise=1
meas tran upg_off6 when v(UPG6)=$&nlow fall=1
meas tran cm_on_up6 when v(CM6)=$&nlow rise=1
meas tran cm_off_dn6 when v(CM6)=$&nlow fall=2
meas tran dngb_on6 when v(DNGB6)=$&phigh fall=1
meas tran dng_on6 when v(DNG6)=$&nlow rise=1
meas tran dngb_off6 when v(DNGB6)=$&phigh rise=1
meas tran dng_off6 when v(DNG6)=$&nlow fall=1
meas tran cm_on_dn6 when v(CM6)=$&nlow rise=2
let gap_up_on6 = min(upgb_on6, upg_on6) - cm_off_up6
let gap_cm_up6 = cm_on_up6 - max(upgb_off6, upg_off6)
let gap_dn_on6 = min(dngb_on6, dng_on6) - cm_off_dn6
let gap_cm_dn6 = cm_on_dn6 - max(dngb_off6, dng_off6)
let gap_sample = min(min(gap_cms_on0, gap_sg_on0), min(gap_cms_on3, gap_sg_on3))
let gap_sign = min(min(gap_sp_on0, gap_sn_on0), min(gap_sp_on3, gap_sn_on3))
let gap_group = 1
let gap_group = min(gap_group, min(min(gap_up_on0, gap_cm_up0), min(gap_dn_on0, gap_cm_dn0)))
let gap_group = min(gap_group, min(min(gap_up_on1, gap_cm_up1), min(gap_dn_on1, gap_cm_dn1)))
let gap_group = min(gap_group, min(min(gap_up_on2, gap_cm_up2), min(gap_dn_on2, gap_cm_dn2)))
let gap_group = min(gap_group, min(min(gap_up_on3, gap_cm_up3), min(gap_dn_on3, gap_cm_dn3)))
let gap_group = min(gap_group, min(min(gap_up_on4, gap_cm_up4), min(gap_dn_on4, gap_cm_dn4)))
let gap_group = min(gap_group, min(min(gap_up_on5, gap_cm_up5), min(gap_dn_on5, gap_cm_dn5)))
let gap_group = min(gap_group, min(min(gap_up_on6, gap_cm_up6), min(gap_dn_on6, gap_cm_dn6)))
let bbm_sample_ps = gap_sample * 1e12
let bbm_sign_ps = gap_sign * 1e12
let bbm_group_ps = gap_group * 1e12
print bbm_sample_ps bbm_sign_ps bbm_group_ps
print gap_cms_on0 gap_sg_on0 gap_sp_on0 gap_sn_on0 gap_up_on6 gap_cm_up6 gap_dn_on6 gap_cm_dn6 gap_up_on0 gap_cm_up0 gap_dn_on0 gap_cm_dn0
let gap = 1
let gap = min(gap, gap_cms_on0)
let gap = min(gap, gap_sg_on0)
let gap = min(gap, gap_sp_on0)
let gap = min(gap, gap_sn_on0)
let gap = min(gap, gap_cms_on1)
let gap = min(gap, gap_sg_on1)
let gap = min(gap, gap_sp_on1)
let gap = min(gap, gap_sn_on1)
let gap = min(gap, gap_cms_on2)
let gap = min(gap, gap_sg_on2)
let gap = min(gap, gap_sp_on2)
let gap = min(gap, gap_sn_on2)
let gap = min(gap, gap_cms_on3)
let gap = min(gap, gap_sg_on3)
let gap = min(gap, gap_sp_on3)
let gap = min(gap, gap_sn_on3)
let gap = min(gap, gap_up_on0)
let gap = min(gap, gap_cm_up0)
let gap = min(gap, gap_dn_on0)
let gap = min(gap, gap_cm_dn0)
let gap = min(gap, gap_up_on1)
let gap = min(gap, gap_cm_up1)
let gap = min(gap, gap_dn_on1)
let gap = min(gap, gap_cm_dn1)
let gap = min(gap, gap_up_on2)
let gap = min(gap, gap_cm_up2)
let gap = min(gap, gap_dn_on2)
let gap = min(gap, gap_cm_dn2)
let gap = min(gap, gap_up_on3)
let gap = min(gap, gap_cm_up3)
let gap = min(gap, gap_dn_on3)
let gap = min(gap, gap_cm_dn3)
let gap = min(gap, gap_up_on4)
let gap = min(gap, gap_cm_up4)
let gap = min(gap, gap_dn_on4)
let gap = min(gap, gap_cm_dn4)
let gap = min(gap, gap_up_on5)
let gap = min(gap, gap_cm_up5)
let gap = min(gap, gap_dn_on5)
let gap = min(gap, gap_cm_dn5)
let gap = min(gap, gap_up_on6)
let gap = min(gap, gap_cm_up6)
let gap = min(gap, gap_dn_on6)
let gap = min(gap, gap_cm_dn6)
let break_before_make_ps = gap * 1e12
print break_before_make_ps

* request delay and clock shape on the second request
meas tran cr trig v(CMP_REQ) val=$&hin rise=1 td=46n targ v(CMPCLK) val=$&hout rise=1 td=46n
meas tran cf trig v(CMP_REQ) val=$&hin fall=1 td=46n targ v(CMPCLK) val=$&hout fall=1 td=47n
meas tran th trig v(CMPCLK) val=$&hout rise=1 td=46n targ v(CMPCLK) val=$&hout fall=1 td=47n
meas tran tl trig v(CMPCLK) val=$&hout fall=1 td=47n targ v(CMPCLK) val=$&hout rise=1 td=52n
let cmpclk_delay_ns = cr * 1e9
let cmpclk_fall_delay_ns = cf * 1e9
let cmpclk_high_ns = th * 1e9
let cmpclk_low_ns = tl * 1e9
print cmpclk_delay_ns cmpclk_fall_delay_ns cmpclk_high_ns cmpclk_low_ns

* boosted join gates: gate over TC while TC moves, level while JOIN is low
let boostp = v(JOINP) - v(TCP)
let boostn = v(JOINN) - v(TCN)
meas tran boostp_min min boostp from=11n to=79n
meas tran boostn_min min boostn from=11n to=79n
meas tran boostp_max max boostp from=11n to=79n
meas tran tcp_min min v(TCP) from=11n to=79n
meas tran tcp_max max v(TCP) from=11n to=79n
meas tran tcn_min min v(TCN) from=11n to=79n
meas tran tcn_max max v(TCN) from=11n to=79n
meas tran gate_max max v(JOINP) from=11n to=79n
meas tran gate_off max v(JOINP) from=1n to=7.9n
let join_boost_min_v = min(boostp_min, boostn_min)
print join_boost_min_v boostp_max gate_max gate_off

* charge put on TC when the join closes, 1.2 pF of array and 40 fF on TC
meas tran tcp0 find v(TCP) at=7.9n
meas tran tcp1 find v(TCP) at=11.5n
meas tran tcn0 find v(TCN) at=7.9n
meas tran tcn1 find v(TCN) at=11.5n
let join_charge_p_fc = (tcp1 - tcp0) * 1.24p * 1e15
let join_charge_n_fc = (tcn1 - tcn0) * 1.24p * 1e15
let join_charge_diff_fc = abs(join_charge_p_fc - join_charge_n_fc)
print join_charge_p_fc join_charge_n_fc join_charge_diff_fc
.endc
.end
