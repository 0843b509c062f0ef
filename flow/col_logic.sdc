# col_logic timing constraints
source /opt/signoff/sdc.tcl ;# at_mean_arrival

# The array: 1000 columns at 20 um, a 20 mm row fed from coef_gen and the row sequencer at one edge.
set t_gen_max   5.0  ;# coef_gen: CLK at its registers to its output pins (held there by coef_gen.sdc)
set t_array_max 15.0 ;# COEF/FIRST/LAST/ROW along the 20 mm spine, a repeater a mm (about 0.5 ns each at ss), x1.5
set t_skew      10.0 ;# CLK at a far column against CLK at coef_gen: the 20 mm CLK spine's delay, of either sign
set t_bit_max   9.0  ;# BIT valid from CLK rise + 8 ns (phi1 rise + comparator decision at ss_cold), 1 ns over
set t_read      5.0  ;# the row readout's own input path and setup

create_clock -name clk -period 100 -waveform {0 50} [get_ports clk] ;# 10 MHz, 50% duty
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks] ;# after the tree: the tree's own latencies
}
set_input_transition 1.0 [get_ports clk]   ;# 1 ns CLK edges at the macro's pin
set_clock_uncertainty 0.1 [get_clocks clk] ;# jitter of the chip's 10 MHz clock

set_timing_derate -early 0.95 ;# 5% on-chip variation, cells and wires, at both corners
set_timing_derate -late 1.05

set data_in [get_ports {coef[*] first last row bit_in pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_in ;# the array's repeaters and the comparator's latch
set_load 0.01 [all_outputs] ;# rst_int: the phasegen's NOR2 and wire; WORD and READY: a readout repeater

set outside [at_mean_arrival clk] ;# port budgets count from the mean CLK arrival at this block's registers

# COEF, FIRST, LAST: launched on CLK rise at coef_gen, captured here on CLK fall (second review, case 2)
set_input_delay {*}$outside -max [expr {$t_gen_max + $t_array_max + $t_skew}] [get_ports {coef[*] first last}] ;# 30 ns: leaves 20 ns to the registers
set_input_delay {*}$outside -min [expr {-$t_skew}] [get_ports {coef[*] first last}] ;# nearest column, CLK here 10 ns late

# BIT: from the column's own comparator, valid from CLK rise + 8 ns to the next CLK rise; captured on CLK fall
set_input_delay {*}$outside -max $t_bit_max [get_ports bit_in] ;# a little over the 8 ns decision
set_input_delay {*}$outside -min 0 [get_ports bit_in]          ;# holds until the next CLK rise

# ROW: sampled on CLK rise here and in coef_gen, so it must come from a register on CLK fall (the row
# sequencer beside coef_gen), over the same spine with the same skew
set_input_delay {*}$outside -clock_fall -max [expr {$t_gen_max + $t_array_max + $t_skew}] [get_ports row] ;# 30 ns after CLK fall
set_input_delay {*}$outside -clock_fall -min [expr {-$t_skew}] [get_ports row]

# PD: asynchronous (clears every register, release synchronised in pd_sync): a bound on its reset tree only
set_max_delay 20 -ignore_clock_latency -from [get_ports pd] ;# every register cleared within 20 ns of PD
set_false_path -hold -from [get_ports pd] ;# no clock launches PD

# RST_INT: launched on CLK rise; the phasegen moves the phi1 DAC gate no sooner than phi1 + 9 ns (ff)
set_output_delay {*}$outside -max 95 [get_ports rst_int] ;# settled by CLK rise + 5 ns (next rise at 100)
set_output_delay {*}$outside -min 0 [get_ports rst_int]  ;# the phasegen reads it only after CLK rise

# WORD, READY: launched on CLK fall, read by the chip's row readout on the next CLK rise over the same kind of
# spine (READY is high from that fall to the next)
set_output_delay {*}$outside -max [expr {$t_array_max + $t_skew + $t_read}] [get_ports {word[*] ready}] ;# 30 ns: out within 20 ns of CLK fall
set_output_delay {*}$outside -min [expr {-$t_skew}] [get_ports {word[*] ready}]
