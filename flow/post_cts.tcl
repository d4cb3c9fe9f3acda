# REPAIR ON THE BUILT TREE
# SDC_FILE is no longer set at this stage, so the path comes in as HOIST_SDC.
set ::clock_tree_built 1
source $::env(HOIST_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
