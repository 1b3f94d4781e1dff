Okeweave decision latches on the comparator's rails

.param per=6.25n half=3.125n edge=100p big=4.7m small=1m partial=0.75 short='0.45n + tctrl/4'

* sub-millivolt inputs, so a tighter tolerance than the whole-converter runs
.option reltol=1e-4

* drive supply and references through their source impedance
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
cdda vdda 0 100p
vrefp refp_src 0 1.2
rrefp refp_src vrefp 50
crefp vrefp 0 20p
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
cvcm vcm 0 20p
vrefn refn_src 0 0
rrefn refn_src vrefn 50
crefn vrefn 0 20p

* measure the latches and the chain on their own supply pins
vlatches vdda latch_supply 0
vchain vdda chain_supply 0

* hold the trim at code 0, stepped as in a converting slot
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
vstep ts_src 0 pwl(0 0 {half+tctrl} 0 {half+tctrl+edge} {vdd})
rstep ts_src trim_step 100

* Input of each comparison, set 0.3 ns before its cycle while the comparator resets.
* Cycles 1 to 8: +big, -big, +big, +small, 0, -big, +big, -small (plus means INP above INM).
bpos in_p_src 0 v='0.6 + 0.5*(time < per - 0.3n ? 0 : time < 2*per - 0.3n ? big : time < 3*per - 0.3n ? -big
+ : time < 4*per - 0.3n ? big : time < 5*per - 0.3n ? small : time < 6*per - 0.3n ? 0
+ : time < 7*per - 0.3n ? -big : time < 8*per - 0.3n ? big : -small)'
bneg in_m_src 0 v='1.2 - v(in_p_src)'
rpos in_p_src inp 100
rneg in_m_src inm 100

* load each input with the array, 128 units held at VCM by their drivers
xarp inp bot_p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
xarm inm bot_m sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
rbotp vcm_src bot_p 100
rbotm vcm_src bot_m 100
cwp inp 0 40f
cwm inm 0 40f

* Controller outputs, each leaving tctrl after its edge with 100 ps edges behind 100 ohm.
* The request of cycle 5 is cut short, so the clock falls before equal inputs resolve.
vreq req_src 0 pwl(0 0
+ {1*per+tctrl} 0 {1*per+tctrl+edge} {vdd} {1*per+half+tctrl} {vdd} {1*per+half+tctrl+edge} 0
+ {2*per+tctrl} 0 {2*per+tctrl+edge} {vdd} {2*per+half+tctrl} {vdd} {2*per+half+tctrl+edge} 0
+ {3*per+tctrl} 0 {3*per+tctrl+edge} {vdd} {3*per+half+tctrl} {vdd} {3*per+half+tctrl+edge} 0
+ {4*per+tctrl} 0 {4*per+tctrl+edge} {vdd} {4*per+half+tctrl} {vdd} {4*per+half+tctrl+edge} 0
+ {5*per+tctrl} 0 {5*per+tctrl+edge} {vdd} {5*per+tctrl+short} {vdd} {5*per+tctrl+short+edge} 0
+ {6*per+tctrl} 0 {6*per+tctrl+edge} {vdd} {6*per+half+tctrl} {vdd} {6*per+half+tctrl+edge} 0
+ {7*per+tctrl} 0 {7*per+tctrl+edge} {vdd} {7*per+half+tctrl} {vdd} {7*per+half+tctrl+edge} 0
+ {8*per+tctrl} 0 {8*per+tctrl+edge} {vdd} {8*per+half+tctrl} {vdd} {8*per+half+tctrl+edge} 0)
rreq req_src req 100
* Release 1 ps late. With the edge at exactly 66.325 ns (tt) ngspice stopped on a time step too small.
vrelease release_src 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0 {10*per+half+tctrl+1p} 0 {10*per+half+tctrl+edge+1p} {vdd})
rrelease release_src release 100

* one pointer a cycle, from cycle 1 to cycle 8
varm1 arm1_src 0 pwl(0 0 {1*per+tctrl} 0 {1*per+tctrl+edge} {vdd} {2*per+tctrl} {vdd} {2*per+tctrl+edge} 0)
varm2 arm2_src 0 pwl(0 0 {2*per+tctrl} 0 {2*per+tctrl+edge} {vdd} {3*per+tctrl} {vdd} {3*per+tctrl+edge} 0)
varm3 arm3_src 0 pwl(0 0 {3*per+tctrl} 0 {3*per+tctrl+edge} {vdd} {4*per+tctrl} {vdd} {4*per+tctrl+edge} 0)
varm5 arm5_src 0 pwl(0 0 {5*per+tctrl} 0 {5*per+tctrl+edge} {vdd} {6*per+tctrl} {vdd} {6*per+tctrl+edge} 0)
varm6 arm6_src 0 pwl(0 0 {6*per+tctrl} 0 {6*per+tctrl+edge} {vdd} {7*per+tctrl} {vdd} {7*per+tctrl+edge} 0)
varm7 arm7_src 0 pwl(0 0 {7*per+tctrl} 0 {7*per+tctrl+edge} {vdd} {8*per+tctrl} {vdd} {8*per+tctrl+edge} 0)
varm8 arm8_src 0 pwl(0 0 {8*per+tctrl} 0 {8*per+tctrl+edge} {vdd} {9*per+tctrl} {vdd} {9*per+tctrl+edge} 0)
rarm1 arm1_src arm1 100
rarm2 arm2_src arm2 100
rarm3 arm3_src arm3 100
rarm5 arm5_src arm5 100
rarm6 arm6_src arm6 100
rarm7 arm7_src arm7 100
rarm8 arm8_src arm8 100

* Latch B stays armed over cycles 2 and 3. Latch C is armed 0.3 ns before its request
* falls, long after its rail rose.
varmb armb_src 0 pwl(0 0 {2*per+tctrl} 0 {2*per+tctrl+edge} {vdd} {4*per+tctrl} {vdd} {4*per+tctrl+edge} 0)
varmc armc_src 0 pwl(0 0 {4*per+half+tctrl-0.3n} 0 {4*per+half+tctrl-0.3n+edge} {vdd} {5*per+tctrl} {vdd} {5*per+tctrl+edge} 0)
rarmb armb_src armb 100
rarmc armc_src armc 100

* losing rails driven part way while the comparator evaluates in cycles 6 and 7
vpartb partb_src 0 pwl(0 0 {6*per+tctrl} 0 {6*per+tctrl+edge} {partial} {6*per+half+tctrl} {partial} {6*per+half+tctrl+edge} 0)
vparta parta_src 0 pwl(0 0 {7*per+tctrl} 0 {7*per+tctrl+edge} {partial} {7*per+half+tctrl} {partial} {7*per+half+tctrl+edge} 0)
rpartb partb_src partb 100
rparta parta_src parta 100

* request chain, comparator and latches, with 40 fF of wire on the clock and each rail
xchain req cmpclk chain_supply 0 request_chain
cwclk cmpclk 0 40f
xcomparator inp inm cmpclk oa ob trim_step t4 t3 t2 t1 t0 vrefp vcm vrefn vdda 0 comparator
cwoa oa 0 40f
cwob ob 0 40f

* A takes up. B takes dn and ignores the next comparison. C takes a rail that rose before its arm.
* D sees equal inputs on the short request, stays clear and takes dn when arm6 rises.
* E and F ignore a losing rail driven part way.
* G takes dn on a small input. H takes up.
xa arm1 arm2 cmpclk oa ob release up_a dn_a dec_a latch_supply 0 decision_latch
xb armb arm5 cmpclk oa ob release up_b dn_b dec_b latch_supply 0 decision_latch
xc armc arm5 cmpclk oa ob release up_c dn_c dec_c latch_supply 0 decision_latch
xd arm5 arm6 cmpclk oa ob release up_d dn_d dec_d latch_supply 0 decision_latch
xe arm6 0 cmpclk oa partb release up_e dn_e dec_e latch_supply 0 decision_latch
xf arm7 0 cmpclk parta ob release up_f dn_f dec_f latch_supply 0 decision_latch
xg arm8 0 cmpclk oa ob release up_g dn_g dec_g latch_supply 0 decision_latch
xh arm3 0 cmpclk oa ob release up_h dn_h dec_h latch_supply 0 decision_latch

* group decode gates and wire on UP and DN, controller input on DEC
cup_a up_a 0 25f
cdn_a dn_a 0 25f
cdec_a dec_a 0 10f
cup_b up_b 0 25f
cdn_b dn_b 0 25f
cdec_b dec_b 0 10f
cup_c up_c 0 25f
cdn_c dn_c 0 25f
cdec_c dec_c 0 10f
cup_d up_d 0 25f
cdn_d dn_d 0 25f
cdec_d dec_d 0 10f
cup_e up_e 0 25f
cdn_e dn_e 0 25f
cdec_e dec_e 0 10f
cup_f up_f 0 25f
cdn_f dn_f 0 25f
cdec_f dec_f 0 10f
cup_g up_g 0 25f
cdn_g dn_g 0 25f
cdec_g dec_g 0 10f
cup_h up_h 0 25f
cdn_h dn_h 0 25f
cdec_h dec_h 0 10f

.csparam vsupply='vdd'
.csparam period='per'
.csparam control='tctrl'

.control
set num_threads=1
save v(req) v(cmpclk) v(oa) v(ob) v(release) v(arm1) v(armb) v(armc) v(arm5) v(arm6) v(arm7)
+ v(up_a) v(dn_a) v(dec_a) v(up_b) v(dn_b) v(up_c) v(dn_c) v(up_d) v(dn_d) v(up_e) v(dn_e)
+ v(up_f) v(dn_f) v(up_g) v(dn_g) v(up_h) v(dn_h) i(vdda) i(vlatches) i(vchain) i(vrelease)
tran 10p 100n

* Each run measures once, so a failed measure leaves its vector undefined and no figure
* that depends on it is printed.

let vdd = vsupply
let per = period
let tctrl = control
let mid = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd

* chain delay on both edges of the first request
meas tran req_rise when v(req)=mid rise=1
meas tran clk_rise when v(cmpclk)=mid rise=1
meas tran req_fall when v(req)=mid fall=1
meas tran clk_fall when v(cmpclk)=mid fall=1
let chain_rise_ns = 1e9*(clk_rise - req_rise)
let chain_fall_ns = 1e9*(clk_fall - req_fall)

* first comparison: OA wins, OB loses
meas tran oa_rise when v(oa)=mid rise=1
meas tran up_a_rise when v(up_a)=mid rise=1
meas tran oa_reset when v(oa)=low fall=1
meas tran clk_next when v(cmpclk)=mid rise=2
meas tran losing_rail_peak_v max v(ob) from=$&clk_rise to=$&clk_fall
let decision_ns = 1e9*(oa_rise - clk_rise)
let set_delay_ns = 1e9*(up_a_rise - oa_rise)
let rail_reset_ns = 1e9*(oa_reset - per)
let reset_to_clock_ns = 1e9*(clk_next - oa_reset)

* overlap of the winning rail with ARM and CLK, the normal case and the late arm of latch C
let both_a = (v(oa) gt mid) and (v(arm1) gt mid) and (v(cmpclk) gt mid)
let both_c = (v(oa) gt mid) and (v(armc) gt mid) and (v(cmpclk) gt mid)
let start_c = 4*per
let stop_c = 5*per
meas tran overlap_a integ both_a from=$&per to=$&start_c
meas tran overlap_c integ both_c from=$&start_c to=$&stop_c
meas tran oa_rise_c when v(oa)=mid rise=1 from=$&start_c
meas tran armc_rise when v(armc)=mid rise=1
let overlap_ns = 1e9*overlap_a
let late_overlap_ns = 1e9*overlap_c
let rail_before_arm_ns = 1e9*(armc_rise - oa_rise_c)

* states just before the release
let read = 10*per + per/2
meas tran a_up find v(up_a) at=$&read
meas tran a_dn find v(dn_a) at=$&read
meas tran a_dec find v(dec_a) at=$&read
meas tran b_up find v(up_b) at=$&read
meas tran b_dn find v(dn_b) at=$&read
meas tran c_up find v(up_c) at=$&read
meas tran c_dn find v(dn_c) at=$&read
meas tran d_up find v(up_d) at=$&read
meas tran d_dn find v(dn_d) at=$&read
meas tran e_up find v(up_e) at=$&read
meas tran e_dn find v(dn_e) at=$&read
meas tran f_up find v(up_f) at=$&read
meas tran f_dn find v(dn_f) at=$&read
meas tran g_up find v(up_g) at=$&read
meas tran g_dn find v(dn_g) at=$&read
meas tran h_up find v(up_h) at=$&read
meas tran h_dn find v(dn_h) at=$&read

* B through the opposite comparison of cycle 3, D until arm6 rises, E and F while armed
let b_from = 2*per
let b_to = 4*per + tctrl
let d_from = 5*per
let d_to = 6*per + tctrl
let e_from = 6*per
let e_to = 8*per + tctrl
meas tran b_up_peak max v(up_b) from=$&b_from to=$&b_to
meas tran d_peak_up max v(up_d) from=$&d_from to=$&d_to
meas tran d_peak_dn max v(dn_d) from=$&d_from to=$&d_to
meas tran e_peak_up max v(up_e) from=$&e_from to=$&e_to
meas tran e_peak_dn max v(dn_e) from=$&e_from to=$&e_to
meas tran f_peak_up max v(up_f) from=$&e_from to=$&e_to
meas tran f_peak_dn max v(dn_f) from=$&e_from to=$&e_to
meas tran d_rail_peak_a max v(oa) from=$&d_from to=$&d_to
meas tran d_rail_peak_b max v(ob) from=$&d_from to=$&d_to
meas tran d_clock_peak max v(cmpclk) from=$&d_from to=$&d_to

* every output low after the release
let after = 10*per + per/2 + tctrl + 1.5n
let last = 100n
meas tran released_up max v(up_a) from=$&after to=$&last
meas tran released_b max v(dn_b) from=$&after to=$&last
meas tran released_c max v(up_c) from=$&after to=$&last
meas tran released_d max v(dn_d) from=$&after to=$&last
meas tran released_g max v(dn_g) from=$&after to=$&last
meas tran released_h max v(up_h) from=$&after to=$&last
compose released values $&released_up $&released_b $&released_c $&released_d $&released_g $&released_h
let released_max_v = vecmax(released)

* power over the 100 ns slot
meas tran latch_current avg i(vlatches) from=0 to=100n
meas tran chain_current avg i(vchain) from=0 to=100n
meas tran supply_current avg i(vdda) from=0 to=100n
meas tran release_current avg i(vrelease) from=0 to=100n
let latch_power_uw = 1e6*vdd*latch_current
let chain_power_uw = 1e6*vdd*chain_current
let comparator_power_uw = -1e6*vdd*supply_current - latch_power_uw - chain_power_uw

* The holds of the latches return to RELEASE, so a release draws their lift from its driver.
let release_power_uw = -1e6*vdd*release_current

* check each expected state
let a_ok = (a_up gt high) and (a_dn lt low) and (a_dec gt high)
let b_ok = (b_dn gt high) and (b_up lt low) and (b_up_peak lt low)
let c_ok = (c_up gt high) and (c_dn lt low) and (rail_before_arm_ns gt 0)
let d_ok = (d_peak_up lt low) and (d_peak_dn lt low) and (d_dn gt high) and (d_up lt low) and (d_clock_peak gt high)
let e_ok = (e_peak_up lt low) and (e_peak_dn lt low) and (e_up lt low) and (e_dn lt low)
let f_ok = (f_peak_up lt low) and (f_peak_dn lt low) and (f_up lt low) and (f_dn lt low)
let g_ok = (g_dn gt high) and (g_up lt low)
let h_ok = (h_up gt high) and (h_dn lt low)
let release_ok = released_max_v lt low
let failures = 9 - (a_ok + b_ok + c_ok + d_ok + e_ok + f_ok + g_ok + h_ok + release_ok)
echo latch A takes up: $&a_ok, B keeps dn: $&b_ok, C takes an early rail: $&c_ok
echo D defaults to dn: $&d_ok, E and F ignore a part-way rail: $&e_ok $&f_ok
echo G takes dn: $&g_ok, H takes up: $&h_ok, release clears: $&release_ok

print chain_rise_ns chain_fall_ns decision_ns set_delay_ns rail_reset_ns reset_to_clock_ns
print losing_rail_peak_v overlap_ns late_overlap_ns rail_before_arm_ns
print d_rail_peak_a d_rail_peak_b d_clock_peak released_max_v
print latch_power_uw release_power_uw chain_power_uw comparator_power_uw
print failures
.endc

.end
