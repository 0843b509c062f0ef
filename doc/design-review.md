# altcolsd design review: findings and the runs that show their fixes

The plan's review (design review of the architecture, findings R1-R11) and a second review of the plan
(cases S1-S3) each name a fault found by reading. This table says where the project tests each fix, and what
the last run showed. "Schematic" means the leaf cells' xschem netlists in ngspice with estimated wire loads;
nothing here is extracted from a layout yet. Runs named "CI" are the `signoff run` of `.ci/run` on a clean
clone (2026-12-20, 1862 s); runs named
"sim" are `signoff sim signoff/altcolsd.toml BENCH --corner C` (or `benches/design.toml` for the design
benches), made while the circuit was in its present state.

| id | finding (short) | where it is tested | result, run |
|---|---|---|---|
| R1 | reset set the OTA input CM to the output CM | wake bench prints the summing nodes' CM at rst_int release (vcm_sum_release_v) and at the first valid bit (vcm_sum_first_bit_v); the reset ties the summing nodes to vcmi (VMIN) and shorts OUTP to OUTN (spice/integrator.spice) | 0.548-0.550 V at release, 0.525-0.529 V at the first bit, against vcmi 0.55 V; t_wake_us 1.320-1.323 at all five corners (CI) |
| R2 | CMFB reference pairs on VMAX/VMIN cannot work | both DDA pairs on vcmo from the bias cell's MOS stack; stb bench (CM loop) and ota_dc bench (cm_err_mv_max at +/-0.47 V) | pm_cm_deg 67.8-80.1 deg at five corners (sim stb); cm_err_mv_max 13.7 mV (tt), 27.9 mV (ss_cold) (sim ota_dc); vcmo 0.785-0.802 V (sim startup) |
| R3 | DDA pairs leave their linear range at full swing; mismatch then moves the CM | pairs degenerated (triode nfet); `make r3` runs ota_dc with mismatch over 20 samples at tt | gain over +/-0.47 V at least 67.8 dB in every sample (no collapse); output CM error up to 125 mV (sigma 34 mV), large: the CM loop's gain is low (make r3, doc/runs.md) |
| R4 | VIN switches don't conduct near mid-scale at 1.62 V, -40 C | tgate is an LVT transmission gate; ron bench at ss_cold (`make ron`); settle bench includes VIN = 0.9 V (tests C, D) | ron_max 16.7 kOhm at 0.835 V, tau 0.33 ns (limit 3 ns) at ss_cold (sim ron); settle's worst of its four tests, C and D included, 21.4-33.0 ns at five corners (CI) |
| R5 | PMOS input pair can't sit at 0.55 V CM | pfet_01v8_lvt pair; stb bench prints headroom_min_v and hd_*_v (Vds - Vdsat of tail, pair, cascodes, sources) | headroom_min_v 0.148 V (ff_cold) to 0.195 V; 0.185 V at ss_cold, 1.62 V (sim stb); not yet run at the 1.595 V ripple trough: the budget's 0.15 V there is an estimate (about 0.18 V) |
| R6 | settling budget left out the column line | settle bench drives VIN through the pixel model (follower, 1.5 pF, 10 uA x5 IBIAS load) | t_settle_ns 21.4-33.0 ns at five corners, worst ff_hot (limit 45) (CI) |
| R7 | kT/C miscounted, Cs too large | Cs = 20 fF, Ci = 60 fF (spice/integrator.spice); benches/noise.sp, a .noise estimate of the input-referred noise per sample with the kT/Cs term beside it | kT/Cs 0.51 mV at ss_hot (105 C), as the finding computes; the OTA's term 2.3 mV, over its 0.5 mV budget (estimate; sim noise, doc/runs.md) |
| R8 | word-error budget left out the window's pattern error | column and rows benches at golden-ratio levels (0.618; 0.038, 0.382, 0.962); the pixel replica puts VIN within a few mV of the level (0.6174 at tt); a make target sweeping 64 DC levels | column 16.1-201 LSB over five corners, rows 37.8 LSB worst at tt (CI); the 64-level sweep is not built yet (pending: sweep64) |
| R9 | PD cleared WORD, cut READY; first ROW at wake; READY by change | frame rules in rtl/col_logic.sv; tests/logic/tb_frame.sv (part of `make test`): PD inside a window and after READY, ROW during wake-up, two equal words in a row, a cut window | 14 passed, 0 failed (make test) |
| R10 | IBIAS kept drawing in power-down | PD opens the IBIAS branch (bias cell); pd bench prints i_pd_vdda_ua and i_pd_ibias_ua | 0.0418 uA + 0.0052 uA = 0.047 uA at ff_hot (limit 2) (sim pd) |
| R11 | timing table not causal | phasegen: P1 follows CLK high, P2 CLK low, delayed copies, non-overlap; the wake bench reads the running column's phases (nonoverlap_*_ns, delay_*_ns) | non-overlap 1.10-2.45 ns, delayed copies 0.61-1.30 ns at five corners (CI, wake); the phases bench: 1.14-2.53 ns, no overlap (sim phases) |
| S1 | phase margin measured only in phi2, though both loops are faster in phi1 | stb bench measures both networks (phi2: Cs on the summing node; phi1: Cs on vcmi) and prints the lower margin of each loop under the locked names | phi1 is the lower DM margin at every corner: pm_dm_deg 62.6-65.2, pm_cm_deg 67.8-80.1 (sim stb) |
| S2 | COEF, FIRST, LAST had no defined edges: a hold race the flow would pass | rtl/coef_gen.sv launches COEF, FIRST, LAST on CLK rise; rtl/col_logic.sv captures them with BIT on CLK fall (half a period of skew allowance); the flow's constraints (edges and an array skew allowance) come with the flow | RTL holds the rule; the flow is not built yet (pending: flow rows, with this rule in their reason) |
| S3 | an over-range row corrupts the next row (the integrator was never reset between rows) | col_logic raises rst_int in the first cycle of every window (tb_frame checks it); the overrange bench (row 1 100 mV above VMAX, row 2 at 0.99 of the span) is a row of the project's own configuration, overrange_recovery | row 2 reads 64769 against 64771.7: 2.7 LSB (limit 256); row 1 reads 65534 (sim overrange, tt, schematic) |

Cases of the second review that held for the plan as it stood: S1 (the plan's stb measured phi2 alone), S2
(the plan named no edge for COEF, FIRST or LAST) and S3 (the plan reset the integrator only at wake-up).
