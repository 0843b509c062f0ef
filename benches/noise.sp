* noise: estimate of the input-referred noise per sample (design review R7). An estimate from .noise:
* ngspice has no periodic noise analysis, and its devices are silent in transient.
*
* The integrating (phi2) network: ota + cmfb, Ci = 3 units from each output to the opposite summing node,
* Cs = 1 unit on each summing node with its left plate driven from the input source through an on switch,
* the comparator's input pair and the wire estimate on each output (as in the stb bench). The OTA's noise
* at the differential output, integrated from 1 MHz (above the bench's 1 GOhm-Ci pole, where the loop is
* closed as in the running integrator) to 10 GHz, is what the end of phi2 freezes on Ci; one cycle
* moves the output by (2 Cs / Ci) times the input, so it refers to the input as vn_out Ci / (2 Cs).
* The sampled thermal noise of the two Cs, each sampled twice a cycle with a differential charge of
* 2 Cs VIN, is sqrt(kT / Cs) at the input (R7). Printed: ota_in_mv, ktc_in_mv, total_in_mv (rms).
* Bench-only DC paths: noiseless 1 GOhm resistors from the summing nodes to vcmi. Not counted: the OTA's
* flicker noise below 1 MHz (in the signal band it adds to the input directly), the switches' own noise,
* the bias and references. Cs and Ci are taken at their tt values (19.8 and 59.4 fF) at every corner; the
* cap corners move both by the same share, so the ratio holds and kT/Cs is off by that share (about 10%).
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdda vdda 0 {vdd}
vvmin vmin 0 0.55
vvcmo vcmo 0 0.8
* 2 uA into each IB pin from a kit PMOS mirror (the bias cell's output devices)
iref bref 0 2u
xbr vdda bref bref vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo vdda bref ibo vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc vdda bref ibc vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vdda 0 inp inn op on cmc ibo ota
xcm vdda 0 op on vcmo cmc ibc cmfb
xci1 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* input: the upper Cs's left plate from the source, the lower's from vmin (the DAC level)
vin vs 0 dc 0.55 ac 1
xcsu lu ru sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcsl ll rl sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xslu vs vdda lu 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsll vmin vdda ll 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssu ru vdda inn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssl rl vdda inp 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rgp inp vmin 1g noisy=0
rgn inn vmin 1g noisy=0
xcpp vdda op ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn vdda on ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl ctl 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp op 0 10f
cwn on 0 10f
* the temperature in kelvin, for kT/Cs
btk tk 0 V = temper + 273.15
.control
op
let tk = v(tk)
let vcm_out = (v(op) + v(on))/2
noise v(op, on) vin dec 20 1meg 10g
setplot noise2
* ngspice gives onoise_total as an rms voltage (the square root of the integrated power)
let ota_out = onoise_total
let ota_in_mv = 1e3*ota_out*59.4e-15/(2*19.8e-15)
let ktc_in_mv = 1e3*sqrt(1.380649e-23*op1.tk/19.8e-15)
let total_in_mv = sqrt(ota_in_mv^2 + ktc_in_mv^2)
echo "op_vcm_out_v = $&op1.vcm_out"
let ota_out_mv = 1e3*ota_out
echo "ota_out_mv = $&ota_out_mv"
echo "ota_in_mv = $&ota_in_mv"
echo "ktc_in_mv = $&ktc_in_mv"
echo "total_in_mv = $&total_in_mv"
.endc
.end
