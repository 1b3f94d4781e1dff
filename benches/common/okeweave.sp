* Okeweave macro with its co-simulated controller

* controller inputs
abridge_in [rst_n clk_bit clk_sample mode1 mode0] [d_rst_n d_clk_bit d_clk_sample d_mode1 d_mode0] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* One threshold, so a decision that is still settling is never unknown.
abridge_dec [dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0] [d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_dec0] bridge_dec
.model bridge_dec adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* controller
actrl [d_rst_n d_clk_bit d_clk_sample d_mode1 d_mode0 d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_dec0]
+ [q_top3 q_top2 q_top1 q_top0 q_sample3 q_sample2 q_sample1 q_sample0 q_sign3 q_sign2 q_sign1 q_sign0 q_join q_tc_reset q_trim_step q_cmp_req q_arm7 q_arm6 q_arm5 q_arm4 q_arm3 q_arm2 q_arm1 q_arm0 q_release q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_valid q_signs3 q_signs2 q_signs1 q_signs0]
+ null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/okeweave_cosim.vvp"] delay=1e-12

* clock-to-output bound of the controller at this corner
.model tctrl_delay d_buffer(rise_delay={tctrl} fall_delay={tctrl})
adelay_top3 q_top3 top3 tctrl_delay
adelay_top2 q_top2 top2 tctrl_delay
adelay_top1 q_top1 top1 tctrl_delay
adelay_top0 q_top0 top0 tctrl_delay
adelay_sample3 q_sample3 sample3 tctrl_delay
adelay_sample2 q_sample2 sample2 tctrl_delay
adelay_sample1 q_sample1 sample1 tctrl_delay
adelay_sample0 q_sample0 sample0 tctrl_delay
adelay_sign3 q_sign3 sign3 tctrl_delay
adelay_sign2 q_sign2 sign2 tctrl_delay
adelay_sign1 q_sign1 sign1 tctrl_delay
adelay_sign0 q_sign0 sign0 tctrl_delay
adelay_join q_join join tctrl_delay
adelay_tc_reset q_tc_reset tc_reset tctrl_delay
adelay_trim_step q_trim_step trim_step tctrl_delay
adelay_cmp_req q_cmp_req cmp_req tctrl_delay
adelay_arm7 q_arm7 arm7 tctrl_delay
adelay_arm6 q_arm6 arm6 tctrl_delay
adelay_arm5 q_arm5 arm5 tctrl_delay
adelay_arm4 q_arm4 arm4 tctrl_delay
adelay_arm3 q_arm3 arm3 tctrl_delay
adelay_arm2 q_arm2 arm2 tctrl_delay
adelay_arm1 q_arm1 arm1 tctrl_delay
adelay_arm0 q_arm0 arm0 tctrl_delay
adelay_release q_release release tctrl_delay
adelay_code7 q_code7 code7 tctrl_delay
adelay_code6 q_code6 code6 tctrl_delay
adelay_code5 q_code5 code5 tctrl_delay
adelay_code4 q_code4 code4 tctrl_delay
adelay_code3 q_code3 code3 tctrl_delay
adelay_code2 q_code2 code2 tctrl_delay
adelay_code1 q_code1 code1 tctrl_delay
adelay_code0 q_code0 code0 tctrl_delay
adelay_valid q_valid valid tctrl_delay
adelay_signs3 q_signs3 signs3 tctrl_delay
adelay_signs2 q_signs2 signs2 tctrl_delay
adelay_signs1 q_signs1 signs1 tctrl_delay
adelay_signs0 q_signs0 signs0 tctrl_delay

* controller outputs onto the macro gates, 100 ps edges
abridge_out [top0 top1 top2 top3 sample0 sample1 sample2 sample3 sign0 sign1 sign2 sign3 join tc_reset arm0 arm1 arm2 arm3 arm4 arm5 arm6 arm7 release trim_step cmp_req]
+ [top0_pin top1_pin top2_pin top3_pin sample0_pin sample1_pin sample2_pin sample3_pin sign0_pin sign1_pin sign2_pin sign3_pin join_pin tc_reset_pin arm0_pin arm1_pin arm2_pin arm3_pin arm4_pin arm5_pin arm6_pin arm7_pin release_pin trim_step_pin cmp_req_pin] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* analog core
xcore inp inn vrefp vcm vrefn
+ top0_pin top1_pin top2_pin top3_pin sample0_pin sample1_pin sample2_pin sample3_pin sign0_pin sign1_pin sign2_pin sign3_pin join_pin tc_reset_pin
+ arm0_pin arm1_pin arm2_pin arm3_pin arm4_pin arm5_pin arm6_pin arm7_pin release_pin trim_step_pin cmp_req_pin
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ trim4 trim3 trim2 trim1 trim0 vdda 0 okeweave_core
