# Repair timing after the tree

# Read the SDC again so that port budgets follow the built tree
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)

repair_timing_helper
detailed_placement
