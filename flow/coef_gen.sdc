# coef_gen timing constraints
source /opt/signoff/sdc.tcl ;# at_mean_arrival

# The array: 1000 columns at 20 um, a 20 mm row fed from coef_gen and the row sequencer at one edge.
set t_array_max 15.0 ;# COEF/FIRST/LAST/ROW along the 20 mm spine, a repeater a mm (about 0.5 ns each at ss), x1.5
set t_skew      10.0 ;# CLK at a far column against CLK at coef_gen: the 20 mm CLK spine's delay, of either sign
set t_col_max   20.0 ;# a column's own COEF-to-register path and setup (col_logic.sdc leaves it 50 - 30 ns)
set t_gen_max   5.0  ;# coef_gen's own part of ROW's path (as in col_logic.sdc)

create_clock -name clk -period 100 -waveform {0 50} [get_ports clk] ;# 10 MHz, 50% duty
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks] ;# after the tree: the tree's own latencies
}
set_input_transition 1.0 [get_ports clk]   ;# 1 ns CLK edges at the macro's pin
set_clock_uncertainty 0.1 [get_clocks clk] ;# jitter of the chip's 10 MHz clock

set_timing_derate -early 0.95 ;# 5% on-chip variation, cells and wires, at both corners
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {row pd}] ;# the row sequencer's drivers
set_load 0.05 [all_outputs] ;# the spine's first repeater and its stub

set outside [at_mean_arrival clk] ;# port budgets count from the mean CLK arrival at this block's registers

# COEF, FIRST, LAST: launched here on CLK rise, captured in every column on CLK fall (second review, case 2)
set_output_delay {*}$outside -clock_fall -max [expr {$t_array_max + $t_skew + $t_col_max}] [get_ports {coef[*] first last}] ;# 45 ns: out within 5 ns of CLK rise
set_output_delay {*}$outside -clock_fall -min [expr {-$t_skew}] [get_ports {coef[*] first last}] ;# a column whose CLK is 10 ns late

# ROW: from a register on CLK fall (the row sequencer), sampled here on CLK rise, as in col_logic.sdc
set_input_delay {*}$outside -clock_fall -max [expr {$t_gen_max + $t_array_max + $t_skew}] [get_ports row] ;# 30 ns after CLK fall
set_input_delay {*}$outside -clock_fall -min [expr {-$t_skew}] [get_ports row]

# PD: asynchronous (clears every register, release synchronised in pd_sync): a bound on its reset tree only
set_max_delay 20 -ignore_clock_latency -from [get_ports pd] ;# every register cleared within 20 ns of PD
set_false_path -hold -from [get_ports pd] ;# no clock launches PD
