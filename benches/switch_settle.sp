* reference and VCM settling through the driver bank
* Gear integration, because trapezoidal stalls at the sample edge with the whole array loaded
.option num_threads=1 method=gear

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* references: 5 ohm and 200 pF decoupling each, as on the macro's reference rails
vrp vrp_src 0 1.2
rrp vrp_src vrefp 5
crp vrefp 0 200p
vcm vcm_src 0 0.6
rcm vcm_src vcm 5
ccm vcm 0 200p
vrn vrn_src 0 0
rrn vrn_src vrefn 5
crn vrefn 0 200p

* full-scale input from a 100 ohm source
vip inp_src 0 1.2
rip inp_src inp 100
vin inn_src 0 0
rin inn_src inn 100

* controller outputs: VDDD level, 100 ps edges, 100 ohm source
* top plates open at 3 ns, sample gates at 6.125 ns, group 6 steps up at 20 ns and group 4 at 26.25 ns
vtop top_src 0 pwl(0 {vddd} 3n {vddd} 3.1n 0)
rtop0 top_src TOP0 100
rtop1 top_src TOP1 100
rtop2 top_src TOP2 100
rtop3 top_src TOP3 100
vsample sample_src 0 pwl(0 {vddd} 6.125n {vddd} 6.225n 0)
rsample0 sample_src SAMPLE0 100
rsample1 sample_src SAMPLE1 100
rsample2 sample_src SAMPLE2 100
rsample3 sample_src SAMPLE3 100
vup6 up6_src 0 pwl(0 0 20n 0 20.1n {vddd})
rup6 up6_src UP6 100
vup4 up4_src 0 pwl(0 0 26.25n 0 26.35n {vddd})
rup4 up4_src UP4 100
vhigh high 0 {vddd}
rsign0 high SIGN0 100
rsign1 high SIGN1 100
rsign2 high SIGN2 100
rsign3 high SIGN3 100
vlow low 0 0
rjoin low JOIN 100
rtc_reset low TC_RESET 100
rtrim_step low TRIM_STEP 100
rcmp_req low CMP_REQ 100
rup0 low UP0 100
rup1 low UP1 100
rup2 low UP2 100
rup3 low UP3 100
rup5 low UP5 100
rdn0 low DN0 100
rdn1 low DN1 100
rdn2 low DN2 100
rdn3 low DN3 100
rdn4 low DN4 100
rdn5 low DN5 100
rdn6 low DN6 100

xdut TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 TRIM_STEP CMP_REQ TOPG0 TOPG1 TOPG2 TOPG3 SG0 SG1 SG2 SG3 SGB0 SGB1 SGB2 SGB3 CMS0 CMS1 CMS2 CMS3 SP0 SP1 SP2 SP3 SPB0 SPB1 SPB2 SPB3 SN0 SN1 SN2 SN3 SNB0 SNB1 SNB2 SNB3 JOINP JOINN RSTG UPG0 UPG1 UPG2 UPG3 UPG4 UPG5 UPG6 UPGB0 UPGB1 UPGB2 UPGB3 UPGB4 UPGB5 UPGB6 DNG0 DNG1 DNG2 DNG3 DNG4 DNG5 DNG6 DNGB0 DNGB1 DNGB2 DNGB3 DNGB4 DNGB5 DNGB6 CM0 CM1 CM2 CM3 CM4 CM5 CM6 TRIMG CMPCLK vcm vcm vdda vss switch_driver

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

* array, 21 nodes a side, the subsets' top plates joined as in conversion
* P side
xbp0g6 botp0g6 busp0 SG0 SGB0 UPGB6 DNG6 CM6 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp0g6 topp botp0g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp0g5 botp0g5 busp0 SG0 SGB0 UPGB5 DNG5 CM5 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp0g5 topp botp0g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp0g4 botp0g4 busp0 SG0 SGB0 UPGB4 DNG4 CM4 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp0g4 topp botp0g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp0g3 botp0g3 busp0 SG0 SGB0 UPGB3 DNG3 CM3 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp0g3 topp botp0g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp1g6 botp1g6 busp1 SG1 SGB1 UPGB6 DNG6 CM6 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp1g6 topp botp1g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp1g5 botp1g5 busp1 SG1 SGB1 UPGB5 DNG5 CM5 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp1g5 topp botp1g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp1g4 botp1g4 busp1 SG1 SGB1 UPGB4 DNG4 CM4 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp1g4 topp botp1g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp1g3 botp1g3 busp1 SG1 SGB1 UPGB3 DNG3 CM3 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp1g3 topp botp1g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp2g6 botp2g6 busp2 SG2 SGB2 UPGB6 DNG6 CM6 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp2g6 topp botp2g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp2g5 botp2g5 busp2 SG2 SGB2 UPGB5 DNG5 CM5 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp2g5 topp botp2g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp2g4 botp2g4 busp2 SG2 SGB2 UPGB4 DNG4 CM4 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp2g4 topp botp2g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp2g3 botp2g3 busp2 SG2 SGB2 UPGB3 DNG3 CM3 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp2g3 topp botp2g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp3g6 botp3g6 busp3 SG3 SGB3 UPGB6 DNG6 CM6 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=16
xcp3g6 topp botp3g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbp3g5 botp3g5 busp3 SG3 SGB3 UPGB5 DNG5 CM5 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=8
xcp3g5 topp botp3g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbp3g4 botp3g4 busp3 SG3 SGB3 UPGB4 DNG4 CM4 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=4
xcp3g4 topp botp3g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbp3g3 botp3g3 busp3 SG3 SGB3 UPGB3 DNG3 CM3 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp3g3 topp botp3g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp0g2 botp0g2 busp0 SG0 SGB0 UPGB2 DNG2 CM2 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp0g2 topp botp0g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp1g2 botp1g2 busp1 SG1 SGB1 UPGB2 DNG2 CM2 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp1g2 topp botp1g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp2g1 botp2g1 busp2 SG2 SGB2 UPGB1 DNG1 CM1 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcp2g1 topp botp2g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbp3g0 botp3g0 busp3 SG3 SGB3 UPGB0 DNG0 CM0 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcp3g0 topp botp3g0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xbp3d botp3d busp3 SG3 SGB3 vdda vss vdda CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcp3d topp botp3d sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
* N side
xbn0g6 botn0g6 busn0 SG0 SGB0 DNGB6 UPG6 CM6 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn0g6 topn botn0g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn0g5 botn0g5 busn0 SG0 SGB0 DNGB5 UPG5 CM5 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn0g5 topn botn0g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn0g4 botn0g4 busn0 SG0 SGB0 DNGB4 UPG4 CM4 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn0g4 topn botn0g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn0g3 botn0g3 busn0 SG0 SGB0 DNGB3 UPG3 CM3 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn0g3 topn botn0g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn1g6 botn1g6 busn1 SG1 SGB1 DNGB6 UPG6 CM6 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn1g6 topn botn1g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn1g5 botn1g5 busn1 SG1 SGB1 DNGB5 UPG5 CM5 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn1g5 topn botn1g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn1g4 botn1g4 busn1 SG1 SGB1 DNGB4 UPG4 CM4 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn1g4 topn botn1g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn1g3 botn1g3 busn1 SG1 SGB1 DNGB3 UPG3 CM3 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn1g3 topn botn1g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn2g6 botn2g6 busn2 SG2 SGB2 DNGB6 UPG6 CM6 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn2g6 topn botn2g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn2g5 botn2g5 busn2 SG2 SGB2 DNGB5 UPG5 CM5 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn2g5 topn botn2g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn2g4 botn2g4 busn2 SG2 SGB2 DNGB4 UPG4 CM4 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn2g4 topn botn2g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn2g3 botn2g3 busn2 SG2 SGB2 DNGB3 UPG3 CM3 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn2g3 topn botn2g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn3g6 botn3g6 busn3 SG3 SGB3 DNGB6 UPG6 CM6 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=16
xcn3g6 topn botn3g6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbn3g5 botn3g5 busn3 SG3 SGB3 DNGB5 UPG5 CM5 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=8
xcn3g5 topn botn3g5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xbn3g4 botn3g4 busn3 SG3 SGB3 DNGB4 UPG4 CM4 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=4
xcn3g4 topn botn3g4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xbn3g3 botn3g3 busn3 SG3 SGB3 DNGB3 UPG3 CM3 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn3g3 topn botn3g3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn0g2 botn0g2 busn0 SG0 SGB0 DNGB2 UPG2 CM2 CMS0 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn0g2 topn botn0g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn1g2 botn1g2 busn1 SG1 SGB1 DNGB2 UPG2 CM2 CMS1 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn1g2 topn botn1g2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn2g1 botn2g1 busn2 SG2 SGB2 DNGB1 UPG1 CM1 CMS2 vrefp vcm vrefn vddl vss bottom_switch m=2
xcn2g1 topn botn2g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xbn3g0 botn3g0 busn3 SG3 SGB3 DNGB0 UPG0 CM0 CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcn3g0 topn botn3g0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xbn3d botn3d busn3 SG3 SGB3 vdda vss vdda CMS3 vrefp vcm vrefn vddl vss bottom_switch m=1
xcn3d topn botn3d sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1

* top-plate switches, comparator input and wiring
xtp0 topp TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn0 topn TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp1 topp TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1 topn TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2 topp TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2 topn TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp3 topp TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn3 topn TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ctp topp 0 30f
ctn topn 0 30f

.save v(topp) v(topn) v(SAMPLE0) v(UP6) v(UP4) v(high) v(UPGB6) v(CM6) v(UPG6) v(SG0) v(SGB0) v(CMS0)
.tran 5p 32.5n
.control
set num_threads=1
run
let half = v(high)[0] / 2

* settle to 0.4 % of each top-plate step, from the controller edge
meas tran t_sample when v(SAMPLE0)=$&half fall=1
meas tran t_up6 when v(UP6)=$&half rise=1
meas tran t_up4 when v(UP4)=$&half rise=1

* VCM after sampling
meas tran vp_held find v(topp) at=6n
meas tran vp_vcm find v(topp) at=19.9n
meas tran vn_held find v(topn) at=6n
meas tran vn_vcm find v(topn) at=19.9n
let band = 0.004 * abs(vp_vcm - vp_held)
let hi = vp_vcm + band
meas tran tp_vcm when v(topp)=$&hi fall=last from=6n to=19.9n
let band = 0.004 * abs(vn_vcm - vn_held)
let lo = vn_vcm - band
meas tran tn_vcm when v(topn)=$&lo rise=last from=6n to=19.9n
let settle_vcm_ns = (max(tp_vcm, tn_vcm) - t_sample) * 1e9
let step_vcm_mv = (vp_vcm - vp_held) * 1e3

* group 6, VCM to VREFP on the P side and to VREFN on the N side
meas tran vp6 find v(topp) at=26.2n
meas tran vn6 find v(topn) at=26.2n
let band = 0.004 * abs(vp6 - vp_vcm)
let lo = vp6 - band
meas tran tp6 when v(topp)=$&lo rise=last from=19.9n to=26.2n
let band = 0.004 * abs(vn6 - vn_vcm)
let hi = vn6 + band
meas tran tn6 when v(topn)=$&hi fall=last from=19.9n to=26.2n
let settle_vrefp_ns = (tp6 - t_up6) * 1e9
let settle_vrefn_ns = (tn6 - t_up6) * 1e9
let step_top_mv = (vp6 - vp_vcm) * 1e3

* group 4, the 16-unit step
meas tran vp4 find v(topp) at=32.4n
meas tran vn4 find v(topn) at=32.4n
let band = 0.004 * abs(vp4 - vp6)
let lo = vp4 - band
meas tran tp4 when v(topp)=$&lo rise=last from=26.2n to=32.4n
let band = 0.004 * abs(vn4 - vn6)
let hi = vn4 + band
meas tran tn4 when v(topn)=$&hi fall=last from=26.2n to=32.4n
let settle_16_ns = (max(tp4, tn4) - t_up4) * 1e9
let step_16_mv = (vp4 - vp6) * 1e3

print settle_vrefp_ns settle_vrefn_ns step_top_mv settle_16_ns step_16_mv settle_vcm_ns step_vcm_mv
.endc
.end
