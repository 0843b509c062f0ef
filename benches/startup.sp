* startup: bias start-up on a slow supply ramp and a fast supply edge
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
.param tramp=10u tedge=10n

* One bias cell with its loads, fed from the supply source node vsrc through 2 Ohm. Currents are taken
* at the ports, so the figures hold whatever the cell's inside is called.
.subckt rig vsrc vb
rsup vsrc vdda 2
* PD low, driven through 1 kohm (held low all the run)
vpd pdsrc 0 0
rpd pdsrc pd 1k
* IBIAS: 2 uA reference into a kit PMOS diode on the bench supply vb, mirrored 1:1 into the pin
iref pref 0 2u
xpref pref pref vb vb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmir ibias pref vb vb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vdda 0 pd ibias icol vcmo ib_ota ib_cmfb bias
* consumers: NMOS diodes of the OTA and the CMFB (zero-volt sources measure their currents)
vmota ib_ota ota_d 0
xdota ota_d ota_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmfb ib_cmfb cmfb_d 0
xdcmfb cmfb_d cmfb_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCMO: about 20 fF of NMOS gate (two CMFB pair gates)
xgv1 0 vcmo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv2 0 vcmo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ICOL: pixel source follower (gate 1.3 V through 10 kohm, drain on the bench supply), 1.5 pF line
vpg pgs 0 1.3
rpg pgs pg 10k
xsf vb pg icolm 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcol icolm icol 0
ccol icolm 0 1.5p
.ends rig

* bench supply for the references and the pixel (ideal DC from the start: it is the bench)
vbench vb 0 {vdd}
* slow: VDDA ramps from 0 to {vdd} in tramp; fast: in one edge of tedge (design review T5: on the slow
* ramp the bias is within 1% before the ramp ends at every corner, so that figure alone reads 0)
vslow vs_slow 0 pwl(0 0 {tramp} {vdd})
vfast vs_fast 0 pwl(0 0 {tedge} {vdd})
xslow vs_slow vb rig
xfast vs_fast vb rig

* gear: trapezoidal integration left the measured currents ringing by +/-2% from step to step after a fast edge
.options reltol=1e-4 method=gear
.save v(vs_slow) v(vs_fast) i(vslow) i(v.xslow.vmota) i(v.xslow.vmcmfb) i(v.xslow.vmcol) v(xslow.vcmo)
.save i(v.xfast.vmota) i(v.xfast.vmcmfb) v(xfast.vcmo)
* the start-up pull-down XM13 of the bias cell, by its schematic name (the only inside name used)
.save @m.xslow.xdut.xm13.msky130_fd_pr__nfet_01v8[id] @m.xfast.xdut.xm13.msky130_fd_pr__nfet_01v8[id]

.control
* at most 5 ns a step, so the last moment outside the band is found to 5 ns
tran 1n 18u 0 5n
let n = length(time)
let idx = vector(n)
* each rig's bias: IB_OTA and IB_CMFB currents and VCMO; final values at the end of the run
let a1 = i(v.xslow.vmota)
let a2 = i(v.xslow.vmcmfb)
let a3 = v(xslow.vcmo)
let b1 = i(v.xfast.vmota)
let b2 = i(v.xfast.vmcmfb)
let b3 = v(xfast.vcmo)
let fin = vector(6)
let fin[0] = a1[n-1]
let fin[1] = a2[n-1]
let fin[2] = a3[n-1]
let fin[3] = b1[n-1]
let fin[4] = b2[n-1]
let fin[5] = b3[n-1]
* the values 2 us before the end, to show that the final values are final
let i16 = vecmax((time le 16u)*idx)
let drift = vector(6)
let drift[0] = abs(a1[i16]/fin[0] - 1)
let drift[1] = abs(a2[i16]/fin[1] - 1)
let drift[2] = abs(a3[i16]/fin[2] - 1)
let drift[3] = abs(b1[i16]/fin[3] - 1)
let drift[4] = abs(b2[i16]/fin[4] - 1)
let drift[5] = abs(b3[i16]/fin[5] - 1)
let drift_max = vecmax(drift)
* started: both currents over 0.5 uA (a quarter of the 2 uA design) and VCMO over 0.5 V in both rigs
let istart = vector(4)
let istart[0] = fin[0]
let istart[1] = fin[1]
let istart[2] = fin[3]
let istart[3] = fin[4]
let imin_ua = vecmin(istart)*1e6
let vstart = vector(2)
let vstart[0] = fin[2]
let vstart[1] = fin[5]
let vcmo_min = vecmin(vstart)
let i_ota_slow_ua = fin[0]*1e6
let i_ota_fast_ua = fin[3]*1e6
echo "i_ota_slow_ua = $&i_ota_slow_ua"
echo "i_ota_fast_ua = $&i_ota_fast_ua"
* written so that a missing or unreadable value fails as well: no t_bias_us unless both rigs started
if imin_ua gt 0.5
  if vcmo_min gt 0.5
    if drift_max lt 0.002
      * the last sample outside +/-1% of the final value, of any of the three, per rig
      let out_a = (abs(a1/fin[0] - 1) gt 0.01) + (abs(a2/fin[1] - 1) gt 0.01) + (abs(a3/fin[2] - 1) gt 0.01)
      let out_b = (abs(b1/fin[3] - 1) gt 0.01) + (abs(b2/fin[4] - 1) gt 0.01) + (abs(b3/fin[5] - 1) gt 0.01)
      let ja = vecmax((out_a gt 0)*idx)
      let jb = vecmax((out_b gt 0)*idx)
      let ta = time[ja]
      let tb = time[jb]
      let t_in_band_slow_us = ta/1u
      let t_in_band_fast_us = tb/1u
      echo "t_in_band_slow_us = $&t_in_band_slow_us"
      echo "t_in_band_fast_us = $&t_in_band_fast_us"
      * from the end of each supply's rise (its first sample at the final level: a PWL corner is a
      * time point); 0 when the bias is within 1% as the rise ends
      let ka = vecmin(idx + n*(v(vs_slow) lt v(vs_slow)[n-1]))
      let kb = vecmin(idx + n*(v(vs_fast) lt v(vs_fast)[n-1]))
      let t_rise_slow_us = time[ka]/1u
      let t_rise_fast_us = time[kb]/1u
      echo "t_rise_slow_us = $&t_rise_slow_us"
      echo "t_rise_fast_us = $&t_rise_fast_us"
      let t_bias_slow_us = t_in_band_slow_us - t_rise_slow_us
      let t_bias_fast_us = t_in_band_fast_us - t_rise_fast_us
      if t_bias_slow_us lt 0
        let t_bias_slow_us = 0
      end
      if t_bias_fast_us lt 0
        let t_bias_fast_us = 0
      end
      echo "t_bias_slow_us = $&t_bias_slow_us"
      echo "t_bias_fast_us = $&t_bias_fast_us"
      * the locked figure: the worse of the two
      let tw = vector(2)
      let tw[0] = t_bias_slow_us
      let tw[1] = t_bias_fast_us
      let t_bias_us = vecmax(tw)
      echo "t_bias_us = $&t_bias_us"
    else
      echo "error: the bias still drifts by $&drift_max from 16 us to the end, t_bias_us not printed"
    end
  else
    echo "error: VCMO ends at $&vcmo_min V in a rig: the bias did not start, t_bias_us not printed"
  end
else
  echo "error: a bias current ends at $&imin_ua uA in a rig: the bias did not start, t_bias_us not printed"
end
* the slow rig once running (17 to 18 us)
meas tran vcmo_v avg v(xslow.vcmo) from=17u to=18u
meas tran m_ota avg i(v.xslow.vmota) from=17u to=18u
meas tran m_cmfb avg i(v.xslow.vmcmfb) from=17u to=18u
meas tran m_col avg i(v.xslow.vmcol) from=17u to=18u
meas tran m_sup avg i(vslow) from=17u to=18u
let i_ota = m_ota*1e6
let i_cmfb = m_cmfb*1e6
let i_col = m_col*1e6
* I(VDDA) flows out of vslow's + node (negative); the two PMOS outputs are taken off
let i_bias = (-m_sup - m_ota - m_cmfb)*1e6
echo "i_ota_ua = $&i_ota"
echo "i_cmfb_ua = $&i_cmfb"
echo "i_col_ua = $&i_col"
echo "i_bias_ua = $&i_bias"
* the start-up device: its peak while starting and its current once running, in each rig
let su_a = abs(@m.xslow.xdut.xm13.msky130_fd_pr__nfet_01v8[id])
let su_b = abs(@m.xfast.xdut.xm13.msky130_fd_pr__nfet_01v8[id])
meas tran su_run_slow avg su_a from=17u to=18u
meas tran su_run_fast avg su_b from=17u to=18u
let i_su_peak_slow_ua = vecmax(su_a)*1e6
let i_su_peak_fast_ua = vecmax(su_b)*1e6
let i_su_run_slow_pa = su_run_slow*1e12
let i_su_run_fast_pa = su_run_fast*1e12
echo "i_su_peak_slow_ua = $&i_su_peak_slow_ua"
echo "i_su_peak_fast_ua = $&i_su_peak_fast_ua"
echo "i_su_run_slow_pa = $&i_su_run_slow_pa"
echo "i_su_run_fast_pa = $&i_su_run_fast_pa"
.endc
.end
