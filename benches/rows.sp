* rows: three rows through the pixel
* the corner's models come from signoff (signoff sim, signoff run)
* the whole altcolsd column on transistors
.include inc/column.inc
* rows at 0.038, 0.382 and 0.962 of the span (golden-ratio levels, finding R8)
.param x1={1e-15*(pwr(10, 7*0.038) - 1)} x2={1e-15*(pwr(10, 7*0.382) - 1)} x3={1e-15*(pwr(10, 7*0.962) - 1)}
* the pixel starts at the third row's level, so every row begins with a change through the pixel; the level
* steps (10 ns edge) at each ROW strobe's rise, 50 ns before the CLK rise that starts the window, and the
* column line then settles through the follower against the macro's 16 uA load
vxph XPH 0 pwl(0 {x3} 2.56u {x3} 2.57u {x1} 53.76u {x1} 53.77u {x2} 104.96u {x2} 104.97u {x3})
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
* windows start at the CLK rises of 2.61, 53.81 and 105.01 us
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0
+ 53.76u 0 53.761u {vddd} 53.86u {vddd} 53.861u 0 104.96u 0 104.961u {vddd} 105.06u {vddd} 105.061u 0)
rrow row_src ROW 100
* READY rises at about 53.76, 104.96 and 156.16 us
.tran 5n 156.3u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
run
set wr_singlescale
set wr_vecnames
* every whole-column bench writes bits.dat (VDDA, BIT, P1, RST and the DAC gates at the solver's own points) for
* tools/bitedges.py: bit_edges_stray (BIT edges outside P1 rise .. + 8 ns) and dac_overlap_ns (review T2, T4)
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
* tools/words.py decodes the words and prints word_err_lsb, the worst |word - ideal| of the three
wrdata rows.dat VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
.endc
.end
