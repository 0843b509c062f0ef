# col_logic pin sides
# columns abut left and right, so no pin sits on those edges (it would touch the neighbour's)
set_io_pin_constraint -region top:* -pin_names [get_ports {clk pd row coef[*] first last}] ;# the array's shared lines
set_io_pin_constraint -region bottom:* -pin_names [get_ports {bit_in rst_int word[*] ready}] ;# the column below, the readout
