* switch driver and switch decode power, N = 1
.option num_threads=1

vdda vdda 0 {vdd}
* loads on their own copy of the rail, so the driver bank and the decode are seen apart
vddl vddl 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
vcm vcm 0 0.6
vrn vrefn 0 0

* one N = 1 slot of controller activity, repeated: VDDD level, 100 ps edges, 100 ohm source
vtop0 top0_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rtop0 top0_src TOP0 100
vsample0 sample0_src 0 pwl(0 {vddd} 3.1250n {vddd} 3.2250n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rsample0 sample0_src SAMPLE0 100
vsign0 sign0_src 0 pwl(0 0 68.7500n 0 68.8500n {vddd} 100n {vddd}) r=0
rsign0 sign0_src SIGN0 100
vtop1 top1_src 0 pwl(0 {vddd} 0.0000n {vddd} 0.1000n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rtop1 top1_src TOP1 100
vsample1 sample1_src 0 pwl(0 {vddd} 3.1250n {vddd} 3.2250n 0 71.8750n 0 71.9750n {vddd} 100n {vddd}) r=0
rsample1 sample1_src SAMPLE1 100
vsign1 sign1_src 0 pwl(0 0 68.7500n 0 68.8500n {vddd} 100n {vddd}) r=0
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

xdut TOP0 TOP1 TOP2 TOP3 SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 SIGN0 SIGN1 SIGN2 SIGN3 JOIN TC_RESET UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 TRIM_STEP CMP_REQ TOPG0 TOPG1 TOPG2 TOPG3 SAMPLEG0 SAMPLEG1 SAMPLEG2 SAMPLEG3 SIGNG0 SIGNG1 SIGNG2 SIGNG3 JOINP JOINN RSTG UPG0 UPG1 UPG2 UPG3 UPG4 UPG5 UPG6 DNG0 DNG1 DNG2 DNG3 DNG4 DNG5 DNG6 TRIMG CMPCLK TCP TCN vdda vss switch_driver

* 20 fF of wiring on every output
cw_topg0 TOPG0 0 20f
cw_topg1 TOPG1 0 20f
cw_topg2 TOPG2 0 20f
cw_topg3 TOPG3 0 20f
cw_sampleg0 SAMPLEG0 0 20f
cw_sampleg1 SAMPLEG1 0 20f
cw_sampleg2 SAMPLEG2 0 20f
cw_sampleg3 SAMPLEG3 0 20f
cw_signg0 SIGNG0 0 20f
cw_signg1 SIGNG1 0 20f
cw_signg2 SIGNG2 0 20f
cw_signg3 SIGNG3 0 20f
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
cw_dng0 DNG0 0 20f
cw_dng1 DNG1 0 20f
cw_dng2 DNG2 0 20f
cw_dng3 DNG3 0 20f
cw_dng4 DNG4 0 20f
cw_dng5 DNG5 0 20f
cw_dng6 DNG6 0 20f
cw_trimg TRIMG 0 20f
cw_cmpclk CMPCLK 0 20f

* top-plate switches and tc_reset
xtopp0 tpp0 TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn0 tpn0 TOPG0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp1 tpp1 TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn1 tpn1 TOPG1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp2 tpp2 TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn2 tpn2 TOPG2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopp3 tpp3 TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtopn3 tpn3 TOPG3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstp TCP RSTG vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstn TCN RSTG vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* joins and the array: each subset top plate has 300 fF to its bottom plates, which the bench moves
xjp0 tpp0 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjn0 tpn0 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap0 tpp0 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan0 tpn0 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xjp1 tpp1 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjn1 tpn1 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap1 tpp1 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan1 tpn1 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xjp2 tpp2 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjn2 tpn2 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2 tpp2 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan2 tpn2 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xjp3 tpp3 JOINP TCP vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjn3 tpn3 JOINN TCN vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap3 tpp3 botp sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
xcan3 tpn3 botn sky130_fd_pr__cap_mim_m3_1 w=5.56 l=5.56 m=4
* comparator input and trim capacitors on TC
ctcp TCP 0 40f
ctcn TCN 0 40f
vbp botp_src 0 0.6
rbp botp_src botp 10
vbn botn_src 0 0.6
rbn botn_src botn 10

* bottom switch loads: sample gates of one subset, 2^i units a side for each group
xsl0 sl0 vcm SAMPLEG0 0 0 vrefp vcm vrefn vddl vss bottom_switch m=64
csl0 sl0 0 600f
xsl1 sl1 vcm SAMPLEG1 0 0 vrefp vcm vrefn vddl vss bottom_switch m=64
csl1 sl1 0 600f
xsl2 sl2 vcm SAMPLEG2 0 0 vrefp vcm vrefn vddl vss bottom_switch m=64
csl2 sl2 0 600f
xsl3 sl3 vcm SAMPLEG3 0 0 vrefp vcm vrefn vddl vss bottom_switch m=64
csl3 sl3 0 600f
xupp0 upbp0 vcm 0 UPG0 DNG0 vrefp vcm vrefn vddl vss bottom_switch m=1
cupbp0 upbp0 0 9.25f
xdnp0 dnbp0 vcm 0 DNG0 UPG0 vrefp vcm vrefn vddl vss bottom_switch m=1
cdnbp0 dnbp0 0 9.25f
xupp1 upbp1 vcm 0 UPG1 DNG1 vrefp vcm vrefn vddl vss bottom_switch m=2
cupbp1 upbp1 0 18.50f
xdnp1 dnbp1 vcm 0 DNG1 UPG1 vrefp vcm vrefn vddl vss bottom_switch m=2
cdnbp1 dnbp1 0 18.50f
xupp2 upbp2 vcm 0 UPG2 DNG2 vrefp vcm vrefn vddl vss bottom_switch m=4
cupbp2 upbp2 0 37.00f
xdnp2 dnbp2 vcm 0 DNG2 UPG2 vrefp vcm vrefn vddl vss bottom_switch m=4
cdnbp2 dnbp2 0 37.00f
xupp3 upbp3 vcm 0 UPG3 DNG3 vrefp vcm vrefn vddl vss bottom_switch m=8
cupbp3 upbp3 0 74.00f
xdnp3 dnbp3 vcm 0 DNG3 UPG3 vrefp vcm vrefn vddl vss bottom_switch m=8
cdnbp3 dnbp3 0 74.00f
xupp4 upbp4 vcm 0 UPG4 DNG4 vrefp vcm vrefn vddl vss bottom_switch m=16
cupbp4 upbp4 0 148.00f
xdnp4 dnbp4 vcm 0 DNG4 UPG4 vrefp vcm vrefn vddl vss bottom_switch m=16
cdnbp4 dnbp4 0 148.00f
xupp5 upbp5 vcm 0 UPG5 DNG5 vrefp vcm vrefn vddl vss bottom_switch m=32
cupbp5 upbp5 0 296.00f
xdnp5 dnbp5 vcm 0 DNG5 UPG5 vrefp vcm vrefn vddl vss bottom_switch m=32
cdnbp5 dnbp5 0 296.00f
xupp6 upbp6 vcm 0 UPG6 DNG6 vrefp vcm vrefn vddl vss bottom_switch m=64
cupbp6 upbp6 0 592.00f
xdnp6 dnbp6 vcm 0 DNG6 UPG6 vrefp vcm vrefn vddl vss bottom_switch m=64
cdnbp6 dnbp6 0 592.00f
* sign inputs of the input switches
xis0 vcm vcm isp0 isn0 SIGNG0 vddl vss input_switch
xis1 vcm vcm isp1 isn1 SIGNG1 vddl vss input_switch
xis2 vcm vcm isp2 isn2 SIGNG2 vddl vss input_switch
xis3 vcm vcm isp3 isn3 SIGNG3 vddl vss input_switch
* trim step and comparator clock inputs
ctrim TRIMG 0 20f
cclk CMPCLK 0 40f

* array bottom plates held at VCM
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
let decode_power_uw = e_load / 100n * 1e6
let switch_power_uw = driver_power_uw + decode_power_uw
print driver_power_uw decode_power_uw switch_power_uw
.endc
.end
