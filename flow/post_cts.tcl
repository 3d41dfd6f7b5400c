# ---------------------------------------------------------------------------
# post_cts.tcl    timing repair against the built clock tree
# ---------------------------------------------------------------------------
# SDC_FILE is unset by this step, so the constraints come in under a name
# of their own.
set ::clock_tree_built 1
source $::env(KITRAC_SDC)

repair_timing_helper
detailed_placement
