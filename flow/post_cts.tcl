# Repair after the tree

# Read the constraints again so that port budgets follow the built tree
set ::clock_tree_built 1
source $::env(BUGTICK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
