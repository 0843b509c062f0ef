# altcolsd design notes

Each design failure met on the way: symptom, cause, fix. Figures are from schematic runs (ngspice, the
corner named) unless a note says otherwise.

## bias

8. VCMO from a diode stack on the core current (design review T3). Symptom: VCMO 0.74-0.90 V over the
   crossings of process and passives; at ss with low res and cap, 105 C, the bias is 3.7 uA and VCMO
   0.90 V, and at full swing the PMOS cascodes leave saturation (headroom -0.32 V at g = 1/3, 1.595 V).
   Cause: the stack's Vgs follows the core current and the NMOS threshold, while the room the OTA's output
   stacks need is shared between VDDA and VSS. Fix: VCMO = VDDA/2 from two equal LVT PMOS diodes, each in
   a well of its own with its bulk on its source (no body effect, so they split the supply in half within
   3 mV at every corner), cut in power-down by a switch at each end; 0.08-1.4 uA.
9. VCMO's impedance in the CM loop. Symptom: with the divider the CM phase margin at ff, -40 C fell by
   5 deg. Cause: the divider's node is about 0.5 MOhm, and the DDA's VCMO-side gates couple the CM signal
   of their degenerated sources into it. Fix: an nfet gate of about 100 fF on VCMO (more gains nothing).
10. Start-up bench, fast edge (design review T5). Symptom: with trapezoidal integration the measured
   currents rang +/-2% from step to step after a 1-50 ns supply edge and never died out, so the figure read
   10 us. Cause: undamped trapezoidal ringing until the slow ramp's breakpoint reset the step. Fix: gear with
   a 5 ns maximum step, checked on three time grids (0.38-0.40 us at ss, -40 C).
11. With the start-up device disabled (its gate on VSS), ff at 105 C still starts by leakage: the slow ramp
   reads 0 and only the fast edge shows the fault (2.6 us). The bench judges the worse of the two.

1. Start-up pull-up from VDDA, gated by `vn`. Symptom: on the supply ramp the start-up node never rose and
   the core started only by leakage; at ff the pull-up would keep drawing current once running. Cause: the
   pull-up's gate-source voltage stays above threshold when running at high VDDA. Fix: take the pull-up from
   `vp`, whose gate-source voltage collapses once the core runs.
2. Start-up pull-up as an LVT device. Symptom: at ff_hot it still conducted with 0.46 V of gate-source
   voltage, adding about 0.3 uA (IB_OTA 3.12 uA, 2.99 uA once fixed). Cause: the LVT threshold is too low.
   Fix: standard-Vt pfet_01v8.
3. IBIAS power-down switch as pfet_01v8_lvt 4/0.35. Symptom: 0.70 uA into IBIAS in power-down at ff_hot.
   Cause: short-channel LVT leakage (1.8 uA at L 0.35, about 2 nA at L 4). A standard-Vt PMOS instead pushed
   the pin to 1.23 V at ss_cold and lost 1% of ICOL. Fix: LVT PMOS at L = 2 in parallel with an NMOS
   (a transmission gate): 5 nA in power-down, the pin at 0.92 V at ss_cold.
4. PMOS mirror at L = 2. Symptom: IB_OTA moved 1.6% per 100 mV of supply. Cause: channel-length modulation
   in the mirror and in the core device whose drain follows VDDA. Fix: W/L 4/4, 1.0% per 100 mV (a cascode
   does not fit at 1.62 V at ss_cold).
5. VCMO diode at W 0.5. Symptom: VCMO at 0.83-0.88 V. Cause: narrow-width threshold rise. Fix: W 0.7,
   0.785-0.802 V over the five corners.
6. Resistor first sized at L 70 from a wrong sheet resistance (2 kOhm/sq belongs to res_xhigh_po; the kit's
   res_high_po model gives about 325 Ohm/sq). Symptom: core current 1.47 uA. Fix: L 57, 2.03 uA at tt.
7. Hand runs of a sign-off deck read 0.6% off. Cause: the sign-off command sets `ngbehavior=hsa` in its own
   .spiceinit. Fix: use the same .spiceinit for hand runs.

## comparator

1. Comparator memory. Symptom: with a NAND SR latch straight on the StrongARM outputs, +1 mV and +0.1 mV
   after -0.4 V always decided 0 (6 wrong decisions in the cmp bench). Cause: the NAND's input capacitance
   depends on the state it holds, so it loads the two latch nodes unequally. Fix: equal inverters between the
   latch and the SR latch, and the set/reset inputs on the bottom nfet of each NAND.
2. +/-0.1 mV decided backwards at reltol 1e-4. Cause: numerical, ngspice's tolerance (about 80 uV at 0.8 V)
   is of the input's size. Fix: reltol 1e-5 in the cmp bench (a bench setting, not a circuit change).
3. StrongARM too slow at a low common mode. Symptom: at 0.6 V CM, ss_cold, 17-20 ns for +/-1 mV (limit 8 ns).
   Cause: the whole latch current passes a subthreshold input pair; a wider pair gave 8.4 ns at W = 8, minimum
   latch devices 11.8 ns. Fix: a double-tail latched comparator (StrongARM family, the latch with its own
   tail): 3.0 ns at ss_cold.
4. Double-tail offset at CM 1.0 V: +0.1 mV decided wrong once, from the same state-dependent SR load. Fix:
   the set/reset inputs moved to the bottom nfet: no wrong decision.

## phasegen

1. First cut out of range. Symptom: non-overlap 0.80 ns at ff_cold (budget 1.0 ns) and the delayed copies
   1.54 ns late at ss_cold (budget 1.5 ns); after the pfet length change, 1.63 ns with 0.3 ns of rise/fall
   skew. Fix: delay-stage pfet widened from 0.42 to 0.84 um to balance the edges, delay stages at L 0.78,
   non-overlap stages at L 1.3: gap 1.14 ns (ff_cold) to 2.53 ns (ss_cold), delay 0.60-1.34 ns.
2. Power-down leakage. Symptom: 1.44 uA in phasegen and 0.44 uA in the comparator at ff_hot, against the
   2 uA row for the whole macro. Cause: pfet_01v8 at L 0.15 leaks about 100 nA/um at ff_hot (about 0.5
   nA/um at L 0.2). Fix: logic pfets at L 0.2, the latch tail at 0.25, the tgate's inverter pfet at 0.2:
   6 nA each.
3. Power-down current with CLK running: 66-123 nA in the CLK input inverter. Fix: the inverted clock is
   NOR2(PD, CLK).

4. The DAC made before it broke (design review T4). Symptom: P1D, about 1 ns after phi1, closed the DAC
   switch of the old bit while BIT settles about 3 ns after phi1; when the bit changed, P1H and P1L overlapped
   for a gate delay and joined VMAX to VMIN through two transmission gates, on reference lines the whole
   array shares. Fix: the phi1 DAC gates close only after P1 delayed by 9-20 ns over the corners (BIT is
   valid at P1 + 8 ns) and open on D1 after P1; the phases bench measures the gating and the running column
   prints dac_overlap_ns (row dac_overlap, 0 ns at every corner).
5. Late BIT edges in reset. Symptom: the edge counter found BIT edges well after the decision window while
   rst_int was high. Cause: the reset holds the comparator's input at zero, so its decision comes late, and
   with the phi1 DAC following it the late decision switched the shared references. Fix: the phi1 DAC stays
   open in reset (phases bench: dac_in_reset = 0); the counter reads RST and counts edges in reset apart.

## benches

1. `let x = a > b` in an ngspice .control block is an output redirection (it wrote files named after the
   right-hand side, and the figure was missing). Fix: the operators gt, lt, ge, le.
2. `meas ... find` takes a vector, not an expression: `find (v(a)+v(b))/2` failed with "no such vector".
   Fix: `let` the expression into a vector first.
3. The settle bench's first cut took P2's falling edge before its rising one (both searched from the same
   start time), so the window was empty and the figure read -0. Fix: search the fall from the rise.

## ota and cmfb

1. Summing nodes at 0.05 V in the stb bench's operating point. Cause: the off switches' conductance (about
   1e-12 S) is no stronger than the solver's gmin, so the floating summing nodes went where gmin put them.
   Fix (bench only): 1 GOhm from each summing node to vcmi (20 GOhm in the psrr bench), far above Ci's
   impedance at the loops' crossovers.
2. CM loop phase margin 13-35 deg. Cause: too much capacitance on the CM control node against too much CM
   loop gain. Fix: a smaller CMC diode and correction device (the correction device carries about half of
   the output branch, the fixed device the rest, as in the reference design's DDA-CMFB): 64 deg.
3. CM phase margin 54.6 deg at ff_cold. Cause: the input pair's bulk tied to its tail, so the tail node's
   well capacitance fed back through Ci in phi1. Fix: bulk on VDDA, pair widened to 24/1 um to win back
   |Vgs|: 67.8 deg.
4. PMOS cascode bias at 0.12 V, its bias device in triode. Cause: a standard-Vt PMOS cascode needs 1.2 V of
   |Vgs| at ss_cold. Fix: pfet_01v8_lvt for the PMOS cascodes and their bias devices.
5. PSRR 47 dB in the worst of 20 mismatch samples; output CM spread sigma 71 mV. Cause: supply ripple on the
   CM control node turned into a differential error through mismatch of the small correction devices; the
   bias mirrors and DDA sinks were too small. Fix: larger correction devices (L = 1), NMOS units of 2/4 um,
   DDA sinks of 3/4 um: worst sample 54 dB.
6. IB pin at 1.45 V at ss_cold. Cause: an LVT cascode diode on the IB input left the bias cell's PMOS mirror
   no room. Fix: removed; the pin sits at 0.62-0.72 V.
7. Output CM error of -60 mV at ss_cold. Cause: the correction current was off centre. Fix: the fixed
   output sources resized (4.8/2 um) so that the correction device sits mid-range.
8. DDA degeneration: a res_high_po resistor would need about 180 um of resistor a pair; a triode nfet
   0.42/10 um with its gate on VDDA serves instead.

## OTA and CMFB over the crossings (design review T3, T6)

1. Output devices out of saturation at full swing. Symptom (headroom bench, the OTA and CMFB biased by the
   bias cell, full swing, 25 mV below the supply): at ss_hot the PMOS cascode at -0.07 V, at ss with low res
   and cap at 105 C -0.32 V, at ff 105 C on 1.62 V -0.14 V. Causes: (a) VCMO followed the bias current (bias
   note 8); (b) the self-cascode biases' triode devices (MB4B 0.42/4, MB6B 0.42/9) dropped 0.55-0.66 V at
   3.7 uA and 105 C, giving the sources 0.3-0.45 V of Vds and starving the cascodes; (c) g = 1/3 asks
   +/-0.235 V a side. Fix: VCMO = VDDA/2; MB4B 1.3/4 and MB6B 0.8/9 with a narrower MB6 (the split between
   source and cascode moves to the cascodes at 105 C while the fold sinks keep 0.075 V at -40 C); g = 1/4
   (Ci = 4 units; the architecture allows it), +/-0.175 V a side; fold sinks 32/3 in 8 fingers for a lower
   Vdsat. Every corner and crossing now keeps 0.075 V or more (Recorded runs of the make targets, make crossings).
2. DM phase margin lost when the fold sinks neared triode. Symptom: 54 deg at tt, 47 deg at ff with high res,
   -40 C, once MB6B was widened. Cause: the cascodes' and sinks' capacitance on the fold node and on node pa
   (MP4 at 12/1 had 66 fF of Cgs there). Fix: cascodes at L = 0.5 (MN2 4/0.5, MP4 6/0.5), sinks at L = 3.
3. CM loop too weak against mismatch (design review T6). Symptom: output CM error up to 125 mV, sigma
   34 mV, over 20 samples. Cause: the loop's transconductance is the correction current over the DDA's
   linear range; the correction devices carried less than half of each branch. Fix: MP3 4.8/1 carries about
   3 uA of the 4 uA branch (MP2 4.2/2 the rest) and MR 0.42/7 degenerates less; the CM loop's crossover rose
   from 13 to 15-24 MHz. Sigma is now 21 mV at tt (16 samples), 20-34 mV at the slow and fast corners; an
   analysis by device group (mismatch switched off elsewhere) puts most of it in the mirror MPY-MP3A/B, then
   the OTA's bias mirrors and the bias cell. Longer MPY and MP3 (L = 2) halve their part but lower the CMC
   pole: the CM margin fell to 33-43 deg at ff, -40 C, so they stay at L = 1. The headroom holds in every
   sample regardless (row headroom_mismatch).
4. CM and DM phase margin at ff, -40 C with the stronger CM loop: 50 deg (CM). Fix: Cc, two cap_mim_m3_1
   units from each output to VSS (40 fF): CM 62 deg, DM 69 deg; settling 23-35 ns (schematic).
5. Mismatch of devices drawn with m= (design review T10). The review supposed that m=8 draws one mismatch
   for all eight copies, a sqrt(8) larger spread. The kit's model divides its mismatch term by
   sqrt(l w mult), and xschem passes mult with m, so one m=8 instance draws the spread of its whole area:
   benches/draws.sp over 40 samples gives 0.63% (m=8), 0.57% (8 fingers) and 0.55% (8 instances), the same
   within the samples' own scatter, where sqrt(8) would give 1.6%. Matched devices are drawn as one device
   with nf fingers and its whole width all the same, as the layout draws them.

## sign-off runs

1. `signoff run CONFIG --only faults` first runs the whole clean specification (every bench, in parallel),
   not only the faults' rows: on the models configuration that is the whole-column benches too. Check a
   fault's row by hand with `signoff sim` on a patched copy while designing, and let CI run the faults.
2. The whole-column benches were listed first in signoff/altcolsd.toml so that the three-row run would start
   first; it started after the short benches all the same. Cause: signoff starts runs in the order of the
   specification's rows, not of the configuration's benches. Fix: none; the comment that claimed it went.
3. The column bench at ff_cold ended without a figure: "ngspice had not finished after 30 minutes". Cause:
   signoff's default time-out; that row took 37 CPU-minutes on a busy machine. Fix: minutes = 60 (column,
   power), 150 (rows) and 120 (the mismatch design bench), from the measured times.

4. The CI run of 9b17c26 failed on two planted faults: "no item of spec:pm_cmfb went from pass to fail" (and the
   same for sndr), each run ending in "integrator: no switch on ru, rl, lu, ll". Cause: both faults patch the OTA's
   schematic alone; the loops and the model's block runs now simulate the drawn core, whose extraction the patch
   does not change, and under a patched schematic LVS no longer matches, so signoff's extraction keeps only the
   top cell's labels (net_... for every inner net) and tools/probe.py finds no summing node. Fix: the circuit
   faults aimed at what they reach: the bias cell's IB_OTA mirror ten times wide (every bench sees it; the model's
   sndr reads 15-38 dB), the cascode gates on IB at the headroom row (which biases the schematic OTA), and the
   pair's bulk on the tail as an LVS fault of the drawn core (signoff/integrator.toml).
5. Two CI runs of the same benches on the same machine, an hour apart, took 36.9 and 56.8 minutes (238.5 and
   328.0 CPU-minutes): every run took 1.2 to 1.7 times as long in the second, with nothing else running. The
   second, on f6955b1, is the one recorded; its over-range bench started 31 minutes in, behind the locked rows'
   benches, and with the planted faults after it set the wall time.

## CI script

1. `.ci/run` printed a CPU time of 0.0 minutes. Cause: `times | tail -1` runs `times` in the pipe's subshell,
   which has no children of its own. Fix: `times` into a file in CI's own shell, then read it.

## whole column

1. Whole-column runs far too slow: 4 us of the wake bench took 83 s, one row (54 us) about 20 minutes.
   Cause: ngspice chose its SPARSE solver, and with XSPICE devices in the circuit (the logic's bridges and
   d_cosim) it cuts trtol from 7 to 1, so the step control takes many more points. Fix: `.options klu
   xtrtol=7` in the whole-column decks: 5 us in 55 s instead of 120 s (gear), the same decisions.
2. Conversion error 2876 LSB at ff_hot and 329 LSB at ff_cold (word far from its ideal), met elsewhere.
   Symptom: 200 of 512 comparator decisions at ff_hot went against the sign of the integrator's output.
   Cause: numerical, not the circuit: with trapezoidal integration the solver stepped 0.17 ns over the
   latch's 0.3 ns decision and the latch nodes rang; alone, with the same inputs and clock edge, the
   comparator decided right. Fix: gear integration in the whole-column decks (one row then reads 16-31 LSB
   at four corners and 201 LSB at ff_cold; signoff sim column at the five corners, and the CI run).
3. The pixel's replica, first drawn diode-connected, put VIN 30 mV above the wanted level (0.660 of the span
   instead of 0.618, next to the simple fraction 2/3 that finding R8 warns of). Cause: the replica's Vds was
   its Vgs, the real follower's is 2.3 V, and the 5 V device's output conductance moved Vgs by 30 mV. Fix:
   a bench servo holds the replica's drain near the pixel supply: VIN lands at 0.6174 of the span.
4. The logic would not run as two d_cosim instances (col_logic in the column, coef_gen on the bench).
   Symptom: "This VVP simulation has already run and can not be reused". Cause: ngspice's Icarus interface
   runs one Icarus engine per simulation. Fix: one wrapper, rtl/altcolsd_logic.sv, holds both; in silicon
   coef_gen stays once at the array's edge.
5. Words hung on the solver's time grid (design review T2). Symptom: at ff_cold, cycle 154, the comparator's
   held latch flipped rail to rail in one 0.15 ns step at CLK fall + 0.45 ns with its inputs, clock and
   supply static (gear, reltol 1e-3, xtrtol 7): one bit, 155 LSB, the row read 201 LSB; with a 2 ns maximum
   step the flips moved and the row read 359 LSB. Cause: numerical; the comparator replayed alone with the
   saved inputs holds. Fix: reltol 5e-4 in benches/inc/solver.inc, which every whole-column bench includes:
   at ff_cold and tt the row reads the same word with a 5 ns and a 2 ns maximum step (Recorded runs of the make targets, design review T2), and no
   BIT edge falls outside the decision window; tools/bitedges.py counts such edges in every whole-column
   run (rows bit_edges_*, at most 0). 3e-4 held as well at 1.25 times the run time.
6. The over-range bench, cut to one word, failed with "no such vector as v(xdut.xmod.outp)-v(xdut.xmod.outn)".
   Cause: the same trap as benches note 2, `meas ... find` takes a vector, not an expression. Fix: `let` the
   difference into a vector first.

## noise estimate

1. The first noise estimate read 59 mV per sample. Cause: two bench faults: integrating from 1 kHz took in
   the band where the bench's 1 GOhm DC paths leave the loop open (noise gain = the OTA's open-loop gain),
   and ngspice's onoise_total is already an rms voltage, not a power (taking its square root again).
   Fix: integrate from 1 MHz, where the loop is closed, and use onoise_total as it is. It then read 2.2 mV
   at tt, which was still wrong (next note).
2. Referral (design review T1). Symptom: 2.2-2.4 mV per sample, four times the OTA's budget. Cause: the
   bench referred the OTA's whole output noise through Ci/(2 Cs), as if the end of phi2 froze it on Ci;
   what the integrator keeps is the charge Cs carries away when phi2 opens, Cs times the summing-node
   noise, and the output's own noise settles again in phi1. Fix: the differential summing-node noise at
   the end of phi2, halved, is the input-referred term (benches/inc/noise_refer.inc, the derivation beside
   its lines), with the phi2 switches' part taken out (it is inside kT/Cs); a case with a hand-computed
   answer (benches/noise_known.sp, `make noise-known`) holds it within 3% and fails on the halving left out
   or done twice, the old rule, kT/Ci or a single-ended node. 0.52 mV at tt (schematic; Recorded runs of the make targets, make noise).
3. Capacitor corners. Symptom: the bench said the cap corners move Cs by about 10%. Cause: the kit's cap
   corners change the area's edge as well as the fF/um2: 23.5 and 16.6 fF against 19.8 fF. Fix: the
   benches read the capacitors from the instances.
4. The known case reads 1-2% low. Cause: the kit switches' capacitance on the summing nodes lowers the
   feedback factor; with ideal switches the error is +0.4%. Kept, inside the 3% the case allows.

## OTA DC bench under mismatch (make r3)

1. The first mismatch run of ota_dc swept the input over +/-1.5 mV, narrower than a sample's input
   offset, so the swing could fall outside the sweep; widened to +/-25 mV in 2 uV steps it took 7 minutes a
   sample. Fix: +/-20 mV in 5 uV steps (about 43 points inside the +/-0.47 V swing at 72 dB): 20 samples in
   about 15 minutes on 3 cores.

## CI time

1. One row of the running column takes 25 to 33 CPU-minutes on the extraction (tt models at 1.98 V 1497 s, ff_cold 2203 s), where the previous CI run (reltol 1e-3, the phase generator before the DAC gating of
   review T4) finished its whole specification, three-row bench included, in 41 minutes; the column bench
   at ff_cold ran into signoff's 30-minute default. Cause: about 240 solver points a cycle, 190 of them in
   the 4 ns after each CLK edge, where the phase generator's chain, the comparator and the SR latch switch
   one after another at 50 ps steps; 28% of the points are rejected by the step control, 6.5 Newton
   iterations an accepted point, 75% of the time in the devices' load (ngspice's own accounting over 8 us,
   tt models at 1.98 V). The extraction adds its fingers as devices (124 transistors for the schematic's 91) and 469
   capacitors. Tried: chgtol 1e-13, which lost the SR latch's state (the word read 15184 for 40506) and
   itl4 20 or 40, which changed nothing (design review T2 in Recorded runs of the make targets). Fix so
   far: the benches' time-outs (minutes) set from the measured times, the over-range bench's first row cut
   after 128 cycles, and the three configurations run at once. The CI run of 2026-12-21 still took 254
   CPU-minutes and 76 minutes, over the 200 CPU-minutes CI must keep to; it stays open in signoff/pending.
   The ten rows of whole-column simulation that the locked rows ask for are the floor at this cost a row.

## benches on the drawn core (design review U1, U2, U8)

1. psrr on the drawn core missed its row. Symptom: benches/psrr.sp as a transient of the extracted integrator
   held in phi1 (the bias cell on the same VDDA, 10 mV of 10 kHz ripple) read 44.9 to 50.9 dB over the 20
   fixed-seed samples at tt, 19 under 50 dB, where the same deck on the schematic reads 54.6 dB worst and the
   old schematic network 54.7 dB. Cause: the layout coupled VDDA, CMC and vbp into INP 1.37 fF more than into
   INN (design review U1). Fix, attempt 1: the core redrawn with INP and INN as mirror images over VSS shields
   (doc/layout.md): 0.118 fF, and 49.2 to 83.1 dB (2 of 20 under 50). What is left is mismatch: VCMO = VDDA/2
   carries half the ripple onto the outputs' common mode (psrr_cm_db 5.7 dB), and the summing nodes' unequal
   capacitance turns it differential; in the worst sample a quiet VCMO (a bench source in place of the bias
   cell's) reads 56.4 dB. The row stays in signoff/pending until VCMO follows VDDA at DC but not at 10 kHz.
2. The transient psrr deck's first runs gave no figure: `meas ... par('...')` inside .control is not an
   expression there (no such vector as par(...)); a `meas find ... at=210u` at the record's last point found
   nothing; and `echo $&drift_mv` after `linearize` failed, because linearize makes a new current plot. Fix:
   vectors made with let, the record run to 212 us, the drift printed before linearize.
3. A transient ripple read from a plain Fourier sum would count the held outputs' slow leakage drift as
   ripple. Fix: each trace's 10 kHz part is read from its time derivative, whose projections on sine and cosine
   over whole periods drop a constant slope exactly (benches/inc/psrr_measure.inc; tests/test_psrr_measure.py:
   40 dB and 26.02 dB read within 0.05 dB, a share twice as large 6.02 dB lower in either phase, a drift 20 and
   250 times the ripple's share changes nothing, a missing node fails).
4. The loop benches could not see the drawn core: its loops close inside the cell (OUTP, Ci, INN, the OTA), and
   the stb, ota_dc and noise decks built schematic networks with 10 fF wire estimates (review U2). Fix:
   tools/probe.py copies the corner's integrator (extracted, or the schematic with --schematic) as
   integrator_probe, with the OTA's output devices moved onto OUTP_O and OUTN_O and the summing nodes brought
   out; benches/blockbench.py runs stb.sp and noise.sp on it, and the model bench its ota_dc and noise decks.
5. tools/probe.py first found no tgate devices in the schematic netlist. Cause: xschem writes parameters such
   as ad='int((nf+1)/2) * W/nf * 0.29' with spaces inside the quotes, and the parser took every word without
   '=' for a node. Fix: an instance's nodes and model are the words before its first parameter.
6. The noise referral named the four switches of the schematic phi2 network; the extraction numbers its devices.
   Fix: the referral sums the noise of the devices the deck names in the variable noise_switches: phi2.inc its
   four, tools/probe.py every device whose channel touches a Cs plate of the drawn core (20, both halves of ten
   transmission gates). noise_known still reads the hand answer within -1.31% at tt.
7. The drawn core's output common mode sits 58 to 105 mV above VCMO at the five corners (the stb bench's
   operating point on the extraction; the schematic holds it within 20 mV). Cause, measured at tt: the OTA's CM
   control devices MP3A/B are one 4.8 um finger in the schematic and two 2.4 um fingers in the layout, and the
   kit's narrow finger carries a different current; merging the extracted fingers moved the output CM from 0.967
   to 0.927 V (schematic 0.931 V) in the same operating point. The DDA's gain from the output CM to CMC is low,
   so a CMC shift becomes an output CM error.
8. The reference-load bench's 999 columns drew 0.19 uA where 66 uA was due. Cause: the kit's cap_mim_m3_1
   takes its multiplier as m (its own mult enters only the mismatch term), so MF=999 drew one unit. Fix: m and
   mult. At a level of 0.48 the word then did not move with 10 Ohm of line (662 uV on each reference): the drops
   on VMAX and VMIN cancel near mid-scale; the bench now converts at 0.211, where x (1 - x)(1 - 2x) is largest.

## the drawn core redrawn (design review U1, U4, U5; doc/layout.md)

1. LVS reported OUTN shorted to VSS. Cause: the bottom edge of a new m3 shield touched the OUTN channel bus;
   shapes of one layer merge, so DRC cannot see it. Fix: the shield starts 0.3 um above the bus.
2. LVS reported OUTP shorted to VSS. Cause: a shield's tie via at a tap strip landed on the OUTP m2 line of the
   CMFB pairs' row. Fix: ties only where no m2 crosses.
3. LVS found floating fold-sink sources once the NMOS region grew taller. Cause: the substrate guard columns had a
   fixed height. Fix: they run to the last NMOS strip, computed from the layout.
4. CMC still reached the INP trunk by 0.13 fF. Cause: an m3 shield beside an m4 trunk leaves a path over it to
   the m3 tracks beyond. Fix: shields in both m3 and m4.
5. P1L coupled into RL and P2L into RU by 8.7 aF each (an effective VMIN 0.7 mV high, review U4). Cause: their
   pin stubs ran down to the foot of the channel, beside the RL/RU bus. Fix: shorter stubs, alike in both
   channels; the step bench then reads the effective VMIN within 6.2 LSB at tt (+65.4 LSB before).
6. VDDA coupled into INP 0.40 fF more than into INN. Cause: what lay beyond each input gate bar's tap strip
   differed (PMOS rows above INP's bar, the n-well edge below INN's). Fix: m2 VDDA lines over both strips (0.02 fF).
7. Spacing errors (li, mcon) on the L = 0.5 end dummies: a bottom gate pad next to a tap strip. Fix: each dummy
   tied through its top pad to its outer contact.
8. The drawn core's output common mode sat 59 to 111 mV above VCMO (benches on the drawn core, note 7 of the
   benches on the drawn core). Cause: MP2 and MP3 were drawn as two narrow fingers each (2.1 and 2.4 um), which
   fall in another width bin of the kit's pfet models: at tt two 2.1 um fingers carry 32% more current than one
   4.2 um finger from the same vbp, two 2.4 um fingers of MP3 21% more; LVS merges the fingers and does not see
   it. The schematic with the drawn fingers showed the same error, and the headroom crossings failed there
   (-0.077 V at ss with low res and cap, 105 C). Fix: MP2 and MP3 drawn as one finger each, as the schematic has
   them (rows D A B D): the output CM within -15 to +15 mV of VCMO at the five corners, extracted.
9. Resizing MP2 and MP3 at the narrow fingers instead balanced the five corners but left -77 mV at ss with low
   res and cap, 105 C. Cause: the correction is a small difference of large currents that moves over corners,
   and the DDA's gain is lowest there. Not taken.
10. psrr read 49.6 dB worst with MP2 and MP3 mended. Cause: INN carried 0.20 fF more capacitance than INP to
   everything but its own output; in hold the outputs' CM follows VCMO = VDDA/2, and unequal capacitance turns
   it differential (0.2 fF added from INP to VSS in a copy of the bench gave 53.0-53.4 dB). Fix: a piece of
   INP's trunk widened over its shield (0.206 fF): 53.2 dB worst of 20.
11. Schematic and extraction differ by up to 12 mV of output CM at ss and ff. Cause: the kit scales a corner's
   threshold shift with the instance's width, and a schematic device of nf fingers passes its whole width while
   an extracted finger passes its own. Left: with every multi-finger device split into single-finger instances
   the two agree within 0.2 mV, and the headroom rows still hold (0.080 V at worst).

## settling against the settled value (design review U6)

1. The old settle bench read 40.3 ns worst where the settled value gives 61.8 ns (ss_cold). Cause: it took its
   reference 0.2 ns before phi2 ended, so a tail still moving dragged the reference with it. Fix: each test's
   phi2 held 250 ns by a shaped CLK, the settled value its last 20 ns, and a reference that still moves (over 100
   ppm in 100 ns) or a phi2 under 200 ns fails the row (benches/inc/settle_measure.inc, tested on known poles).
2. The slow tail: the summing nodes' common mode drifted with about 20-25 ns while the outputs sat near triode.
   Cause: the output CM error of the drawn core (the drawn core redrawn, note 8). Fix: MP2 and MP3 as one
   finger; settle at ss_cold 43.6 ns, ss_hot 51.1 ns.
3. ss_hot still missed (51.1 ns). Cause: the column line. Cs's charge dips VIN by about 16 mV at phi2's start,
   and the pixel follower at 10 uA into 1.5 pF recovers with tau 14.8 ns at ss_hot (9.6 ns at ss_cold); the dip
   reaches the output at 0.38 of its size. With an ideal VIN ss_hot settles in 29-39 ns; more OTA current alone
   (up to 2.6 times) left it at 46-49 ns. Fix: the column load x8 (16 uA) and IB_OTA, IB_CMFB 1.2 times the core
   current: 33.6 (tt) to 42.5 ns (ss_hot), extracted. Tried and not taken: 1.3 times with x8 (41.8 ns, but the
   headroom at ss with low res and cap, 105 C read -2 mV), 1.15 times with x10 (42.0 ns, 20 uA of pixel
   current), 1.0 with x12 (44.0 ns); a 5:4 bias ratio that offset the old CM error (48.7 ns at ss_hot; with the
   mended drawing it put the CM 70-250 mV below VCMO).
4. Candidates ruled out by measurement: equal summing-node parasitics (31.48 fF each in a copied netlist) moved
   t_settle by 0.9 ns at most; closing the left plates together with P2 shifted it by 1.0 ns; a weaker CMFB
   (M6 at 0.6-0.8 of its width) 40-46 ns at ss_cold and a stronger one (1.3 times) 79 ns.
5. Hand runs of a deck without the sign-off's `.spiceinit` (ngbehavior=hsa) put the bias at 1.34 uA, not 2.0:
   multi-finger devices read wrongly. Every figure here comes from signoff sim.

## true references: the words' ideal, the wake row, the step bench (design review U3, U4, U7, U9)

1. The words' ideal moved by up to 56 LSB with the instant the pins are read. Cause: P1 and P2 open about 1 ns
   before P1D and P2D and kick VMIN by up to -2.4 mV for about 1 ns (100 Ohm, 1 pF reference lines). Fix:
   tools/words.py reads VIN, VMAX and VMIN 5 ns before each P1D and P2D fall (2 to 10 ns give the same within
   0.3 LSB), and the whole-column benches write their tables at the solver's own points, not linearized.
2. The step bench's line through three levels misplaced the effective VMIN by up to 35 LSB (+29.6 where the
   crossing reads +52.8 at ss_cold, old layout). Cause: the one-cycle step is bowed in VIN (up to 0.35 mV on the
   extraction, 59 uV on the schematic). Fix: each reference's crossing from the two levels next to it.
3. A second run of the wake deck with PD held low (alterparam, reset) was voided. Cause: d_cosim does not come back
   after a reset, and one simulation runs one Icarus engine. Fix: a second modulator without logic in the same
   deck, on copies of the testbed's sources.
4. The wake comparison first read t_vcm_out 1.41 us and t_wake 1.52 us at ss_cold. Cause: the outputs' common
   mode follows the differential state (up to 1.5%), and the two modulators' states differed. Fix: compare at
   decisions, and release both integrators together.
5. The model added the OTA's offset at full weight. Cause: each branch's right plate sits on one summing node,
   so the input-referred offset enters the charge as Cs VOS against 2 Cs VIN. Fix: vin - VOS/2 (doc/model.md),
   checked by `make model-offset`.

## decimator bench and sweep around the model (tb_dec, tb_sweep)

1. WORD unknown at the bench's first look (35 ns). Cause: PD was high from time 0 by its declaration, which
   gives the logic no rising edge; WORD is cleared by PD's edge or by the first CLK fall with PD high. Fix: both
   benches start with PD low and raise it at 1 ns.
2. An over-range row through the typical model reads 65534, so no all-ones window reached the saturation.
   Cause: the first decision after the window's clear sees the integrator at exactly 0, which the model's
   comparator (u + VCMP > 0) takes as 0. Fix: the all-ones case runs through a second model with a +1 mV
   comparator offset (65535 twice in a row); the typical model's 65534 stays a case of its own.
3. A first sweep grid at (i + 1/2)/64 of the span read at worst 4 LSB. Cause: there 256 x is a whole number and
   every 256-sample boxcar of the window holds the same count of ones, so the loop's pattern error (design
   review R8) never shows. Fix: levels at (i + 15/16)/64, 1/1024 of the span below multiples of 1/64 (64 LSB
   near 1/2), and a 4096-level sweep beside it (118 LSB within 1/500 of the span's ends).

## modulator model and its command benches (model, agree)

1. The OTA DC bench for the model stopped with 'RHS "k + 1" invalid'. Cause: vectors made after the first
   `op` belong to that operating point's plot, and the next `op` makes a new current plot without them. Fix:
   every vector that lives across operating points is made before the first one (the const plot), as the
   headroom bench does.
2. The settle bench's residual lines failed with '&t: no such variable'. Cause: ngspice does not compose a
   `$&` vector name out of a loop variable (`$&t$xe`). Fix: the four steps' lines are written out.
3. The model bench took the comparator bench's 'errors = 0' for an ngspice error. Cause: a test for lines
   that begin with 'error'. Fix: only 'Error:' and 'fatal error' lines count.
4. The model's ripple path read PSR = 3e-13 (psrr_db 250) and the ripple moved no decision. Cause: the
   psrr deck asks for mismatch with its own `.param mc_mm_switch=1`, but the corner's parameters, appended at
   the deck's end as signoff does, set it back to 0; without mismatch the differential circuit has no path from
   VDDA to OUTP - OUTN. Fix: the model bench leaves mc_mm_switch to the psrr deck, so the model takes one
   fixed-seed mismatch draw (87.1 dB at tt). Under signoff's own psrr runs, the samples set the switch.
5. The model's sine run took 43 s. Cause: the bench updated the VDDA ripple every 1 ns of 26 ms. Fix: the
   ripple is taken at each CLK edge, where the model reads it (7 s).
6. trtol = 20 in the agreement deck ran 1.56 times faster (157 s against 245 s for 120 cycles at tt), but
   33 of the first 117 decisions differed from the run at the project's solver settings, in clusters of
   ones that a first-order loop at 0.146 of the span does not make: the held latch flipped again (review T2).
   Not used.
7. tools/ones.py found no column v(bit) in the agreement deck's table. Cause: wrdata with wr_vecnames writes the
   names as saved (BIT, VIN, VDDA), not v(bit); the tests' tables had v(...) headers. Fix: it asks for bit, vin
   and vdda, which words.column matches with or without v( ).
8. A `signoff run --only faults` to try the new planted fault began the whole specification again at every
   corner (its clean run), hours of whole-column simulation. Cause: with --only the faults check has no clean
   results of the run to compare with. Fix: stopped; the fault was tried by hand on a patched copy at three
   corners (doc/runs.md), and CI's whole run judged all of them.
9. The first SNDR-against-level sweep for the datasheet failed at once: vvp could not open its image. Cause: a
   relative run folder handed to the model bench's run_model, which runs vvp from inside the level's folder.
   Fix: the folder is made absolute, and a failed level cancels the levels not yet started.

## logic through the OpenROAD flow (flow/)

1. Route markers that would not clear: the first col_logic (20 x 200 um, 68% of the core in cells, pins placed
   by the flow) spent 355 s in detailed routing with two met3 spacing markers (pin coef[7] against a VDD via
   stack) through 20 iterations. Cause: the pin placer put pins on the left and right edges beside the power
   vias, where they would also touch the next column. Fix: pins on the top and bottom edges only, die 280 um tall.
2. Global routing overflowed (GRT-0116, 12 on met2 and met4). Cause: in a 20 um column every long net runs
   upright, and the met4 stripes took about a third of met4's tracks. Fix: one VDD and one VSS met4 stripe.
3. The platform's power grid did not fit (PDN-0185, "Insufficient width (17.94 um) to add straps on layer met4"
   at its 27.14 um pitch). Fix: flow/pdn_column.tcl.
4. The slow corner at 100 C was not the slowest: at 1.60 V the cells are slower cold (0.3-0.5 ns less setup
   slack). Fix: the flow repairs at ss_n40C_1v60, and the figures time ss_100C_1v60 beside it.
