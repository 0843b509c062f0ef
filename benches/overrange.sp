* overrange: recovery of one altcolsd column from an over-range row (second review of the plan, case 3)
*
* Row 1 sits 100 mV above VMAX (1.35 V at the pin): BIT stays 1 and the integrator runs into the OTA's
* clipping. Row 2 is 1% inside the same reference (0.99 of the span). The column logic clears the integrator
* (rst_int) in the first cycle of every window, so row 2's word must depend on row 2 alone: its error is held
* to the conversion limit (256 LSB). Without the per-window reset the first-order loop would carry about 3.4
* full-scale steps of charge into row 2 and read about 420 LSB high. Windows start at the CLK rises of 2.61
* and 53.81 us; READY rises at about 53.76 and 104.96 us. tools/words.py decodes both words.
* Every whole-column bench writes bits.dat (VDDA, BIT, P1, RST and the DAC gates at the solver's own points) for
* tools/bitedges.py: bit_edges_stray (BIT edges outside P1 rise .. + 8 ns) and dac_overlap_ns (review T2, T4).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include inc/column.inc
* row 1: f = (1.35 - 0.55) / 0.70 of the span; row 2: f = 0.99
.param x1={1e-15*(pwr(10, 7*0.8/0.7) - 1)} x2={1e-15*(pwr(10, 7*0.99) - 1)}
vxph XPH 0 pwl(0 {x1} 53.76u {x1} 53.77u {x2})
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0 53.76u 0 53.761u {vddd} 53.86u {vddd} 53.861u 0)
rrow row_src ROW 100
.tran 5n 105.1u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VIN VMAX VMIN READY xdut.first WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
run
set wr_singlescale
set wr_vecnames
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
linearize VDDD VIN VMAX VMIN READY xdut.first WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
wrdata overrange.dat VDDD VIN VMAX VMIN READY xdut.first WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
.endc
.end
