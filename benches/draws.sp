* draws: the kit's mismatch spread of one device drawn three ways
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
.param mc_mm_switch=1
* an OTA fold sink (nfet_01v8, 8 x 2/4 um) in weak-to-moderate inversion, drawn as m=8 (one instance,
* the kit's mismatch term divided by sqrt(l w mult)), as one device of 8 fingers and its whole width,
* and as 8 separate instances (design review T10); run with --samples N and compare the spreads
vdd vdd 0 {vdd}
vg g 0 0.7
xa da g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=8 m=8
vda vdd da 0
xb db g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
vdb vdd db 0
xc1 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc2 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc3 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc4 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc5 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc6 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc7 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xc8 dc g 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
vdc vdd dc 0
.control
op
* drain currents in uA, from the sources that feed them
let i_mult_ua = 1e6*abs(i(vda))
let i_fingers_ua = 1e6*abs(i(vdb))
let i_instances_ua = 1e6*abs(i(vdc))
echo "i_mult_ua = $&i_mult_ua"
echo "i_fingers_ua = $&i_fingers_ua"
echo "i_instances_ua = $&i_instances_ua"
.endc
.end
