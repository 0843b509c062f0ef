altcolsd design review table
============================

The findings of the architecture's review (R1-R11), of its second review (S1-S3) and of the review of the
first-cut column (T1-T10), each with the place where the project tests its fix and the last run that shows
it. Where a figure comes from:

- **CI** is the ``signoff run`` of ``.ci/run`` on a clean clone, named with its date below (2026-12-21, commit 86c3422: exit 0 in 4579 s, 254 CPU-minutes).
- **sim** is ``signoff sim CONFIG BENCH --corner C`` with the sources as committed; **make X** is a make
  target, kept in Recorded runs of the make targets (doc).
- **schematic**: the leaf cells' xschem netlists in ngspice 45 with the sky130A models.
  **extracted**: the integrator (OTA, CMFB, switches, Cs and Ci) replaced by the capacitance-only extraction of
  layout/integrator.tcl, which every bench holding the integrator simulates (signoff/altcolsd.toml); the bias
  cell, phase generator and comparator stay schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - finding (short)
     - where it is tested
     - result, run
   * - R1
     - the reset set the OTA's input CM to its output CM
     - wake bench: the summing nodes' CM at rst_int release and at the first valid bit
       (vcm_sum_release_v, vcm_sum_first_bit_v); the reset ties the summing nodes to vcmi (VMIN)
     - summing-node CM 0.543-0.549 V at rst_int release and 0.535-0.536 V at the first valid bit, against vcmi 0.55 V; t_wake_us 1.320-1.323 at the five corners (CI, extracted)
   * - R2
     - CMFB reference pairs on VMAX/VMIN cannot work
     - both DDA pairs on VCMO from the bias cell (VDDA/2); stb bench (CM loop, biased by the bias cell);
       headroom bench (output CM error at full swing)
     - pm_cm_deg 62.2-74.0 deg at the five corners (CI, schematic); output CM error at full swing up to 97 mV over 20 samples at the slow and fast corners, headroom kept in every sample (CI, row headroom_mismatch); VCMO 0.80-0.99 V, VDDA/2 (make crossings, startup)
   * - R3
     - the DDA pairs leave their linear range at full swing; mismatch then moves the CM
     - pairs degenerated (triode nfet); headroom bench over 20 fixed-seed mismatch samples: gain at
       full swing, output CM error (``make r3`` at tt; row headroom_mismatch at the slow and fast corners)
     - gain at full swing 64.8-66.3 dB, headroom 0.118-0.149 V, output CM error up to 55 mV (sigma 15.5 mV) over 20 samples at tt (make r3, schematic); the slow and fast corners: row headroom_mismatch (headroom_min_v 0.080 V or more in each of 20 samples at ss_hot, ss_cold, ff_hot and ff_cold (worst ss_cold), gain at full swing 62.1 dB or more, CM error up to 97 mV (CI, schematic))
   * - R4
     - the VIN switches don't conduct near mid-scale at 1.62 V, -40 C
     - LVT transmission gate; ron bench (``make ron``, and at the crossings); settle tests C and D at
       VIN = 0.9 V
     - R_on 16.7 kOhm worst at ss_cold, tau 0.33 ns (limit 3 ns) (make ron, schematic); 19.4 kOhm, tau 0.39 ns at the 1.595 V trough, -40 C (make crossings); settle tests C and D inside settle.t_settle_ns (24.8-40.3 ns, CI, extracted)
   * - R5
     - a PMOS input pair can't sit at a 0.55 V CM
     - pfet_01v8_lvt pair; headroom bench (Vds - Vdsat of tail, pair, cascodes and sources at full swing),
       at the corners, the crossings and the 1.595 V ripple trough
     - headroom at full swing positive at every corner (headroom_min_v 0.080 V or more in each of 20 samples at ss_hot, ss_cold, ff_hot and ff_cold (worst ss_cold), gain at full swing 62.1 dB or more, CM error up to 97 mV (CI, schematic)), at the seven crossings and the 1.595 V trough, worst 0.015 V at ss with low res and cap, 105 C, 1.62 V (make crossings, schematic, 20 samples each)
   * - R6
     - the settling budget left out the column line
     - settle bench drives VIN through the pixel model (follower, 1.5 pF line, x5 IBIAS load)
     - t_settle_ns 24.8-40.3 ns at the five corners, worst ss_hot (limit 45) (CI, extracted, in both configurations); 36.4-41.3 ns at the crossings (make crossings, extracted)
   * - R7
     - kT/C miscounted, Cs too large
     - Cs = 20 fF (one unit), Ci = 80 fF (four units, g = 1/4); noise bench (kT/Cs beside the OTA's term,
       ``make noise``)
     - kT/Cs 0.37-0.56 mV; total 0.43-0.63 mV per sample over the five corners (make noise, schematic; an estimate from .noise)
   * - R8
     - the word-error budget left out the window's pattern error
     - column and rows benches at golden-ratio levels (0.618; 0.038, 0.382, 0.962); a make target sweeping
       64 DC levels
     - column 3.3-54.4 LSB at the five corners, worst tt; rows 110.2 LSB worst (rows at 0.038, 0.382, 0.962 of the span read -110.2, -83.4, -11.6 LSB) (CI, extracted); ``make sweep64`` (model with typical parameters and the decimator RTL, levels 1/1024 of the span below multiples of 1/64): worst 64 LSB near 1/2 without noise, 62 LSB near full scale with 0.525 mV rms per sample, 12 LSB or less elsewhere; ``make sweep-fine`` (4096 levels): 118 LSB within 1/500 of the span's ends, 56 near 1/2 (model)
   * - R9
     - PD cleared WORD, cut READY; first ROW at wake; READY by change
     - frame rules in rtl/col_logic.sv; tests/logic/tb_frame.sv (``make test``); tests/logic/tb_dec.sv around the
       model (PD inside a window and after READY, ROW during wake-up, two equal words in a row; row dec_bench)
     - tb_frame 14 passed, 0 failed (make test); tb_dec failures = 0 (signoff sim dec_tb, model and RTL)
   * - R10
     - IBIAS kept drawing in power-down
     - PD opens the IBIAS branch; pd bench (i_pd_vdda_ua, i_pd_ibias_ua)
     - 0.036 uA (VDDA) + 0.005 uA (IBIAS) = 0.041 uA at ff_hot (limit 2) (CI, extracted)
   * - R11
     - the timing table was not causal
     - phasegen: P1 follows CLK high, P2 CLK low, delayed copies, non-overlap; the wake bench reads the
       running column's phases; the phases bench
     - non-overlap 1.15-2.48 ns, delayed copies 0.62-1.35 ns in the running column at the five corners (CI, wake, extracted); phases bench at the crossings: non-overlap 1.14-2.67 ns, no overlap (make crossings, schematic)
   * - S1
     - phase margin measured only in phi2
     - stb bench measures both networks and prints the lower margin of each loop under the locked names
     - phi1 gives the lower margin of both loops at every corner: pm_dm_deg 69.1-75.0, pm_cm_deg 62.2-74.0 (CI, schematic)
   * - S2
     - COEF, FIRST and LAST had no defined edges: a hold race the flow would pass
     - rtl/coef_gen.sv launches them on CLK rise, rtl/col_logic.sv captures them with BIT on CLK fall;
       flow/col_logic.sdc and flow/coef_gen.sdc time that launch and capture with +/-10 ns of array skew (a
       20 mm CLK spine, 1000 columns) and a 5% derate, at the slow and fast Liberty corners (doc/flow.md)
     - worst setup slack 1.842 ns, hold slack 0.103 ns, no route violation; COEF, FIRST and LAST into
       col_logic: 13.79 ns setup, 40.16 ns hold slack at the slow corner (make flow-figures, routed layout
       with OpenRCX parasitics)
   * - S3
     - an over-range row corrupted the next row
     - col_logic clears the integrator in the first cycle of every window (tb_frame); overrange bench,
       project row overrange_recovery
     - row 2 at 0.99 of the span reads 64769 against 64775: 5.9 LSB (limit 256), after row 1 drove the integrator to 1.74 V differential (sim overrange, tt, extracted); the CI run reads the same
   * - T1
     - the noise bench referred the whole output noise through Ci/(2 Cs)
     - benches/inc/noise_refer.inc refers the differential summing-node noise at the end of phi2, halved,
       with kT/Cs beside it; benches/noise_known.sp, a case with a hand-computed answer (``make
       noise-known``); ``make noise`` at every corner
     - the known case within -0.9% to -1.6% of its hand value at five corners (make noise-known); total per sample 0.43-0.63 mV over the five corners, 0.52 mV at tt, where the old rule gave 2.2 mV (make noise, schematic); the model takes total_in_mv at each corner from this bench (bench model, CI run of 50a762a)
   * - T2
     - whole-column words depended on the solver's time grid
     - benches/inc/solver.inc (gear, reltol 5e-4, klu, xtrtol 7), included by every whole-column bench;
       tools/bitedges.py counts BIT edges outside the decision window in every whole-column run (rows
       bit_edges_column at every corner, bit_edges_rows, _power, _overrange at tt, bit_edges_wake at every
       corner; at most 0); a recorded pair of runs on two time grids
     - the column row at tt reads 40418 and 40420 on 5 ns and 2 ns grids, at ff_cold 40573 and 40572, with tt models at 1.98 V 40439 and 40440 (extracted; Recorded runs of the make targets, design review T2); no stray BIT edge in any run; rows bit_edges_*: 0 at every corner and bench of the CI run
   * - T3
     - the bias followed the poly resistor and mobility; the stb and psrr benches never saw it
     - VCMO = VDDA/2; stb, psrr and headroom benches biased by the bias cell; ``make crossings``;
       signoff/crossings.toml keeps the three crossings that failed before the fix as a CI row
     - headroom at full swing 0.015 V or more at the seven crossings over 20 samples each, 0.056 V or more apart from ss with low res and cap at 105 C and ff at 105 C on 1.62 V; phase margins 66.2 deg or more; start-up 0.43 us or less (make crossings, schematic); settle at the crossings 36.4-41.3 ns, worst 41.3 ns at ff with res and cap high, -40 C, 1.62 V (limit 45) (extracted); signoff/crossings.toml passes in CI: headroom 0.078 V or more at the three crossings that failed before (nominal devices)
   * - T4
     - the DAC made before it broke
     - phasegen closes the phi1 DAC gates only after P1 delayed 9-20 ns; tools/bitedges.py prints
       dac_overlap_ns in the running column (row dac_overlap, at most 0 ns, every corner); phases bench
     - dac_overlap_ns 0 at every corner (CI, extracted); phases bench at the seven crossings: the phi1 DAC gates close 9.3-21.5 ns after P1 rises, never switch twice in a phase or in reset, no overlap; non-overlap 1.14 ns or more (make crossings, schematic)
   * - T5
     - the start-up figure could not fail
     - startup bench: a 10 us ramp and a 10 ns supply edge, the worse printed under the locked name; the
       start-up device's current once running (su_run)
     - startup.t_bias_us, the worse of the two ramps: 0.34-0.39 us at the five corners (CI, schematic); the 10 ns edge is the worse at every corner
   * - T6
     - the CMFB's loop gain was too low to hold a mismatched column's output CM
     - stronger CM loop (MP3 4.8/1 carries about 3 of the branch's 4 uA, MR 0.42/7); row headroom_mismatch:
       20 fixed-seed samples at ss_hot, ss_cold, ff_hot, ff_cold, headroom at full swing, CM error printed
     - row headroom_mismatch: headroom_min_v 0.080 V or more in each of 20 samples at ss_hot, ss_cold, ff_hot and ff_cold (worst ss_cold), gain at full swing 62.1 dB or more, CM error up to 97 mV (CI, schematic); output CM error sigma 15.5 mV at tt (make r3), where the first cut had 34 mV
   * - T7
     - the review table was not where the specification puts it
     - this file; docs/ became doc/
     - this file holds R1-R11, S1-S3 and T1-T10
   * - T8
     - the DAC capacitors' bottom plates sat on the summing nodes
     - every cap_mim_m3_1 has its top plate (c0) on INP, INN or the reference-side plates and its bottom
       plate (metal3) on the outputs and the switched left plates (spice/integrator.spice); the extraction
       gives each plate's parasitic
     - summing nodes 31.9 fF (INP) and 31.0 fF (INN) of extracted capacitance, 10.8 fF of it to the opposite output beside Ci; the bottom plates sit on OUTP, OUTN and the Cs left plates (extraction of layout/integrator.tcl; Recorded runs of the make targets, design review T8)
   * - T9
     - the comparator is not the StrongARM the specification names
     - a double-tail latched comparator; the README states the replacement and its reason; cmp bench
       decision time at ss_cold
     - double-tail latch: 3.0 ns at ss_cold (cmp bench, schematic), 3.43 ns worst at the crossings, no wrong decision; the README states the replacement and its reason
   * - T10
     - matched devices drawn with m= were thought to share one mismatch draw
     - benches/draws.sp (``make draws``): one device as m=8, as 8 fingers and as 8 instances; ``make
       mismatch``: the whole column converts two levels in 8 fixed-seed samples at ss_cold and ff_hot
     - the spread of m=8, 8 fingers and 8 instances: 0.63%, 0.57%, 0.55% over 40 samples (make draws): the supposed sqrt(m) is not there. whole column under mismatch, 8 samples at ss_cold and ff_hot, two rows each (make mismatch, extracted): the error of the difference of the two words 59-77 LSB in every sample (limit 256); offset sigma 143 and 155 LSB, range -391 to +113 LSB, recorded per sample
