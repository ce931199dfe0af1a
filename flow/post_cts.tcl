# SDC_FILE is cleared by this step, so the SDC comes from PLL_CTRL_SDC
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
