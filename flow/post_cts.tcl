# The stock SDC_FILE is unset in this step, so the path comes as PLL_SDC.
set ::clock_tree_built 1
source $::env(PLL_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
