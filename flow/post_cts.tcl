# TIMING REPAIR AFTER THE TREE
# SDC_FILE is gone by this step, so the constraints come from the flow's own variable.
set ::clock_tree_built 1
source $::env(ISARCLK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
