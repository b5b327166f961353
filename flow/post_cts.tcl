# ============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ============================================================================
# SDC_FILE is unset at this stage, so the constraints come under a name of
# their own. Reading them creates the clock again as an ideal one.
set ::clock_tree_built 1

# retiming line held again before any repair, see pre_cts.tcl
set_dont_touch [get_cells {retime_delay[0]*}]

read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
