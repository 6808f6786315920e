# ==============================================================================
# post_cts.tcl   timing repair on the built clock tree
# ==============================================================================

# The flow's own repair after the tree is skipped. The SDC is read again
# with the tree marked as built, so repair sees propagated clock latency.
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
