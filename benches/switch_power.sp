* Switch bank power, N = 1
.option num_threads=1 method=gear

* two converting slots, power taken over the second
.param tc=6.25n th=3.125n te=0.1n
.param s1={tctrl} s2={100n+tctrl}

* comparator stand-in: a rail rises this long after the comparator clock
.param tdecide=0.8n

* bank on vdda; the switches' wells and the input switches on their own rail
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vrp vrefp 0 1.2
vcm vcm 0 0.6
vrn vrefn 0 0

* input a quarter of full scale from a 100 ohm source
vip inp_src 0 0.75
rip inp_src inp 100
vin inn_src 0 0.45
rin inn_src inn 100

* frame of one N = 1 slot, repeated
vtop top 0 pwl(0 {vddd} {s1} {vddd} {s1+te} 0 {s1+11*tc+th} 0 {s1+11*tc+th+te} {vddd}
+ {s2} {vddd} {s2+te} 0 {s2+11*tc+th} 0 {s2+11*tc+th+te} {vddd})
vsample sample 0 pwl(0 {vddd} {s1+th} {vddd} {s1+th+te} 0 {s1+11*tc+th} 0 {s1+11*tc+th+te} {vddd}
+ {s2+th} {vddd} {s2+th+te} 0 {s2+11*tc+th} 0 {s2+11*tc+th+te} {vddd})
vjoin join 0 pwl(0 0 {s1+th} 0 {s1+th+te} {vddd} {s1+10*tc+th} {vddd} {s1+10*tc+th+te} 0
+ {s2+th} 0 {s2+th+te} {vddd} {s2+10*tc+th} {vddd} {s2+10*tc+th+te} 0)
vreset tc_reset 0 pwl(0 {vddd} {s1} {vddd} {s1+te} 0 {s1+10*tc+th} 0 {s1+10*tc+th+te} {vddd}
+ {s2} {vddd} {s2+te} 0 {s2+10*tc+th} 0 {s2+10*tc+th+te} {vddd})
vtrim trim_step 0 pwl(0 0 {s1+th} 0 {s1+th+te} {vddd} {s1+10*tc+th} {vddd} {s1+10*tc+th+te} 0
+ {s2+th} 0 {s2+th+te} {vddd} {s2+10*tc+th} {vddd} {s2+10*tc+th+te} 0)
vrelease release 0 pwl(0 {vddd} {s1} {vddd} {s1+te} 0 {s1+10*tc+th} 0 {s1+10*tc+th+te} {vddd}
+ {s2} {vddd} {s2+te} 0 {s2+10*tc+th} 0 {s2+10*tc+th+te} {vddd})

* two subsets change sign once a slot, the others keep theirs
vsign0 sign0 0 pulse(0 {vddd} {s1+11*tc} {te} {te} {100n-te} {200n})
vsign1 sign1 0 pulse({vddd} 0 {s1+11*tc} {te} {te} {100n-te} {200n})
vsign2 sign2 0 {vddd}
vsign3 sign3 0 0

* requests and pointer at cycles 1 to 8
vreq cmp_req 0 pulse(0 {vddd} {s1+tc} {te} {te} {th-te} {tc} 8)
vreq2 cmp_req2 0 pulse(0 {vddd} {s2+tc} {te} {te} {th-te} {tc} 8)
varm7 arm7 0 pulse(0 {vddd} {s1+1*tc} {te} {te} {tc-te} {16*tc} 2)
varm6 arm6 0 pulse(0 {vddd} {s1+2*tc} {te} {te} {tc-te} {16*tc} 2)
varm5 arm5 0 pulse(0 {vddd} {s1+3*tc} {te} {te} {tc-te} {16*tc} 2)
varm4 arm4 0 pulse(0 {vddd} {s1+4*tc} {te} {te} {tc-te} {16*tc} 2)
varm3 arm3 0 pulse(0 {vddd} {s1+5*tc} {te} {te} {tc-te} {16*tc} 2)
varm2 arm2 0 pulse(0 {vddd} {s1+6*tc} {te} {te} {tc-te} {16*tc} 2)
varm1 arm1 0 pulse(0 {vddd} {s1+7*tc} {te} {te} {tc-te} {16*tc} 2)
varm0 arm0 0 pulse(0 {vddd} {s1+8*tc} {te} {te} {tc-te} {16*tc} 2)

* comparator rails: up and dn take turns, starting with up for the MSB
vpattern pattern 0 pulse(0 {vddd} {s1+tc-1n} {te} {te} {tc-te} {2*tc})
abridge_in [cmpclk pattern] [d_clock d_up] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
adecide d_clock d_decided decide
.model decide d_buffer(rise_delay={tdecide} fall_delay=0.2n)
ainvert d_up d_dn invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aoa [d_decided d_up] d_oa and2
aob [d_decided d_dn] d_ob and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
abridge_out [d_oa d_ob] [oa_src ob_src] rail_out
.model rail_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
roa oa_src oa 200
rob ob_src ob 200

* both request trains into the one pin
breq request 0 v = v(cmp_req) + v(cmp_req2)

* bank under test
xbank top top top top sample sample sample sample sign0 sign1 sign2 sign3 join tc_reset
+ arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 release trim_step request oa ob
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
+ vrefp vcm vrefn vddl 0 cdac

* comparator input and trim capacitors on TC, comparator clock and trim step inputs
ctcp tcp 0 150f
ctcn tcn 0 150f
ccmpclk cmpclk 0 40f
ctrimg trimg 0 20f

.include $ROOT/spice/switch_driver.sp
.include $ROOT/spice/cdac.sp
.include $ROOT/benches/switch_loads.sp

.save i(vdda) i(vddl) v(vdda) v(vddl) v(dec7) v(dec6)
.tran 20p 200n
.control
set num_threads=1
run
echo "switch_power: run done, integrating the second slot"

* energy of each rail over the second slot
let p_vdda = -i(vdda) * v(vdda)
meas tran e_bank integ p_vdda from=100n to=200n
let p_vddl = -i(vddl) * v(vddl)
meas tran e_load integ p_vddl from=100n to=200n
let driver_power_uw = e_bank / 100n * 1e6
let load_power_uw = e_load / 100n * 1e6
let switch_power_uw = driver_power_uw + load_power_uw

* the pattern sets latch 7 and clears latch 6
meas tran dec7_read find v(dec7) at=162n
meas tran dec6_read find v(dec6) at=162n
print driver_power_uw load_power_uw switch_power_uw dec7_read dec6_read
.endc
.end
