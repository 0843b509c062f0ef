altcolsd design review table
============================

The findings of the architecture's review (R1-R11), of its second review (S1-S3), of the review of the
first-cut column (T1-T10) and of the review of the landed column with its drawn core (U1-U10), each with the
place where the project tests its fix and the last run that shows it. Where a figure comes from:

- **CI** is the ``signoff run`` of ``.ci/run`` on a clean clone, named with its date below (2026-12-21, commit 86c3422: exit 0 in 4579 s, 254 CPU-minutes); **CI U** is the CI run of 2026-12-21 on commit f6955b1 (exit 0 in 3409 s, 328.0 CPU-minutes, the landing CI's ngspice), which the U rows name.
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
   * - U1
     - the psrr row was judged on a schematic hold network, not on the drawn core (46.7 dB on the extraction)
     - benches/psrr.sp: the extracted integrator held in phi1, the bias cell on the same VDDA, 10 mV of 10 kHz,
       a transient read from each trace's time derivative (benches/inc/psrr_measure.inc, tests/test_psrr_measure.py),
       20 fixed-seed samples at tt; the core redrawn with INP and INN as mirror images over VSS shields; the
       coupling table of doc/layout.md (tools/couplings.py)
     - psrr 53.6 dB worst of 20 samples (53.6-84.7) (CI U, extracted); the same deck on the schematic 55.1 dB
       (55.1-92.9) (sim, 2026-12-21, on f6955b1); on the landed core 44.9 dB (19 of 20 under 50), after the redraw
       49.2 dB, after MP2/MP3 one finger and INP's trunk balanced 53.2 dB (sim, extracted). VDDA, CMC and vbp
       into INP less into INN: 1.370 fF before, 0.118 fF after. Short of the 56 dB aimed at: VCMO = VDDA/2 puts
       half the ripple on the outputs' common mode (psrr_cm_db 5.7 dB), which mismatch turns differential; a
       quiet VCMO gave 56.4 dB in the worst sample (design notes)
   * - U2
     - the loop and noise benches built schematic networks with wire estimates; the model's parameters came from
       them
     - tools/probe.py splits the drawn core's OTA outputs and brings out its summing nodes (integrator_probe,
       tests/test_probe.py); stb.sp (command bench benches/blockbench.py), ota_dc.sp and noise.sp on it; the
       model bench takes A0, A1, VCLIP, VOS, EPS, VN and PSR from the extraction
     - pm_ota 73.8-76.8 deg, pm_cmfb 65.1-74.9 deg at the five corners (CI U, extracted); the same deck on the
       schematic: 68.3-74.1 and 58.5-72.1 deg (sim on f6955b1; the landed benches with their wire estimates read
       69.1-75.0 and 62.2-74.0): the drawn core's loops hold more margin than the schematic's. Noise per sample
       0.41-0.60 mV, the OTA's term 0.17-0.22 mV (make noise on f6955b1, extracted; CI U's model runs the same);
       the same deck on the schematic 0.43-0.63 mV, the OTA's term 0.22-0.29 mV (an estimate from .noise); the
       model's sndr 70.0-70.9 dB (CI U). The headroom bench stays schematic: it reads devices' operating points
       by name, which the extraction renumbers
   * - U3
     - the words' ideal was a plain time average of VIN
     - tools/words.py: the decimator's coefficients on (VIN - VMIN)/(VMAX - VMIN) read 5 ns before each P1D
       and P2D fall; tests/test_words.py (a ramp, a settling first cycle, sampling on the wrong edge, missing
       phases, a record cut before READY)
     - rows +20.5, +1.1, -5.6 LSB (CI U, extracted), where the landed column read -110, -83, -12 against the
       plain average and -57, -42, -12 against the triangular ideal on the landed core (sim); the rest of
       that was the VMIN coupling of U4; one row 11-42.3 LSB at the five corners (CI U)
   * - U4
     - the VMIN DAC gates coupled into the Cs top plates: an effective VMIN about 0.7 mV high
     - benches/step.sp: one-cycle open-loop steps of the drawn core, BIT held, the effective VMAX and VMIN
       from the two VIN levels next to each; project row step_ref (32 LSB) at every corner; the DAC gates' pins
       redrawn alike and clear of RU and RL
     - step_err 1.3-20.6 LSB at the five corners, worst ff_hot (CI U, extracted); on the landed core +50 to
       +76 LSB (effective VMIN 0.550698 V at tt; the schematic 2.6 LSB) (sim); P1L/P2L into RL/RU 8.7 aF
       before, 0 after (doc/layout.md)
   * - U5
     - matched rows had no dummies, and one device owned both ends of each
     - a dummy at both ends of every matched row with the ends shared (doc/layout.md, Rows with dummies); the
       dummies tied off in the leaf schematics; MP2 and MP3 one finger each
     - LVS 127 devices a side, DRC clean, both faults caught (CI U, signoff/integrator.toml); output common
       mode within -15 to +15 mV of VCMO at the five corners (stb's operating point, CI U, extracted), where
       the narrow fingers held it 59-111 mV above
   * - U6
     - settle was judged against a reference that moves with its tail, and failed at the slow corners on a true
       reference
     - benches/settle.sp: each test's phi2 held 250 ns, the settled value its last 20 ns, residual_ppm at a
       normal phi2's end, an untrusted reference fails (benches/inc/settle_measure.inc,
       tests/test_settle_measure.py); MP2/MP3 mended (U5); the column load x8 and IB_OTA, IB_CMFB 1.2 times
     - settle 25.4-42.5 ns, worst ss_hot, residual 56-720 ppm where a normal phi2 ends (CI U, extracted, both
       configurations); on the landed core 39.8-61.8 ns against the settled value (sim)
   * - U7
     - the wake row's first valid bit was a fixed count, the bias checked by one voltage
     - benches/wake.sp: a second modulator with PD low from the start on copies of the testbed's sources as the
       settled reference; VCMO, IB_OTA, IB_CMFB, the outputs' common mode and VIN each within 1% at a decision
     - t_wake 1.3205-1.3228 us; the last of the five quantities within 1% at 0.21-0.51 us after PD falls, all
       before the logic releases the integrator (CI U, extracted)
   * - U8
     - the references were never loaded as an array loads them
     - benches/refload.sp (``make refload``): one column at the far end of a shared line, 999 columns as a
       switched load, the ideal at the buffer; the datasheet's reference table
     - one column at 0.211 of the span, tt, 5 pF of line: within 2.2 LSB of the unloaded line up to 100 Ohm of
       line resistance, +62 LSB at 200 Ohm, +187 LSB at 300 Ohm; the buffer's own 30 and 100 Ohm move the word
       and its ideal together (within 2.4 LSB) (make refload on f6955b1, extracted); the datasheet's table
       (References) asks for 140 Ohm or less from the buffer to the farthest column for a 16 LSB share
   * - U9
     - the model added the OTA's offset at full weight
     - the model takes vin - VOS/2 (doc/model.md, the charge algebra); ``make model-offset`` (in ``make test``)
       runs three more models: half weight with its sign turned, or the bench stops
     - offset_weight_errors = 0: 213 ones with a 40 mV offset and 213 at VIN - 20 mV, against 205 at full
       weight (make test, model)
   * - U10
     - the datasheet gave the earlier core's offset as the present one's, defined the ideal at the P1D and P2D
       falls, and omitted PD's power-up duty
     - the datasheet: ports, conversion rules, performance
     - documents only; nothing run

