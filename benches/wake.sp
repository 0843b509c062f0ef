* wake: power-down release to the first valid bit of one altcolsd column
* the corner's models come from signoff (signoff sim, signoff run)
.include inc/column.inc
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
* PD falls at 1.0 us
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 dc 0
rrow row_src ROW 100
* ---- the settled reference (design review U7): a second modulator (bias, phase generator, integrator,
* comparator) with PD low from t = 0, on copies of the testbed's VDDA (the same 50 mV of 10 kHz ripple through
* 0.5 Ohm), clock, references (100 Ohm, 1 pF), IBIAS mirror and column line (the pixel follower and 1.5 pF, its
* gate on the same pixel), so that its VCMO, IB_OTA, IB_CMFB, output common mode and VIN are the settled values at
* the same instants and on the same supply. No logic: ngspice runs one Icarus engine a simulation, and its d_cosim
* does not come back after a reset (a second run of the deck with PD low is voided); a bench source stands for
* rst_int and lets the reference's integrator go when this column's logic does (0.3 ns after the CLK rise of
* 2.31 us, 2 + 12 cycles after PD's fall), so that both integrators start from reset together and take the same
* bits: their outputs' common mode follows the differential state by up to 1.5% (ss_cold), so only equal
* states make it a reference. The reference costs about as much as the modulator it copies.
vsup_ar vddar_src 0 dc {vdd} sin({vdd} 25m 10k 0 0 0)
rsup_ar vddar_src VDDA_R 0.5
vref_maxr vmaxr_src 0 dc {vmax_v}
rref_maxr vmaxr_src VMAX_R 100
cref_maxr VMAX_R 0 1p
vref_minr vminr_src 0 dc {vmin_v}
rref_minr vminr_src VMIN_R 100
cref_minr VMIN_R 0 1p
vclkr clkr_src 0 pulse(0 {vddd} 10n 1n 1n {tclk/2-1n} {tclk})
rclkr clkr_src CLK_R 100
xmbg3 ibias_r ref_bg VBG VBG sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmpixr VPIX pix_g VIN_R 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ccolr VIN_R 0 1.5p
vrstr rstr_src 0 pwl(0 {vddd} 2.3103u {vddd} 2.3106u 0)
rrstr rstr_src RST_R 100
xref VDDA_R 0 VIN_R VMAX_R VMIN_R ibias_r CLK_R 0 RST_R BIT_R BITB_R modulator
cl_bitr BIT_R 0 3f
.tran 0.5n 4u
.control
save i(vsup_a) i(vam_ibias) PD VDDA BIT xdut.xmod.p1 xdut.xmod.rst xdut.xmod.p1h xdut.xmod.p1l xdut.xmod.p2h xdut.xmod.p2l VDDD VMIN xdut.rst_int xdut.xmod.xbias.vr xdut.xmod.p1d xdut.xmod.p2 xdut.xmod.p2d xdut.xmod.xint.inp xdut.xmod.xint.inn xdut.xmod.vcmo xdut.xmod.ib_ota xdut.xmod.ib_cmfb xdut.xmod.outp xdut.xmod.outn VIN xref.vcmo xref.ib_ota xref.ib_cmfb xref.outp xref.outn VIN_R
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
* the logic's first decision after the release (t_bit_us, from PD's fall; the datasheet's power plot marks it)
let t_bit = t_p1_valid + 8e-9
let t_bias_us = (t_bias - 1e-6)*1e6
let t_bit_us = (t_bit - 1e-6)*1e6
* design review U7: each of VCMO, IB_OTA, IB_CMFB (the bias cell's mirrored nets), the integrator outputs' common
* mode and VIN against the reference modulator's, at each comparator decision (the first point at or after each
* phi1 rise, where the comparator samples): between decisions VIN and the outputs carry each cycle's switching
* transients, which differ with the two modulators' bits. t_<name>_us is the last decision after PD's fall at
* which the quantity is outside 1% of the reference, from PD's fall (0 if it is within at every decision)
let p1_high = v(xdut.xmod.p1) gt vth
let n_pts = length(p1_high)
let decision = (p1_high[1,n_pts-1] gt p1_high[0,n_pts-2])*(time[1,n_pts-1] gt 1e-6)
let t_dec = time[1,n_pts-1]*decision
let bad = abs(v(xdut.xmod.vcmo) - v(xref.vcmo)) gt 0.01*abs(v(xref.vcmo))
let t_vcmo_us = vecmax(t_dec*bad[1,n_pts-1])*1e6 - 1
let t_vcmo_us = t_vcmo_us*(t_vcmo_us gt 0)
let bad = abs(v(xdut.xmod.ib_ota) - v(xref.ib_ota)) gt 0.01*abs(v(xref.ib_ota))
let t_ib_ota_us = vecmax(t_dec*bad[1,n_pts-1])*1e6 - 1
let t_ib_ota_us = t_ib_ota_us*(t_ib_ota_us gt 0)
let bad = abs(v(xdut.xmod.ib_cmfb) - v(xref.ib_cmfb)) gt 0.01*abs(v(xref.ib_cmfb))
let t_ib_cmfb_us = vecmax(t_dec*bad[1,n_pts-1])*1e6 - 1
let t_ib_cmfb_us = t_ib_cmfb_us*(t_ib_cmfb_us gt 0)
let vcm_out = (v(xdut.xmod.outp) + v(xdut.xmod.outn))/2
let vcm_ref = (v(xref.outp) + v(xref.outn))/2
let bad = abs(vcm_out - vcm_ref) gt 0.01*abs(vcm_ref)
let t_vcm_out_us = vecmax(t_dec*bad[1,n_pts-1])*1e6 - 1
let t_vcm_out_us = t_vcm_out_us*(t_vcm_out_us gt 0)
let bad = abs(v(VIN) - v(VIN_R)) gt 0.01*abs(v(VIN_R))
let t_vin_us = vecmax(t_dec*bad[1,n_pts-1])*1e6 - 1
let t_vin_us = t_vin_us*(t_vin_us gt 0)
* the decisions counted, as a check that the comparison ran (about 30 in the 3 us after PD's fall)
let decisions = mean(decision)*length(decision)
* the first valid bit: the first phi1 rise after all of them, the bias resistor's settling and rst_int's release,
* valid 8 ns later; t_wake_us from PD's fall. A quantity outside its band at the run's last decisions (4 us) sets
* t_wake_us to 99
let t_all = vector(6)
let t_all[0] = t_vcmo_us
let t_all[1] = t_ib_ota_us
let t_all[2] = t_ib_cmfb_us
let t_all[3] = t_vcm_out_us
let t_all[4] = t_vin_us
let t_all[5] = t_bias_us
let t_ready = 1e-6 + 1e-6*vecmax(t_all)
let t_ready = t_ready*(t_ready gt t_rst_rel) + t_rst_rel*(t_ready le t_rst_rel)
let late = vecmax(t_all) ge 2.85
if late
  echo "error: a quantity is still outside 1% of its settled value at the end of the run"
end
* the reference's release stands for this logic's: if they part (the logic's count changed), the row fails
let rst_apart = abs(t_rst_rel - 2.3106e-6) gt 2e-9
if rst_apart
  echo "error: rst_int lets go at $&t_rst_rel s, not with the reference's 2.3106 us"
end
let late = late + rst_apart
meas tran t_first_p1 when v(xdut.xmod.p1)=$&vth rise=1 td=$&t_ready
let t_wake_us = ((t_first_p1 + 8e-9 - 1e-6)*1e6)*(late eq 0) + 99*(late gt 0)
print t_vcmo_us t_ib_ota_us t_ib_cmfb_us t_vcm_out_us t_vin_us decisions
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
