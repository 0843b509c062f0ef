* settle_measure.inc: the settle bench's measurement (needs OUTP, OUTN, P2 and VDDA, and the bench's timeline:
* for each test a normal phi2 rising after 0.95, 1.65, 2.35, 2.85 us, then the test's long phi2 rising after 1.0, 1.7,
* 2.4, 2.9 us); tests/test_settle_measure.py runs it on waveforms with known answers
.control
let vth = 0.5*v(VDDA)[length(v(VDDA))-1]
let vod = v(OUTP) - v(OUTN)
* 0.1% of the full-scale step, 0.35 V at g = 1/4
let tol = 0.001*0.35
* each test's long phi2: P2's rise (t?0) and its fall (t?1, searched from the rise)
meas tran ta0 when v(P2)=$&vth rise=1 td=1.0u
meas tran ta1 when v(P2)=$&vth fall=1 td=$&ta0
meas tran tb0 when v(P2)=$&vth rise=1 td=1.7u
meas tran tb1 when v(P2)=$&vth fall=1 td=$&tb0
meas tran tc0 when v(P2)=$&vth rise=1 td=2.4u
meas tran tc1 when v(P2)=$&vth fall=1 td=$&tc0
meas tran td0 when v(P2)=$&vth rise=1 td=2.9u
meas tran td1 when v(P2)=$&vth fall=1 td=$&td0
* the normal phi2 just before each test's phi1 (in reset, the testbed's 10 MHz clock): its length is where a
* running modulator's phi2 ends
meas tran tna0 when v(P2)=$&vth rise=1 td=0.95u
meas tran tna1 when v(P2)=$&vth fall=1 td=$&tna0
meas tran tnb0 when v(P2)=$&vth rise=1 td=1.65u
meas tran tnb1 when v(P2)=$&vth fall=1 td=$&tnb0
meas tran tnc0 when v(P2)=$&vth rise=1 td=2.35u
meas tran tnc1 when v(P2)=$&vth fall=1 td=$&tnc0
meas tran tnd0 when v(P2)=$&vth rise=1 td=2.85u
meas tran tnd1 when v(P2)=$&vth fall=1 td=$&tnd0
let tphi2_a = tna1 - tna0
let tphi2_b = tnb1 - tnb0
let tphi2_c = tnc1 - tnc0
let tphi2_d = tnd1 - tnd0
let tphi2_ns = 1e9*tphi2_a
* the settled value: OUTP - OUTN averaged over the last 20 ns of the long phi2, up to 1 ns before P2 falls; the
* same 100 ns earlier for drift_ppm, which shows that the reference no longer moves
let tsa1 = ta1 - 1e-9
let tsa0 = ta1 - 21e-9
let tpa1 = ta1 - 101e-9
let tpa0 = ta1 - 121e-9
let tsb1 = tb1 - 1e-9
let tsb0 = tb1 - 21e-9
let tpb1 = tb1 - 101e-9
let tpb0 = tb1 - 121e-9
let tsc1 = tc1 - 1e-9
let tsc0 = tc1 - 21e-9
let tpc1 = tc1 - 101e-9
let tpc0 = tc1 - 121e-9
let tsd1 = td1 - 1e-9
let tsd0 = td1 - 21e-9
let tpd1 = td1 - 101e-9
let tpd0 = td1 - 121e-9
meas tran vsa avg vod from=$&tsa0 to=$&tsa1
meas tran vqa avg vod from=$&tpa0 to=$&tpa1
meas tran vsb avg vod from=$&tsb0 to=$&tsb1
meas tran vqb avg vod from=$&tpb0 to=$&tpb1
meas tran vsc avg vod from=$&tsc0 to=$&tsc1
meas tran vqc avg vod from=$&tpc0 to=$&tpc1
meas tran vsd avg vod from=$&tsd0 to=$&tsd1
meas tran vqd avg vod from=$&tpd0 to=$&tpd1
* the start of each step, at P2's rise, and the value where a normal phi2 would end
meas tran va0 find vod at=$&ta0
meas tran vb0 find vod at=$&tb0
meas tran vc0 find vod at=$&tc0
meas tran vd0 find vod at=$&td0
let tea = ta0 + tphi2_a
let teb = tb0 + tphi2_b
let tec = tc0 + tphi2_c
let ted = td0 + tphi2_d
meas tran vea find vod at=$&tea
meas tran veb find vod at=$&teb
meas tran vec find vod at=$&tec
meas tran ved find vod at=$&ted
let step_a_v = vsa - va0
let step_b_v = vsb - vb0
let step_c_v = vsc - vc0
let step_d_v = vsd - vd0
* t_settle: from P2's rise, the last moment the differential output is more than tol from its settled value,
* within the long phi2 up to the settled value's window (interpolated between the solver's points: the last fall
* of ex, the error over tol inside the window and -tol outside it); the worst of the four tests is t_settle_ns
let win_a = (time gt ta0)*(time lt tsa0)
let win_b = (time gt tb0)*(time lt tsb0)
let win_c = (time gt tc0)*(time lt tsc0)
let win_d = (time gt td0)*(time lt tsd0)
let exa = (abs(vod - vsa) - tol)*win_a - tol*(1 - win_a)
let exb = (abs(vod - vsb) - tol)*win_b - tol*(1 - win_b)
let exc = (abs(vod - vsc) - tol)*win_c - tol*(1 - win_c)
let exd = (abs(vod - vsd) - tol)*win_d - tol*(1 - win_d)
meas tran tla when exa=0 fall=last
meas tran tlb when exb=0 fall=last
meas tran tlc when exc=0 fall=last
meas tran tld when exd=0 fall=last
let t_settle_a_ns = (tla - ta0)*1e9
let t_settle_b_ns = (tlb - tb0)*1e9
let t_settle_c_ns = (tlc - tc0)*1e9
let t_settle_d_ns = (tld - td0)*1e9
let ts = vector(4)
let ts[0] = t_settle_a_ns
let ts[1] = t_settle_b_ns
let ts[2] = t_settle_c_ns
let ts[3] = t_settle_d_ns
let t_settle_ns = vecmax(ts)
* the error left where a normal phi2 ends, as a fraction of the step: the modulator model's settling parameter
* (EPS); the worst of the four tests
let res = vector(4)
let res[0] = abs((vea - vsa)/step_a_v)
let res[1] = abs((veb - vsb)/step_b_v)
let res[2] = abs((vec - vsc)/step_c_v)
let res[3] = abs((ved - vsd)/step_d_v)
let residual_ppm = 1e6*vecmax(res)
let dr = vector(4)
let dr[0] = abs((vsa - vqa)/step_a_v)
let dr[1] = abs((vsb - vqb)/step_b_v)
let dr[2] = abs((vsc - vqc)/step_c_v)
let dr[3] = abs((vsd - vqd)/step_d_v)
let drift_ppm = 1e6*vecmax(dr)
* a reference that can't be trusted fails the row: every long phi2 must last 200 ns or more, and the settled
* value may move by at most 10% of tol (100 ppm of the step) over its last 100 ns; else t_settle_ns reads 1000
let pl = vector(4)
let pl[0] = ta1 - ta0
let pl[1] = tb1 - tb0
let pl[2] = tc1 - tc0
let pl[3] = td1 - td0
let phi2_long_ns = 1e9*vecmin(pl)
let trusted = (phi2_long_ns ge 200)*(drift_ppm le 100)
let t_settle_ns = t_settle_ns*trusted + 1000*(1 - trusted)
print step_a_v step_b_v step_c_v step_d_v
print t_settle_a_ns t_settle_b_ns t_settle_c_ns t_settle_d_ns
print t_settle_ns
print tphi2_ns phi2_long_ns
print residual_ppm drift_ppm
.endc
