* mismatch: whole column under the kit's mismatch models, two rows
* the corner's models come from signoff (signoff sim, signoff run)
* design review T10: each fixed-seed sample converts two levels; the decoder prints each row's signed error
* (row<k>_dev_lsb), their mean (offset_lsb, the column's fixed pattern before trim) and the error of the
* difference of the two words (diff_err_lsb, where the offset cancels). `make mismatch` runs 8 samples at
* ss_cold and ff_hot; Recorded runs of the make targets (doc) holds every sample
.param mc_mm_switch=1
.include inc/column.inc
* rows at 0.236 and 0.764 of the span (far from simple fractions, review R8); the pixel starts at the second
* row's level, so both rows begin with a change through the pixel, 50 ns before their windows (2.61, 53.81 us)
.param x1={1e-15*(pwr(10, 7*0.236) - 1)} x2={1e-15*(pwr(10, 7*0.764) - 1)}
vxph XPH 0 pwl(0 {x2} 2.56u {x2} 2.57u {x1} 53.76u {x1} 53.77u {x2})
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0 53.76u 0 53.761u {vddd} 53.86u {vddd} 53.861u 0)
rrow row_src ROW 100
.tran 5n 105.1u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
run
set wr_singlescale
set wr_vecnames
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
wrdata mismatch.dat VDDD VIN VMAX VMIN READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
.endc
.end
