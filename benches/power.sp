* power: analog active current of one altcolsd column over one row
* the corner's models come from signoff (signoff sim, signoff run)
* as the column bench (testbed.inc: 50 mV peak-to-peak 10 kHz ripple on VDDA)
.include inc/column.inc
* the pixel at 0.618 of the span
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
* the row's window from the CLK rise of 2.61 us to 53.81 us
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0)
rrow row_src ROW 100
.tran 5n 53.9u
.control
* the control section saves what is measured and the signals of bits.dat
save i(vsup_a) i(vam_ibias) i(vsup_pix) VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
run
* analog current = I(VDDA) + I(IBIAS) (the IBIAS pin's reference current counts, finding R10); the pixel
* follower's 16 uA comes from the pixel supply and is printed apart (i_pixel_ua); I(VDDD) is not printed: the
* logic runs in Icarus, so VDDD here feeds only the bench's own loads
meas tran i_vdda avg i(vsup_a) from=2.61u to=53.81u
meas tran i_ibias avg i(vam_ibias) from=2.61u to=53.81u
meas tran i_pix avg i(vsup_pix) from=2.61u to=53.81u
let i_active_ua = (-i_vdda + i_ibias)*1e6
let i_vdda_ua = -i_vdda*1e6
let i_ibias_ua = i_ibias*1e6
let i_pixel_ua = -i_pix*1e6
print i_active_ua i_vdda_ua i_ibias_ua i_pixel_ua
set wr_singlescale
set wr_vecnames
* every whole-column bench writes bits.dat (VDDA, BIT, P1, RST and the DAC gates at the solver's own points) for
* tools/bitedges.py: bit_edges_stray (BIT edges outside P1 rise .. + 8 ns) and dac_overlap_ns (review T2, T4)
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
.endc
.end
