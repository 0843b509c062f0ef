# altcolsd: a column-parallel first-order delta-sigma ADC for a logarithmic camera (SKY130)

altcolsd is one column of a column-parallel ADC hard macro for an automotive wide-dynamic-range logarithmic
camera chip on SKY130: a first-order switched-capacitor delta-sigma modulator with a fully differential
folded-cascode OTA and differential-difference-amplifier common-mode feedback, clocked at 10 MHz, decimated
at OSR 256 by a triangular (sinc^2) window into one 16-bit word a pixel row (512 cycles, 19.5 k rows/s). It
has a power-down pin with a defined wake-up, and runs from 1.62 to 1.98 V over -40 to 105 C.

**The datasheet is doc/datasheet.md**: ports, frame rules, operating conditions, every row of the
specification with its figure and the run that made it, and the main curves.

Every block is on transistors (xschem leaf cells, SPICE above them) and the column logic in SystemVerilog runs
in the transistor benches through ngspice's d_cosim with Icarus. The integrator core (OTA, CMFB, transmission
gates, Cs, Ci and Cc as cap_mim_m3_1 units, reset switches) is drawn in layout/integrator.tcl, 20.00 um wide,
and every bench that holds the integrator simulates its extraction. A real-number SystemVerilog model of the
modulator (model/, doc/model.md) takes its parameters from block simulations at each corner and gives the SNDR
rows; it agrees with the transistors within one count of 256 at three DC levels. The decimator has a
self-checking bench around the model (tests/logic/tb_dec.sv), and goes through the kit's OpenROAD flow
(flow/, doc/flow.md): col_logic routed in a 20 um column, coef_gen once for the array.

## Block diagram

```
 VMAX VMIN                                  VDDA            VDDD
  |    |                                     |               |
  |    +---------------------------+   +-----------+   +-------------+
  |    | vcmi = VMIN               |   | comparator|   | col_logic   |-- WORD[15:0]
  v    v                           |   | double-   |   | accumulator |-- READY
VIN ->[ integrator: Cs 1 unit,     |-->| tail latch|-->| wake counter|-- BIT
      | Ci 4 units, Cc 2 units a   |vop| + SR latch|BIT| rst_int     |
      | side; tgates, 1-bit DAC    |von| clk = phi1|   +-------------+
      | ota (folded cascode)       |   +-----------+     ^   ^    ^
      | cmfb (DDA, pairs on vcmo)  |        ^            |   |    |
      +----------------------------+        |   COEF[8:0], FIRST, LAST (shared coef_gen)
          ^ phases, rst_int   ^ biases, vcmo = VDDA/2
 CLK ->[ phasegen: phi1 phi2 phi1d phi2d, DAC gating after BIT is valid ]   ROW, PD, CLK -> coef_gen
 PD  ->[ bias: beta multiplier, start-up, PD, vcmo, mirrors ]
 IBIAS->[ column-load mirror x5, PD opens it ] -> sinks 10 uA from VIN (pixel follower load)
```

| block | file | what it is |
|---|---|---|
| bias | cells/bias.sch | beta multiplier (res_high_po), start-up, power-down of every branch, VCMO = VDDA/2 from two LVT PMOS diodes, 2 uA outputs, x5 IBIAS column-load mirror |
| ota | cells/ota.sch | fully differential folded cascode, pfet_01v8_lvt input pair, LVT PMOS cascodes |
| cmfb | cells/cmfb.sch | differential-difference amplifier: pair 1 OUTP vs VCMO, pair 2 OUTN vs VCMO, degenerated, into the OTA's CM control |
| tgate | cells/tgate.sch | LVT transmission gate with its local inverter |
| comparator | cells/comparator.sch | double-tail latched comparator clocked by phi1, NAND SR latch (see below) |
| phasegen | cells/phasegen.sch | non-overlapping phi1/phi2 with delayed copies; the DAC gates close only after BIT is valid and open first |
| integrator | spice/integrator.spice, layout/integrator.tcl | single-input differencer and integrator, g = Cs/Ci = 1/4, reset to vcmi; the drawn core |
| modulator | spice/modulator.spice | bias + phasegen + integrator + comparator |
| altcolsd | spice/altcolsd.spice | modulator + the logic through d_cosim (bridges at the logic supply, 0.3 ns edges) |
| col_logic, coef_gen | rtl/*.sv | accumulator, saturation, WORD/READY, wake and per-window reset; shared triangular coefficients |

**The comparator is not the StrongARM the specification names** (design review T9). The column uses a
double-tail latched comparator, a StrongARM-family latch whose input stage and latch have tails of their
own. A StrongARM with an NMOS input pair took 17 to 20 ns to decide +/-1 mV at a 0.6 V input CM at ss_cold
against 8 ns allowed, because the whole latch current passes a pair in weak inversion; wider pairs and
minimum latch devices reached only 8.4 and 11.8 ns. The double-tail latch decides +/-1 mV in 3.04 ns with ss
transistors at -40 C and 1.62 V, and in at most 3.43 ns at the crossings of the corners, at the 1.595 V
bottom of the ripple (cmp bench, make crossings, schematic), with no wrong decision.

## Results

The CI run of 2026-12-21 on commit 50a762a (`.ci/run` on a clean clone with an empty HOME): exit 0 in 5834 s
(97 minutes) and 522 CPU-minutes on 8 cores, with a second whole sign-off run (the release run below) on the
same machine for its last hour. `signoff run` ended SIGNOFF PASS on all three configurations:
signoff/altcolsd.toml (26 of 26 rows met, 3 planted faults caught), signoff/integrator.toml (DRC, LVS,
extraction and settling on the drawn core, its layout fault caught) and signoff/crossings.toml. Every row's
figure, its run and where it comes from are in the datasheet (doc/datasheet.md). The main ones:

| row | limit | worst figure | from |
|---|---|---|---|
| settle | <= 45 ns | 40.3 ns at ss_hot | extracted |
| pm_ota, pm_cmfb | >= 55 deg | 69.1, 62.2 deg at ff_cold | schematic |
| psrr | >= 50 dB | 54.7 dB, worst of 20 mismatch samples | schematic |
| wake | <= 2 us | 1.323 us at ss_cold | extracted |
| i_active, i_pd | <= 120 uA, <= 2 uA | 44.4 uA, 0.041 uA | extracted |
| sndr (-3 dBFS, OSR 256) | >= 60 dB (stretch 66) | 69.6 dB at ff_hot (69.6-71.1) | model |
| conversion, conversion_rows | <= 256 LSB | 54.4 LSB, 110.2 LSB at tt | extracted |
| agree | <= 2 counts | 1 count at every corner | extracted against model |
| flow_setup, flow_hold, flow_drc | >= 0 ns, 0 | 1.842 ns, 0.103 ns, 0 | routed |

Planted faults, each caught: tests/faults/ota_pair_bulk_on_tail.patch (pm_cmfb fails),
tests/faults/ota_cascode_gate_on_ib.patch (the OTA's gain in the model's block run collapses; sndr fails),
tests/faults/bit_on_rise.patch (BIT registered on CLK rise; dec_bench fails) and tests/faults/fold_sink_via.patch
(LVS fails in signoff/integrator.toml).

`signoff run signoff/altcolsd.toml --release`, on a second clean clone of the same commit with 4 cores, is
recorded in doc/runs.md (Release run).

## The drawn core

![the integrator core, drawn by layout/integrator.tcl](doc/integrator_layout.png)

The integrator core as layout/integrator.tcl draws it with Magic's own sky130 device generators (`make
layout` writes build/layout/integrator.gds; `make png` draws the picture with tools/layout_png.py): 20.00 um
wide and 136.35 um tall (2727 um2), the column pitch. Bottom to top: the cap_mim_m3_1 array (Cc, Ci, Ci,
then dummy / Cs / Cs / dummy, each Ci and Cs unit with a unit at the same pitch on every side that faces into
the array), three rows of transmission gates with m3 buses under each, the NMOS region (CMFB pairs and tail
sinks in common centroid, the OTA's cascodes and interdigitated fold sinks) and the PMOS region in one n-well
(the input pair in one row A B B A A B B A with the tail between its fingers, the current sources and CM
control devices A B B A, the cascodes). The lower branch (INP, OUTN) sits on the left and the upper branch
mirrored on the right; substrate-tap guard columns run up both edges; every port is labelled on metal.
In the CI run of 2026-12-21, signoff/integrator.toml passed DRC (the kit's KLayout deck on one thread, and Magic's full rules),
LVS (netgen, 112 devices a side after parallel devices are merged), the extraction (capacitance only) and its settling row on the extraction at the
five corners, 24.8 to 40.3 ns (worst ss_hot; limit 45 ns), with its planted layout fault caught (SIGNOFF
PASS). Extracted capacitance on the summing nodes: 31.9 fF (INP) and 31.0 fF (INN), 10.8 fF of it to the
opposite output beside Ci; each MIM unit's bottom plate (metal3, about 1 fF to the substrate against 0.3 fF
for the top plate) sits on an output or a switched left plate (design review T8).

## Set-up and the two commands

On a fresh machine of this kind (the EDA tools, the sky130A kit under $PDK_ROOT and the `signoff` command come
with it; `.ci/run` installs what else is missing):

    make rows    # the main job: builds everything, runs the whole column on transistors at tt over three
                 # rows through the pixel, and prints each word beside its ideal (row1_word, row1_ideal, ...)
    make test    # builds everything and passes the tests: the decoders' tests and the logic's benches

The project needs its sign-off command, `signoff`, which comes with this kind of machine: it judges every
row of the specification (signoff/altcolsd.limits.toml, a locked copy), the project's own rows and the drawn
core (signoff/integrator.toml). Only a run whose last line is SIGNOFF PASS is signed off; while rows stand
in signoff/pending the last line is SIGNOFF OPEN, and that is not a sign-off.

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` on each configuration in
signoff/ (altcolsd, crossings, integrator), prints signoff/pending, its wall time and its CPU time (the sum
over every process it ran). The CI run of 2026-12-21 on commit 50a762a took 522 CPU-minutes and 97 minutes on
8 cores. That is over the 200 CPU-minutes CI must keep to and over its 30-minute aim, and at that CPU time a
2-core machine would need about 260 minutes (an estimate), over the two hours CI gets: the item stands in
signoff/pending (ci_cpu_time) with what was tried. Transistor runs of the running modulator are almost all of
it: one row of the whole column takes 18 to 37 CPU-minutes on the extraction and the agreement bench's 768
cycles 27 to 48; the locked rows ask for ten rows of the column and the agreement at five corners.

Other make targets (their runs are kept in Recorded runs of the make targets): `column` (one row), `r3` (the headroom bench over 20
mismatch samples at tt), `crossings` (each block's shortest bench at the crossings of the corners),
`mismatch` (the whole column under mismatch), `noise` and `noise-known` (input-referred noise, and the
referral's known case), `draws` (one device's mismatch drawn three ways), `ron`, `design-runs` (the block
benches no row judges), `layout` and `png` (the drawn core and its picture), `plots` (the two plots below;
needs matplotlib), `dec-bench` (the decimator around the model), `sweep64` and `sweep-fine` (DC levels through
the model and the decimator), `flow` and `flow-figures` (the logic through OpenROAD), `datasheet-plots` (the
datasheet's curves; drawing needs matplotlib, PLOT_PYTHON names a python that has it).

## Plots

![integrator outputs and BIT](doc/waves.png)

![three rows](doc/rows.png)

Both from the extracted integrator core at tt, drawn by tools/plots.py: the integrator's outputs and BIT
over the first cycles after the reset (the waves bench, `make plots`), and the three rows' words beside their
ideals (the rows bench of the CI run of 2026-12-21).

## Where things are

- `cells/` leaf cells (xschem), `spice/` the levels above them, `layout/` the drawn core (Magic Tcl), `rtl/`
  the logic, `model/` the modulator's real-number model and its bench, `flow/` the logic's OpenROAD flow,
  `benches/` ngspice decks (`benches/inc/`: the testbed, the column, the solver options, the noise referral)
  and the model's command bench (benches/modelbench.py), `tools/` the word decoder, the BIT-edge counter, the
  ones-count, the SNDR measurement and the picture scripts (tests in `tests/`), `tests/logic/` the logic's
  benches, `tests/faults/` the planted faults.
- `signoff/altcolsd.toml` the sign-off configuration (it includes the locked `signoff/altcolsd.limits.toml`),
  `signoff/integrator.toml` the drawn core's (DRC, LVS, extraction, settling on the extraction),
  `signoff/crossings.toml` the crossings kept in CI; `signoff/pending` what is not met or not built yet.
- `benches/design.toml` the design benches that no row judges, run by make targets.
- `doc/design_review.rst` the review findings and the runs that show their fixes; `doc/design-notes.md` each
  design failure met (symptom, cause, fix); `doc/runs.md` the recorded make-target runs; `doc/benches.md` and
  `doc/logic.md` what each bench and each logic file does; `doc/model.md` the model; `doc/flow.md` the
  flow; `doc/plots.md` the datasheet's curves and their runs; `doc/datasheet.md` the datasheet.
