* bias_pd: bias cell in power-down, then two wake-ups (restart after a second PD pulse)
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)

* VDDA steady at {vdd}
vsup vsup 0 {vdd}
rsup vsup vdda 2
* PD is high from the start, falls at 1 us, rises again at 4 us and falls at 5 us (1 ns edges through 1 kohm)
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
rpd pdsrc pd 1k

* bench supply for the reference and the pixel
vbench vb 0 {vdd}
iref pref 0 2u
xpref pref pref vb vb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmir ibm pref vb vb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmib ibm ibias 0

xdut vdda 0 pd ibias icol vcmo ib_ota ib_cmfb bias

* loads as in the startup bench: consumer NMOS diodes, the pixel follower with 1.5 pF, 20 fF on VCMO
vmota ib_ota ota_d 0
xdota ota_d ota_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmfb ib_cmfb cmfb_d 0
xdcmfb cmfb_d cmfb_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgv1 0 vcmo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv2 0 vcmo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpix vpix 0 {vdd}
vpg pgs 0 1.3
rpg pgs pg 10k
xsf vpix pg icolm 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcol icolm icol 0
ccol icolm 0 1.5p

.options reltol=1e-4
.save v(xdut.vr) v(vcmo) i(vsup) i(vmib) i(vmota) i(vmcmfb) i(vmcol)

.control
tran 1n 8u
let vr = v(xdut.vr)
let n = length(vr)
let idx = vector(n)
* I(VDDA) + I(IBIAS) drawn by the bias cell; vsup's branch current is negative when it sources
meas tran m_pd1 avg i(vsup) from=0.2u to=1u
meas tran m_pd2 avg i(vsup) from=4.2u to=5u
meas tran m_ib1 avg i(vmib) from=0.2u to=1u
meas tran m_ib2 avg i(vmib) from=4.2u to=5u
let ipd1 = (-m_pd1 + m_ib1)*1e6
let ipd2 = (-m_pd2 + m_ib2)*1e6
echo "i_pd_bias_ua = $&ipd1"
echo "i_pd2_bias_ua = $&ipd2"
* wake 1: window 1.0-3.9 us, final value at 3.9 us
let i39 = vecmax((time le 3.9u)*idx)
let vf1 = vr[i39]
let i35 = vecmax((time le 3.5u)*idx)
let drift1 = abs(vr[i35] - vf1)/abs(vf1 + 1e-12)
if vf1 < 0.03 or drift1 > 0.002
  echo error: v(xdut.vr) is $&vf1 V at 3.9 us, drift $&drift1 from 3.5 us: t_wake_bias_us not printed
else
  let out1 = (abs(vr - vf1) gt 0.01*vf1)*(time ge 1u)*(time le 3.9u)
  let il1 = vecmax(out1*idx)
  let tw1 = (time[il1] - 1.001u)/1u
  if tw1 < 0
    let tw1 = 0
  end
  echo "t_wake_bias_us = $&tw1"
end
* wake 2: window 5.0-8.0 us, final value at the end
let vf2 = vr[n-1]
let i75 = vecmax((time le 7.5u)*idx)
let drift2 = abs(vr[i75] - vf2)/abs(vf2 + 1e-12)
if vf2 < 0.03 or drift2 > 0.002
  echo error: v(xdut.vr) ends at $&vf2 V, drift $&drift2 from 7.5 us: t_rewake_bias_us not printed
else
  let out2 = (abs(vr - vf2) gt 0.01*vf2)*(time ge 5u)
  let il2 = vecmax(out2*idx)
  let tw2 = (time[il2] - 5.001u)/1u
  if tw2 < 0
    let tw2 = 0
  end
  echo "t_rewake_bias_us = $&tw2"
end
meas tran vcmo_v avg v(vcmo) from=7.5u to=8u
.endc
.end
