* ron: on-resistance of the tgate switch against VIN, and its off leakage
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)

vsup vdda 0 {vdd}
vss  vss  0 0
* EN is driven at {vdd}
ven  en   0 {vdd}
vdis dis  0 0

* on switch: a at VIN, b 10 mV below; i(vdv) is the current through the switch
vin  a  0 0.9
vdv  a  b 0.01
xon  a b en vdda vss tgate

* off switches (EN low), 0.55 V across: summing-node side at vcmi = 0.55 V, other side at 0 V and at 1.1 V
vsn1 sn1 0 0.55
vlo  lo  0 0
xoff1 sn1 lo dis vdda vss tgate
vsn2 sn2 0 0.55
vhi  hi  0 1.1
xoff2 sn2 hi dis vdda vss tgate

.control
set noaskquit
* VIN swept over 0.45..1.35 V (VMIN..VMAX plus margin)
dc vin 0.45 1.35 0.005
* R_on = 10 mV / I through the on tgate, whose two sides sit at VIN and VIN - 10 mV
let ron = 0.01 / abs(i(vdv))
let n = length(ron)
let k = 0
let imax = 0
while k < n
  if ron[k] > ron[imax]
    let imax = k
  end
  let k = k + 1
end
let ron_max_kohm = ron[imax] / 1e3
let ron_vin_worst_v = v(a)[imax]
* tau = R_on x Cs (Cs = 20 fF)
let tau_ns_worst = ron[imax] * 20e-15 / 1e-9
let il1 = abs(i(vlo)[0])
let il2 = abs(i(vhi)[0])
* off leakage: the larger current of the two off tgates is printed
let ileak_off_pa = il1 / 1e-12
if il2 > il1
  let ileak_off_pa = il2 / 1e-12
end
let ron_min_kohm = vecmin(ron) / 1e3
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_vin_worst_v = $&ron_vin_worst_v"
echo "tau_ns_worst = $&tau_ns_worst"
echo "ron_min_kohm = $&ron_min_kohm"
echo "ileak_off_pa = $&ileak_off_pa"
.endc
.end
