# okeweave_ctrl timing constraints

source /opt/signoff/sdc.tcl

# Bit clock
set period 6.25
create_clock -name clk_bit -period $period [get_ports clk_bit]

# Port electrical context
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers
# The bit loop starts and ends at the controller's registers, so the clock
# tree's insertion delay is common to the outputs and the decision's capture.
set outside [at_mean_arrival clk_bit]

# Slot clock and mode
# The bench places every clk_sample edge half a cycle ahead of a rising clk_bit
# edge, and mode follows the same frame.
set slot_inputs [get_ports {clk_sample mode[*]}]
set_input_delay {*}$outside -max 3.125 $slot_inputs
set_input_delay {*}$outside -min 3.125 $slot_inputs

# Comparator decision
# The latest decision arrives 6.0 ns after the edge that launched its request
# and must be captured by the next rising edge. The earliest change follows
# the request chain's 1.36 ns at the fast corner, taken here as 1.0 ns.
set_input_delay {*}$outside -max 6.0 [get_ports decision]
set_input_delay {*}$outside -min 1.0 [get_ports decision]

# Reset
# rst_n only clears the two synchroniser flops, whose release is retimed to
# clk_bit, so its own recovery and removal are not timed.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Controller outputs
# Every output must settle within tctrl = 1.5 ns (slow corner) of the edge
# that launched it. Outputs launch on both edges, so the budget is referred to
# the next edge of either sense, half a cycle later. The falling-edge delays
# come last: a later -min without -add_delay removes them.
set tctrl 1.5
set outputs [all_outputs]
set_output_delay {*}$outside -max [expr {$period / 2 - $tctrl}] $outputs
set_output_delay {*}$outside -min 0 $outputs
set_output_delay {*}$outside -max [expr {$period / 2 - $tctrl}] -clock_fall -add_delay $outputs
set_output_delay {*}$outside -min 0 -clock_fall -add_delay $outputs
