# ----------------------------------------------------------------------------
# post_cts.tcl  --  timing repair on the built clock tree
# ----------------------------------------------------------------------------
# The flow clears SDC_FILE before this step, so the constraints come in under
# RX_SDC_FILE. They are read again with the tree marked as built, so that the
# repair sees propagated clocks.
set ::clock_tree_built 1
read_sdc $::env(RX_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
