* Switch bank settling on the extracted array
.option num_threads=1 method=gear

* slot frame: cycle 0 rises at t0, controller outputs leave tctrl after their edge
.param t0=20n tc=6.25n th=3.125n te=0.1n
.param c0={t0+tctrl} c1={t0+tc+tctrl}
.param c3={t0+3*tc+tctrl} c4={t0+4*tc+tctrl} c6={t0+6*tc+tctrl} c7={t0+7*tc+tctrl}
.param c9={t0+9*tc+tctrl} c10={t0+10*tc+tctrl} c12={t0+12*tc+tctrl} c13={t0+13*tc+tctrl}
.param tstop={t0+15*tc+tctrl}
.csparam c3={c3} c6={c6} c9={c9} c12={c12} tstop={tstop}

* comparator stand-in: a rail rises this long after the comparator clock, the
* budget's decision time at slow, used at every corner so the window is the shortest
.param tdecide=1.3n

* supplies and references as at the macro's pins
vdda vdda 0 {vdd}
vrp vrp_src 0 1.2
rrp vrp_src vrefp 5
crp vrefp 0 200p
vcm vcm_src 0 0.6
rcm vcm_src vcm 5
ccm vcm 0 200p
vrn vrn_src 0 0
rrn vrn_src vrefn 5
crn vrefn 0 200p

* negative full-scale input, so every step is a dn step and the VCM move is the largest
vip inp_src 0 0
rip inp_src inp 100
vin inn_src 0 1.2
rin inn_src inn 100

* tracking until cycle 0, then the subsets sample and join
vtop top 0 pwl(0 {vddd} {c0} {vddd} {c0+te} 0)
vsample sample 0 pwl(0 {vddd} {c0+th} {vddd} {c0+th+te} 0)
vjoin join 0 pwl(0 0 {c0+th} 0 {c0+th+te} {vddd})
vsign sign 0 {vddd}
vreset tc_reset 0 pwl(0 {vddd} {c0} {vddd} {c0+te} 0)
vrelease release 0 pwl(0 {vddd} {c0} {vddd} {c0+te} 0)
vtrim trim_step 0 0

* one request a cycle at cycles 1, 3, 4, 6, 7, 9, 10, 12 and 13
vreq cmp_req 0 pwl(0 0
+ {c1} 0 {c1+te} {vddd} {c1+th} {vddd} {c1+th+te} 0
+ {c3} 0 {c3+te} {vddd} {c3+th} {vddd} {c3+th+te} 0
+ {c4} 0 {c4+te} {vddd} {c4+th} {vddd} {c4+th+te} 0
+ {c6} 0 {c6+te} {vddd} {c6+th} {vddd} {c6+th+te} 0
+ {c7} 0 {c7+te} {vddd} {c7+th} {vddd} {c7+th+te} 0
+ {c9} 0 {c9+te} {vddd} {c9+th} {vddd} {c9+th+te} 0
+ {c10} 0 {c10+te} {vddd} {c10+th} {vddd} {c10+th+te} 0
+ {c12} 0 {c12+te} {vddd} {c12+th} {vddd} {c12+th+te} 0
+ {c13} 0 {c13+te} {vddd} {c13+th} {vddd} {c13+th+te} 0)

* the pointer arms latches 7 to 4 at cycles 3, 6, 9 and 12, one cycle each
varm7 arm7 0 pwl(0 0 {c3} 0 {c3+te} {vddd} {c4} {vddd} {c4+te} 0)
varm6 arm6 0 pwl(0 0 {c6} 0 {c6+te} {vddd} {c7} {vddd} {c7+te} 0)
varm5 arm5 0 pwl(0 0 {c9} 0 {c9+te} {vddd} {c10} {vddd} {c10+te} 0)
varm4 arm4 0 pwl(0 0 {c12} 0 {c12+te} {vddd} {c13} {vddd} {c13+te} 0)
varm3 arm3 0 0
varm2 arm2 0 0
varm1 arm1 0 0
varm0 arm0 0 0

* comparator rails: OB rises tdecide after the clock and falls with it
abridge_clock [cmpclk] [d_clock] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adecide d_clock d_rail decide
.model decide d_buffer(rise_delay={tdecide} fall_delay=0.2n)
abridge_rail [d_rail] [ob_src] rail_out
.model rail_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rob ob_src ob 200
voa oa 0 0

* bank under test
xbank top top top top sample sample sample sample sign sign sign sign join tc_reset
+ arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 release trim_step cmp_req oa ob
+ topg0 topg1 topg2 topg3 sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 trimg cmpclk dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ tcp tcn vdda 0 switch_driver

* array with its switches, top plates joined to TC and otherwise free
xcdac inp inn tcp tcn
+ sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3
+ topg0 topg1 topg2 topg3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ vrefp vcm vrefn vdda 0 cdac

* comparator input and trim capacitors on TC, about what the comparator puts there
ctcp tcp 0 150f
ctcn tcn 0 150f
ccmpclk cmpclk 0 40f

.include $ROOT/spice/switch_driver.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/benches/switch_loads.sp

.save v(tcp) v(tcn) v(cmpclk) v(vdda) v(dn6) v(dngb6) v(dng6) v(cm6) v(xbank.up6) v(xbank.dn6)
.tran 5p {tstop}
.control
set num_threads=1
run
let vd = v(tcp) - v(tcn)
let half = v(vdda)[0] / 2

* firing instants: the comparator clock of the request that follows each step
meas tran fire_vcm when v(cmpclk)=$&half rise=1
meas tran fire_b6 when v(cmpclk)=$&half rise=3
meas tran fire_b5 when v(cmpclk)=$&half rise=5
meas tran fire_b4 when v(cmpclk)=$&half rise=7
meas tran fire_b3 when v(cmpclk)=$&half rise=9

* settled levels, just before the next step's request
meas tran end_vcm find vd at=$&c3
meas tran end_b6 find vd at=$&c6
meas tran end_b5 find vd at=$&c9
meas tran end_b4 find vd at=$&c12
meas tran end_b3 find vd at=$&tstop

* level at each firing
meas tran at_vcm find vd at=$&fire_vcm
meas tran at_b6 find vd at=$&fire_b6
meas tran at_b5 find vd at=$&fire_b5
meas tran at_b4 find vd at=$&fire_b4
meas tran at_b3 find vd at=$&fire_b3

* one LSB at the comparator from the MSB step itself
let lsb = abs(end_b6 - end_vcm) / 64
let lsb_mv = lsb * 1e3
let step_b6_lsb = (end_b6 - end_vcm) / lsb
let step_b5_lsb = (end_b5 - end_b6) / lsb
let step_b4_lsb = (end_b4 - end_b5) / lsb
let step_b3_lsb = (end_b3 - end_b4) / lsb

* two-sided error at the firing
let settle_vcm_lsb = abs(at_vcm - end_vcm) / lsb
let settle_b6_lsb = abs(at_b6 - end_b6) / lsb
let settle_b5_lsb = abs(at_b5 - end_b5) / lsb
let settle_b4_lsb = abs(at_b4 - end_b4) / lsb
let settle_b3_lsb = abs(at_b3 - end_b3) / lsb
let settle_worst_lsb = max(max(settle_b6_lsb, settle_b5_lsb), max(settle_b4_lsb, settle_b3_lsb))

* time from the MSB latch's dn to the firing
meas tran t_dn6 when v(xbank.dn6)=$&half rise=1
let window_b6_ns = (fire_b6 - t_dn6) * 1e9

print lsb_mv step_b6_lsb step_b5_lsb step_b4_lsb step_b3_lsb window_b6_ns
print settle_vcm_lsb settle_b6_lsb settle_b5_lsb settle_b4_lsb settle_b3_lsb settle_worst_lsb
.endc
.end
