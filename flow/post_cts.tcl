# Timing repair after clock tree synthesis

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
