# =============================================================================
# post_cts.tcl  port budgets on the built tree, then repair
# =============================================================================

# The SDC is read again once the tree exists, so that its port delays count
# from the mean clock arrival at the registers before timing is repaired.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
