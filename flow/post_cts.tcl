# Timing repair once the clock tree is built

# SDC_FILE is unset at this stage, so the SDC comes in under its own name.
# Sourced again now, it counts the port budgets from the tree's mean arrival.
set ::clock_tree_built 1
source $::env(PUMA_SDC)

repair_timing_helper
detailed_placement
