# Sign-off figures of the routed controller at one corner

set results $::env(OKEWEAVE_RESULTS)
set corner $::env(OKEWEAVE_CORNER)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libraries {
  slow     {sky130_fd_sc_hd__ss_n40C_1v60.lib 1.5}
  slow_hot {sky130_fd_sc_hd__ss_100C_1v60.lib 1.5}
  fast     {sky130_fd_sc_hd__ff_n40C_1v95.lib 0.4}
  typical  {sky130_fd_sc_hd__tt_025C_1v80.lib 0.7}
}
if {![dict exists $libraries $corner]} { error "unknown corner $corner" }
lassign [dict get $libraries $corner] library tctrl
set ::env(OKEWEAVE_TCTRL) $tctrl

# Read the routed design at this corner alone
read_liberty $lib_dir/$library
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(OKEWEAVE_ROOT)/flow/okeweave_ctrl.sdc
set_propagated_clock [all_clocks]
puts [format "corner %s: %s, tctrl %.2f ns" $corner $library $tctrl]

# Worst slack (ns) of the paths that one selection names
# Read each slack before the next timing query, which frees the path ends.
proc worst_slack {side args} {
  set paths [find_timing_paths {*}$args -path_delay $side]
  if {![llength $paths]} { error "no timed path for $args" }
  return [sta::time_sta_ui [[lindex $paths 0] slack]]
}

# List every violating endpoint of one side
proc violations {side} {
  set paths [find_timing_paths -path_delay $side -slack_max 0 -group_path_count 10000 -endpoint_path_count 1]
  set count 0
  foreach path $paths {
    set pin [$path pin]
    puts [format "violation %s %s %s %.3f ns" $::corner $side [get_full_name $pin] \
            [sta::time_sta_ui [$path slack]]]
    incr count
  }
  return $count
}

if {$corner ne "typical"} {
  set setup [sta::worst_slack -max]
  set hold [sta::worst_slack -min]
  set outputs [worst_slack max -to [all_outputs]]
  set dec [worst_slack max -from [get_ports {dec[*]}]]
  set slot [worst_slack max -from [get_ports {clk_sample mode[*]}]]
  set internal [worst_slack max -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  report_checks -path_delay max -digits 3
  report_checks -path_delay max -to [all_outputs] -digits 3
  report_checks -path_delay max -from [get_ports {dec[*]}] -digits 3
  report_checks -path_delay max -from [get_ports {clk_sample mode[*]}] -digits 3
  report_checks -path_delay min -digits 3
  set failing [expr {[violations max] + [violations min]}]
  puts [format "okeweave: %s_setup_ns = %.4f" $corner $setup]
  puts [format "okeweave: %s_hold_ns = %.4f" $corner $hold]
  puts [format "okeweave: %s_output_ns = %.4f" $corner $outputs]
  puts [format "okeweave: %s_dec_ns = %.4f" $corner $dec]
  puts [format "okeweave: %s_slot_input_ns = %.4f" $corner $slot]
  puts [format "okeweave: %s_internal_ns = %.4f" $corner $internal]
  puts [format "okeweave: %s_violations = %d" $corner $failing]
} else {
  # Power from the activity of a gate-level run of the routed netlist
  read_vcd -scope reset_tb/dut $::env(OKEWEAVE_VCD)
  report_power
  set power [lindex [sta::design_power [lindex [sta::scenes] 0]] 3]
  puts [format "okeweave: logic_power_uw = %.3f" [expr {$power * 1e6}]]
}
