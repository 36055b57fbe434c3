# ---------------------------------------------------------------------------
# post_cts.tcl                   timing repair once the tree is built
# ---------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(OPASTIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
