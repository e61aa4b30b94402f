# tisel_ctrl repair after the clock tree

# Reload the constraints with the tree built, then repair
set ::clock_tree_built 1
source $::env(TISEL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
