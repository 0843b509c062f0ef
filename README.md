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
 IBIAS->[ column-load mirror x8, PD opens it ] -> sinks 16 uA from VIN (pixel follower load)
```

| block | file | what it is |
|---|---|---|
| bias | cells/bias.sch | beta multiplier (res_high_po), start-up, power-down of every branch, VCMO = VDDA/2 from two LVT PMOS diodes, 2.4 uA outputs (1.2 times the core), x8 IBIAS column-load mirror |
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

**The column load is not the architecture's 10 uA** (design review U6). The macro sinks 16 uA from VIN (an x8
IBIAS mirror), and the OTA and CMFB run at 1.2 times the bias core's current. Judged against its settled value, the
integrator's full-scale step at ss, 105 C read 51.1 ns against 45 ns: Cs's charge dips the column line by about
16 mV at the start of phi2, and at 10 uA the pixel follower recovers with a time constant of 14.8 ns there. At 16
uA, with the OTA's current raised, it settles in 42.5 ns (extracted). The extra 6 uA a column comes from the pixel
supply, not VDDA (design notes, settling against the settled value).

## Results

The CI run of 2026-12-21 on commit f6955b1 (`.ci/run` on a clean clone beside a read-only copy of ../shared, an
empty HOME, the landing CI's ngspice): exit 0 in 3409 s (56.8 minutes) and 328.0 CPU-minutes on 8 cores, alone on
the machine. `signoff run` ended SIGNOFF PASS on all three configurations: signoff/altcolsd.toml (27 of 27 rows
met, 3 planted faults caught), signoff/integrator.toml (DRC, LVS, extraction and settling on the drawn core, two
faults caught) and signoff/crossings.toml. signoff/pending was empty in that run; it now names one open part
(headroom_extracted: the headroom rows still bias the schematic OTA). Every row's figure, its run and where it comes
from are in the datasheet (doc/datasheet.md). The CI run of 2026-12-22 on commit 994bf67 (the same conditions)
printed the same worst figure for every row (its report.json) and ended SIGNOFF PASS on all three configurations, with
headroom_extracted open in signoff/pending. Every row that the drawn core serves is judged on its extraction
(design review U1, U2); the main ones:

| row | limit | worst figure | from |
|---|---|---|---|
| settle, against the settled value | <= 45 ns | 42.5 ns at ss_hot (25.4-42.5) | extracted |
| pm_ota, pm_cmfb | >= 55 deg | 73.8, 65.1 deg at ff_cold | extracted |
| psrr | >= 50 dB | 53.6 dB, worst of 20 mismatch samples (53.6-84.7) | extracted |
| wake, each bias and level within 1% | <= 2 us | 1.323 us at ss_cold | extracted |
| i_active, i_pd | <= 120 uA, <= 2 uA | 49.9 uA, 0.057 uA | extracted |
| sndr (-3 dBFS, OSR 256) | >= 60 dB (stretch 66) | 70.0 dB at ff_hot (70.0-70.9) | model, parameters from the extraction |
| conversion, conversion_rows | <= 256 LSB | 42.3 LSB at ff_cold (11-42.3), 20.5 LSB at tt | extracted |
| agree | <= 2 counts | 1 count at every corner | extracted against model |
| step_ref (project row): effective VMAX and VMIN | <= 32 LSB | 20.6 LSB at ff_hot (1.3-20.6) | extracted |
| flow_setup, flow_hold, flow_drc | >= 0 ns, 0 | 1.842 ns, 0.103 ns, 0 | routed |

The words' ideal applies the decimator's coefficients to VIN, VMAX and VMIN as the integrator samples them (design
review U3): the three rows read +20.5, +1.1 and -5.6 LSB, where the landed column read -110, -83 and -12 against
a plain average. What the triangular ideal still left (-57, -42, -12 LSB on the landed core) was the VMIN DAC
gates' coupling into the Cs top plates (review U4: an effective VMIN 65 LSB high on the step bench); the redrawn
core reads it within 6 LSB at tt.

Planted faults, each caught: tests/faults/bias_ota_mirror_x10.patch (the bias cell's IB_OTA mirror ten times wide;
the model's sndr fails), tests/faults/ota_cascode_gate_on_ib.patch (the OTA's NMOS cascode gates on IB in the
schematic; headroom_mismatch fails), tests/faults/bit_on_rise.patch (BIT registered on CLK rise; dec_bench fails),
tests/faults/fold_sink_via.patch and tests/faults/ota_pair_bulk_on_tail.patch (a via left out of the drawing, and
the pair's bulk on the tail in the schematic alone; LVS fails in signoff/integrator.toml).

The release: `signoff run signoff/altcolsd.toml --release` on a clean clone of commit f6955b1, with nothing
pending, ended `SIGNOFF PASS altcolsd: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
(27 of 27 rows, 3 of 3 faults; 19.5 minutes on 8 cores with the session's faster ngspice build of the same
version; doc/runs.md, Release run).

## The drawn core

![the integrator core, drawn by layout/integrator.tcl](doc/integrator_layout.png)

The integrator core as layout/integrator.tcl draws it with Magic's own sky130 device generators (`make
layout` writes build/layout/integrator.gds; `make png` draws the picture with tools/layout_png.py): 20.00 um
wide and 153.24 um tall (3064.7 um2), the column pitch. Bottom to top: the cap_mim_m3_1 array (Cc, Ci, Ci,
then dummy / Cs / Cs / dummy), three rows of transmission gates with m3 buses under each, the NMOS region (CMFB
degeneration, sinks and pairs, the OTA's cascodes and fold sinks) and the PMOS region in one n-well (the input
pair, the tail, the current sources, the cascodes). The layout notes (doc/layout.md) give the floorplan, every
matched row's order with its dummies (the input pair D A B B A D D B A A B D, a dummy at both ends of every
matched row, the ends shared: design review U5), the routing of INP and INN as mirror images over VSS shields in
m3 and m4 (review U1), the DAC gates' pins alike and clear of the Cs top plates (review U4), and the coupling of
VDDA, CMC, vbp and the phase lines into INP, INN, RU and RL before and after the redraw: VDDA, CMC and vbp reach
INP 0.118 fF more than INN (1.370 fF before), P1L and P2L reach RL and RU by nothing (8.7 aF before). The current
sources MP2 and MP3 are one finger each, as the schematic has them: drawn as two narrow fingers they carried
21-32% more current in the kit's models and held the outputs' common mode 59-111 mV above VCMO.
In the CI run of 2026-12-21 (commit f6955b1), signoff/integrator.toml passed DRC (the kit's KLayout deck on one
thread, and Magic's full rules), LVS (netgen, 127 devices a side after parallel devices are merged), the
extraction (capacitance only) and its settling row on the extraction at the five corners, 25.4 to 42.5 ns (worst
ss_hot; limit 45 ns, against the settled value), with both planted faults caught (SIGNOFF PASS). Extracted
capacitance on the summing nodes: 36.92 fF (INP) and 36.88 fF (INN), 10.05 and 10.01 fF of it to the opposite
output beside Ci; each MIM unit's bottom plate sits on an output or a switched left plate (design review T8).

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
over every process it ran). The CI run of 2026-12-21 on commit f6955b1, alone on an 8-core machine with the
landing CI's ngspice (`FARM_NGSPICE=0`), took 56.8 minutes (3409 s) and 328.0 CPU-minutes: within the 60
minutes CI must keep to, but with little room, over its 30-minute aim, and over the 200 CPU-minutes at which a
2-core machine would finish within its two hours (no 2-core run was made). A CI run an hour earlier on the same
machine, of commit 9b17c26 (the same benches and figures; its two old circuit faults failed to run), took 36.9
minutes and 238.5 CPU-minutes: the same runs took 1.2 to 1.7 times as long in the later run, with nothing else
on the machine. The runs that cost most in the CI run of f6955b1, from their run folders' times (wall minutes of
each run with eight running at once, which sum to about the CPU time): the agreement bench at the five corners
98 (17-25 each), the one-row column bench at the five corners 74 (10-22 each), the three-row bench 41 (the
longest single run, started first), the step bench 23 (4.5 a corner), the wake bench 23 (a second modulator as
its settled reference), the over-range bench 20 (started 31 minutes in, behind the locked rows' benches: with
the planted faults after it, it sets the wall time), the power bench 17 (the column bench's record at tt again:
the two rows are two benches, and signoff's benches share no results), the model 9, settle 7, the planted faults
6 minutes of wall time at the end. Transistor runs of the running modulator are almost all of it; the locked
rows ask for ten rows of the column and the agreement at five corners. The CI run of 2026-12-22 on commit
994bf67 (the same benches: the commits after f6955b1 change documents, plots, the plot tool and its make target,
tests and signoff/pending), on a clean clone alone on an 8-core machine with the landing CI's ngspice, took
33.5 minutes (2008 s) and 204.7 CPU-minutes, exit 0: about 0.6 times the run of f6955b1, so the same runs'
time on this kind of machine varies by a factor of up to about 1.7.

Other make targets (their runs are kept in Recorded runs of the make targets): `column` (one row), `r3` (the headroom bench over 20
mismatch samples at tt), `crossings` (each block's shortest bench at the crossings of the corners),
`mismatch` (the whole column under mismatch), `noise` and `noise-known` (input-referred noise on the drawn
core, and the referral's known case), `refload` (the references loaded as a 1000-column array loads them, design
review U8), `model-offset` (the model's offset weight, also in `make test`), `draws` (one device's mismatch drawn three ways), `ron`, `design-runs` (the block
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
  `benches/` ngspice decks (`benches/inc/`: the testbed, the column, the solver options, the noise referral, the
  psrr and settle measurements) and the command benches (benches/modelbench.py: the model and the agreement;
  benches/blockbench.py: a block deck on the drawn core), `tools/` the word decoder, the BIT-edge counter, the
  ones-count, the SNDR measurement, the loop probe of the drawn core (probe.py), the coupling table
  (couplings.py), the command benches' runner (deckrun.py) and the picture scripts (tests in `tests/`),
  `tests/logic/` the logic's benches, `tests/faults/` the planted faults.
- `signoff/altcolsd.toml` the sign-off configuration (it includes the locked `signoff/altcolsd.limits.toml`),
  `signoff/integrator.toml` the drawn core's (DRC, LVS, extraction, settling on the extraction),
  `signoff/crossings.toml` the crossings kept in CI; `signoff/pending` what is not met or not built yet.
- `benches/design.toml` the design benches that no row judges, run by make targets.
- `doc/design_review.rst` the review findings and the runs that show their fixes; `doc/design-notes.md` each
  design failure met (symptom, cause, fix); `doc/runs.md` the recorded make-target runs; `doc/benches.md` and
  `doc/logic.md` what each bench and each logic file does; `doc/model.md` the model; `doc/layout.md` the
  drawn core's layout notes; `doc/flow.md` the flow; `doc/plots.md` the datasheet's curves and their runs; `doc/datasheet.md` the datasheet.
