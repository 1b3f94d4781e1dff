# Request skew against the DAC steps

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
