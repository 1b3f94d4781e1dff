* Switch bank timing, break-before-make and join bootstrap
.option num_threads=1 method=gear

* two slots: slot 1 converts all up with the straight sign, slot 2 all dn crossed
.param t0=10n tc=6.25n th=3.125n te=0.1n
.param s1={t0+tctrl} s2={t0+16*tc+tctrl}
.param tstop={t0+32*tc+tctrl}
.csparam s1={s1} s2={s2} tstop={tstop}

* comparator stand-in: a rail rises this long after the comparator clock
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

* input a quarter of full scale from a 100 ohm source
vip inp_src 0 0.75
rip inp_src inp 100
vin inn_src 0 0.45
rin inn_src inn 100

* tracking until cycle 0 of each slot, sampling and joined until release at cycle 10 falling
vtop top 0 pwl(0 {vddd} {s1} {vddd} {s1+te} 0
+ {s1+11*tc+th} 0 {s1+11*tc+th+te} {vddd} {s2} {vddd} {s2+te} 0)
vsample sample 0 pwl(0 {vddd} {s1+th} {vddd} {s1+th+te} 0
+ {s1+11*tc+th} 0 {s1+11*tc+th+te} {vddd} {s2+th} {vddd} {s2+th+te} 0)
vjoin join 0 pwl(0 0 {s1+th} 0 {s1+th+te} {vddd} {s1+10*tc+th} {vddd} {s1+10*tc+th+te} 0
+ {s2+th} 0 {s2+th+te} {vddd} {s2+10*tc+th} {vddd} {s2+10*tc+th+te} 0)
vreset tc_reset 0 pwl(0 {vddd} {s1} {vddd} {s1+te} 0 {s1+10*tc+th} 0 {s1+10*tc+th+te} {vddd}
+ {s2} {vddd} {s2+te} 0 {s2+10*tc+th} 0 {s2+10*tc+th+te} {vddd})
vtrim trim_step 0 pwl(0 0 {s1+th} 0 {s1+th+te} {vddd} {s1+10*tc+th} {vddd} {s1+10*tc+th+te} 0
+ {s2+th} 0 {s2+th+te} {vddd} {s2+10*tc+th} {vddd} {s2+10*tc+th+te} 0)
vrelease release 0 pwl(0 {vddd} {s1} {vddd} {s1+te} 0 {s1+10*tc+th} 0 {s1+10*tc+th+te} {vddd}
+ {s2} {vddd} {s2+te} 0 {s2+10*tc+th} 0 {s2+10*tc+th+te} {vddd})
vsign sign 0 pwl(0 {vddd} {s1+11*tc} {vddd} {s1+11*tc+te} 0)

* requests at cycles 1 to 8 of both slots
vreq1 req1 0 pulse(0 {vddd} {s1+tc} {te} {te} {th-te} {tc} 8)
vreq2 req2 0 pulse(0 {vddd} {s2+tc} {te} {te} {th-te} {tc} 8)
breq cmp_req 0 v = v(req1) + v(req2)

* pointer: arm i high through cycle 8 - i of both slots
varm7 arm7 0 pulse(0 {vddd} {s1+1*tc} {te} {te} {tc-te} {16*tc} 2)
varm6 arm6 0 pulse(0 {vddd} {s1+2*tc} {te} {te} {tc-te} {16*tc} 2)
varm5 arm5 0 pulse(0 {vddd} {s1+3*tc} {te} {te} {tc-te} {16*tc} 2)
varm4 arm4 0 pulse(0 {vddd} {s1+4*tc} {te} {te} {tc-te} {16*tc} 2)
varm3 arm3 0 pulse(0 {vddd} {s1+5*tc} {te} {te} {tc-te} {16*tc} 2)
varm2 arm2 0 pulse(0 {vddd} {s1+6*tc} {te} {te} {tc-te} {16*tc} 2)
varm1 arm1 0 pulse(0 {vddd} {s1+7*tc} {te} {te} {tc-te} {16*tc} 2)
varm0 arm0 0 pulse(0 {vddd} {s1+8*tc} {te} {te} {tc-te} {16*tc} 2)

* comparator rails: OA in slot 1 and OB in slot 2, tdecide after the clock, reset with it
vslot slot2 0 pwl(0 0 {s2} 0 {s2+te} {vddd})
abridge_in [cmpclk slot2] [d_clock d_slot2] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adecide d_clock d_decided decide
.model decide d_buffer(rise_delay={tdecide} fall_delay=0.2n)
ainvert d_slot2 d_slot1 invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aoa [d_decided d_slot1] d_oa and2
aob [d_decided d_slot2] d_ob and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
abridge_out [d_oa d_ob] [oa_src ob_src] rail_out
.model rail_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
roa oa_src oa 200
rob ob_src ob 200

* bank under test
xbank top top top top sample sample sample sample sign sign sign sign join tc_reset
+ arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 release trim_step cmp_req oa ob
+ topg0 topg1 topg2 topg3 sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 trimg cmpclk dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ tcp tcn vdda 0 switch_driver

* array with its switches as the load
xcdac inp inn tcp tcn
+ sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3
+ topg0 topg1 topg2 topg3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ vrefp vcm vrefn vdda 0 cdac

* comparator input and trim capacitors on TC, comparator clock and trim step inputs
ctcp tcp 0 150f
ctcn tcn 0 150f
ccmpclk cmpclk 0 40f
ctrimg trimg 0 20f

.include $ROOT/spice/switch_driver.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/benches/switch_loads.sp

.save v(vdda) v(top) v(topg0) v(tc_reset) v(rstg) v(trim_step) v(trimg) v(sample) v(sg0) v(sgb0) v(cms0)
.save v(sign) v(sp0) v(spb0) v(sn0) v(snb0) v(oa) v(ob) v(xbank.up6) v(cmp_req) v(cmpclk)
.save v(joinp) v(joinn) v(tcp) v(tcn) v(xcdac.bpa16) v(xcdac.bna16)
.save v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7)
.save v(cm0) v(upg0) v(upgb0) v(dng0) v(dngb0) v(cm1) v(upg1) v(upgb1) v(dng1) v(dngb1) v(cm2) v(upg2) v(upgb2) v(dng2) v(dngb2) v(cm3) v(upg3) v(upgb3) v(dng3) v(dngb3) v(cm4) v(upg4) v(upgb4) v(dng4) v(dngb4) v(cm5) v(upg5) v(upgb5) v(dng5) v(dngb5) v(cm6) v(upg6) v(upgb6) v(dng6) v(dngb6)
.tran 5p {tstop}
.control
set num_threads=1
run
let half = v(vdda)[0] / 2
let nlow = 0.25
let phigh = v(vdda)[0] - 0.25
echo "switch_driver: run done, measuring delays"

* controller input to gate, both edges, from the slot 1 edges
meas tran dr_topg trig v(top) val=$&half fall=1 targ v(topg0) val=$&half fall=1
meas tran df_topg trig v(top) val=$&half rise=1 targ v(topg0) val=$&half rise=1
meas tran dr_rstg trig v(tc_reset) val=$&half fall=1 targ v(rstg) val=$&half fall=1
meas tran df_rstg trig v(tc_reset) val=$&half rise=1 targ v(rstg) val=$&half rise=1
meas tran dr_trimg trig v(trim_step) val=$&half rise=1 targ v(trimg) val=$&half rise=1
meas tran df_trimg trig v(trim_step) val=$&half fall=1 targ v(trimg) val=$&half fall=1
meas tran df_sg trig v(sample) val=$&half fall=1 targ v(sg0) val=$&half fall=1
meas tran dr_sgb trig v(sample) val=$&half fall=1 targ v(sgb0) val=$&half rise=1
meas tran dr_cms trig v(sample) val=$&half fall=1 targ v(cms0) val=$&half rise=1
meas tran df_cms trig v(sample) val=$&half rise=1 targ v(cms0) val=$&half fall=1
meas tran dr_sg trig v(sample) val=$&half rise=1 targ v(sg0) val=$&half rise=1
meas tran df_sgb trig v(sample) val=$&half rise=1 targ v(sgb0) val=$&half fall=1
meas tran df_sp trig v(sign) val=$&half fall=1 targ v(sp0) val=$&half fall=1
meas tran dr_sn trig v(sign) val=$&half fall=1 targ v(sn0) val=$&half rise=1
let worst = max(max(max(dr_topg, df_topg), max(dr_rstg, df_rstg)), max(dr_trimg, df_trimg))
let worst = max(worst, max(max(df_sg, dr_sgb), max(dr_cms, df_cms)))
let worst = max(worst, max(max(dr_sg, df_sgb), max(df_sp, dr_sn)))
let driver_delay_ns = worst * 1e9

* rail to MSB step: OA to UPGB6 and UPG6, OB to DNGB6 and DNG6
meas tran up_b trig v(oa) val=$&half rise=1 targ v(upgb6) val=$&half fall=1
meas tran up_g trig v(oa) val=$&half rise=1 targ v(upg6) val=$&half rise=1
meas tran dn_b trig v(ob) val=$&half rise=1 targ v(dngb6) val=$&half fall=1
meas tran dn_g trig v(ob) val=$&half rise=1 targ v(dng6) val=$&half rise=1
let rail_to_step_ns = max(max(up_b, up_g), max(dn_b, dn_g)) * 1e9
meas tran latch_up6 trig v(oa) val=$&half rise=1 targ v(xbank.up6) val=$&half rise=1
let latch_ns = latch_up6 * 1e9
print driver_delay_ns rail_to_step_ns latch_ns

* group steps: VCM gates off before either reference gate turns on
echo "switch_driver: break-before-make of the group steps"
let step_gap = 1
foreach group 0 1 2 3 4 5 6
  meas tran cm_off_up when v(cm$group)=$&nlow fall=1
  meas tran ug_on when v(upg$group)=$&nlow rise=1
  meas tran ugb_on when v(upgb$group)=$&phigh fall=1
  meas tran cm_off_dn when v(cm$group)=$&nlow fall=1 td=$&s2
  meas tran dg_on when v(dng$group)=$&nlow rise=1 td=$&s2
  meas tran dgb_on when v(dngb$group)=$&phigh fall=1 td=$&s2
  let gap_up = min(ug_on, ugb_on) - cm_off_up
  let gap_dn = min(dg_on, dgb_on) - cm_off_dn
  let step_gap = min(step_gap, min(gap_up, gap_dn))
end
let bbm_group_ps = step_gap * 1e12

* release: VCM gates on before the reference gates are off (make-before-break)
echo "switch_driver: make-before-break at release"
let release_lead = 1
foreach group 0 1 2 3 4 5 6
  meas tran cm_on_up when v(cm$group)=$&nlow rise=1
  meas tran ug_off when v(upg$group)=$&nlow fall=1
  meas tran ugb_off when v(upgb$group)=$&phigh rise=1
  meas tran cm_on_dn when v(cm$group)=$&nlow rise=1 td=$&s2
  meas tran dg_off when v(dng$group)=$&nlow fall=1 td=$&s2
  meas tran dgb_off when v(dngb$group)=$&phigh rise=1 td=$&s2
  let lead_up = max(ug_off, ugb_off) - cm_on_up
  let lead_dn = max(dg_off, dgb_off) - cm_on_dn
  let release_lead = min(release_lead, min(lead_up, lead_dn))
end
let mbb_release_ps = release_lead * 1e12
meas tran plate_p_min min v(xcdac.bpa16) from=$&s1 to=$&tstop
meas tran plate_n_min min v(xcdac.bna16) from=$&s1 to=$&tstop
let plate_min_v = min(plate_p_min, plate_n_min)

* sample gate against the subset VCM enable, both ways
echo "switch_driver: break-before-make of the sample and sign paths"
meas tran sg_off when v(sg0)=$&nlow fall=1
meas tran sgb_off when v(sgb0)=$&phigh rise=1
meas tran cms_on when v(cms0)=$&nlow rise=1 td=$&s1
meas tran cms_off when v(cms0)=$&nlow fall=1 td=$&s1
meas tran sg_on when v(sg0)=$&nlow rise=1 td=$&s1
meas tran sgb_on when v(sgb0)=$&phigh fall=1 td=$&s1
let gap_cms = cms_on - max(sg_off, sgb_off)
let gap_sg = min(sg_on, sgb_on) - cms_off
let bbm_sample_ps = min(gap_cms, gap_sg) * 1e12

* straight path off before the crossed path turns on
meas tran sp_off when v(sp0)=$&nlow fall=1
meas tran spb_off when v(spb0)=$&phigh rise=1
meas tran sn_on when v(sn0)=$&nlow rise=1
meas tran snb_on when v(snb0)=$&phigh fall=1
let bbm_sign_ps = (min(sn_on, snb_on) - max(sp_off, spb_off)) * 1e12
let break_before_make_ps = min(min(bbm_group_ps, bbm_sample_ps), bbm_sign_ps)
print bbm_group_ps mbb_release_ps plate_min_v bbm_sample_ps bbm_sign_ps break_before_make_ps

* request chain on the second request of slot 1
echo "switch_driver: request chain and joins"
meas tran cr trig v(cmp_req) val=$&half rise=2 targ v(cmpclk) val=$&half rise=2
meas tran cf trig v(cmp_req) val=$&half fall=2 targ v(cmpclk) val=$&half fall=2
meas tran chigh trig v(cmpclk) val=$&half rise=2 targ v(cmpclk) val=$&half fall=2
meas tran clow trig v(cmpclk) val=$&half fall=2 targ v(cmpclk) val=$&half rise=3
let cmpclk_delay_ns = cr * 1e9
let cmpclk_fall_delay_ns = cf * 1e9
let cmpclk_high_ns = chigh * 1e9
let cmpclk_low_ns = clow * 1e9
print cmpclk_delay_ns cmpclk_fall_delay_ns cmpclk_high_ns cmpclk_low_ns

* boosted join gates over TC while joined
meas tran join_on when v(joinp)=$&half rise=1
meas tran join_off when v(joinp)=$&half fall=1
let join_from = join_on + 1n
let join_to = join_off - 0.2n
let boost_p = v(joinp) - v(tcp)
let boost_n = v(joinn) - v(tcn)
meas tran boost_p_min min boost_p from=$&join_from to=$&join_to
meas tran boost_n_min min boost_n from=$&join_from to=$&join_to
let join_boost_min_v = min(boost_p_min, boost_n_min)
print join_boost_min_v

* decisions as the controller reads them at cycle 10
let read1 = s1 + 62.5n
let read2 = s2 + 62.5n
let decisions_up = 0
let decisions_dn = 0
foreach latch 0 1 2 3 4 5 6 7
  meas tran dec_a find v(dec$latch) at=$&read1
  meas tran dec_b find v(dec$latch) at=$&read2
  let decisions_up = decisions_up + (dec_a gt half)
  let decisions_dn = decisions_dn + (dec_b lt half)
end
print decisions_up decisions_dn
.endc
.end
