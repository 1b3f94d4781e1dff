* Okeweave macro with its co-simulated controller

* tskew: cmp_req may leave the controller this much ahead of the DAC controls
* tcapture: the decision must reach the controller this much before the edge
.param tskew=0.1n tcapture=0.25n

* controller inputs
abridge_in [rst_n clk_bit clk_sample mode1 mode0] [d_rst_n d_clk_bit d_clk_sample d_mode1 d_mode0] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* One threshold, so a late decision is never unknown. The delay stands for the
* capture allowance, so a decision later than that misses its edge.
abridge_decision [decision] [d_decision] bridge_decision
.model bridge_decision adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay={tcapture} fall_delay={tcapture})

* controller
actrl [d_rst_n d_clk_bit d_clk_sample d_mode1 d_mode0 d_decision]
+ [q_top3 q_top2 q_top1 q_top0 q_sample3 q_sample2 q_sample1 q_sample0 q_sign3 q_sign2 q_sign1 q_sign0 q_join q_tc_reset q_up6 q_up5 q_up4 q_up3 q_up2 q_up1 q_up0 q_dn6 q_dn5 q_dn4 q_dn3 q_dn2 q_dn1 q_dn0 q_trim_step q_cmp_req q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_valid q_signs3 q_signs2 q_signs1 q_signs0]
+ null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/okeweave_cosim.vvp"] delay=1e-12

* clock-to-output bound of the controller at this corner
.model tctrl_delay d_buffer(rise_delay={tctrl} fall_delay={tctrl})
.model request_delay d_buffer(rise_delay={tctrl-tskew} fall_delay={tctrl-tskew})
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
adelay_up6 q_up6 up6 tctrl_delay
adelay_up5 q_up5 up5 tctrl_delay
adelay_up4 q_up4 up4 tctrl_delay
adelay_up3 q_up3 up3 tctrl_delay
adelay_up2 q_up2 up2 tctrl_delay
adelay_up1 q_up1 up1 tctrl_delay
adelay_up0 q_up0 up0 tctrl_delay
adelay_dn6 q_dn6 dn6 tctrl_delay
adelay_dn5 q_dn5 dn5 tctrl_delay
adelay_dn4 q_dn4 dn4 tctrl_delay
adelay_dn3 q_dn3 dn3 tctrl_delay
adelay_dn2 q_dn2 dn2 tctrl_delay
adelay_dn1 q_dn1 dn1 tctrl_delay
adelay_dn0 q_dn0 dn0 tctrl_delay
adelay_trim_step q_trim_step trim_step tctrl_delay
adelay_cmp_req q_cmp_req cmp_req request_delay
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
abridge_out [top0 top1 top2 top3 sample0 sample1 sample2 sample3 sign0 sign1 sign2 sign3 join tc_reset up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 trim_step cmp_req]
+ [top0_pin top1_pin top2_pin top3_pin sample0_pin sample1_pin sample2_pin sample3_pin sign0_pin sign1_pin sign2_pin sign3_pin join_pin tc_reset_pin up0_pin up1_pin up2_pin up3_pin up4_pin up5_pin up6_pin dn0_pin dn1_pin dn2_pin dn3_pin dn4_pin dn5_pin dn6_pin trim_step_pin cmp_req_pin] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* analog core
xcore inp inn vrefp vcm vrefn
+ top0_pin top1_pin top2_pin top3_pin sample0_pin sample1_pin sample2_pin sample3_pin sign0_pin sign1_pin sign2_pin sign3_pin join_pin tc_reset_pin
+ up0_pin up1_pin up2_pin up3_pin up4_pin up5_pin up6_pin dn0_pin dn1_pin dn2_pin dn3_pin dn4_pin dn5_pin dn6_pin trim_step_pin cmp_req_pin decision
+ trim4 trim3 trim2 trim1 trim0 vdda 0 okeweave_core
