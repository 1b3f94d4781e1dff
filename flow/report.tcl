# Sign-off figures of the routed controller

set results $::env(OKEWEAVE_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow fast}
set request_lead 0.1

source [file join [file dirname [info script]] skew.tcl]

# Read the routed design at both timing corners and at typical for power
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
foreach corner {slow fast typical} {
  read_spef -corner $corner $results/6_final.spef
}
set ::clock_tree_built 1
read_sdc $::env(OKEWEAVE_ROOT)/flow/okeweave_ctrl.sdc
set_propagated_clock [all_clocks]

# Slack at each corner
set setup {}
set hold {}
set skew {}
foreach corner $corners {
  lappend setup [sta::worst_slack -max -corner $corner]
  lappend hold [sta::worst_slack -min -corner $corner]
  lappend skew [request_skew_slack $corner $request_lead]
  puts [format "slack %s: setup %.3f ns, hold %.3f ns" $corner [lindex $setup end] [lindex $hold end]]
  report_checks -path_delay max -scenes $corner -digits 3
  report_checks -path_delay min -scenes $corner -digits 3
}

# Decision capture at the slow corner
set decision_paths [find_timing_paths -from [get_ports decision] -path_delay max -scenes slow]
set decision_slack [sta::time_sta_ui [[lindex $decision_paths 0] slack]]
report_checks -from [get_ports decision] -path_delay max -scenes slow -digits 3

# Power at typical from the activity of a gate-level run of the routed netlist
read_vcd -scope reset_tb/dut $::env(OKEWEAVE_VCD)
report_power -scene typical
set power [lindex [sta::design_power [sta::find_scene typical]] 3]

puts [format "okeweave: setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "okeweave: hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold {*}$skew]]
puts [format "okeweave: request_skew_slack_ns = %.4f" [tcl::mathfunc::min {*}$skew]]
puts [format "okeweave: decision_slack_ns = %.4f" $decision_slack]
puts [format "okeweave: logic_power_uw = %.3f" [expr {$power * 1e6}]]
