Okeweave comparator kick on the joined array

* state: 1 holds groups 1 to 6 on the top end of the range, 0 on the bottom end
.param state=1

* supplies and references as on the macro's pins
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
cvdda vdda 0 1n
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 5
cvrefp vrefp 0 200p
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 5
cvcm vcm 0 200p
vvrefn vrefn_src 0 0
rvrefn vrefn_src vrefn 5
cvrefn vrefn 0 200p

* input at VCM from a 50 ohm source, sample gates held open
vinp inp_src 0 0.6
rinp inp_src inp 50
vinn inn_src 0 0.6
rinn inn_src inn 50

* controller levels, 100 ohm and 100 ps edges
* TC is reset and joined to the top plates, which hold VCM until 6.5 ns. Before
* that the latches of groups 1 to 6 take the bench's own rail, one pointer step
* at a time, so the DAC state sits on the bottom plates. Latch 1 then defaults to
* dn when arm0 rises, which leaves a residue of +1 LSB in both states, and two
* comparisons follow.
vtop top_src 0 pwl(0 {vddd} 6.5n {vddd} 6.6n 0)
rtop0 top_src top0 100
rtop1 top_src top1 100
rtop2 top_src top2 100
rtop3 top_src top3 100
vjoin join_src 0 pwl(0 0 1.5n 0 1.6n {vddd})
rjoin join_src join 100
vtc_reset tc_reset_src 0 pwl(0 {vddd} 1n {vddd} 1.1n 0)
rtc_reset tc_reset_src tc_reset 100
vrelease release_src 0 pwl(0 {vddd} 0.1n {vddd} 0.2n 0)
rrelease release_src release 100
vcmp_req cmp_req_src 0 pwl(0 0 0.2n 0 0.3n {vddd} 4.4n {vddd} 4.5n 0
+ 9.5n 0 9.6n {vddd} 12.625n {vddd} 12.725n 0 15.75n 0 15.85n {vddd} 18.875n {vddd} 18.975n 0)
rcmp_req cmp_req_src cmp_req 100

* pointer: groups 6 to 1 while the clock is high, latch 1 after it has fallen
varm7 arm7_src 0 pwl(0 0 1.4n 0 1.5n {vddd} 2.0n {vddd} 2.1n 0)
varm6 arm6_src 0 pwl(0 0 2.0n 0 2.1n {vddd} 2.6n {vddd} 2.7n 0)
varm5 arm5_src 0 pwl(0 0 2.6n 0 2.7n {vddd} 3.2n {vddd} 3.3n 0)
varm4 arm4_src 0 pwl(0 0 3.2n 0 3.3n {vddd} 3.8n {vddd} 3.9n 0)
varm3 arm3_src 0 pwl(0 0 3.8n 0 3.9n {vddd} 4.4n {vddd} 4.5n 0)
varm2 arm2_src 0 pwl(0 0 4.4n 0 4.5n {vddd} 5.0n {vddd} 5.1n 0)
varm1 arm1_src 0 pwl(0 0 5.8n 0 5.9n {vddd} 8.0n {vddd} 8.1n 0)
varm0 arm0_src 0 pwl(0 0 8.0n 0 8.1n {vddd})
rarm7 arm7_src arm7 100
rarm6 arm6_src arm6 100
rarm5 arm5_src arm5 100
rarm4 arm4_src arm4 100
rarm3 arm3_src arm3 100
rarm2 arm2_src arm2 100
rarm1 arm1_src arm1 100
rarm0 arm0_src arm0 100

* The latches take the bench's rail, up in state 1 and dn in state 0, so the
* comparator's own rails only load their buffers here.
vrail_up rail_up_src 0 pwl(0 0 0.2n 0 0.3n {vddd*state} 5.5n {vddd*state} 5.6n 0)
vrail_dn rail_dn_src 0 pwl(0 0 0.2n 0 0.3n {vddd*(1-state)} 5.5n {vddd*(1-state)} 5.6n 0)
rrail_up rail_up_src rail_up 100
rrail_dn rail_dn_src rail_dn 100
coa oa 0 70f
cob ob 0 70f

* every other controller output low, trim at code 0
vzero zero 0 0
rsample0 zero sample0 100
rsample1 zero sample1 100
rsample2 zero sample2 100
rsample3 zero sample3 100
rsign0 zero sign0 100
rsign1 zero sign1 100
rsign2 zero sign2 100
rsign3 zero sign3 100
rtrim_step zero trim_step 100
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* driver, array and comparator as in the core, with the core's wire loads on TC's side
xdriver top0 top1 top2 top3 sample0 sample1 sample2 sample3 sign0 sign1 sign2 sign3 join tc_reset
+ arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 release trim_step cmp_req rail_up rail_dn
+ topg0 topg1 topg2 topg3
+ sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3
+ joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ trimg cmpclk dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 tcp tcn vdda 0 switch_driver
xcdac inp inn tcp tcn
+ sg0 sg1 sg2 sg3 sgb0 sgb1 sgb2 sgb3 cms0 cms1 cms2 cms3
+ sp0 sp1 sp2 sp3 spb0 spb1 spb2 spb3 sn0 sn1 sn2 sn3 snb0 snb1 snb2 snb3
+ topg0 topg1 topg2 topg3 joinp joinn rstg
+ upg0 upg1 upg2 upg3 upg4 upg5 upg6 upgb0 upgb1 upgb2 upgb3 upgb4 upgb5 upgb6
+ dng0 dng1 dng2 dng3 dng4 dng5 dng6 dngb0 dngb1 dngb2 dngb3 dngb4 dngb5 dngb6 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ vrefp vcm vrefn vdda 0 cdac
xcomparator tcn tcp cmpclk oa ob trimg trim4 trim3 trim2 trim1 trim0 vrefp vcm vrefn vdda 0 comparator
cwtopg0 topg0 0 20f
cwtopg1 topg1 0 20f
cwtopg2 topg2 0 20f
cwtopg3 topg3 0 20f
cwjoinp joinp 0 10f
cwjoinn joinn 0 10f
cwrstg rstg 0 10f
cwtrimg trimg 0 10f
cwcmpclk cmpclk 0 10f

.include $ROOT/spice/cdac.sp
.include $ROOT/spice/switch_driver.sp

.csparam vsupply='vdd'

.control
set num_threads=1
save v(tcp) v(tcn) v(cmpclk) v(xcomparator.latch_p) v(xcomparator.latch_m)
set vsup = "$&vsupply"
set common_worst = 0

foreach level 1 0
  alterparam state = $level
  reset
  tran 10p 21n

  * residue in the sense of y, because TCN is the comparator's plus input
  let vd = v(tcn) - v(tcp)
  let vc = (v(tcn) + v(tcp))/2
  let split = abs(v(xcomparator.latch_p) - v(xcomparator.latch_m))
  let half = $vsup/2
  let tenth = $vsup/10

  * size of 1 LSB at TC, from the group 0 step
  meas tran d_before_step find vd at=8.1n
  meas tran d_after_step find vd at=9.4n
  let lsb_tc = abs(d_after_step - d_before_step)
  set lsb_tc = "$&lsb_tc"

  * Take the decision instant where the latch outputs part by a tenth of the
  * supply, since the latch has committed there and its own kick follows.
  set worst = 0
  foreach edge 2 3
    meas tran t_clock when v(cmpclk)=$&half rise=$edge
    meas tran t_decision when split=$&tenth rise=1 from=$&t_clock
    let t_ref = t_clock - 50p
    meas tran d_ref find vd at=$&t_ref
    meas tran d_decision find vd at=$&t_decision
    meas tran c_ref find vc at=$&t_ref
    meas tran c_decision find vc at=$&t_decision
    let error = 1000*(d_decision - d_ref)
    let common = 1000*(c_decision - c_ref)
    let late = 1e12*(t_decision - t_clock)
    echo state $level comparison $edge: residue $&d_ref V, error $&error mV, common mode $&common mV, $&late ps after the clock
    if abs(error) gt abs($worst)
      set worst = "$&error"
    end
    if abs(common) gt abs($common_worst)
      set common_worst = "$&common"
    end
  end

  if $level eq 1
    set error_top = "$worst"
    set lsb_top = "$lsb_tc"
  else
    set error_bottom = "$worst"
    set lsb_bottom = "$lsb_tc"
  end
  echo state $level: 1 LSB is $lsb_tc V at TC
end

* print the figures
* The half difference of the two states is the part whose sign follows the DAC
* state. Both residues are -1 LSB, so the latch's own kick cancels from it.
let kick_error_top_mv = $error_top
let kick_error_bottom_mv = $error_bottom
let kick_state_mv = ($error_top - $error_bottom)/2
let kick_state_lsb = kick_state_mv/(500*($lsb_top + $lsb_bottom))
let kick_common_mv = $common_worst
print kick_error_top_mv kick_error_bottom_mv kick_state_mv kick_state_lsb kick_common_mv
.endc

.end
