* stb: loop gain of the ota's differential loop and of the cmfb loop (Tian's double injection)
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* two .ac runs: voltage injection (kv=1) and current injection (ki=1)
.param kv=1 ki=0

vdda vdda 0 {vdd}
vvmin vmin 0 0.55
* each copy's ICOL pin sinks the column load from a 0.9 V bench source
vicol icol 0 0.9
vpd pd 0 0

* ---- IBIAS: 2 uA reference into a kit PMOS diode on the bench's own supply; each copy mirrors it 1:1
vbg vbg 0 {vdd}
iref bref 0 2u
xbr bref bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.subckt loop vdda vss vmin vbg bref icol pd ph2=1 sg=180
* each copy is biased by its own bias cell (IB_OTA, IB_CMFB and VCMO, as in the column; design review T3),
* its IBIAS from the bench mirror
xmbo ibias bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias vdda vss pd ibias icol vcmo ibo ibc bias
* switches are kit nfet_01v8_lvt W=1 L=0.15, on with the gate at vdd and off at 0 V
vg2 g2 0 {vdd*ph2}
vg1 g1 0 {vdd*(1-ph2)}
xdut vdda vss inp inn op on cmc ibo ota
xcm vdda vss lp ln vcmo cmc ibc cmfb
* probes: o side = OTA pin, l side = loads. Each loop is broken at the OTA's outputs: a 0 V probe source
* between the OTA pin (o) and the load node (l) that carries Ci, the cmfb gates, the comparator input and the
* wire estimate, and a current source into l. One probe pair, in both halves: antiphase for the differential
* (DM) loop, in phase for the common-mode (CM) loop
vpp lp op dc 0 ac {kv}
vpn ln on dc 0 ac {kv} {sg}
ipp 0 lp dc 0 ac {ki}
ipn 0 ln dc 0 ac {ki} {sg}
* Ci, 4 units a side: OUTP to INN, OUTN to INP (top plate c0 on the output); Cc, 2 units from each output to VSS
xci1 lp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 lp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 lp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 lp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 ln inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 ln inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci7 ln inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci8 ln inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc1 lp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc2 lp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc3 ln vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc4 ln vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* Cs, one unit a side, left plate lu/ll driven from vmin through a switch (on in both phases:
* the reference in phi2, the input in phi1; both at the 0.55 V level here)
xcsu lu ru sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcsl ll rl sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xslu vmin vdda lu vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsll vmin vdda ll vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* right plates: to the summing node in phi2 (g2), to vcmi in phi1 (g1)
xssu ru g2 inn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssl rl g2 inp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscu ru g1 vmin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscl rl g1 vmin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches, off: summing nodes to vcmi, OUTP to OUTN
xrsp inp vss vmin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn inn vss vmin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrso lp vss ln vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DC path of the summing nodes (bench only): 1 GOhm from each summing node to vcmi, over 5000 times
* Ci's impedance at the loops' crossovers; the off switches alone (about 1e-12 S) are too weak
* against the solver's gmin. The network has no mismatch here, so the outputs sit at the CMFB's level.
rgp inp vmin 1g
rgn inn vmin 1g
* comparator input pair (StrongARM in reset during phi2: drains precharged, tail off) and wire estimate
xcpp vdda lp ctl vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn vdda ln ctl vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl ctl vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp lp vss 10f
cwn ln vss 10f
.ends loop

* four copies of the integrator network: phi2 (integrating: Cs's right plate on the summing node) and phi1
* (hold: Cs's right plate on vcmi, only Ci on the summing node), each for DM and CM
xdm2 vdda 0 vmin vbg bref icol pd loop ph2=1 sg=180
xcm2 vdda 0 vmin vbg bref icol pd loop ph2=1 sg=0
xdm1 vdda 0 vmin vbg bref icol pd loop ph2=0 sg=180
xcm1 vdda 0 vmin vbg bref icol pd loop ph2=0 sg=0

.control
set noaskquit
op
let op_vcm_out_v = (v(xdm2.op) + v(xdm2.on))/2
let op_vcm_in_v = (v(xdm2.inp) + v(xdm2.inn))/2
let op_vcmo_v = v(xdm2.vcmo)
echo "op_vcm_out_v = $&op_vcm_out_v"
echo "op_vcm_in_v = $&op_vcm_in_v"
echo "op_vcmo_v = $&op_vcmo_v"

* ---- run 1: voltage injection
ac dec 40 1k 10g
* ---- run 2: current injection
alterparam kv=0
alterparam ki=1
reset
ac dec 40 1k 10g
* ac1 = voltage run, ac2 = current run (current plot)
*   Tv = -v(o)/v(l)               (voltage run)
*   Ti = i(vp)/(1 - i(vp))        (current run; i(vp) flows from l into the OTA output)
*   T  = (Tv Ti - 1)/(Tv + Ti + 2)
* with DM/CM sums and differences of the two halves in place of the single-ended values
let f = frequency
* DM, phi2
let tv = -(ac1.v(xdm2.op) - ac1.v(xdm2.on))/(ac1.v(xdm2.lp) - ac1.v(xdm2.ln))
let id = i(v.xdm2.vpp) - i(v.xdm2.vpn)
let ti = id/(2 - id)
let t_dm2 = (tv*ti - 1)/(tv + ti + 2)
* DM, phi1
let tv = -(ac1.v(xdm1.op) - ac1.v(xdm1.on))/(ac1.v(xdm1.lp) - ac1.v(xdm1.ln))
let id = i(v.xdm1.vpp) - i(v.xdm1.vpn)
let ti = id/(2 - id)
let t_dm1 = (tv*ti - 1)/(tv + ti + 2)
* CM, phi2
let tv = -(ac1.v(xcm2.op) + ac1.v(xcm2.on))/(ac1.v(xcm2.lp) + ac1.v(xcm2.ln))
let id = i(v.xcm2.vpp) + i(v.xcm2.vpn)
let ti = id/(2 - id)
let t_cm2 = (tv*ti - 1)/(tv + ti + 2)
* CM, phi1
let tv = -(ac1.v(xcm1.op) + ac1.v(xcm1.on))/(ac1.v(xcm1.lp) + ac1.v(xcm1.ln))
let id = i(v.xcm1.vpp) + i(v.xcm1.vpn)
let ti = id/(2 - id)
let t_cm1 = (tv*ti - 1)/(tv + ti + 2)
let m_dm2 = mag(t_dm2)
let m_dm1 = mag(t_dm1)
let m_cm2 = mag(t_cm2)
let m_cm1 = mag(t_cm1)
let p_dm2 = 180 + cph(t_dm2)*180/pi
let p_dm1 = 180 + cph(t_dm1)*180/pi
let p_cm2 = 180 + cph(t_cm2)*180/pi
let p_cm1 = 180 + cph(t_cm1)*180/pi
* OTA gain from the voltage run: OUTP - OUTN over INP - INN at the lowest frequency (1 kHz), in the phi2
* network: dc_gain_db
let a_ol = (ac1.v(xdm2.op) - ac1.v(xdm2.on))/(ac1.v(xdm2.inp) - ac1.v(xdm2.inn))
let dc_gain_db = db(a_ol[0])
* phase margin = 180 + phase(T) at the last fall of |T| through 1; pm_dm_deg and pm_cm_deg are the lower of
* phi1 and phi2
meas ac f_dm2 when m_dm2=1 fall=last
meas ac f_dm1 when m_dm1=1 fall=last
meas ac f_cm2 when m_cm2=1 fall=last
meas ac f_cm1 when m_cm1=1 fall=last
meas ac pm_dm_phi2_deg find p_dm2 at=f_dm2
meas ac pm_dm_phi1_deg find p_dm1 at=f_dm1
meas ac pm_cm_phi2_deg find p_cm2 at=f_cm2
meas ac pm_cm_phi1_deg find p_cm1 at=f_cm1
let ugf_dm_mhz = f_dm2/1e6
let ugf_dm_phi1_mhz = f_dm1/1e6
let ugf_cm_mhz = f_cm2/1e6
let ugf_cm_phi1_mhz = f_cm1/1e6
let pv = vector(2)
let pv[0] = pm_dm_phi1_deg
let pv[1] = pm_dm_phi2_deg
let pm_dm_deg = vecmin(pv)
let pv[0] = pm_cm_phi1_deg
let pv[1] = pm_cm_phi2_deg
let pm_cm_deg = vecmin(pv)
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_dm_phi1_mhz = $&ugf_dm_phi1_mhz"
echo "ugf_cm_phi1_mhz = $&ugf_cm_phi1_mhz"
* for the datasheet's loop-gain plot (tools/datasheet_plots.py loop): |T| and 180 + phase(T) of the four loops
set wr_singlescale
set wr_vecnames
wrdata stb.dat m_dm2 p_dm2 m_dm1 p_dm1 m_cm2 p_cm2 m_cm1 p_cm1
.endc
.end
