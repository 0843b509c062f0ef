* waves: integrator outputs and BIT over a few cycles
* the corner's models come from signoff (signoff sim, signoff run)
* as the column bench (ripple on VDDA)
.include inc/column.inc
* pixel at 0.618 of the span
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
* PD falls at 1.0 us
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 dc 0
rrow row_src ROW 100
* the integrator is released at about 2.31 us; the run ends at 4.0 us
.tran 0.5n 4u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l CLK xdut.rst_int xdut.xmod.p2 xdut.xmod.outp xdut.xmod.outn
run
set wr_singlescale
set wr_vecnames
* every whole-column bench writes bits.dat (VDDA, BIT, P1, RST and the DAC gates at the solver's own points) for
* tools/bitedges.py: bit_edges_stray (BIT edges outside P1 rise .. + 8 ns) and dac_overlap_ns (review T2, T4)
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
linearize CLK BIT xdut.rst_int xdut.xmod.p1 xdut.xmod.p2 xdut.xmod.outp xdut.xmod.outn
* writes waves.dat (time, CLK, P1, P2, OUTP, OUTN, BIT, rst_int) for tools/plots.py (the datasheet plot)
wrdata waves.dat CLK xdut.xmod.p1 xdut.xmod.p2 xdut.xmod.outp xdut.xmod.outn BIT xdut.rst_int
meas tran vod_pp pp v(xdut.xmod.outp) from=2.5u to=4u
.endc
.end
