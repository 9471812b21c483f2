# Timing repair once the clock tree is in place
# SDC_FILE is unset by this step, so the constraints come in under IGL_SDC.
set ::clock_tree_built 1
source $::env(IGL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
