* Okeweave bit loop with the controller's outputs at both ends of their spread

* Two runs share the deck. request_early: the request leaves at its edge and
* every other controller output tctrl later, then the same sample is converted
* again with 15 ns bits as the settled reference. request_late: the reverse,
* then a second conversion whose bit-1 request never comes, so latch 1 must
* default to dn when the pointer moves on.
.param late=0
.param dreq={late*tctrl} darm={(1-late)*tctrl} dother={(1-late)*tctrl}
.param bit2={15n-late*8.75n} skip={late}

* frame: slot 0 samples A and B, slot 1 samples C and D and converts
.param tbit=6.25n thalf=3.125n tedge=100p
.param ts0=5n ts1=45n tc2={ts1+75n}

* supplies and references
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

* halves that oppose: +1.1 V in slot 0, -1.2 V in slot 1, 50 ohm each side
vinp inp_src 0 pwl(0 1.15 {ts0+5n} 1.15 {ts0+5.5n} 0)
vinn inn_src 0 pwl(0 0.05 {ts0+5n} 0.05 {ts0+5.5n} 1.2)
rinp inp_src inp 50
rinn inn_src inn 50

* sampling subsets and the join, every edge dother after its clock edge
vtop_ab top_ab_src 0 pwl(0 {vddd} {ts0+dother} {vddd} {ts0+dother+tedge} 0)
vtop_cd top_cd_src 0 pwl(0 {vddd} {ts1+dother} {vddd} {ts1+dother+tedge} 0)
vsample_ab sample_ab_src 0 pwl(0 {vddd} {ts0+thalf+dother} {vddd} {ts0+thalf+dother+tedge} 0)
vsample_cd sample_cd_src 0 pwl(0 {vddd} {ts1+thalf+dother} {vddd} {ts1+thalf+dother+tedge} 0)
vtc_reset tc_reset_src 0 pwl(0 {vddd} {ts1+dother} {vddd} {ts1+dother+tedge} 0)
vjoin join_src 0 pwl(0 0 {ts1+thalf+dother} 0 {ts1+thalf+dother+tedge} {vddd})
rtop0 top_ab_src top0 100
rtop1 top_ab_src top1 100
rtop2 top_cd_src top2 100
rtop3 top_cd_src top3 100
rsample0 sample_ab_src sample0 100
rsample1 sample_ab_src sample1 100
rsample2 sample_cd_src sample2 100
rsample3 sample_cd_src sample3 100
rtc_reset tc_reset_src tc_reset 100
rjoin join_src join 100
rtrim_step join_src trim_step 100

* every sign +1, trim at code 0
vsign sign_src 0 {vddd}
rsign0 sign_src sign0 100
rsign1 sign_src sign1 100
rsign2 sign_src sign2 100
rsign3 sign_src sign3 100
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* release around both conversions
vrelease release_src 0 pwl(0 {vddd}
+ {ts1+thalf+dother} {vddd} {ts1+thalf+dother+tedge} 0
+ {ts1+10*tbit+thalf+dother} 0 {ts1+10*tbit+thalf+dother+tedge} {vddd}
+ {tc2+thalf+dother} {vddd} {tc2+thalf+dother+tedge} 0
+ {tc2+9*bit2+thalf+dother} 0 {tc2+9*bit2+thalf+dother+tedge} {vddd})
rrelease release_src release 100

* pointer: arm[8-c] for bit cycle c of each conversion
varm7 arm7_src 0 pwl(0 0 {ts1+1*tbit+darm} 0 {ts1+1*tbit+darm+tedge} {vddd} {ts1+2*tbit+darm} {vddd} {ts1+2*tbit+darm+tedge} 0
+ {tc2+1*bit2+darm} 0 {tc2+1*bit2+darm+tedge} {vddd} {tc2+2*bit2+darm} {vddd} {tc2+2*bit2+darm+tedge} 0)
varm6 arm6_src 0 pwl(0 0 {ts1+2*tbit+darm} 0 {ts1+2*tbit+darm+tedge} {vddd} {ts1+3*tbit+darm} {vddd} {ts1+3*tbit+darm+tedge} 0
+ {tc2+2*bit2+darm} 0 {tc2+2*bit2+darm+tedge} {vddd} {tc2+3*bit2+darm} {vddd} {tc2+3*bit2+darm+tedge} 0)
varm5 arm5_src 0 pwl(0 0 {ts1+3*tbit+darm} 0 {ts1+3*tbit+darm+tedge} {vddd} {ts1+4*tbit+darm} {vddd} {ts1+4*tbit+darm+tedge} 0
+ {tc2+3*bit2+darm} 0 {tc2+3*bit2+darm+tedge} {vddd} {tc2+4*bit2+darm} {vddd} {tc2+4*bit2+darm+tedge} 0)
varm4 arm4_src 0 pwl(0 0 {ts1+4*tbit+darm} 0 {ts1+4*tbit+darm+tedge} {vddd} {ts1+5*tbit+darm} {vddd} {ts1+5*tbit+darm+tedge} 0
+ {tc2+4*bit2+darm} 0 {tc2+4*bit2+darm+tedge} {vddd} {tc2+5*bit2+darm} {vddd} {tc2+5*bit2+darm+tedge} 0)
varm3 arm3_src 0 pwl(0 0 {ts1+5*tbit+darm} 0 {ts1+5*tbit+darm+tedge} {vddd} {ts1+6*tbit+darm} {vddd} {ts1+6*tbit+darm+tedge} 0
+ {tc2+5*bit2+darm} 0 {tc2+5*bit2+darm+tedge} {vddd} {tc2+6*bit2+darm} {vddd} {tc2+6*bit2+darm+tedge} 0)
varm2 arm2_src 0 pwl(0 0 {ts1+6*tbit+darm} 0 {ts1+6*tbit+darm+tedge} {vddd} {ts1+7*tbit+darm} {vddd} {ts1+7*tbit+darm+tedge} 0
+ {tc2+6*bit2+darm} 0 {tc2+6*bit2+darm+tedge} {vddd} {tc2+7*bit2+darm} {vddd} {tc2+7*bit2+darm+tedge} 0)
varm1 arm1_src 0 pwl(0 0 {ts1+7*tbit+darm} 0 {ts1+7*tbit+darm+tedge} {vddd} {ts1+8*tbit+darm} {vddd} {ts1+8*tbit+darm+tedge} 0
+ {tc2+7*bit2+darm} 0 {tc2+7*bit2+darm+tedge} {vddd} {tc2+8*bit2+darm} {vddd} {tc2+8*bit2+darm+tedge} 0)
varm0 arm0_src 0 pwl(0 0 {ts1+8*tbit+darm} 0 {ts1+8*tbit+darm+tedge} {vddd} {ts1+9*tbit+darm} {vddd} {ts1+9*tbit+darm+tedge} 0
+ {tc2+8*bit2+darm} 0 {tc2+8*bit2+darm+tedge} {vddd} {tc2+9*bit2+darm} {vddd} {tc2+9*bit2+darm+tedge} 0)
rarm7 arm7_src arm7 100
rarm6 arm6_src arm6 100
rarm5 arm5_src arm5 100
rarm4 arm4_src arm4 100
rarm3 arm3_src arm3 100
rarm2 arm2_src arm2 100
rarm1 arm1_src arm1 100
rarm0 arm0_src arm0 100

* requests: half-cycle pulses of the first conversion, then the second,
* whose bit-1 pulse has the height vddd*(1-skip)
vreq_first req_first_src 0 pulse(0 {vddd} {ts1+tbit+dreq} {tedge} {tedge} {thalf-tedge} {tbit} 8)
vreq_second req_src req_first_src pwl(0 0
+ {tc2+1*bit2+dreq} 0 {tc2+1*bit2+dreq+tedge} {vddd} {tc2+1*bit2+thalf+dreq} {vddd} {tc2+1*bit2+thalf+dreq+tedge} 0
+ {tc2+2*bit2+dreq} 0 {tc2+2*bit2+dreq+tedge} {vddd} {tc2+2*bit2+thalf+dreq} {vddd} {tc2+2*bit2+thalf+dreq+tedge} 0
+ {tc2+3*bit2+dreq} 0 {tc2+3*bit2+dreq+tedge} {vddd} {tc2+3*bit2+thalf+dreq} {vddd} {tc2+3*bit2+thalf+dreq+tedge} 0
+ {tc2+4*bit2+dreq} 0 {tc2+4*bit2+dreq+tedge} {vddd} {tc2+4*bit2+thalf+dreq} {vddd} {tc2+4*bit2+thalf+dreq+tedge} 0
+ {tc2+5*bit2+dreq} 0 {tc2+5*bit2+dreq+tedge} {vddd} {tc2+5*bit2+thalf+dreq} {vddd} {tc2+5*bit2+thalf+dreq+tedge} 0
+ {tc2+6*bit2+dreq} 0 {tc2+6*bit2+dreq+tedge} {vddd} {tc2+6*bit2+thalf+dreq} {vddd} {tc2+6*bit2+thalf+dreq+tedge} 0
+ {tc2+7*bit2+dreq} 0 {tc2+7*bit2+dreq+tedge} {vddd*(1-skip)} {tc2+7*bit2+thalf+dreq} {vddd*(1-skip)} {tc2+7*bit2+thalf+dreq+tedge} 0
+ {tc2+8*bit2+dreq} 0 {tc2+8*bit2+dreq+tedge} {vddd} {tc2+8*bit2+thalf+dreq} {vddd} {tc2+8*bit2+thalf+dreq+tedge} 0)
rcmp_req req_src cmp_req 100

* decisions read by the controller, about 10 fF of input and wire each
cdec0 dec0 0 5f
cdec1 dec1 0 5f
cdec2 dec2 0 5f
cdec3 dec3 0 5f
cdec4 dec4 0 5f
cdec5 dec5 0 5f
cdec6 dec6 0 5f
cdec7 dec7 0 5f

.include $ROOT/spice/cdac.sp
.include $ROOT/spice/switch_driver.sp
.include $ROOT/spice/okeweave_core.sp

xcore inp inn vrefp vcm vrefn
+ top0 top1 top2 top3 sample0 sample1 sample2 sample3 sign0 sign1 sign2 sign3 join tc_reset
+ arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 release trim_step cmp_req
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ trim4 trim3 trim2 trim1 trim0 vdda 0 okeweave_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda xcore.tcp xcore.tcn xcore.oa xcore.ob xcore.cmpclk xcore.upg0 xcore.dng0 release
+ arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7

* request early, arm and the rest late, settled reference after
echo "loop: request_early"
tran 1n 265n
wrdata loop_request_early.txt vdda xcore.tcp xcore.tcn xcore.oa xcore.ob xcore.cmpclk xcore.upg0 xcore.dng0 release arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7

* request late, arm and the rest early, bit-1 request left out after
echo "loop: request_late"
alterparam late=1
reset
tran 1n 190n
wrdata loop_request_late.txt vdda xcore.tcp xcore.tcn xcore.oa xcore.ob xcore.cmpclk xcore.upg0 xcore.dng0 release arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
.endc
.end
