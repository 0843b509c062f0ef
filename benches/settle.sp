* settle: integrator settling to 0.1% of a full-scale step, against the settled value of a long phi2
* the corner's models come from signoff (signoff sim, signoff run)
* the pixel model drives VIN, loaded by the bias cell's x8 IBIAS mirror, so the column line's kick and
* recovery are in the step (design review R6)
.include inc/testbed.inc
.include ../spice/integrator.spice
* Four tests, one clean phi1 each and then a phi2 held 250 ns, so that the output's settled value is read at
* the end of the same phi2 (a tail still moving at the end of a normal phi2 can't drag the reference with it).
* The first test once the bias has settled (0.4 us at the latest); between tests RST holds the integrator
* cleared while the pixel moves (the column line slews its 0.7 V step in about 0.1 us and settles in 0.2 us
* more; C and D share their level). BIT is forced from the bench to pick the DAC level:
*   A (phi1 1.01 us): VIN at 0.99 of the span (1.243 V), DAC VMIN: step +(2 Cs/Ci)(VIN - VMIN), about +0.35 V
*   B (phi1 1.71 us): VIN at 0.01 of the span (0.557 V), DAC VMAX: about -0.35 V
*   C (phi1 2.41 us): VIN at 0.9 V (0.5 of the span), DAC VMAX: about -0.17 V (switches near mid-scale, review R4)
*   D (phi1 2.91 us): VIN at 0.9 V, DAC VMIN: about +0.17 V
vxph XPH 0 pwl(0 {1e-15*(pwr(10, 7*0.99) - 1)} 1.35u {1e-15*(pwr(10, 7*0.99) - 1)}
+ 1.36u {1e-15*(pwr(10, 7*0.01) - 1)} 2.05u {1e-15*(pwr(10, 7*0.01) - 1)}
+ 2.06u {1e-15*(pwr(10, 7*0.5) - 1)})
vbit bit_src 0 pwl(0 0 1.35u 0 1.351u {vdd} 2.75u {vdd} 2.751u 0)
rbit bit_src BIT 1k
vrst rst_src 0 pwl(0 {vdd} 0.98u {vdd} 0.981u 0 1.33u 0 1.331u {vdd} 1.68u {vdd} 1.681u 0 2.03u 0 2.031u {vdd}
+ 2.38u {vdd} 2.381u 0 2.73u 0 2.731u {vdd} 2.88u {vdd} 2.881u 0 3.23u 0 3.231u {vdd})
rrst rst_src RST_IN 100
* the phase generator's clock: the testbed's 10 MHz CLK, held low from the middle of each test's phi2 for two
* more periods (hold, 1 ns edges inside CLK's low half), so that phi2 lasts 2.5 periods (about 250 ns) and then
* ends on a CLK rise like any other; every other cycle, the normal phi2 before each test among them, is as the
* testbed makes it
vhold hold 0 pwl(0 0 1.085u 0 1.086u 1 1.285u 1 1.286u 0 1.785u 0 1.786u 1 1.985u 1 1.986u 0
+ 2.485u 0 2.486u 1 2.685u 1 2.686u 0 2.985u 0 2.986u 1 3.185u 1 3.186u 0)
bclk clkh_src 0 V = v(clk_src)*(1 - v(hold))
rclkh clkh_src CLKH 100
vpd pd 0 dc 0
xbias VDDA 0 pd IBIAS VIN VCMO IB_OTA IB_CMFB bias
xph VDDA 0 CLKH pd RST_IN BIT P1 P1D P2 P2D P1H P1L P2H P2L RST phasegen
xdut VDDA 0 VIN VMAX VMIN P1 P1D P2 P2D P1H P1L P2H P2L RST IB_OTA IB_CMFB VCMO OUTP OUTN integrator
* the comparator as the integrator's load, its outputs on about one gate each
xcmp VDDA 0 OUTP OUTN P1 pd Q QB comparator
cq Q 0 5f
cqb QB 0 5f
.options method=gear reltol=1e-4 klu
* 0.5 ns at most between points: the settling tail is read to 0.35 mV
.tran 0.1n 3.22u 0 0.5n
.control
save OUTP OUTN P2 VDDA
run
.endc
.include inc/settle_measure.inc
.control
* for the datasheet's settling plot (tools/datasheet_plots.py settle): OUTP - OUTN, P2 and VDDA at the solver's
* own points
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod P2 VDDA
.endc
.end
