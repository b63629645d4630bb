# read the constraints again with the tree built, then repair both corners
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
