startup: bias cell alone on a 10 us supply ramp (time to the core current within 1%)
* VDDA ramps from 0 to {vdd} in 10 us with PD low; the bias core (v(xdut.vr) = R*I of the beta
* multiplier) must leave its zero-current point and settle. t_bias_us is the time from the end of
* the ramp to the last moment v(xdut.vr) is outside +/-1% of its value at the end of the run.
* Loads are the consumers' devices: IB_OTA and IB_CMFB into NMOS diodes W=2 L=1, ICOL under a
* pixel source follower with a 1.5 pF column line, VCMO on about 20 fF of NMOS gate.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param tramp=10u

* supply: ramp through 2 ohm
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdda 2
* PD low, driven through 1 kohm with a real edge (held low all the run)
vpd pdsrc 0 0
rpd pdsrc pd 1k

* bench supply for the reference and the pixel (ideal DC: it is the bench)
vbench vb 0 {vdd}
* IBIAS: 2 uA reference into a kit PMOS diode, mirrored 1:1 into the pin
iref pref 0 2u
xpref pref pref vb vb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmir ibias pref vb vb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* device under test
xdut vdda 0 pd ibias icol vcmo ib_ota ib_cmfb bias

* consumers: NMOS diodes of the OTA and the CMFB (zero-volt sources measure their currents)
vmota ib_ota ota_d 0
xdota ota_d ota_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmfb ib_cmfb cmfb_d 0
xdcmfb cmfb_d cmfb_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCMO: about 20 fF of NMOS gate (two CMFB pair gates)
xgv1 0 vcmo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv2 0 vcmo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ICOL: pixel source follower (gate 1.3 V through 10 kohm, drain on its own supply), 1.5 pF line
vpix vpix 0 {vdd}
vpg pgs 0 1.3
rpg pgs pg 10k
xsf vpix pg icolm 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcol icolm icol 0
ccol icolm 0 1.5p

.options reltol=1e-4
.save v(xdut.vr) v(vcmo) v(vdda) i(vsup) i(vmota) i(vmcmfb) i(vmcol) v(icol)

.control
tran 2n 18u
let vr = v(xdut.vr)
let n = length(vr)
let idx = vector(n)
let vfin = vr[n-1]
* the value 2 us before the end, to show that the final value is final
let i16 = vecmax((time le 16u)*idx)
let drift = abs(vr[i16] - vfin)/abs(vfin + 1e-12)
* sanity: the core must have started (0.09-0.16 V across R when running) and be settled
if vfin < 0.03
  echo error: v(xdut.vr) ends at $&vfin V: the bias did not start, t_bias_us not printed
else
  if drift > 0.002
    echo error: v(xdut.vr) still drifts by $&drift from 16 us to the end, t_bias_us not printed
  else
    * last sample outside +/-1% of the final value; the band is entered just after it
    let outside = abs(vr - vfin) gt 0.01*vfin
    let ilast = vecmax(outside*idx)
    let tlast = time[ilast]
    let tin = tlast/1u
    echo "t_in_band_us = $&tin"
    * from the end of the ramp; 0 when the bias is already within 1% as the ramp ends
    let tb = (tlast - 10u)/1u
    if tb < 0
      let tb = 0
    end
    echo "t_bias_us = $&tb"
  end
end
let vr_mv = vfin*1e3
echo "vr_mv = $&vr_mv"
meas tran vcmo_v avg v(vcmo) from=17u to=18u
meas tran m_ota avg i(vmota) from=17u to=18u
meas tran m_cmfb avg i(vmcmfb) from=17u to=18u
meas tran m_col avg i(vmcol) from=17u to=18u
meas tran m_sup avg i(vsup) from=17u to=18u
let i_ota = m_ota*1e6
let i_cmfb = m_cmfb*1e6
let i_col = m_col*1e6
* I(VDDA) flows out of vsup's + node (negative); the two PMOS outputs are taken off
let i_bias = (-m_sup - m_ota - m_cmfb)*1e6
echo "i_ota_ua = $&i_ota"
echo "i_cmfb_ua = $&i_cmfb"
echo "i_col_ua = $&i_col"
echo "i_bias_ua = $&i_bias"
.endc
.end
