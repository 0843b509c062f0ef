* wake: power-down release to the first valid bit of one altcolsd column
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include inc/column.inc
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
* PD falls at 1.0 us
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 dc 0
rrow row_src ROW 100
.tran 0.5n 4u
.control
save i(vsup_a) i(vam_ibias) PD VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VMIN xdut.rst_int xdut.xmod.xbias.vr xdut.xmod.p1d xdut.xmod.p2 xdut.xmod.p2d xdut.xmod.xint.inp xdut.xmod.xint.inn
run
set wr_singlescale
set wr_vecnames
* every whole-column bench writes bits.dat (VDDA, BIT, P1, RST and the DAC gates at the solver's own points) for
* tools/bitedges.py: bit_edges_stray (BIT edges outside P1 rise .. + 8 ns) and dac_overlap_ns (review T2, T4)
wrdata bits.dat VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l
let vth = 0.5*v(VDDD)[length(v(VDDD))-1]
* the first valid bit is the comparator's decision at the first phi1 rise after the logic releases rst_int
* (2 synchroniser cycles + 12 reset cycles), valid 8 ns after that rise (the ports table's BIT timing)
meas tran t_rst_rel when v(xdut.rst_int)=$&vth fall=1 td=1u
meas tran t_p1_valid when v(xdut.xmod.p1)=$&vth rise=1 td=$&t_rst_rel
* the bias is within 1% once v(xdut.xmod.xbias.vr), the voltage across the beta multiplier's resistor
* (linear in its current), stays within 1% of its value at the end of the run (4 us)
let vr = v(xdut.xmod.xbias.vr)
let vr_end = vr[length(vr)-1]
let out_of_band = abs(vr - vr_end) gt 0.01*abs(vr_end)
let t_bias = vecmax(time*out_of_band)
let t_bit = t_p1_valid + 8e-9
* t_wake_us = max(bias within 1%, first valid bit) - 1 us
let t_wake_us = (t_bias*(t_bias ge t_bit) + t_bit*(t_bias lt t_bit) - 1e-6)*1e6
let t_bias_us = (t_bias - 1e-6)*1e6
let t_bit_us = (t_bit - 1e-6)*1e6
print t_wake_us t_bias_us t_bit_us vr_end
* finding R1: the summing nodes' common mode at rst_int release and at the first valid bit (vcmi = VMIN)
let vcm_sum = (v(xdut.xmod.xint.inp)+v(xdut.xmod.xint.inn))/2
meas tran vcm_sum_release_v find vcm_sum at=$&t_rst_rel
meas tran vcm_sum_first_bit_v find vcm_sum at=$&t_bit
meas tran vmin_at_first_bit_v find v(VMIN) at=$&t_bit
* finding R11: the phase generator's non-overlap and delayed copies, read off the running column
* non-overlap in the last cycle of the run: P1D falls, then P2 rises; P2D falls, then P1 rises
meas tran t_p1d_fall when v(xdut.xmod.p1d)=$&vth fall=last
meas tran t_p2_rise when v(xdut.xmod.p2)=$&vth rise=last
meas tran t_p2d_fall when v(xdut.xmod.p2d)=$&vth fall=last
meas tran t_p1_rise when v(xdut.xmod.p1)=$&vth rise=last
meas tran t_p1_fall when v(xdut.xmod.p1)=$&vth fall=last
meas tran t_p2_fall when v(xdut.xmod.p2)=$&vth fall=last
let nonoverlap_12_ns = (t_p2_rise - t_p1d_fall)*1e9
let nonoverlap_21_ns = (t_p1_rise - t_p2d_fall)*1e9
let delay_p1d_ns = (t_p1d_fall - t_p1_fall)*1e9
let delay_p2d_ns = (t_p2d_fall - t_p2_fall)*1e9
print nonoverlap_12_ns nonoverlap_21_ns delay_p1d_ns delay_p2d_ns
* for the datasheet's supply-current plot (tools/datasheet_plots.py power): the analog current (I(VDDA), the
* IBIAS pin's reference apart), PD, rst_int and phi1 at the solver's own points
wrdata power.dat i(vsup_a) i(vam_ibias) PD xdut.rst_int xdut.xmod.p1 VDDD
.endc
.end
