* refload: one column converting a row with the references loaded as a 1000-column array loads them
* the corner's models come from signoff (signoff sim)
* Design review U8. The column on transistors (the whole altcolsd column, as benches/column.sp) sits at the far end
* of a shared reference line, r_line (lumped, all of it between the buffer and the column: the far end of a
* uniformly loaded line sees half of it), from a reference buffer of output resistance r_out, with c_line of
* line capacitance at the column. The other 999 columns hang on the same node as a lumped switched load: their
* Cs (999 units, both branches) switched by the column's own phase generator cell and the column's own BIT, so
* that every column decides as this one does (a uniform row: the coherent worst case of the array's charge). The
* word's ideal is taken at the buffer's output (VMAXB, VMINB), so the line's drop and its settling count as
* error and the buffer's own drop does not.
.include inc/column.inc
* the row's level: the array's current from each reference grows as x (1 - x), and a drop d on both references
* moves the word by -(d / span)(1 - 2x): at x = 0.211 their product is largest (near 1/2 the two drops cancel)
.param level=0.211
* the array: a line along 1000 columns at the 20 um pitch is 20 mm; r_line and c_line are set by --at
.param r_out=0.1 r_line=1 c_line=5p n_arr=999
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0)
rrow row_src ROW 100

* ---- the other 999 columns (a bench model): their phases from one copy of the phase generator cell on the same
* CLK and BIT, their column lines each at the row's level (quiet bench sources: each column has its own pixel)
xpha VDDA 0 CLK PD 0 BIT ap1 ap1d ap2 ap2d ap1h ap1l ap2h ap2l arst phasegen
vina vina 0 dc {vmin_v + (vmax_v - vmin_v)*level}
* the summing nodes, held near vcmi by each column's OTA
vsuma vsuma 0 dc {vmin_v}
* upper branches: LU on VIN in phi1 (P1D), on VMAX or VMIN in phi2 (P2H, P2L); RU on VMIN in phi1, summing node
* in phi2. Lower: LL on VMAX or VMIN in phi1 (P1H, P1L), on VIN in phi2 (P2D). Each Cs is a kit unit; the
* switches are ideal bench switches of 2 kOhm a column, 999 in parallel
xcau lua rua sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult={n_arr} m={n_arr}
sau_in vina lua ap1d 0 swarr
sau_max VMAX lua ap2h 0 swarr
sau_min VMIN lua ap2l 0 swarr
sau_cm rua VMIN ap1 0 swarr
sau_sum rua vsuma ap2 0 swarr
xcal lla rla sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult={n_arr} m={n_arr}
sal_in vina lla ap2d 0 swarr
sal_max VMAX lla ap1h 0 swarr
sal_min VMIN lla ap1l 0 swarr
sal_cm rla VMIN ap1 0 swarr
sal_sum rla vsuma ap2 0 swarr
.model swarr sw vt={vdd/2} vh=0 ron={2k/n_arr} roff=1e12

.tran 5n 54u
.control
save VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VIN VMAX VMIN VMAXB VMINB READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
run
* the references' drop at the column over the row, for the record: mean and worst against the buffer
let dmax = v(vmaxb) - v(vmax)
let dmin = v(vmin) - v(vminb)
meas tran dvmax_mean_mv avg dmax from=2.61u to=53.8u
meas tran dvmin_mean_mv avg dmin from=2.61u to=53.8u
let dvmax_mean_uv = 1e6*dvmax_mean_mv
let dvmin_mean_uv = 1e6*dvmin_mean_mv
echo "dvmax_mean_uv = $&dvmax_mean_uv"
echo "dvmin_mean_uv = $&dvmin_mean_uv"
set wr_singlescale
set wr_vecnames
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
* tools/words.py decodes the word with its ideal taken at the buffer: the buffer's outputs written as VMAX, VMIN
let vmax_at_buffer = v(vmaxb)
let vmin_at_buffer = v(vminb)
wrdata refload.dat VDDD VIN vmax_at_buffer vmin_at_buffer READY xdut.first xdut.xmod.p1d xdut.xmod.p2d WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15
.endc
.end
