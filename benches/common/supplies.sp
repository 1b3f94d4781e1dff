* Okeweave bench supplies, references and clocks

* ripple_amp: peak ripple on the analog rail, 0 unless a bench raises it
* The phase puts the falling slope on slots 0 to 2 and the trough on slot 3's
* conversion, so four slots cover the rail's fastest fall and its lowest level.
.param ripple_amp=0 ripple_freq=1.3e6 ripple_phase=45

* analog rail behind 1 ohm and 1 nF of board decoupling
vvdda vdda_src 0 dc {vdd} sin({vdd} {ripple_amp} {ripple_freq} 0 0 {ripple_phase})
rvdda vdda_src vdda 1
cvdda vdda 0 1n

* references, 5 ohm each with 200 pF at the pins
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 5
cvrefp vrefp 0 200p
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 5
cvcm vcm 0 200p
vvrefn vrefn_src 0 0
rvrefn vrefn_src vrefn 5
cvrefn vrefn 0 200p

* clocks and reset at the controller's level, 50 ohm
* A pulse gives the simulator a breakpoint at every edge, so the controller's
* bridge sees each midpoint crossing when it happens.
vclk_bit clk_bit_src 0 pulse(0 {vddd} 0 100p 100p 3.025n 6.25n)
rclk_bit clk_bit_src clk_bit 50
cclk_bit clk_bit 0 5f
vclk_sample clk_sample_src 0 pulse(0 {vddd} 46.875n 100p 100p 49.9n 100n)
rclk_sample clk_sample_src clk_sample 50
cclk_sample clk_sample 0 5f
vrst_n rst_n_src 0 pwl(0 0 10n 0 10.1n {vddd})
rrst_n rst_n_src rst_n 50
crst_n rst_n 0 5f

* half the controller supply, the threshold of the timing measures
vhalf_vddd half_vddd 0 {vddd/2}

* trim held at code 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* input and mode pins from the case table, 50 ohm each
ainput %v([inp_src inn_src mode1_src mode0_src]) case_source
rinp inp_src inp 50
rinn inn_src inn 50
rmode1 mode1_src mode1 50
rmode0 mode0_src mode0 50
cmode1 mode1 0 5f
cmode0 mode0 0 5f

.include $ROOT/spice/cdac.sp
.include $ROOT/spice/switch_driver.sp
.include $ROOT/spice/okeweave_core.sp
.include $ROOT/benches/common/okeweave.sp
