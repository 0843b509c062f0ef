* cmp: comparator decision time, decision errors and supply current
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)

vsup vdda 0 {vdd}
vlog vlog 0 {vdd}
vss  vss  0 0

* clock: P1-like edge through 100 Ohm (10 MHz, 1 ns edges)
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clks clk 100
* power-down: rises 40 ns before the 20th CLK rise; then, with +0.4 V applied for two cycles, Q must stay low, QB high
vpd  pds 0 pwl(0 0 1960n 0 1961n {vdd})
rpd  pds pd 100

* inputs through the integrator's output impedance. Inputs step 10 ns after each CLK fall through +1 mV,
* -1 mV, +0.4 V, -0.4 V, +0.1 mV, -0.1 mV (differential) at a common mode of 0.8 V, then 0.6 V, then 1.0 V
* (18 decisions after one -0.4 V warm-up decision), so that Q toggles at every correct decision
vinp inps 0 pwl(
+ 0n 0.60000 160n 0.60000 161n 0.80050 260n 0.80050 261n 0.79950 360n 0.79950 361n 1.00000 460n 
+ 1.00000 461n 0.60000 560n 0.60000 561n 0.80005 660n 0.80005 661n 0.79995 760n 0.79995 761n 
+ 0.60050 860n 0.60050 861n 0.59950 960n 0.59950 961n 0.80000 1060n 0.80000 1061n 0.40000 1160n 
+ 0.40000 1161n 0.60005 1260n 0.60005 1261n 0.59995 1360n 0.59995 1361n 1.00050 1460n 1.00050 
+ 1461n 0.99950 1560n 0.99950 1561n 1.20000 1660n 1.20000 1661n 0.80000 1760n 0.80000 1761n 
+ 1.00005 1860n 1.00005 1861n 0.99995 1960n 0.99995 1961n 1.00000 2060n 1.00000 2061n 1.00000 )
vinn inns 0 pwl(
+ 0n 1.00000 160n 1.00000 161n 0.79950 260n 0.79950 261n 0.80050 360n 0.80050 361n 0.60000 460n 
+ 0.60000 461n 1.00000 560n 1.00000 561n 0.79995 660n 0.79995 661n 0.80005 760n 0.80005 761n 
+ 0.59950 860n 0.59950 861n 0.60050 960n 0.60050 961n 0.40000 1060n 0.40000 1061n 0.80000 1160n 
+ 0.80000 1161n 0.59995 1260n 0.59995 1261n 0.60005 1360n 0.60005 1361n 0.99950 1460n 0.99950 
+ 1461n 1.00050 1560n 1.00050 1561n 0.80000 1660n 0.80000 1661n 1.20000 1760n 1.20000 1761n 
+ 0.99995 1860n 0.99995 1861n 1.00005 1960n 1.00005 1961n 0.60000 2060n 0.60000 2061n 0.60000 )
* each input comes from its source through 10 kOhm with 80 fF on the node (the integrator output it reads)
rinp inps inp 10k
rinn inns inn 10k
cinp inp 0 80f
cinn inn 0 80f

* the double-tail latched comparator, clocked by the P1-like CLK
xdut vdda vss inp inn clk pd q qb comparator

* loads: logic input and phasegen BIT input (kit inverters, on their own supply) plus 5 fF wire, on each output
xlq1n q1 q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlq1p q1 q vlog vlog sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlq2n q2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlq2p q2 q vlog vlog sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlb1n b1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlb1p b1 qb vlog vlog sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb2n b2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlb2p b2 qb vlog vlog sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwq  q  0 5f
cwqb qb 0 5f

* reltol 1e-5: at 1e-4 (80 uV at 0.8 V) the +/-0.1 mV decisions sit inside the solver's tolerance
.options reltol=1e-5
.save v(vdda) v(clk) v(q) v(qb) i(vsup)

.control
set noaskquit
tran 0.02n 2160n 0 0.1n
let vh = v(vdda)[0] / 2
let t = time
let c = v(clk)
let q = v(q)
let qb = v(qb)
let is = i(vsup)
let n = length(t)
* expected Q for cycles 0..18 (cycle 0 is the warm-up)
compose qexp values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let tclk = vector(21) * 0
let tlast = vector(21) * 0
let qs = vector(21) * 0
let qbs = vector(21) * 0
let qact = 0
let qpd = 0
let kc = -1
let i = 1
while i < n
  if c[i-1] < vh
    if c[i] >= vh
      if kc >= 0
        let qs[kc] = q[i-1]
        let qbs[kc] = qb[i-1]
      end
      let kc = kc + 1
      let tclk[kc] = t[i-1] + (vh - c[i-1]) * (t[i] - t[i-1]) / (c[i] - c[i-1])
    end
  end
  if kc >= 0
    if (q[i-1] - vh) * (q[i] - vh) <= 0
      if q[i] <> q[i-1]
        let tlast[kc] = t[i-1] + (vh - q[i-1]) * (t[i] - t[i-1]) / (q[i] - q[i-1])
      end
    end
    if (qb[i-1] - vh) * (qb[i] - vh) <= 0
      if qb[i] <> qb[i-1]
        let tlast[kc] = t[i-1] + (vh - qb[i-1]) * (t[i] - t[i-1]) / (qb[i] - qb[i-1])
      end
    end
  end
  let dq = (t[i] - t[i-1]) * (is[i] + is[i-1]) / 2
  if t[i] > 200e-9
    if t[i] <= 2000e-9
      let qact = qact + dq
    else
      let qpd = qpd + dq
    end
  end
  let i = i + 1
end
let qs[kc] = q[n-1]
let qbs[kc] = qb[n-1]
* decisions 1..18 (0 is the warm-up), sampled just before the next CLK rise
let errors = 0
let tw = 0
let k = 1
while k < 19
  let qbit = 0
  if qs[k] > vh
    let qbit = 1
  end
  if qbit <> qexp[k]
    let errors = errors + 1
  end
  let d = tlast[k] - tclk[k]
  if d > tw
    let tw = d
  end
  let k = k + 1
end
* power-down cycles 19 and 20: Q low, QB high
let k = 19
while k < 21
  if qs[k] > vh
    let errors = errors + 1
  end
  if qbs[k] < vh
    let errors = errors + 1
  end
  let k = k + 1
end
let iact = -qact / 1800e-9
let ipd = -qpd / (t[n-1] - 2000e-9)
let t_cmp_ns = tw / 1e-9
let i_cmp_ua = iact / 1e-6
let i_pd_na = ipd / 1e-9
echo "t_cmp_ns = $&t_cmp_ns"
echo "errors = $&errors"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_pd_na = $&i_pd_na"
.endc
.end
