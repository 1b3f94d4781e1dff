* reference switch settling, 16-unit node
.option num_threads=1

* supplies, VDDD-level drive from a 100 ohm source with 100 ps edges
vdda vdda 0 {vdd}
vss vss 0 0
vu u_src 0 pwl(0 0 5n 0 5.1n {vdd})
ru u_src u 100
vd d_src 0 pwl(0 0 5n 0 5.1n {vdd})
rd d_src d 100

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

* top-plate switches to VCM, open at 1 ns
vtg tg 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xtsp topp tg vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn topn tg vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P side: 16-unit node steps VCM to VREFP, 112 units stay at VCM
xbp16 botp16 vcm 0 u 0 vrefp vcm vrefn vdda vss bottom_switch m=16
xcp16 topp botp16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbpr botpr vcm 0 0 0 vrefp vcm vrefn vdda vss bottom_switch m=112
xcpr topp botpr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=112

* N side: 16-unit node steps VCM to VREFN
xbn16 botn16 vcm 0 0 d vrefp vcm vrefn vdda vss bottom_switch m=16
xcn16 topn botn16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xbnr botnr vcm 0 0 0 vrefp vcm vrefn vdda vss bottom_switch m=112
xcnr topn botnr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=112

* comparator input and wiring on each top plate
ctp topp 0 30f
ctn topn 0 30f

.tran 2p 12n
.control
set num_threads=1
run
meas tran vp_end find v(topp) at=12n
meas tran vp_start find v(topp) at=4.9n
meas tran vn_end find v(topn) at=12n
meas tran vn_start find v(topn) at=4.9n
let bandp = 0.004 * abs(vp_end - vp_start)
let bandn = 0.004 * abs(vn_end - vn_start)
let hip = vp_end - bandp
let lon = vn_end + bandn
meas tran tp when v(topp)=$&hip cross=last
meas tran tn when v(topn)=$&lon cross=last
let half = v(vdda)[0] / 2
meas tran t_u when v(u)=$&half cross=1
let settle_vrefp_ns = (tp - t_u) * 1e9
let settle_vrefn_ns = (tn - t_u) * 1e9
let step_top_mv = (vp_end - vp_start) * 1e3
meas tran ep find v(topp) at=7.2n
let error_vrefp_mv_at_2n2 = abs(ep - vp_end) * 1e3
print settle_vrefp_ns settle_vrefn_ns step_top_mv error_vrefp_mv_at_2n2
.endc
.end
