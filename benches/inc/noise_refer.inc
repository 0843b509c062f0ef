* noise_refer.inc: input-referred noise per sample from the phi2 network's summing nodes
.control
op
let tk = v(tk)
* the capacitors at the corner's cap setting, read from the instances (this file needs phi2.inc's nodes and names)
let cs = @c.xcsu.c1[capacitance]
let ci = @c.xci1.c1[capacitance] + @c.xci2.c1[capacitance] + @c.xci3.c1[capacitance] + @c.xci7.c1[capacitance]
* an estimate from .noise: ngspice has no periodic noise analysis
* the running loop's noise from 1 MHz (above the 1 GOhm pole; flicker below is in-band input noise, not
* a per-sample term) to 10 GHz (Cs behind its switch carries no more: across Cs the amplifier's part
* reads the same to 100 GHz); the last 1 makes ngspice keep each device's part
noise v(inp, inn) vin dec 20 1meg 10g 1
setplot noise2
* When P2 opens, Cs's right plate leaves its summing node first and carries away Cs (v_sum - v_left).
* Its noise Cs v_n leaves that summing node; in phi1 the loop puts it on Ci: the opposite output moves
* by (Cs / Ci) v_n. The output's own noise is not kept: it settles again to Ci's charge in phi1.
* Both sides: d(OUTP - OUTN) = (Cs / Ci) (v_n(inp) - v_n(inn)), while the signal moves it by
* (2 Cs / Ci) VIN a cycle, so the input-referred error per sample is v_n(inp, inn) / 2, whatever Cs/Ci.
let sum_v = onoise_total
* the Cs switches' part: their sampled noise is phi2's kT/Cs, counted in ktc_in_mv. The deck names their noise
* vectors in the variable noise_switches (phi2.inc its four; tools/probe.py every switch on a Cs plate of the
* drawn core); a missing name is an ngspice error, which voids the run
let sw2 = 0
foreach dev $noise_switches
  let sw2 = sw2 + onoise_total.$dev^2
end
let sw_v = sqrt(sw2)
if sum_v gt sw_v
  echo "the switches' part is below the whole"
else
  echo "error: the switches' part is not below the whole summing-node noise (or either is missing)"
end
let amp_v = sqrt(sum_v^2 - sw_v^2)
let ota_in_mv = 1e3*amp_v/2
let sw_in_mv = 1e3*sw_v/2
* two Cs, each sampled twice a cycle (4 kT Cs of charge), against 2 Cs VIN of signal: sqrt(kT / Cs)
let ktc_in_mv = 1e3*sqrt(1.380649e-23*op1.tk/op1.cs)
let total_in_mv = sqrt(ota_in_mv^2 + ktc_in_mv^2)
let cs_ff = op1.cs*1e15
let ci_ff = op1.ci*1e15
let sum_diff_mv = 1e3*sum_v
echo "cs_ff = $&cs_ff"
echo "ci_ff = $&ci_ff"
echo "sum_diff_mv = $&sum_diff_mv"
echo "sw_in_mv = $&sw_in_mv"
echo "ota_in_mv = $&ota_in_mv"
echo "ktc_in_mv = $&ktc_in_mv"
echo "total_in_mv = $&total_in_mv"
.endc
