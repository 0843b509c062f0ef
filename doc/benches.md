# altcolsd bench notes

What the bench decks and includes under benches/ do as a whole: their timing plans, what their figures mean
and why they are built so. The reasons for single lines sit beside those lines in the decks.

## bias_pd.sp

The bias cell in power-down, then two wake-ups (restart after a second PD pulse). Prints:

- i_pd_bias_ua: I(VDDA) + I(IBIAS) of the bias cell in PD, average over 0.2-1.0 us
- i_pd2_bias_ua: the same over 4.2-5.0 us (after running: PD leaves no current behind)
- t_wake_bias_us: PD fall at 1 us to the last moment v(xdut.vr) is outside +/-1% of its value at 3.9 us
- t_rewake_bias_us: the same for the PD fall at 5 us, final value at 8 us

## cmp.sp

The double-tail latched comparator, clocked by a P1-like CLK, decides 18 times after one warm-up decision,
then is powered down with its clock still running. Prints:

- t_cmp_ns: worst CLK 50% rise to the last 50% crossing of Q or QB
- errors: wrong decisions and wrong PD states
- i_cmp_ua: average I(VDDA) over the 18 decisions
- i_pd_na: average I(VDDA) in PD, CLK still running

## column.sp

The whole altcolsd column on transistors, one row at 0.618 of the span after wake-up. tools/words.py (the
bench's post) decodes the word at READY and prints word_err_lsb = |word - ideal|; tools/bitedges.py reads
bits.dat, which every whole-column bench writes.

## inc/column.inc

One running altcolsd column as every whole-column bench puts it on the testbed: the testbed (testbed.inc),
the macro's SPICE levels, the column on the bench's nets and the logic's loads. The bench itself drives PD
(pd_src through rpd), ROW (row_src through rrow) and the pixel's photocurrent XPH, and holds the .tran line
and the control section. Solver options: solver.inc.

## inc/phi2.inc

The integrating (phi2) network around the amplifier, for the noise benches. Nodes: op, on (amplifier
outputs), inp, inn (summing nodes), vdda (switch gates), vmin (0.55 V). The deck adds the amplifier between
inp/inn and op/on. noise_refer.inc needs its nodes and names.

## inc/solver.inc

The solver options of every whole-column bench (the modulator with its logic in Icarus). The reasons for
gear, klu with xtrtol=7 and reltol=5e-4 sit beside the options line. At 5e-4 the column row reads the same
word on two time grids (maximum step 5 and 2 ns) at ff_cold and tt, and no BIT edge falls outside the decision
window. 3e-4 held too, at 1.25 times the run time of 5e-4 (1.5 times that of 1e-3).

## phases.sp

Non-overlap, delays, DAC gating and current of the phase generator. Prints, over the active cycles (after
240 ns):

- t_nonoverlap_min_ns: a phase's rise after the last fall of the other phase's delayed copies P1D/P1H/P1L or
  P2D/P2H/P2L; -1 if one was still high
- overlaps: rises seen while any pin of the other phase was high
- t_delay_min_ns / t_delay_max_ns: P1D after P1, P2D after P2, both edges
- t_p1_rise_ns: CLK 50% rise to P1 50% rise, worst
- i_phase_ua: average I(VDDA) of the phase generator over four cycles
- pd_errors: phases high or RST low in PD, at 200 ns and at the end
- i_pd_na: average I(VDDA) from 1100 ns, PD high, CLK stopped

DAC gating (design review T4):

- t_dac_close_min_ns / t_dac_close_max_ns: P1H or P1L rise after P1's rise: at least 8 ns, BIT's valid time,
  and short enough for the lower branch to settle in the rest of phi1
- dac_switchings: P1H/P1L rises after the first in one phi1, or P2H/P2L in one phi2: the DAC changing its level
  within a phase; 0
- t_open_min_ns: each left-plate gate P1D/P1H/P1L, P2D/P2H/P2L falling after its phase's P1/P2 fall, 50% to
  50%: bottom-plate sampling; -1 if one fell while its phase was still high
- dac_overlap_ns: time P1H and P1L, or P2H and P2L, are both above 0.3 V, counted by whole solver steps: the DAC
  tgates conduct nothing beyond their off leakage below about 0.58 V at any corner, so a gate partly on counts
- dac_in_reset: P1H/P1L rises while RST is high: the phi1 DAC stays open in reset; 0

## rows.sp

The whole altcolsd column on transistors, three rows with row changes through the pixel. tools/words.py
decodes the words and prints word_err_lsb, the worst |word - ideal| of the three.

## waves.sp

Integrator outputs and BIT of one running altcolsd column over a few cycles, for the datasheet plot: the
bench writes waves.dat for tools/plots.py.

## agree.sp

The modulator alone on transistors (bias, phase generator, extracted integrator, comparator) on the column's
testbed, converting three DC levels (0.146, 0.472, 0.854 of the span) with a reset before each: rst_int falls
2 ns after CLK rises 20, 282 and 544 and rises 257 rises later. It writes agree.dat (BIT, VIN, VDDA at the
solver's points); the command bench `agree` (benches/modelbench.py) counts BIT at the 256 CLK falls after each
release with tools/ones.py, runs the model at the VIN seen there and prints count_err.

## ota_dc.sp

The drawn core's OTA (integrator_probe, held in phi1 so that the Cs switches leave the summing nodes; design
review U2) with its CMFB and the bias cell, a bench servo on the summing nodes holding OUTP - OUTN at 0, +/-0.35 V and past both
rails: prints vos_mv (the input that holds the output at 0; zero at the nominal draw, the extraction being
capacitance only), a0 and a1 (the gain at 0 and at the full swing,
from a 20 mV move) and vclip_v (the output where a 3 V target leaves it), for the model.

## modelbench.py

The command benches `model` and `agree`: the model's parameters from ota_dc, settle (residual_ppm), noise
(total_in_mv), psrr (psrr_db, with the deck's own mismatch draw) and cmp (errors) at signoff's corner, then the
model. doc/model.md has the whole of it.

## blockbench.py and the probed core

The drawn core's loops close inside the cell, so the block benches that break them or drive the OTA open-loop
(stb.sp, noise.sp, ota_dc.sp) instantiate integrator_probe: tools/probe.py's copy of the corner's integrator
(the extraction, or spice/integrator.spice with --schematic) with the OTA's output devices moved onto OUTP_O and
OUTN_O (everything else on the output nets stays on OUTP and OUTN, the load side) and the summing nodes brought
out as INP and INN; it also names the Cs switches' noise vectors for the noise referral. `python3
benches/blockbench.py DECK` runs a deck so at signoff's corner and prints its figures (the stb bench); the model
bench does the same for ota_dc and noise.

## settle.sp

The drawn core's full-scale and mid-scale phi2 steps (design review U6): four tests, each after a reset, with the
pixel driving VIN through the bias cell's x8 mirror and BIT forced from the bench; each test's phi2 is held about
250 ns by a shaped CLK into the phase generator. inc/settle_measure.inc takes the settled value as the last 20 ns
of that phi2 and prints t_settle_ns (the last time outside 0.1% of 0.35 V from it, from P2's rise, interpolated),
residual_ppm (the error where a normal phi2 ends, the model's EPS), tphi2_ns and drift_ppm; a phi2 under 200 ns or
a settled value still moving 100 ppm in 100 ns sets t_settle_ns to 1000 (tests/test_settle_measure.py).

## stb.sp

Loop gains of the drawn core by Tian's double injection at the OTA's outputs: four copies of integrator_probe,
each biased by its own bias cell and loaded by the comparator in reset, held in phi2 (P2, P2D, P2H on) or phi1
(P1, P1D, P1H on), with the probe antiphase (DM) or in phase (CM). pm_dm_deg and pm_cm_deg are the worse of the
two phases; op_vcm_out_v and op_vcmo_v are the operating point's output CM and VCMO; stb.dat holds |T| and
phase for the datasheet. No wire estimate: the output nets carry what the extraction gives them.

## noise.sp

The drawn core held in phi2 (integrator_probe, the comparator in reset on the outputs), .noise of v(inp, inn),
referred by inc/noise_refer.inc: the OTA's term from the summing nodes' noise less the Cs switches' (named by
tools/probe.py), kT/Cs beside it (Cs read from a unit at the corner's cap setting). An estimate from .noise.

## psrr.sp

The drawn core held in phi1 (P1, P1D, P1H at VDDA, as the phase generator drives them), the bias cell on the
same VDDA, the comparator clocked by phi1 as the load; RST clears the integrator for 3 us, then 10 mV of 10 kHz
rides on VDDA for two whole periods (10 to 210 us). inc/psrr_measure.inc reads each trace's 10 kHz part from
its time derivative (a linear drift of the held outputs reads zero; tests/test_psrr_measure.py) and prints
psrr_db (differential) and psrr_cm_db; drift_mv is the held outputs' differential drift over the record.
Judged over 20 fixed-seed samples at tt (the kit's mismatch on), on the extraction (design review U1).

## step.sp

The drawn core's one-cycle open-loop step (design review U4): eight tests, each after a reset, BIT held from the
bench, VIN through the pixel at levels near each reference; the effective VMAX and VMIN (where the step crosses
zero, from the two levels next to each reference: the step is bowed in VIN) against the pins, in LSB of the
span (vmax_err_lsb, vmin_err_lsb, step_err_lsb the larger), with the three-level line printed beside (k0, k1,
fit_dev_uv). Row step_ref (32 LSB) at every corner.

## wake.sp

Power-down release to the first valid bit of one column, and beside it a second modulator (bias, phase generator,
integrator, comparator, no logic) on copies of the testbed's sources with PD low from the start, released at
the same instant, as the settled reference (design review U7): at each comparator decision the column's VCMO,
IB_OTA, IB_CMFB, output common mode and VIN are compared with the reference's; each t_* is the last decision
outside 1%, from PD's fall; t_wake_us is the first valid decision after all of them and rst_int's release.

## refload.sp (make refload)

One column at the far end of a shared reference line (r_line, lumped, with c_line at the column) from a buffer
of output resistance r_out, and the other 999 columns as a lumped switched load on the same node: their Cs
switched by a copy of the phase generator cell on the column's own BIT (a uniform row, the coherent worst case).
The word's ideal is taken at the buffer's outputs VMAXB and VMINB (written as vmax and vmin for tools/words.py),
so the line's drop and settling count as error. Level 0.211 of the span, where a drop on both references moves
the word most. Not a CI row: design review U8, Recorded runs of the make targets.
