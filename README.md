# altcolsd: a column-parallel first-order delta-sigma ADC for a logarithmic camera (SKY130)

altcolsd is one column of a column-parallel ADC hard macro for an automotive wide-dynamic-range logarithmic
camera chip on SKY130: a first-order switched-capacitor delta-sigma modulator with a fully differential
folded-cascode OTA and differential-difference-amplifier common-mode feedback, clocked at 10 MHz, decimated
at OSR 256 by a triangular (sinc^2) window into one 16-bit word a pixel row (512 cycles, 19.5 k rows/s). It
has a power-down pin with a defined wake-up, and runs from 1.62 to 1.98 V over -40 to 105 C.

This is the first cut: every block on transistors (xschem leaf cells, SPICE above them), the column logic in
SystemVerilog running in the transistor benches through ngspice's d_cosim with Icarus, and a bench for every
transistor row of the specification. Nothing is drawn yet; every figure below is from the schematic.

## Block diagram

```
 VMAX VMIN                                  VDDA            VDDD
  |    |                                     |               |
  |    +---------------------------+   +-----------+   +-------------+
  |    | vcmi = VMIN               |   | comparator|   | col_logic   |-- WORD[15:0]
  v    v                           |   | double-   |   | accumulator |-- READY
VIN ->[ integrator: 2 Cs, 2 Ci MIM |-->| tail latch|-->| wake counter|-- BIT
      | tgates, 1-bit DAC          |vop| + SR latch|BIT| rst_int     |
      | ota (folded cascode)       |von| clk = phi1|   +-------------+
      | cmfb (DDA, pairs on vcmo)  |   +-----------+     ^   ^    ^
      +----------------------------+        ^            |   |    |
          ^ phases, rst_int   ^ biases, vcmo|   COEF[8:0], FIRST, LAST (shared coef_gen)
 CLK ->[ phasegen: phi1 phi2 phi1d phi2d, DAC gating ]   ROW, PD, CLK -> coef_gen
 PD  ->[ bias: beta multiplier, start-up, PD, vcmo, mirrors ]
 IBIAS->[ column-load mirror x5, PD opens it ] -> sinks 10 uA from VIN (pixel follower load)
```

| block | file | what it is |
|---|---|---|
| bias | cells/bias.sch | beta multiplier (res_high_po), start-up, power-down of every branch, vcmo stack, 2 uA outputs, x5 IBIAS column-load mirror |
| ota | cells/ota.sch | fully differential folded cascode, pfet_01v8_lvt input pair, 21.7 uA at tt |
| cmfb | cells/cmfb.sch | differential-difference amplifier: pair 1 OUTP vs vcmo, pair 2 OUTN vs vcmo, degenerated, into the OTA's CM control |
| tgate | cells/tgate.sch | LVT transmission gate with its local inverter |
| comparator | cells/comparator.sch | double-tail latched comparator (StrongARM family) clocked by phi1, NAND SR latch |
| phasegen | cells/phasegen.sch | non-overlapping phi1/phi2 with delayed copies, DAC gating by BIT, rst_int buffer |
| integrator | spice/integrator.spice | single-input differencer and integrator (Cs 20 fF, Ci 60 fF as cap_mim_m3_1 units), reset to vcmi |
| modulator | spice/modulator.spice | bias + phasegen + integrator + comparator |
| altcolsd | spice/altcolsd.spice | modulator + the logic through d_cosim (bridges at the logic supply, 0.3 ns edges) |
| col_logic, coef_gen | rtl/*.sv | accumulator, saturation, WORD/READY, wake and per-window reset; shared triangular coefficients |

## Results

Every figure is from the schematic (leaf cells' xschem netlists in ngspice 45 with the sky130A models and
estimated wire loads; nothing is extracted yet). The rows' figures were made by the CI run of 2026-12-20:
`.ci/run` on a clean clone with an empty HOME, whose `signoff run signoff/altcolsd.toml` ended SIGNOFF OPEN
with 12 of 19 rows passed and the other 7 on the pending list (the parts not built yet); the circuits and
benches are those of this commit. The range in brackets is over the corners the row names.

| row (specification) | limit | figure | worst, CI run | corners |
|---|---|---|---|---|
| settle | <= 45 ns | settle.t_settle_ns | 33.0 ns at ff_hot (21.4-33.0) | all five |
| pm_ota | >= 55 deg | stb.pm_dm_deg (lower of phi1, phi2) | 62.6 deg at ff_cold (62.6-65.2) | all five |
| pm_cmfb | >= 55 deg | stb.pm_cm_deg (lower of phi1, phi2) | 67.8 deg at ff_cold (67.8-80.1) | all five |
| psrr | >= 50 dB, 20 mismatch samples | psrr.psrr_db | 54.1 dB, sample 15 (54.1-102.7) | tt |
| wake | <= 2 us | wake.t_wake_us | 1.323 us at ss_cold (1.320-1.323) | all five |
| i_active | <= 120 uA | power.i_active_ua | 42.8 uA (I(VDDA) 40.8 + I(IBIAS) 2.0; the pixel's 10.1 apart) | tt |
| i_pd | <= 2 uA | pd.i_pd_ua | 0.047 uA (VDDA 0.042 + IBIAS 0.005) | ff_hot |
| conversion | <= 256 LSB | column.word_err_lsb | 201 LSB at ff_cold (16.1-201; tt 16.4) | all five |
| conversion_rows | <= 256 LSB | rows.word_err_lsb | 37.8 LSB (0.038, 0.382, 0.962 of the span: 2574 vs 2611.2, 25041 vs 25079, 62933 vs 62941) | tt |
| startup | <= 2 us | startup.t_bias_us | 0 us: within 1% before the 10 us ramp ends | all five |
| dec_reset | 0 bits | dec_reset.unknown_outputs | 0 | (logic, Icarus) |
| overrange_recovery (project row) | <= 256 LSB | overrange.row2_err_lsb | 2.7 LSB (row 1, 100 mV above VMAX, reads 65534) | tt |
| sndr; stretch: sndr_stretch, ripple_loss | >= 60 dB | model.* | not built: the model is stage 3 (pending) | |
| agree | <= 2 counts | agree.count_err | not built: needs the model (pending) | |
| core_width; stretch: core_area | <= 20 um | integrator.* | not built: the core is not drawn yet (pending) | |
| dec_bench | 0 words | dec_tb.failures | not built: needs the model (pending) | |
| flow_setup, flow_hold, flow_drc | >= 0 ns, 0 | flow.* | not built: the OpenROAD flow is stage 3 (pending) | |

Other figures (design benches, `benches/design.toml`, schematic): R_on of the VIN switch 16.7 kOhm worst at
ss_cold (tau 0.33 ns); comparator decision 3.0 ns at ss_cold; phase non-overlap 1.10-2.45 ns in the running column (CI, wake); OTA gain at
+/-0.47 V at least 67.8 dB over 20 mismatch samples; input-referred noise per sample about 2.2 mV at tt
(an estimate from .noise, over its 1.0 mV budget). doc/runs.md records them (sim runs, signoff sim).

## Set-up and the two commands

On a fresh machine of this kind (the EDA tools, the sky130A kit under $PDK_ROOT and the `signoff` command come
with it; `.ci/run` installs what else is missing):

    make rows    # the main job: builds everything, runs the whole column on transistors at tt over three
                 # rows through the pixel, and prints each word beside its ideal (row1_word, row1_ideal, ...)
    make test    # builds everything and passes the tests: the word decoder's tests and the logic's benches

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending. It needs the project's sign-off command `signoff`, which judges every
row of the specification; only a run whose last line is SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN. Measured CI time: 1862 s (31 minutes) on 8 cores, of which
the rows bench alone takes about 25 minutes; the whole run is about 150 CPU-minutes, so a 2-core
machine needs about 80 minutes (an estimate from the CPU time, not measured).

Other make targets: `column` (one row), `r3` (design review R3 over 20 mismatch samples), `ron` (R4),
`design-runs` (the block benches no row judges), `plots` (the two PNGs below; needs matplotlib).

## Plots

![integrator outputs and BIT](doc/waves.png)

![three rows](doc/rows.png)

Both were drawn by tools/plots.py from runs of the benches waves and rows at tt (schematic), the runs
that `make plots` repeats.

## Where things are

- `cells/` leaf cells (xschem), `spice/` the levels above them, `rtl/` the logic, `benches/` ngspice decks
  (`benches/inc/testbed.inc`: supplies with ripple, references, clock, IBIAS mirror, pixel model),
  `tools/words.py` the word decoder (tests in `tests/test_words.py`), `tests/logic/` the logic's benches.
- `signoff/altcolsd.toml` the sign-off configuration (it includes the locked `signoff/altcolsd.limits.toml`);
  `signoff/pending` what is not met or not built yet, with what was seen.
- `benches/design.toml` the design benches that no row judges, run by make targets.
- `doc/design-notes.md` each design failure met (symptom, cause, fix); `doc/design-review.md` the review
  findings and the runs that show their fixes; `doc/runs.md` the recorded make-target runs.
