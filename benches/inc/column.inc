* column.inc: one running altcolsd column as every whole-column bench puts it on the testbed.
*
* The testbed (testbed.inc), the macro's SPICE levels, the column on the bench's nets and the logic's loads (about
* one gate each). The bench itself drives PD (pd_src through rpd), ROW (row_src through rrow) and the pixel's
* photocurrent XPH, and holds the .tran line and the control section. Solver options: solver.inc.
.include testbed.inc
.include solver.inc
.include ../../spice/altcolsd.spice
xdut VDDA VDDD 0 VIN VMAX VMIN IBIAS CLK ROW PD BIT
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY altcolsd
cl_bit BIT 0 3f
cl_rdy READY 0 3f
