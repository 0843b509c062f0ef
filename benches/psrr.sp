* psrr: differential supply rejection at 10 kHz, integrator hold configuration
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* judged over fixed-seed mismatch samples: the kit's mismatch models on
.param mc_mm_switch=1

* 1 V ac on VDDA; psrr_db = -20 log10(|v(outp) - v(outn)| / |v(vdda)|) at 10 kHz
vdda vdda 0 dc {vdd} ac 1
vvmin vmin 0 0.55
vpd pd 0 0
* the bias cell from the same supply, so the ripple reaches IB_OTA, IB_CMFB and VCMO as in the column
* (design review T3); its IBIAS pin takes 2 uA from a kit PMOS mirror on the bench's own quiet supply,
* its ICOL pin sinks the column load from a 0.9 V bench source
vbg vbg 0 {vdd}
iref bref 0 2u
xbr bref bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbo ibias bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vicol icol 0 0.9
xbias vdda 0 pd ibias icol vcmo ibo ibc bias

xdut vdda 0 inp inn outp outn cmc ibo ota
xcm vdda 0 outp outn vcmo cmc ibc cmfb

* hold (phi1): Ci alone from each output to the opposite summing node, 4 units a side (separate
* instances: each draws its own mismatch); Cc, 2 units from each output to VSS
xci1 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 outp inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci7 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci8 outn inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc2 outp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc3 outn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc4 outn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* Cs: left plates sampling vmin, right plates on vcmi through on switches, off from the summing nodes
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
* DC point, bench only: each summing node has 20 GOhm to vcmi and 20 GOhm across its Ci in series with
* the charge Ci holds in operation (VCMO - vcmi, from the bias cell's VCMO), so that with mismatch the
* differential output sits at about twice the input offset and the input CM near vcmi; 10 GOhm in
* parallel is 40 times Ci's impedance at 10 kHz, so the held loop is Ci's
rgp inp vmin 20g
rgn inn vmin 20g
rfp inn lfp 20g
efp outp lfp vcmo vmin 1
rfn inp lfn 20g
efn outn lfn vcmo vmin 1
* loads: the comparator's input pair (its gates on the outputs) and the wire estimate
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
let op_vcmo_v = v(vcmo)
echo "op_vcm_out_v = $&op_vcm_out_v"
echo "op_vdiff_out_mv = $&op_vdiff_out_mv"
echo "op_vcm_in_v = $&op_vcm_in_v"
echo "op_vcmo_v = $&op_vcmo_v"
ac lin 1 10k 10k
let psrr_db = -db((v(outp) - v(outn))/v(vdda))
let psrr_cm_db = -db((v(outp) + v(outn))/2/v(vdda))
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end
