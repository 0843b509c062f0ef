* power: analog active current of one altcolsd column over one row
*
* As the column bench (testbed.inc: 50 mV peak-to-peak 10 kHz ripple on VDDA; the pixel at 0.618 of the span),
* with the row's window from the CLK rise of 2.61 us to 53.81 us. Analog current = I(VDDA) + I(IBIAS)
* (the IBIAS pin's reference current counts, finding R10); the pixel follower's 10 uA comes from the pixel
* supply and is printed apart (i_pixel_ua), as is the logic supply's bridge-free share (none: the logic runs
* in Icarus, so I(VDDD) here is only the bench's own loads).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include inc/testbed.inc
.include ../spice/altcolsd.spice
.param level=0.618
vxph XPH 0 dc {1e-15*(pwr(10, 7*level) - 1)}
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
rpd pd_src PD 100
vrow row_src 0 pwl(0 0 2.56u 0 2.561u {vddd} 2.66u {vddd} 2.661u 0)
rrow row_src ROW 100
xdut VDDA VDDD 0 VIN VMAX VMIN IBIAS CLK ROW PD BIT
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY altcolsd
cl_bit BIT 0 3f
cl_rdy READY 0 3f
.options method=gear reltol=1e-3 klu xtrtol=7
.tran 5n 53.9u
.meas tran i_vdda avg i(vsup_a) from=2.61u to=53.81u
.meas tran i_ibias avg i(vam_ibias) from=2.61u to=53.81u
.meas tran i_pix avg i(vsup_pix) from=2.61u to=53.81u
.meas tran i_active_ua param='(-i_vdda + i_ibias)*1e6'
.meas tran i_vdda_ua param='-i_vdda*1e6'
.meas tran i_ibias_ua param='i_ibias*1e6'
.meas tran i_pixel_ua param='-i_pix*1e6'
.end
