* psrr: differential supply rejection at 10 kHz, OTA in the integrator's hold configuration (phi1)
*
* Hold (phi1): Ci alone from each output to the opposite summing node; Cs's right plates on vcmi
* through on switches, their summing-node switches off; Cs's left plates on vmin (sampling).
* Loads: cmfb gates, comparator input pair (StrongARM, nfet_01v8_lvt W=2 L=0.15), 10 fF wire estimate.
* IB pins fed by a kit PMOS mirror from VDDA (its reference current is the bench's), so the ripple
* reaches the bias the way the bias cell's PMOS outputs pass it on.
* DC point (bench only): each summing node has 20 GOhm to vcmi and 20 GOhm across its Ci in series
* with the 0.25 V (vcmo - vcmi) that Ci holds in operation. With mismatch the differential output
* then sits at about twice the input offset, the input CM near vcmi. 10 GOhm in parallel is 40 times
* Ci's impedance at 10 kHz, so the held loop is Ci's.
*   psrr_db = -20 log10(|v(outp) - v(outn)| / |v(vdda)|) at 10 kHz, 1 V ac on VDDA.
* Judged over fixed-seed mismatch samples (mismatch models on).
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param mc_mm_switch=1

vdda vdda 0 dc {vdd} ac 1
vvmin vmin 0 0.55
vvcmo vcmo 0 0.8

* ---- kit PMOS mirror: 2 uA into each IB pin
iref bref 0 2u
xbr vdda bref bref vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo vdda bref ibo vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc vdda bref ibc vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdda 0 inp inn outp outn cmc ibo ota
xcm vdda 0 outp outn vcmo cmc ibc cmfb

* Ci, 3 units a side (separate instances: each draws its own mismatch)
xci1 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* Cs, left plates sampling vmin, right plates on vcmi (phi1 on), off from the summing nodes
xcsu lu ru sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcsl ll rl sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xslu vmin vdda lu 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsll vmin vdda ll 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscu ru vdda vmin 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscl rl vdda vmin 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssu ru 0 inn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssl rl 0 inp 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches, off
xrsp inp 0 vmin 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn inn 0 vmin 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrso outp 0 outn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DC point (bench only), see above
rgp inp vmin 20g
rgn inn vmin 20g
rfp inn lfp 20g
vfp outp lfp 0.25
rfn inp lfn 20g
vfn outn lfn 0.25
* comparator input pair (in reset during phi1's first ns; its gates load the outputs) and wire estimate
xcpp vdda outp ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn vdda outn ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl ctl 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp outp 0 10f
cwn outn 0 10f

.control
set noaskquit
op
let op_vcm_out_v = (v(outp) + v(outn))/2
let op_vdiff_out_mv = 1000*(v(outp) - v(outn))
let op_vcm_in_v = (v(inp) + v(inn))/2
echo "op_vcm_out_v = $&op_vcm_out_v"
echo "op_vdiff_out_mv = $&op_vdiff_out_mv"
echo "op_vcm_in_v = $&op_vcm_in_v"
ac lin 1 10k 10k
let psrr_db = -db((v(outp) - v(outn))/v(vdda))
let psrr_cm_db = -db((v(outp) + v(outn))/2/v(vdda))
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end
