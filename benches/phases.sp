* phases: non-overlap, delays, DAC gating and current of the phase generator
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)

vsup  vdda  0 {vdd}
vlsup vlsup 0 {vdd}
vss   vss   0 0
vsig  sig   0 0.8

* CLK: 10 MHz, 50% duty, 1 ns edges, ten cycles from 50 ns, through 100 Ohm
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 10)
rclk clks clk 100
* PD is high until 230 ns (all phases must be low with CLK running), low for eight cycles, and high again
* from 1030 ns with CLK stopped
vpd  pds 0 pwl(0 {vdd} 230n {vdd} 231n 0 1030n 0 1031n {vdd})
rpd  pds pd 100
* BIT (a comparator-like output through 1 kOhm) alternates over three pulses: it rises 5 ns after a CLK rise
* (a decision about 3 ns after phi1 rises, as the comparator makes it) and falls 10 ns after a CLK rise (about
* phi1 rise + 7 to 8.5 ns over the corners: a decision near its 8 ns limit), low from 860 ns, so P1H/P1L/P2H/P2L
* all switch
vbit bits 0 pulse(0 {vdd} 355n 1n 1n 104n 200n 3)
rbit bits bit 1k
* RST_IN is high for one cycle
vrst rsts 0 pwl(0 0 550n 0 551n {vdd} 650n {vdd} 651n 0)
rrst rsts rst_in 100

xdut vdda vss clk pd rst_in bit p1 p1d p2 p2d p1h p1l p2h p2l rst phasegen

* loads, on their own supply: real tgate cells by their EN pins (P1: 2 + the comparator's CLK, P2: 2, P1D P2D
* P1H P1L P2H P2L: 1 each, RST: 3), each tgate from a 0.8 V source (A) onto 20 fF (B), and 5 fF of wire on
* every output
xl1a sig b1a p1 vlsup vss tgate
xl1b sig b1b p1 vlsup vss tgate
vci1 cip 0 0.81
vci2 cin 0 0.79
xlc  vlsup vss cip cin p1 vss cq cqb comparator
xl2a sig b2a p2 vlsup vss tgate
xl2b sig b2b p2 vlsup vss tgate
xl3  sig b3  p1d vlsup vss tgate
xl4  sig b4  p2d vlsup vss tgate
xl5  sig b5  p1h vlsup vss tgate
xl6  sig b6  p1l vlsup vss tgate
xl7  sig b7  p2h vlsup vss tgate
xl8  sig b8  p2l vlsup vss tgate
xl9a sig b9a rst vlsup vss tgate
xl9b sig b9b rst vlsup vss tgate
xl9c sig b9c rst vlsup vss tgate
cb1a b1a 0 20f
cb1b b1b 0 20f
cb2a b2a 0 20f
cb2b b2b 0 20f
cb3 b3 0 20f
cb4 b4 0 20f
cb5 b5 0 20f
cb6 b6 0 20f
cb7 b7 0 20f
cb8 b8 0 20f
cb9a b9a 0 20f
cb9b b9b 0 20f
cb9c b9c 0 20f
cw1 p1 0 5f
cw2 p2 0 5f
cw3 p1d 0 5f
cw4 p2d 0 5f
cw5 p1h 0 5f
cw6 p1l 0 5f
cw7 p2h 0 5f
cw8 p2l 0 5f
cw9 rst 0 5f

.options reltol=1e-4
.save v(vdda) v(clk) v(p1) v(p1d) v(p2) v(p2d) v(p1h) v(p1l) v(p2h) v(p2l) v(rst) i(vsup)

.control
set noaskquit
tran 0.02n 1200n 0 0.1n
let vh = v(vdda)[0] / 2
let t = time
let ck = v(clk)
let x1 = v(p1)
let x1d = v(p1d)
let x1h = v(p1h)
let x1l = v(p1l)
let x2 = v(p2)
let x2d = v(p2d)
let x2h = v(p2h)
let x2l = v(p2l)
let xr = v(rst)
let is = i(vsup)
let n = length(t)
let lf1 = 0
let lf2 = 0
let lr1 = 0
let lr2 = 0
let lfp1 = 0
let lfp2 = 0
let lck = 0
let gmin = 1
let dmin = 1
let dmax = 0
let tp1 = 0
let ovl = 0
let dcmin = 1
let dcmax = 0
let nsw = 0
let n1dac = 0
let n2dac = 0
let omin = 1
let operr = 0
let nrst = 0
let pderr = 0
* crossing flags: the loop below only looks at time points where some pin crosses VDDA/2
let cr = t[1,n-1] * 0
let cr = cr + ((((ck[0,n-2] - vh) * (ck[1,n-1] - vh))) lt 0)
let cr = cr + ((((x1[0,n-2] - vh) * (x1[1,n-1] - vh))) lt 0)
let cr = cr + ((((x1d[0,n-2] - vh) * (x1d[1,n-1] - vh))) lt 0)
let cr = cr + ((((x1h[0,n-2] - vh) * (x1h[1,n-1] - vh))) lt 0)
let cr = cr + ((((x1l[0,n-2] - vh) * (x1l[1,n-1] - vh))) lt 0)
let cr = cr + ((((x2[0,n-2] - vh) * (x2[1,n-1] - vh))) lt 0)
let cr = cr + ((((x2d[0,n-2] - vh) * (x2d[1,n-1] - vh))) lt 0)
let cr = cr + ((((x2h[0,n-2] - vh) * (x2h[1,n-1] - vh))) lt 0)
let cr = cr + ((((x2l[0,n-2] - vh) * (x2l[1,n-1] - vh))) lt 0)
let act = (t[1,n-1] gt 240e-9) * (t[1,n-1] lt 1030e-9)
let cr = cr * act
let i = 1
while i < n
  if cr[i-1] > 0
  if (ck[i-1] - vh) * (ck[i] - vh) < 0
    if ck[i] > vh
      let lck = t[i-1] + (vh - ck[i-1]) * (t[i] - t[i-1]) / (ck[i] - ck[i-1])
    end
  end
  if (x1[i-1] - vh) * (x1[i] - vh) < 0
    let tc = t[i-1] + (vh - x1[i-1]) * (t[i] - t[i-1]) / (x1[i] - x1[i-1])
    let up = x1[i] gt vh
    if up
      if lf2 > 0
        let g = tc - lf2
        if g < gmin
          let gmin = g
        end
      end
      if (x2[i] > vh) + (x2d[i] > vh) + (x2h[i] > vh) + (x2l[i] > vh) > 0
        let ovl = ovl + 1
      end
      let lr1 = tc
      let n1dac = 0
      if lck > 0
        if tc - lck > tp1
          let tp1 = tc - lck
        end
      end
    else
      let lfp1 = tc
    end
  end
  if (x1d[i-1] - vh) * (x1d[i] - vh) < 0
    let tc = t[i-1] + (vh - x1d[i-1]) * (t[i] - t[i-1]) / (x1d[i] - x1d[i-1])
    let up = x1d[i] gt vh
    if up
      let d = tc - lr1
      if (x2[i] > vh) + (x2d[i] > vh) + (x2h[i] > vh) + (x2l[i] > vh) > 0
        let ovl = ovl + 1
      end
    else
      let d = tc - lfp1
      let lf1 = tc
      if x1[i] > vh
        let operr = operr + 1
      else
        if d < omin
          let omin = d
        end
      end
    end
    if lr1 > 0
      if d < dmin
        let dmin = d
      end
      if d > dmax
        let dmax = d
      end
    end
  end
  if (x1h[i-1] - vh) * (x1h[i] - vh) < 0
    let tc = t[i-1] + (vh - x1h[i-1]) * (t[i] - t[i-1]) / (x1h[i] - x1h[i-1])
    let up = x1h[i] gt vh
    if up
      if (x2[i] > vh) + (x2d[i] > vh) + (x2h[i] > vh) + (x2l[i] > vh) > 0
        let ovl = ovl + 1
      end
      let n1dac = n1dac + 1
      if n1dac > 1
        let nsw = nsw + 1
      end
      if xr[i] > vh
        let nrst = nrst + 1
      end
      if lr1 > 0
        let dc = tc - lr1
        if dc < dcmin
          let dcmin = dc
        end
        if dc > dcmax
          let dcmax = dc
        end
      end
    else
      let lf1 = tc
      if x1[i] > vh
        let operr = operr + 1
      else
        if tc - lfp1 < omin
          let omin = tc - lfp1
        end
      end
    end
  end
  if (x1l[i-1] - vh) * (x1l[i] - vh) < 0
    let tc = t[i-1] + (vh - x1l[i-1]) * (t[i] - t[i-1]) / (x1l[i] - x1l[i-1])
    let up = x1l[i] gt vh
    if up
      if (x2[i] > vh) + (x2d[i] > vh) + (x2h[i] > vh) + (x2l[i] > vh) > 0
        let ovl = ovl + 1
      end
      let n1dac = n1dac + 1
      if n1dac > 1
        let nsw = nsw + 1
      end
      if xr[i] > vh
        let nrst = nrst + 1
      end
      if lr1 > 0
        let dc = tc - lr1
        if dc < dcmin
          let dcmin = dc
        end
        if dc > dcmax
          let dcmax = dc
        end
      end
    else
      let lf1 = tc
      if x1[i] > vh
        let operr = operr + 1
      else
        if tc - lfp1 < omin
          let omin = tc - lfp1
        end
      end
    end
  end
  if (x2[i-1] - vh) * (x2[i] - vh) < 0
    let tc = t[i-1] + (vh - x2[i-1]) * (t[i] - t[i-1]) / (x2[i] - x2[i-1])
    let up = x2[i] gt vh
    if up
      if lf1 > 0
        let g = tc - lf1
        if g < gmin
          let gmin = g
        end
      end
      if (x1[i] > vh) + (x1d[i] > vh) + (x1h[i] > vh) + (x1l[i] > vh) > 0
        let ovl = ovl + 1
      end
      let lr2 = tc
      let n2dac = 0
    else
      let lfp2 = tc
    end
  end
  if (x2d[i-1] - vh) * (x2d[i] - vh) < 0
    let tc = t[i-1] + (vh - x2d[i-1]) * (t[i] - t[i-1]) / (x2d[i] - x2d[i-1])
    let up = x2d[i] gt vh
    if up
      let d = tc - lr2
      if (x1[i] > vh) + (x1d[i] > vh) + (x1h[i] > vh) + (x1l[i] > vh) > 0
        let ovl = ovl + 1
      end
    else
      let d = tc - lfp2
      let lf2 = tc
      if x2[i] > vh
        let operr = operr + 1
      else
        if d < omin
          let omin = d
        end
      end
    end
    if lr2 > 0
      if d < dmin
        let dmin = d
      end
      if d > dmax
        let dmax = d
      end
    end
  end
  if (x2h[i-1] - vh) * (x2h[i] - vh) < 0
    let tc = t[i-1] + (vh - x2h[i-1]) * (t[i] - t[i-1]) / (x2h[i] - x2h[i-1])
    let up = x2h[i] gt vh
    if up
      if (x1[i] > vh) + (x1d[i] > vh) + (x1h[i] > vh) + (x1l[i] > vh) > 0
        let ovl = ovl + 1
      end
      let n2dac = n2dac + 1
      if n2dac > 1
        let nsw = nsw + 1
      end
    else
      let lf2 = tc
      if x2[i] > vh
        let operr = operr + 1
      else
        if tc - lfp2 < omin
          let omin = tc - lfp2
        end
      end
    end
  end
  if (x2l[i-1] - vh) * (x2l[i] - vh) < 0
    let tc = t[i-1] + (vh - x2l[i-1]) * (t[i] - t[i-1]) / (x2l[i] - x2l[i-1])
    let up = x2l[i] gt vh
    if up
      if (x1[i] > vh) + (x1d[i] > vh) + (x1h[i] > vh) + (x1l[i] > vh) > 0
        let ovl = ovl + 1
      end
      let n2dac = n2dac + 1
      if n2dac > 1
        let nsw = nsw + 1
      end
    else
      let lf2 = tc
      if x2[i] > vh
        let operr = operr + 1
      else
        if tc - lfp2 < omin
          let omin = tc - lfp2
        end
      end
    end
  end
  end
  let i = i + 1
end
* average currents (trapezoids)
let dq = (t[1,n-1] - t[0,n-2]) * (is[1,n-1] + is[0,n-2]) / 2
let ma = (t[1,n-1] gt 450e-9) * (t[1,n-1] le 850e-9)
let mp = t[1,n-1] gt 1100e-9
let qact = mean(dq * ma) * length(dq)
let qpd = mean(dq * mp) * length(dq)
* power-down checks at 200 ns (first PD) and at the end (second PD)
let k = 0
while k < 2
  let ts = 200e-9
  if k > 0
    let ts = t[n-1]
  end
  let m = t le ts
  let j = mean(m) * length(m) - 1
  let npd = (x1[j] gt vh) + (x1d[j] gt vh) + (x1h[j] gt vh) + (x1l[j] gt vh) + (x2[j] gt vh) + (x2d[j] gt vh) + (x2h[j] gt vh) + (x2l[j] gt vh) + (xr[j] lt vh)
  let pderr = pderr + npd
  let k = k + 1
end
* DAC overlap: both gates of one phase above 0.3 V, counted over whole solver steps (either end)
let on1 = (x1h gt 0.3) * (x1l gt 0.3)
let on2 = (x2h gt 0.3) * (x2l gt 0.3)
let both = ((on1[1,n-1] + on1[0,n-2] + on2[1,n-1] + on2[0,n-2]) gt 0) * act
let dac_overlap_ns = mean((t[1,n-1] - t[0,n-2]) * both) * length(both) / 1e-9
let t_dac_close_min_ns = dcmin / 1e-9
let t_dac_close_max_ns = dcmax / 1e-9
let dac_switchings = nsw
let dac_in_reset = nrst
let t_open_min_ns = omin / 1e-9
if operr > 0
  let t_open_min_ns = -1
end
let t_nonoverlap_min_ns = gmin / 1e-9
if ovl > 0
  let t_nonoverlap_min_ns = -1
end
let overlaps = ovl
let t_delay_min_ns = dmin / 1e-9
let t_delay_max_ns = dmax / 1e-9
let t_p1_rise_ns = tp1 / 1e-9
let i_phase_ua = -qact / 400e-9 / 1e-6
let i_pd_na = -qpd / (t[n-1] - 1100e-9) / 1e-9
let pd_errors = pderr
echo "t_nonoverlap_min_ns = $&t_nonoverlap_min_ns"
echo "overlaps = $&overlaps"
echo "t_delay_min_ns = $&t_delay_min_ns"
echo "t_delay_max_ns = $&t_delay_max_ns"
echo "t_p1_rise_ns = $&t_p1_rise_ns"
echo "i_phase_ua = $&i_phase_ua"
echo "pd_errors = $&pd_errors"
echo "i_pd_na = $&i_pd_na"
echo "t_dac_close_min_ns = $&t_dac_close_min_ns"
echo "t_dac_close_max_ns = $&t_dac_close_max_ns"
echo "dac_switchings = $&dac_switchings"
echo "t_open_min_ns = $&t_open_min_ns"
echo "dac_overlap_ns = $&dac_overlap_ns"
echo "dac_in_reset = $&dac_in_reset"
.endc
.end
