# PORT DELAYS ON THE BUILT TREE
# ORFS unsets SDC_FILE by this step, so the constraint comes under its own name.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

# REPAIR
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
