#------------------------------------------------------------------------------
# post_cts.tcl   Timing repair of gl_cal against the built tree
#------------------------------------------------------------------------------
# The port delays follow the tree's mean arrival, so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
