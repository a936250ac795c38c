# Routed trim logic timing and antenna report

# Read the routed database at both corners
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constrain on the built tree, then read the parasitics again for the new loads
set ::clock_tree_built 1
source $::env(DIOTRA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Stop on unconstrained or unclocked paths, which no slack would show
if {![check_setup -verbose]} {
    error "check_setup is not clean"
}

# Show the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}

# Print the worst slacks at each corner
foreach corner {slow fast} {
    puts "report: setup $corner [sta::worst_slack -corner $corner -max]"
    puts "report: hold $corner [sta::worst_slack -corner $corner -min]"
}

# Count antenna violations
puts "report: antenna [check_antennas -verbose]"
puts "report: done"
