* column.inc: the running column of every whole-column bench
* the testbed
.include testbed.inc
* solver options
.include solver.inc
* the macro's SPICE levels
.include ../../spice/altcolsd.spice
* the column on the bench's nets
xdut VDDA VDDD 0 VIN VMAX VMIN IBIAS CLK ROW PD BIT
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY altcolsd
* the logic's loads (about one gate each)
cl_bit BIT 0 3f
cl_rdy READY 0 3f
