# Sign-off figures of the routed controller

set results $::env(OKEWEAVE_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow fast}
set request_lead 0.1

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

# Latest or earliest arrival (ns) at ports, over paths launched by one clock edge
proc port_arrival {corner edge ports transition side} {
  set found {}
  foreach port $ports {
    set paths [find_timing_paths -${edge}_from [get_clocks clk_bit] -${transition}_to $port \
                 -path_delay $side -scenes $corner -group_path_count 1000 -endpoint_path_count 50]
    foreach path $paths {
      lappend found [sta::time_sta_ui [$path data_arrival_time]]
    }
  }
  if {![llength $found]} { return "" }
  return [tcl::mathfunc::$side {*}$found]
}

# Request skew slack: the earliest rising cmp_req against the latest step
# output launched by the same clock edge, less the allowed lead
proc request_skew_slack {corner lead} {
  set steps [get_ports {up[*] dn[*] sample[*] trim_step}]
  set worst ""
  foreach edge {rise fall} {
    set request [port_arrival $corner $edge [get_ports cmp_req] rise min]
    set step [port_arrival $corner $edge $steps rise max]
    set step_fall [port_arrival $corner $edge $steps fall max]
    if {$step_fall ne "" && ($step eq "" || $step_fall > $step)} { set step $step_fall }
    if {$request eq "" || $step eq ""} continue
    set slack [expr {$request - $step + $lead}]
    puts [format "skew %s %s edge: earliest cmp_req %.3f, latest step %.3f, slack %.3f ns" \
            $corner $edge $request $step $slack]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} { error "no launch edge reaches both cmp_req and the step outputs at $corner" }
  return $worst
}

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

# Power at typical from the ports' own rates
# clk_sample toggles twice a slot of 16 cycles and the decision about once in
# two cycles of a converting slot; mode and rst_n are static.
set_power_activity -input_ports [get_ports clk_sample] -activity 0.125
set_power_activity -input_ports [get_ports decision] -activity 0.28
set_power_activity -input_ports [get_ports {mode[*] rst_n}] -activity 0
report_power -scene typical
set power [lindex [sta::design_power [sta::find_scene typical]] 3]

puts [format "okeweave: setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "okeweave: hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold {*}$skew]]
puts [format "okeweave: request_skew_slack_ns = %.4f" [tcl::mathfunc::min {*}$skew]]
puts [format "okeweave: decision_slack_ns = %.4f" $decision_slack]
puts [format "okeweave: logic_power_uw = %.3f" [expr {$power * 1e6}]]
