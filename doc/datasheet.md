# altcolsd datasheet

altcolsd is one column of a column-parallel analog-to-digital converter for a logarithmic image sensor on
SKY130: a first-order switched-capacitor delta-sigma modulator clocked at 10 MHz, decimated at OSR 256 by a
triangular (sinc^2) window of 512 cycles into one 16-bit word a pixel row, 19.53 k rows/s. The column is
20 um wide, the pitch of the pixel array; its analog core is drawn, the column's logic goes through the
standard-cell flow, and one coefficient generator serves the whole array. It has a power-down pin with a
defined wake-up and runs from 1.62 to 1.98 V over -40 to 105 C.

This document is the guide for a designer who places the macro. Every figure names the run that made it and
says where it comes from:

- **extracted**: transistors, with the drawn integrator core (OTA, CMFB, switches, capacitors) as its layout's
  capacitance-only extraction; the bias cell, phase generator and comparator are schematic (they have no
  layout yet).
- **schematic**: transistors from the xschem leaf cells, no layout.
- **model**: the real-number SystemVerilog model of the modulator (doc/model.md), its parameters taken from
  block simulations at the same corner.
- **RTL** / **routed**: the logic in Icarus Verilog / the logic's routed layout from the OpenROAD flow.
- **estimate**: a figure from an analysis that the simulator cannot make directly (named as such).

Corners: tt (typical models, 1.8 V, 27 C), ss_hot (slow, 1.62 V, 105 C, resistors and capacitors high),
ss_cold (slow, 1.62 V, -40 C), ff_hot (fast, 1.98 V, 105 C, resistors and capacitors low), ff_cold (fast,
1.98 V, -40 C). Whole-column benches add 50 mV peak-to-peak of 10 kHz ripple to VDDA.

## Block diagram

```
 VMAX VMIN                                  VDDA            VDDD
  |    |                                     |               |
  |    +---------------------------+   +-----------+   +-------------+
  |    | vcmi = VMIN               |   | comparator|   | col_logic   |-- WORD[15:0]
  v    v                           |   | double-   |   | accumulator |-- READY
VIN ->[ integrator: Cs 20 fF,      |-->| tail latch|-->| wake counter|-- BIT
      | Ci 80 fF (g = 1/4); tgates,|vop| + SR latch|BIT| rst_int     |
      | 1-bit DAC on VMAX/VMIN     |von| clk = phi1|   +-------------+
      | OTA (folded cascode)       |   +-----------+     ^   ^    ^
      | CMFB (DDA, pairs on vcmo)  |        ^            |   |    |
      +----------------------------+        |   COEF[8:0], FIRST, LAST (one coef_gen for the array)
          ^ phases, rst_int   ^ biases, vcmo = VDDA/2
 CLK ->[ phasegen: phi1 phi2 and delayed copies, DAC gating ]   ROW, PD, CLK -> coef_gen
 PD  ->[ bias: beta multiplier, start-up, PD, vcmo, mirrors ]
 IBIAS->[ column-load mirror x8, PD opens it ] -> sinks 16 uA from VIN (pixel follower load)
```

The modulator is the single-input differencer of "Low-Area Low-Power Delta-Sigma Column and Pixel Sensors"
(A. Mahmoodi, PhD thesis, University of Alberta, 2011), chapter 3, Fig. 3.3: the upper branch samples VIN in
phi1 and takes the reference that BIT chooses in phi2, the lower branch the reverse, so each cycle moves
2 Cs (VIN - vref) onto the two Ci and the ones density is (VIN - VMIN)/(VMAX - VMIN). The comparator is a
double-tail latch, not the StrongARM that the specification names: the StrongARM with an NMOS pair at a
0.6 V input common mode took 17 to 20 ns to decide +/-1 mV at ss_cold against 8 ns allowed (README, design
review T9).

## Ports

| port | direction | domain | meaning |
|---|---|---|---|
| VDDA | supply | 1.62-1.98 V | analog supply |
| VDDD | supply | 1.62-1.98 V | column logic supply |
| VSS | supply | 0 V | the only ground (one substrate tap net) |
| VIN | in | VMIN..VMAX | column line from the pixel's source follower; the macro sinks the follower's 16 uA load from it (8 x IBIAS: the column line must recover from Cs's charge within phi2, design review U6) |
| VMAX, VMIN | in | 1.25 V, 0.55 V | references (span 0.70 V); VMIN is also the integrator's input common mode. Driven from buffers shared by the array: References, below |
| IBIAS | in | 2 uA | reference current into the macro from a PMOS mirror; PD opens its branch so the pin draws nothing |
| CLK | in | VDDD | 10 MHz, 50% duty; phi1 follows CLK high, phi2 CLK low |
| ROW | in | VDDD | row start: one CLK cycle high, sampled on CLK rise (launch it from a register on CLK fall: doc/flow.md) |
| PD | in | VDDD | power-down, high = off, asynchronous; clears the logic, WORD included. Hold PD high while the supplies come up: it is the logic's only reset |
| COEF[8:0], FIRST, LAST | in | VDDD | from the array's one coef_gen: launched on CLK rise, captured on CLK fall |
| BIT | out | VDDA | the modulator's decision, valid from CLK rise + 8 ns to the next CLK rise |
| WORD[15:0] | out | VDDD | the word of the last complete window |
| READY | out | VDDD | high for one CLK cycle (CLK fall to CLK fall) each time WORD is loaded |

coef_gen (rtl/coef_gen.sv) has CLK, PD and ROW in and COEF[8:0], FIRST and LAST out: after ROW, COEF = n + 1
for n = 0..255, 511 - n for n = 256..510 and 0 at n = 511 (the sum is 65536), FIRST high at n = 0 and LAST at
n = 511.

## Conversion and frame rules

- WORD = sum over the 512-cycle window of BIT x COEF, saturating at 65535: WORD = 65536 (VIN - VMIN)/(VMAX - VMIN)
  for a DC input; for a moving input, the window's coefficients applied to (VIN - VMIN)/(VMAX - VMIN) as the
  integrator samples it (the mean of its two samples a cycle, with VIN, VMAX and VMIN read 5 ns before the falls
  of P1D and P2D, before the switches' kick): tools/words.py.
- A window starts at the CLK rise where ROW is sampled and ends 512 cycles later; READY rises at its last CLK
  fall, 511.5 cycles after that rise, and WORD holds until the next load.
- The integrator is cleared in the first cycle of every window, so an over-range row leaves no trace in the
  next (second review of the plan, case 3).
- The first ROW after PD falls comes at least 16 CLK cycles later. The logic holds the integrator in reset for
  2 + 12 cycles after PD's release; a window that starts earlier gets no READY (the logic itself accepts a ROW
  from the 14th rise on: tests/logic/tb_dec.sv).
- A ROW inside a window restarts it; the cut window gets no READY.
- PD clears WORD: raise PD no sooner than one row after the last READY, once WORD has been read.
- Two equal words in a row each get their READY.

| event (CLK rises at 0) | time | source |
|---|---|---|
| phi1 (sampling, comparator decision) | about 1.5 to 50.5 ns | phasegen |
| BIT valid | CLK rise + 8 ns at most | comparator: 3.04 ns at ss_cold, 3.43 ns at worst crossing (make crossings, schematic) |
| col_logic reads BIT, COEF, FIRST, LAST | CLK fall (50 ns) | RTL |
| phi2 (integration) | about 52 to 100 ns | the integrator settles to 0.1% within 45 ns |

## Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 V | 1.8 V | 1.98 V | benches add 50 mV peak-to-peak, 10 kHz on VDDA |
| temperature | -40 C | 27 C | 105 C | |
| CLK | | 10 MHz | | 50% duty, 1 ns edges |
| VMAX / VMIN | | 1.25 / 0.55 V | | benches drive each through 100 Ohm with 1 pF |
| IBIAS | | 2 uA | | benches: from a kit PMOS mirror on a supply at the corner's VDD |
| VIN | VMIN | | VMAX | a row 100 mV beyond VMAX recovers in the next row |
| column line | | 1.5 pF | | benches: a 5 V nfet source follower on a 3.3 V pixel supply, 16 uA |

## References

The array's columns share VMAX and VMIN. Each column draws about 14 fC from the reference that BIT selects at each
DAC event, in a spike at the phase's start; 1000 columns draw a mean of up to about 69 uA from VMAX into VMIN,
depending on the image. What a column samples is the line at the end of its phase, so the line must settle from
those spikes within the phase (about 47 ns), with the time constant of its resistance and the array's switched
capacitance (about 20 pF of Cs behind their switches, plus the line's own). `make refload` (benches/refload.sp,
design review U8, doc/runs.md) converts one row at 0.211 of the span with the extracted column at the far end of a
line (all of its resistance lumped ahead of the column, 5 pF at the column) and the other 999 columns switching
in step with it, the word's ideal taken at the buffer's outputs; at tt:

| resistance from the buffer's output to the column | word error against the unloaded line | from |
|---|---|---|
| 30 Ohm | +2.2 LSB | extracted, make refload |
| 100 Ohm | +1.5 LSB | extracted, make refload |
| 200 Ohm | +62 LSB | extracted, make refload |
| 300 Ohm | +187 LSB | extracted, make refload |

| requirement | value, for the references' share of 16 LSB of the word error | basis |
|---|---|---|
| line resistance from the buffer to the farthest column (for VMAX and for VMIN) | 140 Ohm or less (100 Ohm with margin) | interpolated between the 100 and 200 Ohm runs (the settling residual goes as exp(-T/RC)): an estimate |
| line capacitance with the array's Cs | the runs' 5 pF plus 20 pF; more capacitance needs proportionally less resistance (R C at most about 3.5 ns) | estimate from the same runs |
| buffer output resistance | 100 Ohm moved the word and its ideal at the buffer together, within 2.4 LSB; the buffer's own output error at the end of each phase counts in the buffer's budget | extracted, make refload |

The bench is a lumped worst case (the whole line ahead of the farthest column; a uniformly loaded line drops half
as much there); no line was drawn, and the image dependence of the mean current (a bright row against a dark one)
was not swept.

## Performance

All figures below are from the CI run of 2026-12-21 on commit f6955b1 (`.ci/run` on a clean clone with an empty
HOME, the landing CI's ngspice, exit 0; `signoff run signoff/altcolsd.toml` ended SIGNOFF PASS, 27 of 27 rows
met, 3 planted faults caught), unless the row says otherwise. Every row that the drawn core serves is judged on
its extraction.

| row | limit | figure (worst, and the range over the corners or samples) | corners | from |
|---|---|---|---|---|
| settle: integrator settles to 0.1% of a full-scale step, against the settled value of a 250 ns phi2 | <= 45 ns | 42.5 ns at ss_hot (25.4-42.5); the error left where a normal phi2 ends 56-720 ppm | all five | extracted |
| pm_ota: OTA differential loop phase margin (lower of phi1, phi2) | >= 55 deg | 73.8 deg at ff_cold (73.8-76.8) | all five | extracted |
| pm_cmfb: common-mode loop phase margin | >= 55 deg | 65.1 deg at ff_cold (65.1-74.9) | all five | extracted |
| psrr: differential PSRR at 10 kHz, hold configuration, untrimmed | >= 50 dB | 53.6 dB, the worst of 20 fixed-seed mismatch samples (53.6-84.7) | tt | extracted |
| wake: PD fall to the first valid bit, VCMO, IB_OTA, IB_CMFB, the outputs' CM and VIN within 1% | <= 2 us | 1.323 us at ss_cold (1.3205-1.3228); the five quantities within 1% 0.21-0.51 us after PD falls | all five | extracted |
| i_active: I(VDDA) + I(IBIAS), average over a row | <= 120 uA | 49.9 uA (the pixel's 16 uA load comes from the pixel supply) | tt | extracted |
| i_pd: the same in power-down, clock stopped | <= 2 uA | 0.057 uA | ff_hot | extracted |
| sndr: -3 dBFS 1030 Hz sine, OSR 256, 50 mV ripple on VDDA | >= 60 dB | 70.0 dB at ff_hot (70.0-70.9) | all five | model, parameters from the extraction |
| sndr_stretch (stretch) | >= 66 dB | 70.0 dB at ff_hot | all five | model |
| ripple_loss (stretch): SNDR without less with the ripple | <= 1 dB | 0.026 dB at tt (0-0.026) | all five | model |
| conversion: one row at 0.618 of the span after wake-up, abs(WORD - ideal) | <= 256 LSB | 42.3 LSB at ff_cold (11-42.3) | all five | extracted |
| conversion_rows: rows at 0.038, 0.382, 0.962 of the span through the pixel | <= 256 LSB | 20.5 LSB (the rows read +20.5, +1.1 and -5.6 LSB) | tt | extracted |
| startup: bias within 1% after a 10 us supply ramp or a 10 ns edge | <= 2 us | 0.420 us at ff_hot (0.372-0.420) | all five | schematic |
| agree: ones-count over 256 cycles, transistors against the model, three DC levels | <= 2 counts | 1 count at every corner | all five | extracted against model |
| core_width: the drawn OTA, CMFB and integrator core | <= 20 um | 20.00 um | layout | drawn |
| core_area (stretch, reported) | | 3064.7 um2 (20.00 x 153.24 um) | layout | drawn |
| dec_bench: decimator around the model, words that differ from the bench's own sum | 0 | 0 | logic | model and RTL |
| dec_reset: output bits unknown after reset | 0 | 0 | logic | RTL |
| flow_setup: worst setup slack, slow and fast, 5% derate | >= 0 ns | 1.842 ns (col_logic, ss_n40C_1v60) | flow | routed |
| flow_hold: worst hold slack | >= 0 ns | 0.103 ns (col_logic, ff_n40C_1v95) | flow | routed |
| flow_drc: detailed-route and antenna markers | 0 | 0 | flow | routed |

The project's own rows, in the same run:

| row | limit | figure | corners | from |
|---|---|---|---|---|
| step_ref: the drawn core's effective VMAX and VMIN against the pins (one-cycle open-loop steps) | <= 32 LSB | 20.6 LSB at ff_hot (1.3-20.6) | all five | extracted |
| overrange_recovery: a row 100 mV above VMAX, then a row at 0.99 of the span | <= 256 LSB | 4.3 LSB (the first row drove the integrator to 1.75 V differential) | tt | extracted |
| headroom_mismatch: every OTA output device above Vdsat at full swing, 20 samples | >= 0 V | 0.083 V at ss_cold (0.083-0.204) | ss_hot, ss_cold, ff_hot, ff_cold | schematic |
| dac_overlap: the DAC gates never both on | 0 ns | 0 | all five | extracted |
| bit_edges (column, rows, power, over-range, wake): BIT edges outside the decision window | 0 | 0 | as each bench | extracted |
| headroom at the crossings of the corners (signoff/crossings.toml) | >= 0 V | passed (SIGNOFF PASS) | three crossings | schematic |
| settle on the drawn core alone, with DRC, LVS and extraction (signoff/integrator.toml) | <= 45 ns | 42.5 ns at ss_hot; DRC and LVS clean, two faults caught (SIGNOFF PASS) | all five | extracted |

Other figures, from make targets and runs recorded in doc/runs.md (each named there):

| quantity | figure | from |
|---|---|---|
| input-referred noise per sample | 0.41-0.60 mV rms over the five corners, 0.50 mV at tt (the model bench's noise runs in the CI run) | extracted, an estimate from .noise |
| per-column offset, before trim | sigma 143-155 LSB (about 1.6 mV) at ss_cold and ff_hot, 8 samples, on the core before its redraw (`make mismatch`; the difference of two words within 59-77 LSB of the plain-average ideal); the present core's offset is larger and has not been measured by the project | extracted, the core before its redraw |
| DC word error through the model and the decimator | 64 LSB worst of 64 levels (near 1/2 of the span), 12 LSB or less away from simple fractions; 118 LSB within 1/500 of the span's ends (`make sweep64`, `make sweep-fine`) | model and RTL |
| comparator decision, +/-1 mV | 3.04 ns at ss_cold, 3.43 ns at the worst crossing of the corners (`make crossings`) | schematic |
| logic areas | col_logic 20 x 280 um (2993 um2 of cells); coef_gen 60.4 x 60.4 um, one an array (CI run's flow bench) | routed |

Ranges in brackets are over the corners or samples that the row names.

### Main curves

Each curve comes from a run at tt made by `make datasheet-plots` on 2026-12-21 (commit f6955b1); doc/plots.md names the run of
each and checks each against the figure its bench printed.

![SNDR against input level](sndr_level.png)

SNDR against input level (model, tt). Above about -20 dBFS the SNDR follows the level; at -3 dBFS it reads
70.3 dB. Below about -50 dBFS it falls away: a small, slow sine never moves the first-order loop's
mid-scale limit cycle by a whole step within its half period. An ideal integrator does the same (doc/plots.md).
A pixel row is a DC level, for which the DC word error below is the figure that serves a camera.

![output spectrum](spectrum.png)

The bitstream's spectrum at -3 dBFS (model, tt; 2^18 cycles, Blackman-Harris window): first-order noise
shaping, 20 dB a decade, and the 19.53 kHz band edge.

![word error against DC level](word_error.png)

Word error against DC level through the model and the decimator (`make sweep64`, model with typical
parameters): the first-order loop's pattern error peaks near simple fractions of the span (64 LSB near 1/2,
62 LSB near full scale with the typical noise) and stays within 12 LSB elsewhere; a 4096-level sweep (`make
sweep-fine`) finds 118 LSB within 1/500 of the span's ends. The transistor column reads within
11-42.3 LSB at 0.618 of the span at the five corners and within 20.5 LSB at three levels at tt
(extracted, CI run of f6955b1). Mismatch adds a per-column offset that the planned per-column trim removes:
sigma 143-155 LSB at ss_cold and ff_hot, 8 samples, on the core before its redraw (make mismatch, extracted); the
present core's offset is larger and has not been measured by the project.

![settling step](settle.png)

The integrator's full-scale step at tt in a phi2 held 250 ns (extracted): within 0.1% of 0.35 V of its settled
value 33.5 ns after phi2 rises, before a normal phi2 ends at 47 ns (settle bench).

![loop gain and phase](loop_gain.png)

Loop gain and phase of the drawn core's differential loop and of its common-mode loop at tt (extracted, stb
bench through tools/probe.py): the differential loop crosses 0 dB at 33 MHz in phi2 with 76 degrees of margin,
the common-mode loop at 12.4 MHz with 70 degrees.

![supply current](power.png)

Analog supply current of one column through power-down, wake-up and running at tt (extracted, wake bench):
about 1 nA in power-down, 49.8 uA running; the first valid bit 1.32 us after PD falls.

![the drawn integrator core](integrator_layout.png)

The integrator core, 20.00 x 153.24 um (layout/integrator.tcl, Magic; doc/layout.md).

## The logic

| block | die | cells | of which registers | worst setup / hold slack | run |
|---|---|---|---|---|---|
| col_logic | 20 x 280 um | 332 | 42 | 1.842 / 0.103 ns | CI run's flow bench; cells from `make flow` (routed) |
| coef_gen (one an array) | 60.4 x 60.4 um | 196 | 23 | 3.382 / 0.108 ns | CI run's flow bench; cells from `make flow` (routed) |

Timed at ss_n40C_1v60 and ss_100C_1v60 (slow) and ff_n40C_1v95 (fast) with a 5% derate, for an array of
1000 columns with +/-10 ns of CLK skew between coef_gen and a far column (doc/flow.md).

## What is not covered

- The bias cell, phase generator and comparator are not drawn; their wires are estimates. The headroom rows bias
  the schematic OTA (their bench reads devices by name).
- Noise comes from .noise, not from a periodic noise analysis (ngspice has none): an estimate.
- The model leaves out slewing and signal-dependent charge injection (doc/model.md). The 0.2% gain excess that
  the landed column seemed to show was the plain-average ideal and the VMIN DAC gates' coupling (design review
  U3, U4); the three rows now read +20.5, +1.1 and -5.6 LSB (CI run of f6955b1, extracted).
- The per-column offset is untrimmed: sigma 143-155 LSB (about 1.6 mV at the input) on the core before its
  redraw (make mismatch); the present core's offset is larger and has not been measured by the project. The trim
  and the column multiplexer for shared pixels come later.
- The full array (1000 columns, the CLK spine, the shared references) is not simulated; the flow's
  constraints carry its budget.
