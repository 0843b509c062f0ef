# Timing, antenna and area report of one routed block at one corner
# the corner's Liberty, the flow's results folder and the block's SDC; figures.py reads the report
foreach name {FIG_LIB FIG_RESULTS FIG_SDC} {
    if {![info exists ::env($name)]} { error "figures.tcl: $name is not set" }
}
read_liberty $::env(FIG_LIB)
read_db $::env(FIG_RESULTS)/6_final.odb       ;# the routed layout
set ::clock_tree_built 1                     ;# the SDC as after the tree: propagated clock, budgets from it
read_sdc $::env(FIG_SDC)                     ;# before the SPEF: a load set after it is timed wrongly
read_spef $::env(FIG_RESULTS)/6_final.spef   ;# the flow's OpenRCX extraction

puts "== liberty $::env(FIG_LIB)"
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== check_setup"
# PD is timed by its set_max_delay alone, so -no_input_delay is left out: anything printed here is a fault
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== antennas"
check_antennas
puts "== area"
report_design_area
set die [[ord::get_db_block] getDieArea]
puts [format "die %.3f x %.3f um" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
report_cell_usage
puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "== end"
