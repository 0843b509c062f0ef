# Recorded runs of the make targets

Runs too long for CI, or judged by no row, each with the command that made it. "Schematic" means the leaf
cells' xschem netlists in ngspice 45 with the sky130A models; "extracted" means that the integrator core
(OTA, CMFB, switches, Cs, Ci, Cc) is the capacitance-only extraction of layout/integrator.tcl, as
signoff/altcolsd.toml lists it, while the bias cell, phase generator and comparator stay schematic. Every
run below was made on the sources as committed beside this record, on 2026-12-21, unless its section says
otherwise.

## Design review T2: the whole column's word on two time grids

The column bench (one row at 0.618 of the span) with the solver options of benches/inc/solver.inc (gear,
reltol 5e-4, klu, xtrtol 7), extracted, run as the deck that `signoff sim signoff/altcolsd.toml column
--corner C` writes, once as committed (maximum step 5 ns, `.tran 5n 54u`) and once with a 2 ns maximum step
(`.tran 2n 54u`), decoded by tools/words.py and tools/bitedges.py:

| corner | grid | word | ideal | error (LSB) | stray BIT edges | DAC overlap (ns) | solver points | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 ns | 40418 | 40472.4 | -54.4 | 0 | 0 | 120744 | (CI run) |
| tt | 2 ns | 40420 | 40468.1 | -48.1 | 0 | 0 | 127371 | 1093 |
| ff_cold | 5 ns | 40573 | 40576.3 | -3.3 | 0 | 0 | 131464 | 2203 |
| ff_cold | 2 ns | 40572 | 40574.1 | -2.1 | 0 | 0 | 141098 | 1936 |
| tt models, 27 C, 1.98 V | 5 ns | 40439 | 40456.5 | -17.5 | 0 | 0 | 126879 | 1497 |
| tt models, 27 C, 1.98 V | 2 ns | 40440 | 40452.7 | -12.7 | 0 | 0 | 134862 | 1519 |

The 5 ns run at tt is the column bench of the CI run (README); the 5 ns run at ff_cold is `signoff sim
signoff/altcolsd.toml column --corner ff_cold` (its CPU time from `time`). The last pair was meant for tt but
kept the ff_cold deck's supply of 1.98 V; it stands as a third pair. The two grids agree within 2 LSB
of word at each. (The ideal moves a few LSB with the grid because it is taken from the column line's
average over the window, which the solver samples on its own points.)

Two cheaper settings were tried on the same deck and rejected:

- chgtol 1e-13 (ten times the default charge tolerance), tt models at 1.98 V: 15184 against an ideal of 40506 (5 ns grid)
  and 14652 (2 ns grid), with BIT edges 48 ns after phi1 rises, at phi1's fall, in most cycles: the SR
  latch's held state lost. About 10% faster; useless.
- itl4 20 and 40 (more Newton iterations a time point before the step is cut), 8 us, tt models at 1.98 V: the same 23653
  time points, 6711 rejected, 109441 iterations as the default; the rejected points are the step control's,
  not Newton failures.

Earlier, on the first-cut circuit (schematic; before the OTA and CMFB repairs of T3 and T6), the same pair
read 40496 and 40496 at ff_cold and 40447 and 40447 at tt at reltol 5e-4, where reltol 1e-3 read 40506 and
40507 at ff_cold (and on the review's own circuit 201 LSB, with a latch flip).

A third setting, on the agreement deck (benches/agree.sp cut to 12 us, 120 cycles at tt, extracted):

- trtol 20 (the step control's truncation-error factor, default 7): 14827 accepted and 5513 rejected points,
  115252 iterations, 157 s, against 26398, 10712, 174630 and 245 s at the project's settings; but 33 of the
  first 117 decisions differed, with clusters of ones a first-order loop at 0.146 of the span does not make:
  the held latch flipped again. Rejected.

## make noise: design review T1, input-referred noise per sample at every corner

`signoff sim benches/design.toml noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` (schematic OTA, CMFB and
switches in the phi2 network; benches/inc/noise_refer.inc refers the differential summing-node noise at the
end of phi2, halved; the phi2 switches' part is inside kT/Cs):

| corner | Cs (fF) | OTA term (mV) | switches (mV) | kT/Cs (mV) | total (mV) |
|---|---|---|---|---|---|
| tt | 19.8 | 0.258 | 0.052 | 0.457 | 0.525 |
| ss_hot | 23.5 | 0.277 | 0.062 | 0.472 | 0.547 |
| ss_cold | 23.5 | 0.218 | 0.051 | 0.370 | 0.430 |
| ff_hot | 16.6 | 0.293 | 0.049 | 0.561 | 0.633 |
| ff_cold | 16.6 | 0.229 | 0.038 | 0.440 | 0.496 |

The total per sample, 0.43-0.63 mV rms, is the figure the model takes (an estimate from .noise, not a
transient noise run). Every figure that carried 2.2 mV (the old referral) is gone from the documents.

`make noise-known` (benches/noise_known.sp: a noiseless amplifier with a resistor's 4kTR as its input
noise, whose referred value is computed by hand) at the five corners: the OTA term within -0.87% to
-1.55% of the hand value, kT/Cs exact (the case allows 3%).

Again on commit f6955b1 (2026-12-21, 22:48), where the noise bench holds the drawn core (benches/noise.sp on
integrator_probe, design review U2): `make noise` (extracted) and the same with `--schematic` (the integrator's
schematic through the same probe), total and the OTA's term per sample in mV:

| corner | total, extracted | OTA term, extracted | total, schematic | OTA term, schematic | kT/Cs |
|---|---|---|---|---|---|
| tt | 0.499 | 0.200 | 0.527 | 0.262 | 0.457 |
| ss_hot | 0.520 | 0.219 | 0.549 | 0.280 | 0.472 |
| ss_cold | 0.408 | 0.171 | 0.432 | 0.222 | 0.370 |
| ff_hot | 0.603 | 0.223 | 0.633 | 0.295 | 0.561 |
| ff_cold | 0.473 | 0.173 | 0.499 | 0.235 | 0.440 |

The drawn core's summing nodes carry 36.9 fF each, against none in the schematic, which filters the OTA's noise
there before Cs takes it away (an estimate from .noise).

## The drawn core's loops and psrr beside the schematic (design review U1, U2)

`signoff sim signoff/altcolsd.toml stb --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --schematic` and `psrr --corner
tt --schematic` on commit f6955b1 (2026-12-21): the same decks as the rows (stb through tools/probe.py's
integrator_probe), with the integrator's schematic in place of its extraction. The extracted figures are the CI
run's of the same commit (README).

| corner | pm_ota extracted | pm_ota schematic | pm_cmfb extracted | pm_cmfb schematic | output CM - VCMO extracted (mV) | schematic (mV) |
|---|---|---|---|---|---|---|
| tt | 76.1 | 72.5 | 70.2 | 66.3 | +1.5 | +1.8 |
| ss_hot | 76.8 | 74.1 | 74.9 | 72.1 | 0.0 | -14.1 |
| ss_cold | 75.0 | 71.0 | 71.0 | 68.7 | -14.8 | -24.7 |
| ff_hot | 76.8 | 73.5 | 70.8 | 65.5 | +15.3 | +28.0 |
| ff_cold | 73.8 | 68.3 | 65.1 | 58.5 | -0.8 | +7.7 |

psrr over the 20 fixed-seed samples at tt: 53.6 dB worst on the extraction (CI), 55.1 dB on the schematic.

## make r3 and the row headroom_mismatch: design review R3, T3, T6

`signoff sim signoff/altcolsd.toml headroom --corner tt --samples 20` (the OTA and CMFB biased by the bias
cell, full swing OUTP - OUTN = +/-0.35 V, 25 mV below the supply, 20 fixed-seed mismatch samples):
headroom_min_v 0.118 to 0.149 V (sigma 0.008), gain at full swing 64.8 to 66.3 dB, output CM error up to
55 mV (sigma 15.5 mV). The slow and fast corners are the CI row headroom_mismatch (README).

## make crossings: design review T3, each block's shortest bench at the crossings

`make crossings`: `signoff sim benches/design.toml BENCH --corner x_...` for each block's shortest bench at
the seven crossings of benches/design.toml (x_ss_rclow_hot, x_ss_rclow_cold: ss with res and cap low at
1.62 V; x_ff_rchigh_cold: ff with res and cap high at 1.98 V, x_ff_rchigh_cold_lv the same at 1.62 V;
x_ff_hot_lv: ff, 105 C, 1.62 V; x_ss_cold_trough, x_ss_hot_trough: the 1.595 V bottom of the ripple).
headroom ran with 20 mismatch samples at each. headroom, stb, startup, cmp and ron ran on 2026-12-20, on the
same bias, OTA, CMFB, comparator and transmission-gate cells as now; settle and phases on 2026-12-21.

| crossing | headroom_min_v (worst of 20) | gain_min_db | pm_dm_deg | pm_cm_deg | t_bias_us | t_cmp_ns | ron tau (ns) | settle (ns) | non-overlap (ns) |
|---|---|---|---|---|---|---|---|---|---|
| x_ss_rclow_hot | 0.015 | 54.8 | 75.6 | 69.3 | 0.27 | 1.46 | 0.15 | 36.4 | 2.44 |
| x_ss_rclow_cold | 0.088 | 63.1 | 73.2 | 67.3 | 0.28 | 3.04 | 0.33 | 37.7 | 2.53 |
| x_ff_rchigh_cold | 0.065 | 63.6 | 66.6 | 66.2 | 0.42 | 0.64 | 0.05 | 36.5 | 1.14 |
| x_ff_rchigh_cold_lv | 0.056 | 60.9 | 67.5 | 69.7 | 0.43 | 1.15 | 0.10 | 41.3 | 1.97 |
| x_ff_hot_lv | 0.021 | 60.0 | 75.1 | 69.3 | 0.34 | 0.93 | 0.09 | 37.3 | 1.92 |
| x_ss_cold_trough | 0.079 | 61.9 | 71.8 | 71.0 | 0.34 | 3.43 | 0.39 | 40.1 | 2.67 |
| x_ss_hot_trough | 0.118 | 62.5 | 75.0 | 73.7 | 0.35 | 1.51 | 0.16 | 40.3 | 2.53 |

headroom, stb, startup, cmp, ron and phases are schematic; settle is extracted: 36.4 to 41.3 ns against 45 ns,
the worst with ff transistors, high res and cap, -40 C and 1.62 V, where the OTA's current is lowest. The
comparator made no wrong decision at any crossing. The phases bench: the phi1 DAC gates close 9.3 to 21.5 ns
after P1 rises (BIT is valid at 8 ns), never switch twice in a phase or in reset, never overlap. Before the bias and CMFB were mended (design notes, OTA and CMFB over the crossings),
the headroom at full swing was negative at x_ss_rclow_hot, x_ss_rclow_cold and x_ff_hot_lv; these three stay
in CI as the row headroom_crossings of signoff/crossings.toml. The weakest sample, 0.015 V and 54.8 dB at
x_ss_rclow_hot, keeps every output device in saturation but with little room: the 105 C, low-resistance,
1.62 V corner is where VDDA/2 leaves the PMOS cascodes the least.

## make mismatch: design review T10, the whole column under mismatch

`make mismatch` on the core as it landed, before its redraw (not run again on the present core), run as its two
corners side by side: `signoff sim benches/design.toml mismatch --corner ss_cold --samples 8 -j 3` and the
same at ff_hot (extracted integrator core; the kit's mismatch models in every device, the bench's pixel follower
included; fixed seeds 1 to 8, the same seeds at both corners). Each
sample converts two rows, at 0.236 and 0.764 of the span, each entered through the pixel; tools/words.py
prints each row's signed error, their mean (the column's offset, its fixed pattern before trim) and the
error of the difference of the two words, where the offset cancels. Each run took about an hour on one core.

| corner | sample | row 1 word | ideal | error | row 2 word | ideal | error | offset (mean error) | error of the difference | stray BIT edges |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 16741 | 16980.6 | -239.6 | 51307 | 51478.1 | -171.1 | -205.3 | 68.5 | 0 |
| ss_cold | 2 | 14796 | 14945.7 | -149.7 | 49323 | 49412.2 | -89.2 | -119.5 | 60.5 | 0 |
| ss_cold | 3 | 15647 | 15713.1 | -66.1 | 50202 | 50191.5 | +10.5 | -27.8 | 76.6 | 0 |
| ss_cold | 4 | 14275 | 14191.5 | +83.5 | 48787 | 48644.2 | +142.8 | +113.2 | 59.2 | 0 |
| ss_cold | 5 | 13763 | 13964.2 | -201.2 | 48275 | 48413.3 | -138.3 | -169.8 | 62.9 | 0 |
| ss_cold | 6 | 15276 | 15597.5 | -321.5 | 49816 | 50074.7 | -258.7 | -290.1 | 62.8 | 0 |
| ss_cold | 7 | 14782 | 14900.4 | -118.4 | 49310 | 49364.4 | -54.4 | -86.4 | 64.0 | 0 |
| ss_cold | 8 | 13767 | 14129.0 | -362.0 | 48283 | 48580.6 | -297.6 | -329.8 | 64.4 | 0 |
| ff_hot | 1 | 16907 | 17139.5 | -232.5 | 51455 | 51617.0 | -162.0 | -197.3 | 70.5 | 0 |
| ff_hot | 2 | 14740 | 15025.5 | -285.5 | 49255 | 49473.6 | -218.6 | -252.0 | 66.9 | 0 |
| ff_hot | 3 | 15809 | 15843.0 | -34.0 | 50335 | 50302.8 | +32.2 | -0.9 | 66.2 | 0 |
| ff_hot | 4 | 14171 | 14308.2 | -137.2 | 48668 | 48744.9 | -76.9 | -107.1 | 60.2 | 0 |
| ff_hot | 5 | 13901 | 14117.3 | -216.3 | 48407 | 48548.5 | -141.5 | -178.9 | 74.8 | 0 |
| ff_hot | 6 | 15287 | 15709.6 | -422.6 | 49809 | 50167.7 | -358.7 | -390.6 | 63.9 | 0 |
| ff_hot | 7 | 15037 | 15025.9 | +11.1 | 49554 | 49472.4 | +81.6 | +46.3 | 70.6 | 0 |
| ff_hot | 8 | 13845 | 14233.7 | -388.7 | 48357 | 48669.3 | -312.3 | -350.5 | 76.3 | 0 |

| corner | offset: mean | sigma | range | error of the difference |
|---|---|---|---|---|
| ss_cold | -139.4 LSB | 143.3 LSB | -329.8 to +113.2 | 59.2 to 76.6 LSB |
| ff_hot | -178.9 LSB | 154.7 LSB | -390.6 to +46.3 | 60.2 to 76.3 LSB |

No sample takes the error of the difference over 256 LSB; every sample holds. The offsets (about 1.6 mV at
the input a sigma, 1 LSB = 10.7 uV) are the column's fixed pattern before trim: nine of the 32 words, in
five samples, lie more than 256 LSB from their ideal, so an array needs its per-column offset trimmed or subtracted,
as the datasheet will say. Two things that are not mismatch: the same seed gives much the same offset at
both corners (the draws are the same), and the difference reads 59 to 77 LSB more than the ideal difference
in every sample at both corners (a gain about 0.2% high, a systematic error of the column, not of the
samples); the offsets' mean is negative (about -140 and -180 LSB, where the column without mismatch reads
-54 LSB at tt). No stray BIT edge in any sample.

## make draws: design review T10, one device drawn three ways

`signoff sim benches/design.toml draws --corner tt --samples 40`: the drain current of an nfet_01v8 of
8 x 2/4 um (0.7 V gate), drawn as m=8, as one device of 8 fingers and its whole width, and as 8 instances:

| drawn as | mean (uA) | sigma (uA) | sigma/mean |
|---|---|---|---|
| m=8 | 11.997 | 0.0762 | 0.63% |
| 8 fingers | 11.996 | 0.0689 | 0.57% |
| 8 instances | 12.002 | 0.0657 | 0.55% |

The three agree within the scatter of 40 samples (the standard error of a sigma from 40 samples is about
11%); one shared draw would give sqrt(8) times the spread, about 1.6%. The kit divides its mismatch term by
sqrt(l w mult), and xschem passes m as mult, so an m=8 instance draws the spread of its whole area. The
review's supposition is not confirmed; matched devices are drawn as one device with nf fingers all the same.

## make ron: design review R4

`signoff sim benches/design.toml ron --corner ss_cold` (2026-12-20, the same transmission gate as now): ron_max_kohm = 16.69 at VIN = 0.835 V,
tau_ns_worst = 0.334 (limit 3 ns), ron_min_kohm = 1.60, ileak_off_pa = 1.62 (schematic). At the crossings
the worst is 19.4 kOhm, tau 0.39 ns, at x_ss_cold_trough.

## Design review T8: the extracted plates

From the extraction that `signoff sim signoff/altcolsd.toml column` makes (Magic, capacitance only, the
integrator's subcircuit in the run folder's cells.spice), the capacitors on each net summed by reading the
netlist (a one-off sum, not a committed tool), beside the units' own capacitance:

| net | extracted (fF) | largest parts |
|---|---|---|
| INP (summing node) | 31.9 | 10.8 to OUTN (wiring beside Ci), 7.5 to VSS, 4.2 to VDDA |
| INN (summing node) | 31.0 | 10.6 to OUTP, 7.4 to VSS, 3.4 to VDDA |
| OUTP | 38.7 | 17.4 to VSS (Cc's and Ci's bottom plates), 10.6 to INN |
| OUTN | 37.7 | 16.6 to VSS, 10.8 to INP |
| RU, RL (Cs right plates, top) | 7.1 each | 1.8 to the left plate, 1.6 to VSS |
| LU, LL (Cs left plates, bottom) | 10.7, 11.0 | 1.9 to VSS |

With the top plates on the summing nodes and the right plates, each bottom plate's larger parasitic to
the substrate sits on a driven node (an output or a switched left plate).

## The model, the agreement and the model's planted fault (signoff sim, before CI)

`signoff sim signoff/altcolsd.toml model --corner C` (block runs at C, then the model; model figures, its
parameters from the schematic blocks and the extracted integrator's settle run):

| corner | a0 | a1 | vclip (V) | eps | vn (mV) | psr | sndr_db | sndr_clean_db | ripple_loss_db |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2023 | 1939 | 1.764 | 5.2e-4 | 0.525 | 4.4e-5 | 70.14 | 70.14 | 0 |
| ss_hot | 1741 | 1536 | 1.574 | 1.15e-3 | 0.547 | 2.9e-5 | 69.95 | 69.95 | 0 |
| ss_cold | 1558 | 1532 | 1.593 | 1.23e-3 | 0.430 | 1.5e-4 | 71.10 | 71.11 | 0.012 |
| ff_hot | 2194 | 2059 | 1.925 | 6.9e-4 | 0.633 | 5.0e-5 | 69.63 | 69.63 | 0 |
| ff_cold | 2239 | 2190 | 1.951 | 1.4e-4 | 0.496 | 5.6e-5 | 70.43 | 70.44 | 0.004 |

The model bench takes 2.4 CPU-minutes at tt. `signoff sim signoff/altcolsd.toml agree --corner C`: count_err 1
at tt, ss_hot and ff_cold (doc/model.md has the counts), 27 CPU-minutes at tt and 35 to 48 at ss_hot and ff_cold
with other runs on the machine.

The planted fault tests/faults/ota_cascode_gate_on_ib.patch, applied by hand to a copy of the project and run
with `signoff sim signoff/altcolsd.toml model`: sndr_db 15.5 at tt (a0 1.1, a1 13.9, vclip 0.65 V), 30.0 at
ss_cold and 17.0 at ff_hot, so row sndr fails at each; signoff plants it itself in CI.

## The decimator around the model: make sweep64 and make sweep-fine

tests/logic/tb_sweep.sv, the model with its default (typical) parameters and the decimator RTL, one whole row
after a first row at each level; without noise and with 0.525 mV rms per sample (seed 1):

- `make sweep64` (levels (i + 15/16)/64 of the span): worst 64 LSB at 0.499 of the span without noise, 62 LSB at
  0.999 with noise; 12 LSB or less at every other level.
- `make sweep-fine` (4096 levels at (i + 1/2)/4096): worst 118 LSB at 0.998 and 117 LSB at 0.002, with and without
  noise; 56 LSB near 1/2, 38-39 near 1/3 and 2/3, 24-28 near 1/5, 1/4 and 3/4, 8 or less near 0.382 and 0.618;
  6.8 LSB rms (7.3 with noise).

## make refload: design review U8, the references as an array loads them

`make refload` on commit f6955b1 (2026-12-21, 22:41-23:05, with the release run on the same machine):
benches/refload.sp at tt, one column on transistors (the extracted integrator) at the far end of the shared
reference line, 999 columns as a lumped switched load on the same node (their Cs switched by a copy of the phase
generator on the column's own BIT: every column deciding alike, the coherent worst case), c_line = 5 pF, the row
at 0.211 of the span, the word's ideal taken at the buffer's outputs. `--at r_line=...` with r_out = 0.1 Ohm,
then `--at r_out=...` with r_line = 1 Ohm:

| r_out (Ohm) | r_line (Ohm) | word | ideal | error (LSB) | against r_line 0.01 Ohm | mean drop on VMAX, VMIN (uV) |
|---|---|---|---|---|---|---|
| 0.1 | 0.01 | 13881 | 13876 | +5.4 | 0 | 0.44, 0.44 |
| 0.1 | 30 | 13883 | 13875 | +7.6 | +2.2 | 1340, 1328 |
| 0.1 | 100 | 13881 | 13874 | +6.9 | +1.5 | 4457, 4507 |
| 0.1 | 200 | 13940 | 13872 | +67.6 | +62.2 | 9029, 8904 |
| 0.1 | 300 | 14065 | 13872 | +192.8 | +187.4 | 13715, 12678 |
| 30 | 1 | 13883 | 13875 | +7.8 | +2.4 | 44.7, 44.3 |
| 100 | 1 | 13881 | 13877 | +3.9 | -1.5 | 45.0, 45.2 |

With the ideal at the buffer's output, the buffer's own resistance moves the word and its ideal together (up to
100 Ohm here, within 2.4 LSB): what the buffer's output does is the buffer's budget, not the line's.
The mean drop is large (4.5 mV at 100 Ohm) but does not reach the word: the array's current flows in spikes at
each phase's start, and what the column samples is the line at the phase's end. The line's settling decides it:
its time constant, about R (c_line + 999 Cs behind their switches, about 25 pF), is 2.5 ns at 100 Ohm and 5 ns at
200, against a phase of about 47 ns. The first run of this bench, before the column load, the bias and the
MP2/MP3 changes, read the same shape (4.5 LSB at 100 Ohm, 190.2 LSB at 300 Ohm).

## Release run

`signoff run signoff/altcolsd.toml --release` on a clean clone of commit f6955b1 beside a read-only copy of
../shared (after `make test`, an empty HOME), started on 2026-12-21 at 22:41 once the CI run of the same commit
had ended, with the session's faster ngspice build (the same version, 45; the CI run above used the landing
one) and `make refload` and `make datasheet-plots` on the same machine: exit 0 in 19.5 minutes (95 CPU-minutes),
its last line `SIGNOFF PASS altcolsd: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
(spec 27 of 27 items, faults 3 of 3, lock 2 of 2). signoff/pending was empty.

## CI check of the documents' commit

`.ci/run` on a clean clone of commit a4e2041 (the documents, the datasheet plot tool and its tests after f6955b1)
beside a read-only copy of ../shared, an empty HOME, with the session's faster ngspice build (not timed as CI
lands): exit 0 in 932 s and 96.8 CPU-minutes, SIGNOFF PASS on altcolsd, crossings and integrator, signoff/pending
empty (2026-12-21, 23:08-23:24). The commits after a4e2041 change only documents.

