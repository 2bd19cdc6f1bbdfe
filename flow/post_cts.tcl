# timing repair once the clock tree exists, with the port budgets measured through it
set ::clock_tree_built 1
source $::env(ARASNAP_SDC)
repair_timing_helper
detailed_placement
