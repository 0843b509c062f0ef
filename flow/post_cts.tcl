# timing repair after the clock tree
set ::clock_tree_built 1
source $::env(ALTCOLSD_SDC) ;# port budgets again, from the built tree's mean arrival (SDC_FILE is unset here)
repair_timing_helper
detailed_placement
