# Timing repair once the clock tree is built

# Reload the constraints with propagated clocks
set ::clock_tree_built 1
source $::env(RX_CTRL_SDC)

# Repair setup and hold on the built tree
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
