# ---------------------------------------------------------------------------
# post_cts.tcl      timing repair once the clock tree is built
# ---------------------------------------------------------------------------

# constraints against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
