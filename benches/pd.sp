* pd: analog power-down current of one altcolsd column, clock stopped
* the corner's models come from signoff (signoff sim, signoff run)
* the column is placed here, not by inc/column.inc, as its CLK pin sits on a stopped clock; the references
* and the pixel stay on
.include inc/testbed.inc
* the solver options are the other whole-column benches'
.include inc/solver.inc
.include ../spice/altcolsd.spice
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
* PD high from the start
vpd pd_src 0 dc {vddd}
rpd pd_src PD 100
* ROW low
vrow row_src 0 dc 0
rrow row_src ROW 100
* the clock stopped: this bench's CLK is held low (testbed.inc's clock is parked on a dummy load)
xdut VDDA VDDD 0 VIN VMAX VMIN IBIAS CLK_STOP ROW PD BIT
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY altcolsd
vclk_stop clk_stop_src 0 dc 0
rclk_stop clk_stop_src CLK_STOP 100
cpark CLK 0 10f
cl_bit BIT 0 3f
cl_rdy READY 0 3f
* a transient, not an operating point: an operating point may leave latches undefined
.tran 1n 1u
.control
save i(vsup_a) i(vam_ibias) VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
run
* analog current = I(VDDA) + I(IBIAS) (finding R10: PD opens the IBIAS branch, so the bench's mirror output
* rises to its supply and carries nothing), averaged from 200 ns to 1 us; both parts are printed
meas tran i_vdda avg i(vsup_a) from=200n to=1u
meas tran i_ibias avg i(vam_ibias) from=200n to=1u
let i_pd_ua = (-i_vdda + i_ibias)*1e6
let i_pd_vdda_ua = -i_vdda*1e6
let i_pd_ibias_ua = i_ibias*1e6
print i_pd_ua i_pd_vdda_ua i_pd_ibias_ua
set wr_singlescale
set wr_vecnames
* bits.dat as in every whole-column bench (tools/bitedges.py); PD holds RST high, so a BIT edge here counts
* in bit_edges_reset
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
.endc
.end
