* headroom: OTA output devices at full swing, biased by the bias cell
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
* vsw: the integrator's full swing, OUTP - OUTN = +/-(2 Cs/Ci)(VMAX - VMIN) = +/-0.35 V at g = 1/4;
* vtrough: VDDA is the corner's supply less 25 mV, the trough of the bench's 50 mV peak-to-peak ripple
.param vsw=0.35 vtrough=0.025 vsgn=1 vback=0
vdda vdda 0 {vdd - vtrough}
vbg vbg 0 {vdd}
* IBIAS: 2 uA from a kit PMOS mirror on the bench's own supply, as in benches/inc/testbed.inc
iref_bg ref_bg 0 dc 2u
xmbg1 ref_bg ref_bg vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmbg2 ibias ref_bg vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* the column line's 16 uA load: a pixel follower from its 3.3 V supply onto the ICOL pin
vpix vpix 0 3.3
vpg pg 0 2.3
xmpix vpix pg icol 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpd pd 0 0
* the ota and its cmfb biased from the bias cell (IB_OTA, IB_CMFB, VCMO), as in the column (review T3)
xbias vdda 0 pd ibias icol vcmo ib_ota ib_cmfb bias
xota vdda 0 inp inn outp outn cmc ib_ota ota
xcmfb vdda 0 outp outn vcmo cmc ib_cmfb cmfb
* inputs at vcmi = VMIN through 1 kOhm each (the switches' order of resistance); a bench servo (ideal,
* outside the macro) sets the differential input so that OUTP - OUTN = vsgn * vsw
vvmin vmin 0 0.55
bvd ip0 vmin V = 100*({vsgn*(vsw - vback)} - (v(outp) - v(outn)))
rip ip0 inp 1k
rin vmin inn 1k
* loads: Cc (2 units a side), the comparator's input pair and the wire estimate on each output
xcc1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc2 outp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc3 outn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc4 outn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcpp vdda outp ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn vdda outn ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl ctl 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp outp 0 10f
cwn outn 0 10f
.control
set noaskquit
* one operating point at each end of the swing; vectors kept across the two runs live in the const plot
let hmin = vector(2)
let cme = vector(2)
let gain = vector(2)
let back = vector(2)
let k = 0
foreach s 1 -1
  * 20 mV inside the end of the swing first, for the incremental gain there
  alterparam vsgn=$s
  alterparam vback=0.02
  reset
  op
  let back[0] = v(inp) - v(inn)
  let back[1] = v(outp) - v(outn)
  alterparam vback=0
  reset
  op
  let gain[k] = abs((v(outp) - v(outn) - back[1])/(v(inp) - v(inn) - back[0]))
  * Vds - Vdsat of the tail, the input pair, the fold sinks, the NMOS cascodes, the PMOS sources, the
  * CM correction sources and the PMOS cascodes
  let hv = vector(13)
  let hv[0] = abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[1] = abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hv[2] = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hv[3] = @m.xota.xmn1a.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]
  let hv[4] = @m.xota.xmn1b.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmn1b.msky130_fd_pr__nfet_01v8[vdsat]
  let hv[5] = @m.xota.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
  let hv[6] = @m.xota.xmn2b.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmn2b.msky130_fd_pr__nfet_01v8[vdsat]
  let hv[7] = abs(@m.xota.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp2a.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[8] = abs(@m.xota.xmp2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp2b.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[9] = abs(@m.xota.xmp3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp3a.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[10] = abs(@m.xota.xmp3b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp3b.msky130_fd_pr__pfet_01v8[vdsat])
  let hv[11] = abs(@m.xota.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hv[12] = abs(@m.xota.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp4b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hmin[k] = vecmin(hv)
  * output common mode against VCMO at this end of the swing
  let cme[k] = (v(outp) + v(outn))/2 - v(vcmo)
  let k = k + 1
end
let headroom_pos_v = hmin[0]
let headroom_neg_v = hmin[1]
let headroom_min_v = vecmin(hmin)
let cm_err_pos_mv = 1000*cme[0]
let cm_err_neg_mv = 1000*cme[1]
let cm_err_mv = 1000*vecmax(abs(cme))
* the OTA's DC gain over the last 20 mV of each end of the swing (design review R3: >= 60 dB)
let gain_min_db = db(vecmin(gain))
echo "headroom_pos_v = $&headroom_pos_v"
echo "headroom_neg_v = $&headroom_neg_v"
echo "headroom_min_v = $&headroom_min_v"
echo "cm_err_pos_mv = $&cm_err_pos_mv"
echo "cm_err_neg_mv = $&cm_err_neg_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "gain_min_db = $&gain_min_db"
.endc
.end
