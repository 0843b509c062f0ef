* column: one row at 0.618 of the span after wake-up
* the corner's models come from signoff (signoff sim, signoff run)
* the whole altcolsd column on transistors; 50 mV peak-to-peak 10 kHz ripple on VDDA (testbed.inc)
.include inc/column.inc
* the pixel sits at 0.618 of the span (a golden-ratio level, finding R8 of the design review) from the start
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
* PD falls at 1.0 us; the logic holds the integrator in reset for 2 + 12 cycles
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
* the first ROW is sampled at the CLK rise of 2.61 us (16 cycles after PD falls, as the frame rules ask)
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0)
rrow row_src ROW 100
* the window runs 512 cycles and READY rises at about 53.76 us
.tran 5n 54u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
run
set wr_singlescale
set wr_vecnames
* every whole-column bench writes bits.dat (VDDA, BIT, P1, RST and the DAC gates at the solver's own points) for
* tools/bitedges.py: bit_edges_stray (BIT edges outside P1 rise .. + 8 ns) and dac_overlap_ns (review T2, T4)
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
* tools/words.py (the bench's post) decodes the word at READY and prints word_err_lsb = |word - ideal|
wrdata column.dat VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
.endc
.end
