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

# Controller output bound at the corner being timed
# The flow repairs with the slow corner's 1.5 ns, and the report reads this
# file again once for each corner with that corner's bound.
if {[info exists ::env(OKEWEAVE_TCTRL)]} {
  set tctrl $::env(OKEWEAVE_TCTRL)
} else {
  set tctrl 1.5
}

# Bit-loop ports count from the mean clock arrival at the registers, because
# the loop starts and ends at the controller's own registers.
set outside [at_mean_arrival clk_bit]

# Slot clock and mode
# The bench places every clk_sample edge half a cycle ahead of a rising edge
# at the clk_bit pin, and mode follows the same frame, so both are referred to
# the pin and not to the registers.
set slot_inputs [get_ports {clk_sample mode[*]}]
set_input_delay -clock clk_bit -max 3.125 $slot_inputs
set_input_delay -clock clk_bit -min 3.125 $slot_inputs

# Held decisions
# Latch 0 can still set until 5.6 ns after the rising edge of cycle 8, and
# dec settles by 6.1 ns. It is read at cycle 10, two cycles after that edge.
# The latches clear at the falling edge after the read, so dec never changes
# earlier than half a cycle after a capturing edge.
set dec [get_ports {dec[*]}]
set_input_delay {*}$outside -max 6.1 $dec
set_input_delay {*}$outside -min [expr {$period / 2}] $dec
set_multicycle_path -setup 2 -from $dec
set_multicycle_path -hold 1 -from $dec

# Reset
# rst_n only clears the two synchroniser flops, whose release is retimed to
# clk_bit, so its own recovery and removal are not timed.
set_input_delay -clock clk_bit 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Controller outputs
# Each output must settle within tctrl of the clock edge that launched it.
# Outputs that one edge launches count from the next edge of that sense.
set output_budget [expr {$period - $tctrl}]
set rising_outputs [get_ports {code[*] valid signs[*] sign[*] arm[*]}]
set falling_outputs [get_ports {sample[*] join_en trim_step release}]
set_output_delay {*}$outside -max $output_budget $rising_outputs
set_output_delay {*}$outside -min 0 $rising_outputs
set_output_delay {*}$outside -clock_fall -max $output_budget $falling_outputs
set_output_delay {*}$outside -clock_fall -min 0 $falling_outputs

# top and tc_reset open at a rising edge and close at a falling edge. Each
# gate has one input from each edge, and the timer would pair every input
# with both output transitions, so the transitions that an edge cannot make
# are cut.
set opening [get_ports {top[*] tc_reset}]
set_output_delay {*}$outside -fall -max $output_budget $opening
set_output_delay {*}$outside -fall -min 0 $opening
set_output_delay {*}$outside -clock_fall -rise -max $output_budget -add_delay $opening
set_output_delay {*}$outside -clock_fall -rise -min 0 -add_delay $opening
set_false_path -rise_from [get_clocks clk_bit] -rise_to $opening
set_false_path -fall_from [get_clocks clk_bit] -fall_to $opening

# cmp_req is the clock gated by the request window, so it rises with a
# rising edge and falls with a falling edge. The window rises while the clock
# is low, which leaves the output low, so that transition is cut. Its fall
# stays timed, although the clock has already taken the output low by then.
set request [get_ports cmp_req]
set_output_delay {*}$outside -rise -max $output_budget $request
set_output_delay {*}$outside -rise -min 0 $request
set_output_delay {*}$outside -clock_fall -fall -max $output_budget -add_delay $request
set_output_delay {*}$outside -clock_fall -fall -min 0 -add_delay $request
set_false_path -fall_from [get_clocks clk_bit] -rise_to $request
