* waves: integrator outputs and BIT of one running altcolsd column over a few cycles (for the datasheet plot)
*
* As the column bench (pixel at 0.618 of the span, ripple on VDDA): PD falls at 1.0 us, the integrator is
* released at about 2.31 us; the run ends at 4.0 us. Writes waves.dat (time, CLK, P1, P2, OUTP, OUTN, BIT,
* rst_int) for tools/plots.py.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include inc/testbed.inc
.include ../spice/altcolsd.spice
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 dc 0
rrow row_src ROW 100
xdut VDDA VDDD 0 VIN VMAX VMIN IBIAS CLK ROW PD BIT
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY altcolsd
cl_bit BIT 0 3f
cl_rdy READY 0 3f
.options method=gear reltol=1e-3 klu xtrtol=7
.tran 0.5n 4u
.control
save CLK BIT xdut.rst_int xdut.xmod.p1 xdut.xmod.p2 xdut.xmod.outp xdut.xmod.outn
run
linearize CLK BIT xdut.rst_int xdut.xmod.p1 xdut.xmod.p2 xdut.xmod.outp xdut.xmod.outn
set wr_singlescale
set wr_vecnames
wrdata waves.dat CLK xdut.xmod.p1 xdut.xmod.p2 xdut.xmod.outp xdut.xmod.outn BIT xdut.rst_int
meas tran vod_pp pp v(xdut.xmod.outp) from=2.5u to=4u
.endc
.end
