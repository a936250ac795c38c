# Timing repair on the built tree

# Read the constraints again, so that the port budgets count from the tree
set ::clock_tree_built 1
source $::env(DIOTRA_SDC)

# Estimate again, because loads set after the estimate are timed wrongly
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
