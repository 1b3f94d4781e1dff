# Timing repair after clock tree synthesis

# Find the request gate and its clock input
# The tree builder treats the gate that forms cmp_req from the clock as a
# macro sink and feeds it from a shorter branch of its own, so the request
# left before the registers' clock and failed its hold bound. Moving the gate
# onto a leaf of the register tree gives it their latency.
set block [ord::get_db_block]
set request_gate [[[[$block findBTerm cmp_req] getNet] getFirstOutput] getInst]
set clock_input ""
foreach iterm [$request_gate getITerms] {
  set net [$iterm getNet]
  if {$net ne "NULL" && [$iterm isInputSignal] && [$net getSigType] eq "CLOCK"} {
    set clock_input $iterm
  }
}
if {$clock_input eq ""} {
  error "post_cts: the driver of cmp_req, [$request_gate getName], has no clock input"
}

# Pick the register leaf nearest the gate
proc drives_registers {net} {
  foreach iterm [$net getITerms] {
    if {[string match sky130_fd_sc_hd__df* [[[$iterm getInst] getMaster] getName]]} { return 1 }
  }
  return 0
}
lassign [$request_gate getLocation] gate_x gate_y
set leaf ""
set nearest ""
foreach inst [$block getInsts] {
  if {![string match sky130_fd_sc_hd__clkbuf_* [[$inst getMaster] getName]]} continue
  set net [[$inst findITerm X] getNet]
  if {$net eq "NULL" || ![drives_registers $net]} continue
  lassign [$inst getLocation] x y
  set distance [expr {abs($x - $gate_x) + abs($y - $gate_y)}]
  if {$nearest eq "" || $distance < $nearest} {
    set leaf $net
    set nearest $distance
  }
}
if {$leaf eq ""} { error "post_cts: no clock buffer drives the registers" }

# Reconnect the gate
set branch [$clock_input getNet]
$clock_input disconnect
$clock_input connect $leaf
puts "post_cts: [$request_gate getName] moved from [$branch getName] to [$leaf getName]"

# Remove the branch that now drives nothing
while {[llength [$branch getITerms]] == 1 && [$branch getBTerms] eq ""} {
  set buffer [[$branch getFirstOutput] getInst]
  set upstream [[$buffer findITerm A] getNet]
  puts "post_cts: removing [$buffer getName]"
  odb::dbInst_destroy $buffer
  odb::dbNet_destroy $branch
  set branch $upstream
}

# Read the constraints again with the tree in place
# SDC_FILE is no longer set at this stage, so the path comes as OKEWEAVE_SDC.
set ::clock_tree_built 1
source $::env(OKEWEAVE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
