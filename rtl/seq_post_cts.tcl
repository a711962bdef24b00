# ==========================================================================
# seq_post_cts.tcl - timing repair once the clock tree is built
# ==========================================================================
# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING):
# the constraints are read again with the tree's latency, then repaired.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
