# input and output delays are tied to a register near the tree's mean arrival, which exists
# only now, so the constraints are read again before setup and hold repair
set ::clock_tree_built 1
source $::env(SILGAM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
