* settle: integrator settling to 0.1% of a full-scale step in phi2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* the pixel model drives VIN, loaded by the bias cell's x5 IBIAS mirror, so the column line's kick and
* recovery are in the step (design review R6)
.include inc/testbed.inc
.include ../spice/integrator.spice
* Four tests, one clean cycle each, 0.5 us apart, the first once the bias has settled (0.4 us at the latest);
* between them RST holds the integrator cleared while the pixel moves (the column line slews its 0.7 V step
* in about 0.1 us and settles in 0.2 us more). BIT is forced from the bench to pick the DAC level:
*   A (1.0 us): VIN at 0.99 of the span (1.243 V), DAC VMIN: step +(2 Cs/Ci)(VIN - VMIN), about +0.35 V
*   B (1.5 us): VIN at 0.01 of the span (0.557 V), DAC VMAX: about -0.35 V
*   C (2.0 us): VIN at 0.9 V (0.5 of the span), DAC VMAX: about -0.17 V (switches near mid-scale, review R4)
*   D (2.5 us): VIN at 0.9 V, DAC VMIN: about +0.17 V
vxph XPH 0 pwl(0 {1e-15*(pwr(10, 7*0.99) - 1)} 1.2u {1e-15*(pwr(10, 7*0.99) - 1)}
+ 1.21u {1e-15*(pwr(10, 7*0.01) - 1)} 1.7u {1e-15*(pwr(10, 7*0.01) - 1)}
+ 1.71u {1e-15*(pwr(10, 7*0.5) - 1)})
vbit bit_src 0 pwl(0 0 1.2u 0 1.201u {vdd} 2.2u {vdd} 2.201u 0)
rbit bit_src BIT 1k
vrst rst_src 0 pwl(0 {vdd} 0.98u {vdd} 0.981u 0 1.13u 0 1.131u {vdd} 1.48u {vdd} 1.481u 0 1.63u 0 1.631u {vdd}
+ 1.98u {vdd} 1.981u 0 2.13u 0 2.131u {vdd} 2.48u {vdd} 2.481u 0 2.63u 0 2.631u {vdd})
rrst rst_src RST_IN 100
vpd pd 0 dc 0
xbias VDDA 0 pd IBIAS VIN VCMO IB_OTA IB_CMFB bias
xph VDDA 0 CLK pd RST_IN BIT P1 P1D P2 P2D P1H P1L P2H P2L RST phasegen
xdut VDDA 0 VIN VMAX VMIN P1 P1D P2 P2D P1H P1L P2H P2L RST IB_OTA IB_CMFB VCMO OUTP OUTN integrator
* the comparator as the integrator's load, its outputs on about one gate each
xcmp VDDA 0 OUTP OUTN P1 pd Q QB comparator
cq Q 0 5f
cqb QB 0 5f
.options method=gear reltol=1e-4 klu
* 0.5 ns at most between points: the settling tail is read to 0.35 mV
.tran 0.1n 2.7u 0 0.5n
.control
save OUTP OUTN P2 VDDA
run
let vth = 0.5*v(VDDA)[length(v(VDDA))-1]
let vod = v(OUTP) - v(OUTN)
* 0.1% of the full-scale step, 0.35 V at g = 1/4
let tol = 0.001*0.35
* each test's phi2: from P2's rise to its fall (the fall searched from the rise)
meas tran ta0 when v(P2)=$&vth rise=1 td=1.0u
meas tran ta1 when v(P2)=$&vth fall=1 td=$&ta0
meas tran tb0 when v(P2)=$&vth rise=1 td=1.5u
meas tran tb1 when v(P2)=$&vth fall=1 td=$&tb0
meas tran tc0 when v(P2)=$&vth rise=1 td=2.0u
meas tran tc1 when v(P2)=$&vth fall=1 td=$&tc0
meas tran td0 when v(P2)=$&vth rise=1 td=2.5u
meas tran td1 when v(P2)=$&vth fall=1 td=$&td0
* the value at the end of phi2: 0.2 ns before P2 falls
let tae = ta1 - 0.2e-9
let tbe = tb1 - 0.2e-9
let tce = tc1 - 0.2e-9
let tde = td1 - 0.2e-9
meas tran va0 find vod at=$&ta0
meas tran vae find vod at=$&tae
meas tran vb0 find vod at=$&tb0
meas tran vbe find vod at=$&tbe
meas tran vc0 find vod at=$&tc0
meas tran vce find vod at=$&tce
meas tran vd0 find vod at=$&td0
meas tran vde find vod at=$&tde
* t_settle: from P2's rise, the last moment the differential output is more than tol from its value at the
* end of phi2; the worst of the four tests is t_settle_ns
let ts_a = vecmax(time*(time gt ta0)*(time lt tae)*(abs(vod - vae) gt tol)) - ta0
let ts_a = ts_a*(ts_a gt 0)
let ts_b = vecmax(time*(time gt tb0)*(time lt tbe)*(abs(vod - vbe) gt tol)) - tb0
let ts_b = ts_b*(ts_b gt 0)
let ts_c = vecmax(time*(time gt tc0)*(time lt tce)*(abs(vod - vce) gt tol)) - tc0
let ts_c = ts_c*(ts_c gt 0)
let ts_d = vecmax(time*(time gt td0)*(time lt tde)*(abs(vod - vde) gt tol)) - td0
let ts_d = ts_d*(ts_d gt 0)
let step_a_v = vae - va0
let step_b_v = vbe - vb0
let step_c_v = vce - vc0
let step_d_v = vde - vd0
let t_settle_a_ns = ts_a*1e9
let t_settle_b_ns = ts_b*1e9
let t_settle_c_ns = ts_c*1e9
let t_settle_d_ns = ts_d*1e9
let m_ab = t_settle_a_ns*(t_settle_a_ns ge t_settle_b_ns) + t_settle_b_ns*(t_settle_a_ns lt t_settle_b_ns)
let m_cd = t_settle_c_ns*(t_settle_c_ns ge t_settle_d_ns) + t_settle_d_ns*(t_settle_c_ns lt t_settle_d_ns)
let t_settle_ns = m_ab*(m_ab ge m_cd) + m_cd*(m_ab lt m_cd)
print step_a_v step_b_v step_c_v step_d_v
print t_settle_a_ns t_settle_b_ns t_settle_c_ns t_settle_d_ns
print t_settle_ns
* the residual left at the end of phi2, for the modulator model: with one dominant pole the output's last steps
* shrink by a constant ratio q, so three points 4 ns apart ending at phi2's end give what is still to come,
* d2 q / (1 - q) (Aitken's extrapolation), as a fraction of the step; the worst of the four tests
let tr1a = tae - 8e-9
let tr2a = tae - 4e-9
meas tran rv1_a find vod at=$&tr1a
meas tran rv2_a find vod at=$&tr2a
let da = rv2_a - rv1_a
let qa = (vae - rv2_a)/(da + 1e-15*(da eq 0))
let qa = qa*(qa gt 0)*(qa lt 0.9) + 0.9*(qa ge 0.9)
let res_a = abs((vae - rv2_a)*qa/(1 - qa)/(vae - va0))
let tr1b = tbe - 8e-9
let tr2b = tbe - 4e-9
meas tran rv1_b find vod at=$&tr1b
meas tran rv2_b find vod at=$&tr2b
let db = rv2_b - rv1_b
let qb = (vbe - rv2_b)/(db + 1e-15*(db eq 0))
let qb = qb*(qb gt 0)*(qb lt 0.9) + 0.9*(qb ge 0.9)
let res_b = abs((vbe - rv2_b)*qb/(1 - qb)/(vbe - vb0))
let tr1c = tce - 8e-9
let tr2c = tce - 4e-9
meas tran rv1_c find vod at=$&tr1c
meas tran rv2_c find vod at=$&tr2c
let dc = rv2_c - rv1_c
let qc = (vce - rv2_c)/(dc + 1e-15*(dc eq 0))
let qc = qc*(qc gt 0)*(qc lt 0.9) + 0.9*(qc ge 0.9)
let res_c = abs((vce - rv2_c)*qc/(1 - qc)/(vce - vc0))
let tr1d = tde - 8e-9
let tr2d = tde - 4e-9
meas tran rv1_d find vod at=$&tr1d
meas tran rv2_d find vod at=$&tr2d
let dd = rv2_d - rv1_d
let qd = (vde - rv2_d)/(dd + 1e-15*(dd eq 0))
let qd = qd*(qd gt 0)*(qd lt 0.9) + 0.9*(qd ge 0.9)
let res_d = abs((vde - rv2_d)*qd/(1 - qd)/(vde - vd0))
let res = vector(4)
let res[0] = res_a
let res[1] = res_b
let res[2] = res_c
let res[3] = res_d
let residual_ppm = 1e6*vecmax(res)
print residual_ppm
* for the datasheet's settling plot (tools/datasheet_plots.py settle): OUTP - OUTN, P2 and VDDA at the solver's
* own points
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod P2 VDDA
.endc
.end
