# timing repair on the built tree
# Port delays count from the tree's mean arrival, so the constraints are read again once it is built.
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
