* noise: input-referred noise per sample (estimate)
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdda vdda 0 {vdd}
* bias from the bias cell, as in the column: IBIAS 2 uA from a kit PMOS mirror on its own bench supply
* (testbed.inc's), PD low, ICOL into a DC column line at mid-span
vbg vbg 0 {vdd}
iref ref_bg 0 2u
xmbg1 ref_bg ref_bg vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbg2 ibias ref_bg vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd pd 0 0
vcol icol 0 0.9
xbias vdda 0 pd ibias icol vcmo ib_ota ib_cmfb bias
* the amplifier: OTA with its CMFB, in the phi2 network
xdut vdda 0 inp inn op on cmc ib_ota ota
xcm vdda 0 op on vcmo cmc ib_cmfb cmfb
* not counted: the reference lines and the pixel, ideal sources here
.include inc/phi2.inc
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
