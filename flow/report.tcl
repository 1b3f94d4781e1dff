# Sign-off figures of the routed controller

set results $::env(OKEWEAVE_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow fast}
set request_lead 0.1

source [file join [file dirname [info script]] skew.tcl]

# Read the routed design at both timing corners, at typical for power and at
# the hot slow library for comparison
define_corners slow fast typical slow_hot
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner slow_hot $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_db $results/6_final.odb
foreach corner {slow fast typical slow_hot} {
  read_spef -corner $corner $results/6_final.spef
}
set ::clock_tree_built 1
read_sdc $::env(OKEWEAVE_ROOT)/flow/okeweave_ctrl.sdc
set_propagated_clock [all_clocks]

# Worst setup slack (ns) of the paths that one selection names
# Read each slack before the next timing query, which frees the path ends.
proc worst_setup {corner args} {
  set paths [find_timing_paths {*}$args -path_delay max -scenes $corner]
  if {![llength $paths]} { error "no timed path for $args at $corner" }
  return [sta::time_sta_ui [[lindex $paths 0] slack]]
}

# Slack at each corner, with the outputs and the decision on their own
set setup {}
set hold {}
set skew {}
set outputs {}
set decision {}
foreach corner $corners {
  lappend outputs [worst_setup $corner -to [all_outputs]]
  lappend decision [worst_setup $corner -from [get_ports decision]]
  lappend setup [sta::worst_slack -max -corner $corner]
  lappend hold [sta::worst_slack -min -corner $corner]
  lappend skew [request_skew_slack $corner $request_lead]
  puts [format "slack %s: setup %.3f ns (outputs %.3f, decision %.3f), hold %.3f ns" $corner \
          [lindex $setup end] [lindex $outputs end] [lindex $decision end] [lindex $hold end]]
  report_checks -path_delay max -scenes $corner -digits 3
  report_checks -path_delay max -to [all_outputs] -scenes $corner -digits 3
  report_checks -path_delay max -from [get_ports decision] -scenes $corner -digits 3
  report_checks -path_delay min -scenes $corner -digits 3
}
set hot_outputs [worst_setup slow_hot -to [all_outputs]]
set hot_decision [worst_setup slow_hot -from [get_ports decision]]
set hot_setup [sta::worst_slack -max -corner slow_hot]
puts [format "slack slow_hot: setup %.3f ns (outputs %.3f, decision %.3f)" $hot_setup $hot_outputs $hot_decision]

# Power at typical from the activity of a gate-level run of the routed netlist
read_vcd -scope reset_tb/dut $::env(OKEWEAVE_VCD)
report_power -scene typical
set power [lindex [sta::design_power [sta::find_scene typical]] 3]

puts [format "okeweave: setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "okeweave: hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold {*}$skew]]
puts [format "okeweave: request_skew_slack_ns = %.4f" [tcl::mathfunc::min {*}$skew]]
puts [format "okeweave: output_slack_ns = %.4f" [tcl::mathfunc::min {*}$outputs]]
puts [format "okeweave: decision_slack_ns = %.4f" [tcl::mathfunc::min {*}$decision]]
puts [format "okeweave: setup_slack_slow_hot_ns = %.4f" $hot_setup]
puts [format "okeweave: logic_power_uw = %.3f" [expr {$power * 1e6}]]
