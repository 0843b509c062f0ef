# col_logic pin sides
# Columns abut left and right, so no pin sits on those edges (it would touch the neighbour's). The array's
# shared lines (CLK, PD, ROW, COEF, FIRST, LAST) come in at the top; BIT from the comparator and RST_INT to the
# phasegen below, with WORD and READY for the readout, leave at the bottom.
set_io_pin_constraint -region top:* -pin_names [get_ports {clk pd row coef[*] first last}]
set_io_pin_constraint -region bottom:* -pin_names [get_ports {bit_in rst_int word[*] ready}]
