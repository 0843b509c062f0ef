* noise_known: the noise referral on a case with a hand-computed answer
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
vdda vdda 0 {vdd}
.include inc/phi2.inc
* A noiseless amplifier with a resistor's 4kTR in place of the OTA's input noise: a side, rn in series
* with the gate of an ideal inverting transconductor gmk into ckl (two half circuits, no CM loop needed)
.param rn=100k gmk=400u ckl=1p
rnp inp gp {rn}
rnn inn gn {rn}
gan on 0 gp vmin {gmk}
gbp op 0 gn vmin {gmk}
clp op 0 {ckl}
cln on 0 {ckl}
* output DC level (noiseless; DC gain gmk x 1 GOhm = 4e5)
vcmk vcmk 0 0.8
rop op vcmk 1g noisy=0
ron on vcmk 1g noisy=0
* By hand, a side: the summing node X has Ci to the output Y and Cs to ground (switches' R neglected),
* so v_X = beta v_Y, beta = Ci / (Ci + Cs); at Y, -gmk (v_X + v_n) = s (C_L + Ci Cs / (Ci + Cs)) v_Y.
* Hence v_X = -v_n / (1 + s / w0), w0 = gmk beta / C_Leff, C_Leff = ckl + 10 fF wire + Cc + Ci Cs / (Ci + Cs),
* and over f1..f2: v_X^2 = 4 k T rn f0 (atan(f2 / f0) - atan(f1 / f0)). The two sides are independent:
* v(inp, inn)^2 = 2 v_X^2, and halved the input-referred term is sqrt(2 k T rn f0 (atan - atan)).
* With Ci = 4 units, Cc = 2 units and Cs = 1 unit (phi2.inc), beta = 0.8; the hand answer at each corner is
* computed below from the unit's value there; kT/Cs at tt gives 0.4570 mV. The deck reads
* 1-2% low: the kit switches' capacitance on the summing nodes lowers beta (ideal switches: +0.4%).
* The unit capacitor by the kit's own area formula, at the corner's cap setting:
.param cu = {sw_cap_mim_ca*pow(3 + sw_cap_mim_dw*1e6, 2)}
.param betak = {4*cu/(4*cu + cu)}
.param cleffk = {ckl + 10f + 2*cu + 4*cu*cu/(4*cu + cu)}
.param f0k = {gmk*betak/(2*3.14159265358979*cleffk)}
bhota hota 0 V = 1e3*sqrt(2*1.380649e-23*(temper + 273.15)*{rn}*{f0k}*(atan(10e9/{f0k}) - atan(1e6/{f0k})))
bhktc hktc 0 V = 1e3*sqrt(1.380649e-23*(temper + 273.15)/{cu})
.include inc/noise_refer.inc
.control
* the referral's figures (noise_refer.inc) against the hand answers: within 3%, which a factor of 2
* (halving left out or done twice), Ci / Cs in place of 1/2, or a wrong capacitor can't meet
let hand_ota_mv = op1.v(hota)
let hand_ktc_mv = op1.v(hktc)
let err_ota_pct = 100*(ota_in_mv/hand_ota_mv - 1)
let err_ktc_pct = 100*(ktc_in_mv/hand_ktc_mv - 1)
echo "hand_ota_mv = $&hand_ota_mv"
echo "hand_ktc_mv = $&hand_ktc_mv"
echo "err_ota_pct = $&err_ota_pct"
echo "err_ktc_pct = $&err_ktc_pct"
* written so that a missing or unreadable figure fails too
if abs(err_ota_pct) le 3
  echo "the referral holds"
else
  echo "error: the referral gives $&ota_in_mv mV where the hand answer is $&hand_ota_mv mV"
end
if abs(err_ktc_pct) le 3
  echo "kT/Cs holds"
else
  echo "error: kT/Cs gives $&ktc_in_mv mV where the hand answer is $&hand_ktc_mv mV"
end
.endc
.end
