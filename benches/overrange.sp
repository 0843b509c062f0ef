* overrange: recovery from an over-range row
* the corner's models come from signoff (signoff sim, signoff run)
.include inc/column.inc
* row 1 sits 100 mV above VMAX (1.35 V at the pin, f = 0.80/0.70 of the span): BIT stays 1 and the integrator
* clips within about 30 cycles; row 2 is at 0.99 of the span. The pixel steps at row 2's ROW strobe
.param x1={1e-15*(pwr(10, 7*0.8/0.7) - 1)} x2={1e-15*(pwr(10, 7*0.99) - 1)}
vxph XPH 0 pwl(0 {x1} 15.36u {x1} 15.37u {x2})
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
* row 1's window starts at the CLK rise of 2.61 us; row 2's ROW cuts it 128 cycles later (CLK rise of
* 15.41 us), with the integrator clipped for about 100 of them. The cut window gives no word and no READY
* (frame rules), so the one word read is row 2's, READY at about 66.56 us
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0 15.36u 0 15.361u {vddd} 15.46u {vddd} 15.461u 0)
rrow row_src ROW 100
.tran 5n 66.9u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15 xdut.xmod.outp xdut.xmod.outn
run
* the integrator's differential output just before the cut, to show row 1 clipped it (meas finds a vector only)
let vout = v(xdut.xmod.outp) - v(xdut.xmod.outn)
meas tran vout_cut_v find vout at=15.40u
set wr_singlescale
set wr_vecnames
* bits.dat at the solver's own points for tools/bitedges.py (stray BIT edges, DAC overlap)
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
wrdata overrange.dat VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
.endc
.end
