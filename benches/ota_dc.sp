* ota_dc: the drawn core's OTA, DC gain, offset and output swing for the modulator model
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
* vsw: the differential output that the bench servo holds; the model takes the gain at 0 and at the integrator's
* full swing (+/-(2 Cs/Ci)(VMAX - VMIN) = +/-0.35 V at g = 1/4), and the swing's limit from a target past the rails
.param vsw=0 vback=0
vdda vdda 0 {vdd}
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
* the bias cell (IB_OTA, IB_CMFB, VCMO), as in the column (review T3)
xbias vdda 0 pd ibias icol vcmo ib_ota ib_cmfb bias
* Design review U2: the drawn core itself (integrator_probe, tools/probe.py: the integrator cell as signoff simulates
* it, its summing nodes brought out), held in phi1 (P1, P1D, P1H on: Cs's right plates on vcmi, off the summing
* nodes; P2 and RST off), its OTA's outputs joined to the output nets as in the cell
vg1 g1 0 {vdd}
xint vdda 0 icol vmax vmin g1 g1 0 0 g1 0 0 0 0 ib_ota ib_cmfb vcmo outp outn outp outn inp inn integrator_probe
vvmax vmax 0 1.25
* inputs at vcmi = VMIN through 1 kOhm each (the switches' order of resistance); a bench servo (ideal,
* outside the macro) sets the differential input so that OUTP - OUTN = vsgn * vsw
vvmin vmin 0 0.55
bvd ip0 vmin V = 100*({vsw - vback} - (v(outp) - v(outn)))
rip ip0 inp 1k
rin vmin inn 1k
* the comparator on the outputs, in reset (its clock low)
xcmp vdda 0 outp outn 0 pd q qb comparator
cq q 0 5f
cqb qb 0 5f
.control
set noaskquit
* every vector kept across the operating points is made before the first one, so it lives in the const plot
let g = vector(3)
let r = vector(3)
let in0 = 0
let out0 = 0
let k = 0
* input offset: the differential input that holds OUTP - OUTN at zero
alterparam vsw=0
alterparam vback=0
reset
op
let r[0] = 1000*(v(inp) - v(inn))
* gain: the output moved by 20 mV against the input that moves it, at the centre and at each end of the swing
foreach s 0 0.35 -0.35
  alterparam vsw=$s
  alterparam vback=0.02
  reset
  op
  let in0 = v(inp) - v(inn)
  let out0 = v(outp) - v(outn)
  alterparam vback=0
  reset
  op
  let g[k] = abs((v(outp) - v(outn) - out0)/(v(inp) - v(inn) - in0))
  let k = k + 1
end
* the swing's limit: a target of 3 V, past both rails, leaves the output where the OTA clips
alterparam vsw=3
alterparam vback=0
reset
op
let r[1] = v(outp) - v(outn)
alterparam vsw=-3
reset
op
let r[2] = v(outn) - v(outp)
let vos_mv = r[0]
let a0 = g[0]
let a1 = vecmin(g[1,2])
let vclip_v = vecmin(r[1,2])
echo "vos_mv = $&vos_mv"
echo "a0 = $&a0"
echo "a1 = $&a1"
echo "vclip_v = $&vclip_v"
.endc
.end
