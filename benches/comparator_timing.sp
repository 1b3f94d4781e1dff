Okeweave comparator decision time, kickback and power

.param per=6.25n vbig=4.7m vsmall=1m

* sub-millivolt figures, so a tighter tolerance than the whole-converter runs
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

* hold the trim at code 0
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* request comparisons in cycles 1 to 8 of every 100 ns slot
vclk clk_src 0 pwl(0 0 8.75n 0 8.9n {vdd} 11.85n {vdd} 12n 0 15n 0 15.15n {vdd} 18.1n {vdd} 18.25n 0
+ 21.25n 0 21.4n {vdd} 24.35n {vdd} 24.5n 0 27.5n 0 27.65n {vdd} 30.6n {vdd} 30.75n 0
+ 33.75n 0 33.9n {vdd} 36.85n {vdd} 37n 0 40n 0 40.15n {vdd} 43.1n {vdd} 43.25n 0
+ 46.25n 0 46.4n {vdd} 49.35n {vdd} 49.5n 0 52.5n 0 52.65n {vdd} 55.6n {vdd} 55.75n 0 100n 0) r=0
rclk clk_src clk 50
vstep ts_src 0 pulse(0 {vdd} 6.5n 100p 100p 50n 100n)
rstep ts_src trim_step 50

* alternate the input sign every cycle, 4.7 mV in cycles 1 to 4 and 1 mV in cycles 5 to 8
bpos in_p_src 0 v='0.6 + 0.5*(2*(floor(time/per) - 2*floor(time/(2*per))) - 1)*((floor(time/per) - 16*floor(time/(16*per)) > 4.5) && (floor(time/per) - 16*floor(time/(16*per)) < 8.5) ? vsmall : vbig)'
bneg in_m_src 0 v='1.2 - v(in_p_src)'
rpos in_p_src in_p 100
rneg in_m_src in_m 100

* load each input with the array, 128 units held at VCM by their drivers
xarp inp bot_p sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
xarm inm bot_m sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
rbotp vcm_src bot_p 100
rbotm vcm_src bot_m 100
cwp inp 0 40f
cwm inm 0 40f

* refresh the floating inputs early in each cycle, LVT for on-resistance at 0.6 V
vrst rst_src 0 pulse(0 {vdd} 0.1n 100p 100p 2.1n {per})
rrst rst_src rst 50
xrsp inp rst in_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xrsm inm rst in_m 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* load each rail with eight decision latches and its wire
xdut inp inm clk oa ob trim_step t4 t3 t2 t1 t0 vrefp vcm vrefn vdda 0 comparator
coa oa 0 50f
cob ob 0 50f

.save v(oa) v(ob) v(clk) v(inp) v(inm) i(vdda)
.tran 20p 200n

* time the decision from the clock to the winning rail, which alternates
.meas tran t_big_a trig v(clk) val='vdd/2' rise=1 td=14.5n targ v(ob) val='vdd/2' rise=1 td=14.5n
.meas tran t_big_b trig v(clk) val='vdd/2' rise=1 td=20.75n targ v(oa) val='vdd/2' rise=1 td=20.75n
.meas tran t_small_a trig v(clk) val='vdd/2' rise=1 td=39.25n targ v(ob) val='vdd/2' rise=1 td=39.25n
.meas tran t_small_b trig v(clk) val='vdd/2' rise=1 td=45.5n targ v(oa) val='vdd/2' rise=1 td=45.5n
.meas tran decision_time_ns param='1e9*max(t_big_a, t_big_b)'
.meas tran decision_time_1mv_ns param='1e9*max(t_small_a, t_small_b)'

* measure the differential step left on the floating inputs by one comparison
.meas tran kick_a_before find par('v(inp)-v(inm)') at=14.9n
.meas tran kick_a_after find par('v(inp)-v(inm)') at=18.7n
.meas tran kick_b_before find par('v(inp)-v(inm)') at=21.15n
.meas tran kick_b_after find par('v(inp)-v(inm)') at=24.95n
.meas tran kickback_uv param='1e6*max(abs(kick_a_after - kick_a_before), abs(kick_b_after - kick_b_before))'

* measure the largest swing of the input difference while the latch resolves
.meas tran kick_b_high max par('v(inp)-v(inm)') from=21.25n to=24.9n
.meas tran kick_b_low min par('v(inp)-v(inm)') from=21.25n to=24.9n
.meas tran kickback_peak_uv param='1e6*max(kick_b_high - kick_b_before, kick_b_before - kick_b_low)'

* average the supply power over the second slot
.meas tran supply_current avg i(vdda) from=100n to=200n
.meas tran power_uw param='-1e6*vdd*supply_current'

.control
set num_threads=1
.endc

.end
