* step: the integrator's one-cycle open-loop step and its effective references
* the corner's models come from signoff (signoff sim, signoff run)
* design review U4: the drawn core's effective VMAX and VMIN, the VIN at which one cycle's step of
* OUTP - OUTN crosses zero with BIT held at 1 and at 0. The testbed's supplies, reference sources (100 Ohm,
* 1 pF), clock and pixel; the pixel drives VIN, loaded by the bias cell's x8 IBIAS mirror, as in the settle bench
.include inc/testbed.inc
.include ../spice/integrator.spice
* Eight tests, one cycle each after a reset, 0.5 us apart from 1.0 us. RST_IN falls 30 ns before the test's CLK
* rise (in the reset cycle's phi2, so the reset switches' release has settled) and rises 20 ns after the next; the
* step is OUTP - OUTN from 0.5 ns before the test's P1 rise to 0.5 ns before the next one: one whole cycle,
* phi1's sampling, phi2's transfer and every switch's opening in between.
*   1.0 us: VIN 0.56 V, BIT 0    1.5 us: 0.6 V, BIT 0    2.0 us: 0.6 V, BIT 1    2.5 us: 0.9 V, BIT 1
*   3.0 us: VIN 0.9 V, BIT 0     3.5 us: 1.2 V, BIT 0    4.0 us: 1.2 V, BIT 1    4.5 us: 1.24 V, BIT 1
* The step is bowed in VIN (the input switches' resistance peaks near mid-scale): a line through 0.6, 0.9
* and 1.2 V misses it by up to 0.36 mV (ss_cold) and would misplace the zero crossing, 50 mV beyond its last
* point, by up to 35 LSB. So each reference's crossing is taken from the line through the two levels next to
* it (0.56 and 0.6 V for VMIN, 1.2 and 1.24 V for VMAX), 10 mV beyond the nearer; the three-level line is
* printed beside it (k, fit_dev_uv, vmin_line_v, vmax_line_v).
* The pixel moves 0.3 us before each new level (the column line slews and settles in about 0.3 us, settle
* bench); BIT moves 0.2 us before its test.
.param f1={(0.56 - vmin_v)/(vmax_v - vmin_v)} f2={(0.6 - vmin_v)/(vmax_v - vmin_v)}
.param f3={(0.9 - vmin_v)/(vmax_v - vmin_v)} f4={(1.2 - vmin_v)/(vmax_v - vmin_v)}
.param f5={(1.24 - vmin_v)/(vmax_v - vmin_v)}
vxph XPH 0 pwl(0 {1e-15*(pwr(10, 7*f1) - 1)}
+ 1.20u {1e-15*(pwr(10, 7*f1) - 1)} 1.21u {1e-15*(pwr(10, 7*f2) - 1)}
+ 2.20u {1e-15*(pwr(10, 7*f2) - 1)} 2.21u {1e-15*(pwr(10, 7*f3) - 1)}
+ 3.20u {1e-15*(pwr(10, 7*f3) - 1)} 3.21u {1e-15*(pwr(10, 7*f4) - 1)}
+ 4.20u {1e-15*(pwr(10, 7*f4) - 1)} 4.21u {1e-15*(pwr(10, 7*f5) - 1)})
vbit bit_src 0 pwl(0 0 1.80u 0 1.801u {vdd} 2.80u {vdd} 2.801u 0 3.80u 0 3.801u {vdd})
rbit bit_src BIT 1k
vrst rst_src 0 pwl(0 {vdd} 0.98u {vdd} 0.981u 0 1.13u 0 1.131u {vdd}
+ 1.48u {vdd} 1.481u 0 1.63u 0 1.631u {vdd}
+ 1.98u {vdd} 1.981u 0 2.13u 0 2.131u {vdd}
+ 2.48u {vdd} 2.481u 0 2.63u 0 2.631u {vdd}
+ 2.98u {vdd} 2.981u 0 3.13u 0 3.131u {vdd}
+ 3.48u {vdd} 3.481u 0 3.63u 0 3.631u {vdd}
+ 3.98u {vdd} 3.981u 0 4.13u 0 4.131u {vdd}
+ 4.48u {vdd} 4.481u 0 4.63u 0 4.631u {vdd})
rrst rst_src RST_IN 100
vpd pd 0 dc 0
xbias VDDA 0 pd IBIAS VIN VCMO IB_OTA IB_CMFB bias
xph VDDA 0 CLK pd RST_IN BIT P1 P1D P2 P2D P1H P1L P2H P2L RST phasegen
xdut VDDA 0 VIN VMAX VMIN P1 P1D P2 P2D P1H P1L P2H P2L RST IB_OTA IB_CMFB VCMO OUTP OUTN integrator
* the comparator as the integrator's load, its outputs on about one gate each
xcmp VDDA 0 OUTP OUTN P1 pd Q QB comparator
cq Q 0 5f
cqb QB 0 5f
* reltol 1e-5: one LSB of the references is 10.7 uV, and the step is read to a few uV (1e-4 moves the
* figures by 1.2 LSB at tt)
.options method=gear reltol=1e-5 klu
.tran 0.1n 4.65u 0 0.5n
.control
save OUTP OUTN P1 P1D P2D VIN VMAX VMIN VDDA
run
let vth = 0.5*v(VDDA)[length(v(VDDA))-1]
let vod = v(OUTP) - v(OUTN)
* test j: its P1 rise (ta_j) and the next (tb_j); the upper branch samples VIN at P1D's fall (t1d_j), the
* lower at P2D's next fall (t2d_j). VIN, VMIN and VMAX are read 5 ns before each (u_j, l_j): P1 and P2 open
* about 1 ns before P1D and P2D and kick the reference lines by up to 2.4 mV for about 1 ns; a pin is read at
* its level as that edge meets it, not in the kick the macro itself makes (the figures agree within 0.3 LSB
* for leads of 2 to 10 ns at tt)
meas tran ta1 when v(P1)=$&vth rise=1 td=1.0u
meas tran ta2 when v(P1)=$&vth rise=1 td=1.5u
meas tran ta3 when v(P1)=$&vth rise=1 td=2.0u
meas tran ta4 when v(P1)=$&vth rise=1 td=2.5u
meas tran ta5 when v(P1)=$&vth rise=1 td=3.0u
meas tran ta6 when v(P1)=$&vth rise=1 td=3.5u
meas tran ta7 when v(P1)=$&vth rise=1 td=4.0u
meas tran ta8 when v(P1)=$&vth rise=1 td=4.5u
meas tran tb1 when v(P1)=$&vth rise=2 td=1.0u
meas tran tb2 when v(P1)=$&vth rise=2 td=1.5u
meas tran tb3 when v(P1)=$&vth rise=2 td=2.0u
meas tran tb4 when v(P1)=$&vth rise=2 td=2.5u
meas tran tb5 when v(P1)=$&vth rise=2 td=3.0u
meas tran tb6 when v(P1)=$&vth rise=2 td=3.5u
meas tran tb7 when v(P1)=$&vth rise=2 td=4.0u
meas tran tb8 when v(P1)=$&vth rise=2 td=4.5u
meas tran t1d1 when v(P1D)=$&vth fall=1 td=$&ta1
meas tran t1d2 when v(P1D)=$&vth fall=1 td=$&ta2
meas tran t1d3 when v(P1D)=$&vth fall=1 td=$&ta3
meas tran t1d4 when v(P1D)=$&vth fall=1 td=$&ta4
meas tran t1d5 when v(P1D)=$&vth fall=1 td=$&ta5
meas tran t1d6 when v(P1D)=$&vth fall=1 td=$&ta6
meas tran t1d7 when v(P1D)=$&vth fall=1 td=$&ta7
meas tran t1d8 when v(P1D)=$&vth fall=1 td=$&ta8
meas tran t2d1 when v(P2D)=$&vth fall=1 td=$&t1d1
meas tran t2d2 when v(P2D)=$&vth fall=1 td=$&t1d2
meas tran t2d3 when v(P2D)=$&vth fall=1 td=$&t1d3
meas tran t2d4 when v(P2D)=$&vth fall=1 td=$&t1d4
meas tran t2d5 when v(P2D)=$&vth fall=1 td=$&t1d5
meas tran t2d6 when v(P2D)=$&vth fall=1 td=$&t1d6
meas tran t2d7 when v(P2D)=$&vth fall=1 td=$&t1d7
meas tran t2d8 when v(P2D)=$&vth fall=1 td=$&t1d8
let ra1 = ta1 - 0.5e-9
let ra2 = ta2 - 0.5e-9
let ra3 = ta3 - 0.5e-9
let ra4 = ta4 - 0.5e-9
let ra5 = ta5 - 0.5e-9
let ra6 = ta6 - 0.5e-9
let ra7 = ta7 - 0.5e-9
let ra8 = ta8 - 0.5e-9
let rb1 = tb1 - 0.5e-9
let rb2 = tb2 - 0.5e-9
let rb3 = tb3 - 0.5e-9
let rb4 = tb4 - 0.5e-9
let rb5 = tb5 - 0.5e-9
let rb6 = tb6 - 0.5e-9
let rb7 = tb7 - 0.5e-9
let rb8 = tb8 - 0.5e-9
let u1 = t1d1 - 5e-9
let u2 = t1d2 - 5e-9
let u3 = t1d3 - 5e-9
let u4 = t1d4 - 5e-9
let u5 = t1d5 - 5e-9
let u6 = t1d6 - 5e-9
let u7 = t1d7 - 5e-9
let u8 = t1d8 - 5e-9
let l1 = t2d1 - 5e-9
let l2 = t2d2 - 5e-9
let l3 = t2d3 - 5e-9
let l4 = t2d4 - 5e-9
let l5 = t2d5 - 5e-9
let l6 = t2d6 - 5e-9
let l7 = t2d7 - 5e-9
let l8 = t2d8 - 5e-9
meas tran va1 find vod at=$&ra1
meas tran va2 find vod at=$&ra2
meas tran va3 find vod at=$&ra3
meas tran va4 find vod at=$&ra4
meas tran va5 find vod at=$&ra5
meas tran va6 find vod at=$&ra6
meas tran va7 find vod at=$&ra7
meas tran va8 find vod at=$&ra8
meas tran vb1 find vod at=$&rb1
meas tran vb2 find vod at=$&rb2
meas tran vb3 find vod at=$&rb3
meas tran vb4 find vod at=$&rb4
meas tran vb5 find vod at=$&rb5
meas tran vb6 find vod at=$&rb6
meas tran vb7 find vod at=$&rb7
meas tran vb8 find vod at=$&rb8
meas tran vi11 find v(VIN) at=$&u1
meas tran vi12 find v(VIN) at=$&u2
meas tran vi13 find v(VIN) at=$&u3
meas tran vi14 find v(VIN) at=$&u4
meas tran vi15 find v(VIN) at=$&u5
meas tran vi16 find v(VIN) at=$&u6
meas tran vi17 find v(VIN) at=$&u7
meas tran vi18 find v(VIN) at=$&u8
meas tran vi21 find v(VIN) at=$&l1
meas tran vi22 find v(VIN) at=$&l2
meas tran vi23 find v(VIN) at=$&l3
meas tran vi24 find v(VIN) at=$&l4
meas tran vi25 find v(VIN) at=$&l5
meas tran vi26 find v(VIN) at=$&l6
meas tran vi27 find v(VIN) at=$&l7
meas tran vi28 find v(VIN) at=$&l8
* the reference that BIT picks: VMIN in the BIT = 0 tests, VMAX in the BIT = 1 tests
meas tran vl11 find v(VMIN) at=$&u1
meas tran vl21 find v(VMIN) at=$&l1
meas tran vl12 find v(VMIN) at=$&u2
meas tran vl22 find v(VMIN) at=$&l2
meas tran vh13 find v(VMAX) at=$&u3
meas tran vh23 find v(VMAX) at=$&l3
meas tran vh14 find v(VMAX) at=$&u4
meas tran vh24 find v(VMAX) at=$&l4
meas tran vl15 find v(VMIN) at=$&u5
meas tran vl25 find v(VMIN) at=$&l5
meas tran vl16 find v(VMIN) at=$&u6
meas tran vl26 find v(VMIN) at=$&l6
meas tran vh17 find v(VMAX) at=$&u7
meas tran vh27 find v(VMAX) at=$&l7
meas tran vh18 find v(VMAX) at=$&u8
meas tran vh28 find v(VMAX) at=$&l8
* each test's VIN (the mean of the two branches' samples) and step
let x1 = (vi11 + vi21)/2
let x2 = (vi12 + vi22)/2
let x3 = (vi13 + vi23)/2
let x4 = (vi14 + vi24)/2
let x5 = (vi15 + vi25)/2
let x6 = (vi16 + vi26)/2
let x7 = (vi17 + vi27)/2
let x8 = (vi18 + vi28)/2
let s1 = vb1 - va1
let s2 = vb2 - va2
let s3 = vb3 - va3
let s4 = vb4 - va4
let s5 = vb5 - va5
let s6 = vb6 - va6
let s7 = vb7 - va7
let s8 = vb8 - va8
print x1 x2 x3 x4 x5 x6 x7 x8
print s1 s2 s3 s4 s5 s6 s7 s8
* the pins: the mean of their tests' readings at the sampling instants
let vmin_pin_v = (vl11 + vl21 + vl12 + vl22 + vl15 + vl25 + vl16 + vl26)/8
let vmax_pin_v = (vh13 + vh23 + vh14 + vh24 + vh17 + vh27 + vh18 + vh28)/8
* the three levels 0.6, 0.9 and 1.2 V of each BIT value: the least-squares line step = k (VIN - vref), its
* crossing (vmin_line_v, vmax_line_v) and the worst distance of a point from it as input volts (fit_dev_uv)
let xm0 = (x2 + x5 + x6)/3
let sm0 = (s2 + s5 + s6)/3
let k0 = ((x2 - xm0)*(s2 - sm0) + (x5 - xm0)*(s5 - sm0) + (x6 - xm0)*(s6 - sm0))/((x2 - xm0)^2 + (x5 - xm0)^2 + (x6 - xm0)^2)
let vmin_line_v = xm0 - sm0/k0
let xm1 = (x3 + x4 + x7)/3
let sm1 = (s3 + s4 + s7)/3
let k1 = ((x3 - xm1)*(s3 - sm1) + (x4 - xm1)*(s4 - sm1) + (x7 - xm1)*(s7 - sm1))/((x3 - xm1)^2 + (x4 - xm1)^2 + (x7 - xm1)^2)
let vmax_line_v = xm1 - sm1/k1
let dd = vector(6)
let dd[0] = abs(s2/k0 - (x2 - vmin_line_v))
let dd[1] = abs(s5/k0 - (x5 - vmin_line_v))
let dd[2] = abs(s6/k0 - (x6 - vmin_line_v))
let dd[3] = abs(s3/k1 - (x3 - vmax_line_v))
let dd[4] = abs(s4/k1 - (x4 - vmax_line_v))
let dd[5] = abs(s7/k1 - (x7 - vmax_line_v))
let fit_dev_uv = 1e6*vecmax(dd)
* each reference's crossing from the two levels next to it
let vmin_eff_v = x1 - s1*(x2 - x1)/(s2 - s1)
let vmax_eff_v = x8 - s8*(x8 - x7)/(s8 - s7)
* in LSB of the pins' span, signed: effective less pin
let lsb = (vmax_pin_v - vmin_pin_v)/65536
let vmax_err_lsb = (vmax_eff_v - vmax_pin_v)/lsb
let vmin_err_lsb = (vmin_eff_v - vmin_pin_v)/lsb
let step_err_lsb = abs(vmax_err_lsb)*(abs(vmax_err_lsb) ge abs(vmin_err_lsb)) + abs(vmin_err_lsb)*(abs(vmax_err_lsb) lt abs(vmin_err_lsb))
* k0 and k1 are about 2 Cs/Ci = 0.5
print k0 k1 fit_dev_uv vmin_line_v vmax_line_v
print vmin_pin_v vmin_eff_v vmax_pin_v vmax_eff_v
print vmax_err_lsb vmin_err_lsb step_err_lsb
.endc
.end
