* stb: loop gains of the drawn core's differential and common-mode loops (Tian's double injection)
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
* two .ac runs: voltage injection (kv=1) and current injection (ki=1)
.param kv=1 ki=0

vdda vdda 0 {vdd}
* the references from bench sources through 100 Ohm and 1 pF, as in the testbed
vvmin vmins 0 0.55
rvmin vmins vmin 100
cvmin vmin 0 1p
vvmax vmaxs 0 1.25
rvmax vmaxs vmax 100
cvmax vmax 0 1p
* each copy's ICOL pin sinks the column load from a 0.9 V bench source, the column line on VIN
vicol icol 0 0.9
vpd pd 0 0

* ---- IBIAS: 2 uA reference into a kit PMOS diode on the bench's own supply; each copy mirrors it 1:1
vbg vbg 0 {vdd}
iref bref 0 2u
xbr bref bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.subckt loop vdda vss vmin vmax vbg bref icol pd ph2=1 sg=180
* each copy is biased by its own bias cell (IB_OTA, IB_CMFB and VCMO, as in the column; design review T3),
* its IBIAS from the bench mirror
xmbo ibias bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias vdda vss pd ibias icol vcmo ibo ibc bias
* Design review U2: the drawn core itself (integrator_probe: the integrator cell, as signoff simulates it, with the
* OTA's outputs split from the output nets and the summing nodes brought out by tools/probe.py). The phases are
* held: phi2 (g2 high: P2, P2D and P2H on, Cs's right plates on the summing nodes, LU on VMAX, LL on VIN) or
* phi1 (g1 high: P1, P1D and P1H on, the right plates on vcmi, only Ci on the summing nodes)
vg2 g2 vss {vdd*ph2}
vg1 g1 vss {vdd*(1-ph2)}
xint vdda vss icol vmax vmin g1 g1 g2 g2 g1 vss g2 vss vss ibo ibc vcmo lp ln op on inp inn integrator_probe
* probes: o side = the OTA's output devices, l side = the output net with all its loads (Ci, Cc, the CMFB's gates,
* the reset switch and the layout's wiring, inside the cell; the comparator, outside). A 0 V probe source between
* o and l, and a current source into l. One probe pair, in both halves: antiphase for the differential (DM) loop,
* in phase for the common-mode (CM) loop
vpp lp op dc 0 ac {kv}
vpn ln on dc 0 ac {kv} {sg}
ipp 0 lp dc 0 ac {ki}
ipn 0 ln dc 0 ac {ki} {sg}
* the comparator on the outputs, in reset (its clock low): precharged, as in phi2
xcmp vdda vss lp ln vss pd q qb comparator
cq q vss 5f
cqb qb vss 5f
* DC path of the summing nodes (bench only): 1 GOhm from each summing node to vcmi, over 5000 times
* Ci's impedance at the loops' crossovers; the off switches alone (about 1e-12 S) are too weak
* against the solver's gmin. With no mismatch the outputs sit at the CMFB's level.
rgp inp vmin 1g
rgn inn vmin 1g
.ends loop

* four copies of the integrator: phi2 (integrating: Cs's right plate on the summing node) and phi1 (hold: Cs's
* right plate on vcmi, only Ci on the summing node), each for DM and CM
xdm2 vdda 0 vmin vmax vbg bref icol pd loop ph2=1 sg=180
xcm2 vdda 0 vmin vmax vbg bref icol pd loop ph2=1 sg=0
xdm1 vdda 0 vmin vmax vbg bref icol pd loop ph2=0 sg=180
xcm1 vdda 0 vmin vmax vbg bref icol pd loop ph2=0 sg=0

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
