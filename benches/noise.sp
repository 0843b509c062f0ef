* noise: input-referred noise per sample of the drawn core (estimate)
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
vdda vdda 0 {vdd}
* bias from the bias cell, as in the column: IBIAS 2 uA from a kit PMOS mirror on its own bench supply
* (testbed.inc's), PD low, ICOL on the column line VIN
vbg vbg 0 {vdd}
iref ref_bg 0 2u
xmbg1 ref_bg ref_bg vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbg2 ibias ref_bg vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd pd 0 0
xbias vdda 0 pd ibias vin vcmo ib_ota ib_cmfb bias
* Design review U2: the drawn core itself (integrator_probe, tools/probe.py: the integrator cell as signoff simulates
* it, its summing nodes brought out) held in phi2: P2, P2D and P2H on, so Cs's right plates sit on the summing
* nodes, LU on VMAX and LL on VIN; P1, P1D, P1H, P1L, P2L and RST off. The OTA's outputs stay joined to the
* output nets. The input source is the column line (its noise is not counted: the pixel's own)
vin vin 0 dc 0.9 ac 1
vvmin vmin 0 0.55
vvmax vmax 0 1.25
xint vdda 0 vin vmax vmin 0 0 vdda vdda 0 0 vdda 0 0 ib_ota ib_cmfb vcmo op on op on inp inn integrator_probe
* DC path of the summing nodes (bench only, noiseless): 1 GOhm to vcmi puts a pole near 2 kHz, far below the
* 1 MHz where the referral starts; the off switches alone are weaker than the solver's gmin
rgp inp vmin 1g noisy=0
rgn inn vmin 1g noisy=0
* the comparator on the outputs, in reset (its clock low), as in phi2
xcmp vdda 0 op on 0 pd q qb comparator
* the referral reads Cs (one unit) and Ci (four) at the corner's cap setting from instances of these names: units
* of the drawn core's size with both plates on VSS, outside the circuit
xcsu 0 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci1 0 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 0 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 0 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci7 0 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* the temperature in kelvin, for kT/Cs
btk tk 0 V = temper + 273.15
.include inc/noise_refer.inc
.control
* the operating point the estimate rests on
let vcm_out = (op1.v(op) + op1.v(on))/2
let vcm_in = (op1.v(inp) + op1.v(inn))/2
let vcmo = op1.v(vcmo)
echo "op_vcm_out_v = $&vcm_out"
echo "op_vcm_in_v = $&vcm_in"
echo "op_vcmo_v = $&vcmo"
.endc
.end
