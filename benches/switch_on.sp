* switch on-conductance sweep
.option num_threads=1

.param vdd={vdd}
.param dv=1m

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vrp vrefp 0 1.2
vcm vcm 0 0.6
vrn vrefn 0 0

* input switch, straight path INP to BUSP
vin_a in_a 0 0.6
ein_b in_b1 0 in_a 0 1
vin_d in_b in_b1 {dv}
vin_n in_n 0 0.6
xin in_a in_n in_b in_n vdda 0 0 vdda vdda vss input_switch

* sample gate, BUS to BOT
vsg_a sg_a 0 0.6
esg_b sg_b1 0 sg_a 0 1
vsg_d sg_b sg_b1 {dv}
xsg sg_b sg_a vdda 0 vdda 0 0 0 vrefp vcm vrefn vdda vss bottom_switch

* VREFP switch
vrp_a rp_a 0 1.2
erp_b rp_b1 0 rp_a 0 1
vrp_d rp_b rp_b1 {dv}
xrp rp_b vcm 0 vdda 0 0 0 0 rp_a vcm vrefn vdda vss bottom_switch

* VCM switch, both series devices on
vcm_a cm_a 0 0.6
ecm_b cm_b1 0 cm_a 0 1
vcm_d cm_b cm_b1 {dv}
xcm cm_b vcm 0 vdda vdda 0 vdda vdda vrefp cm_a vrefn vdda vss bottom_switch

* VREFN switch
vrn_a rn_a 0 0
ern_b rn_b1 0 rn_a 0 1
vrn_d rn_b rn_b1 {dv}
xrn rn_b vcm 0 vdda vdda vdda 0 0 vrefp vcm rn_a vdda vss bottom_switch

* top-plate switch to VCM and tc_reset, gate at VDDA
vtp_a tp_a 0 0.6
etp_b tp_b1 0 tp_a 0 1
vtp_d tp_b tp_b1 {dv}
xtop tp_b vdda tp_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtr_a tr_a 0 0.6
etr_b tr_b1 0 tr_a 0 1
vtr_d tr_b tr_b1 {dv}
xrst tr_b vdda tr_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* join through its bootstrap: JOIN closes at 5 ns, TC moves to one end, then ramps to the other in 65 ns
vjoin join_src 0 pwl(0 0 5n 0 5.1n {vddd})
rjoin join_src join 100
xjoin join join_b join_d vdda vss join_driver
xbootp join_b join_d jtcp joinp vdda vss join_bootstrap
xbootn join_b join_d jtcn joinn vdda vss join_bootstrap
vjtp jtcp 0 pwl(0 0.6 6n 0.6 8n 0.03 12n 0.03 77n 1.17)
vjtn jtcn 0 pwl(0 0.6 6n 0.6 8n 1.17 12n 1.17 77n 0.03)
* two measured joins a side, 1 mV above and below TC, so the displacement current of the ramp cancels
ejp jp_b1 0 jtcp 0 1
vjp_d jp_b jp_b1 {dv}
vjp_e jp_c jp_b1 {-dv}
ejn jn_b1 0 jtcn 0 1
vjn_d jn_b jn_b1 {dv}
vjn_e jn_c jn_b1 {-dv}
xjp0 jp_b joinp jtcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjp1 jp_c joinp jtcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn0 jn_b joinn jtcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn1 jn_c joinn jtcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the other two joins a side and 20 fF of wiring
xjp2 jtcp joinp jtcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xjn2 jtcn joinn jtcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
cjp joinp 0 20f
cjn joinn 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f switch_on.dat

* input
dc vin_a 0 1.2 0.01
let g_input = abs(i(vin_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_input
let input_switch_us = vecmin(g_input)
print input_switch_us

* sample
dc vsg_a 0 1.2 0.01
let g_sample = abs(i(vsg_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_sample
let sample_gate_us = vecmin(g_sample)
print sample_gate_us

* vrefp
dc vrp_a 1.15 1.25 0.000833333
let g_vrefp = abs(i(vrp_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_vrefp
meas dc vrefp_switch_us find g_vrefp at=1.2

* vcm
dc vcm_a 0.55 0.65 0.000833333
let g_vcm = abs(i(vcm_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_vcm
meas dc vcm_switch_us find g_vcm at=0.6

* vrefn
dc vrn_a -0.05 0.05 0.000833333
let g_vrefn = abs(i(vrn_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_vrefn
meas dc vrefn_switch_us find g_vrefn at=0

* top
dc vtp_a 0.55 0.65 0.000833333
let g_top = abs(i(vtp_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_top
meas dc top_switch_us find g_top at=0.6

* tc_reset
dc vtr_a 0.55 0.65 0.000833333
let g_tc_reset = abs(i(vtr_d)) / 1e-3 * 1e6
wrdata switch_on.dat g_tc_reset
meas dc tc_reset_switch_us find g_tc_reset at=0.6

* join, slow transient
tran 50p 77n
let g_join_p = abs(i(vjp_d) - i(vjp_e)) / 2e-3 * 1e6
let g_join_n = abs(i(vjn_d) - i(vjn_e)) / 2e-3 * 1e6
let tc_p = v(jtcp)
let tc_n = v(jtcn)
wrdata switch_on.dat tc_p g_join_p
wrdata switch_on.dat tc_n g_join_n
meas tran join_p_us min g_join_p from=10n to=77n
meas tran join_n_us min g_join_n from=10n to=77n
let join_switch_us = min(join_p_us, join_n_us)
print join_switch_us
.endc
.end
