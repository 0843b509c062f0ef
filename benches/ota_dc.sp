* ota_dc: DC gain of ota + cmfb over the differential output swing, output CM error, currents
*
* The inputs are driven from the bench at vcmi = 0.55 V with a differential step vd swept through
* the range that takes OUTP - OUTN over -0.47..+0.47 V (the integrator's full swing at g = 1/3).
* gain = d(OUTP - OUTN)/d(vd), the incremental gain at each point; gain_min_db is its smallest value
* with |OUTP - OUTN| <= 0.47 V. cm_err_mv_max is the largest |(OUTP + OUTN)/2 - vcmo| over the same
* range. Each cell has its own VDDA source; its IB (2 uA) is drawn from that source, so i_ota_ua and
* i_cmfb_ua include the bias branch, taken at vd = 0. Loads: cmfb gates, comparator input pair.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vddo vddo 0 {vdd}
vddc vddc 0 {vdd}
vdda vdda 0 {vdd}
vvcmo vcmo 0 0.8
* inputs: INN at vcmi, INP at vcmi + vd (the CM moves by vd/2, well under 1 mV), through 1 kOhm
* (the switches' order of resistance)
vcmi cmi 0 0.55
vd ip0 cmi 0
rip ip0 inp 1k
rin cmi inn 1k
* bias currents from each cell's own supply
iibo vddo ibo 2u
iibc vddc ibc 2u
xdut vddo 0 inp inn outp outn cmc ibo ota
xcm vddc 0 outp outn vcmo cmc ibc cmfb
* comparator input pair and wire estimate on the outputs
xcpp vdda outp ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn vdda outn ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl ctl 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp outp 0 10f
cwn outn 0 10f

.control
set noaskquit
op
let i_ota_ua = -1e6*i(vddo)
let i_cmfb_ua = -1e6*i(vddc)
let vcm0 = (v(outp) + v(outn))/2
echo "i_ota_ua = $&i_ota_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "op_vcm_out_v = $&vcm0"
* sweep vd over +/-20 mV in 5 uV steps: at 60 dB or more the swing needs under 0.5 mV, and the wide span
* keeps the swing inside the sweep when mismatch adds an input offset (ota_dc_mm)
dc vd -20m 20m 5u
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let g = abs(deriv(vod))
let inr = abs(vod) le 0.47
* gain only where |vod| <= 0.47 V; elsewhere a large filler so that vecmin ignores it
let gsel = g*inr + 1e12*(1 - inr)
let gain_min_db = db(vecmin(gsel))
let cmsel = abs(vcm - 0.8)*inr
let cm_err_mv_max = 1000*vecmax(cmsel)
let ninr = mean(inr)*length(inr)
let vod_max = vecmax(vod)
let vod_min = vecmin(vod)
echo "gain_min_db = $&gain_min_db"
echo "cm_err_mv_max = $&cm_err_mv_max"
echo "vod_max_v = $&vod_max"
echo "vod_min_v = $&vod_min"
echo "points_in_swing = $&ninr"
.endc
.end
