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
* TC is reset, then joined to the top plates, which hold VCM until 3 ns with the
* DAC state already on the bottom plates. Group 0 then steps up, which leaves a
* residue of -1 LSB in both states, and two comparisons follow.
vtop top_src 0 pwl(0 {vddd} 3n {vddd} 3.1n 0)
rtop0 top_src top0 100
rtop1 top_src top1 100
rtop2 top_src top2 100
rtop3 top_src top3 100
vjoin join_src 0 pwl(0 0 1.5n 0 1.6n {vddd})
rjoin join_src join 100
vtc_reset tc_reset_src 0 pwl(0 {vddd} 1n {vddd} 1.1n 0)
rtc_reset tc_reset_src tc_reset 100
vup0 up0_src 0 pwl(0 0 4n 0 4.1n {vddd})
rup0 up0_src up0 100
vcmp_req cmp_req_src 0 pwl(0 0 5n 0 5.1n {vddd} 8.125n {vddd} 8.225n 0 11.25n 0 11.35n {vddd} 14.375n {vddd} 14.475n 0)
rcmp_req cmp_req_src cmp_req 100

* DAC state, static
vhigh high_state 0 {vddd*state}
vlow low_state 0 {vddd*(1-state)}
rup1 high_state up1 100
rup2 high_state up2 100
rup3 high_state up3 100
rup4 high_state up4 100
rup5 high_state up5 100
rup6 high_state up6 100
rdn1 low_state dn1 100
rdn2 low_state dn2 100
rdn3 low_state dn3 100
rdn4 low_state dn4 100
rdn5 low_state dn5 100
rdn6 low_state dn6 100

* every other controller output low, trim at code 0
vzero zero 0 0
rdn0 zero dn0 100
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

xcore inp inn vrefp vcm vrefn
+ top0 top1 top2 top3 sample0 sample1 sample2 sample3 sign0 sign1 sign2 sign3 join tc_reset
+ up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 trim_step cmp_req decision
+ trim4 trim3 trim2 trim1 trim0 vdda 0 okeweave_core
cdecision decision 0 10f

.include $ROOT/spice/cdac.sp
.include $ROOT/spice/okeweave_core.sp

.csparam vsupply='vdd'

.control
set num_threads=1
save v(xcore.tcp) v(xcore.tcn) v(xcore.cmpclk) v(xcore.xcomparator.oa) v(xcore.xcomparator.ob)
set vsup = "$&vsupply"
set common_worst = 0

foreach level 1 0
  alterparam state = $level
  reset
  tran 10p 16.5n

  * residue in the sense of y, because TCN is the comparator's plus input
  let vd = v(xcore.tcn) - v(xcore.tcp)
  let vc = (v(xcore.tcn) + v(xcore.tcp))/2
  let split = abs(v(xcore.xcomparator.oa) - v(xcore.xcomparator.ob))
  let half = $vsup/2
  let tenth = $vsup/10

  * size of 1 LSB at TC, from the group 0 step
  meas tran d_before_step find vd at=3.9n
  meas tran d_after_step find vd at=4.9n
  let lsb_tc = abs(d_after_step - d_before_step)
  set lsb_tc = "$&lsb_tc"

  * Take the decision instant where the latch outputs part by a tenth of the
  * supply, since the latch has committed there and its own kick follows.
  set worst = 0
  foreach edge 1 2
    meas tran t_clock when v(xcore.cmpclk)=$&half rise=$edge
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
