# wakdet_cal repair after the clock tree

# budget the ports from the built tree
set ::clock_tree_built 1
source $::env(WAKDET_SDC)
estimate_parasitics -placement

# repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
