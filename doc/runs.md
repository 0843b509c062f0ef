# Recorded runs of the make targets

Runs too long for CI, or judged by no row, recorded with the command that made them. All are on the
schematic (leaf cells' xschem netlists, ngspice 45, sky130A models), with the sources as committed beside
this record.

## make r3: design review R3, OTA and CMFB over 20 fixed-seed mismatch samples at tt

`signoff sim benches/design.toml ota_dc_mm --corner tt --samples 20` (bench ota_dc with the kit's mismatch
models: the OTA with its DDA CMFB, inputs swept, gain and output CM error taken where |OUTP - OUTN| <= 0.47 V).

| sample | gain_min_db | cm_err_mv_max |
|---|---|---|
| 1 | 70.9 | 7.0 |
| 2 | 70.4 | 14.4 |
| 3 | 70.7 | 5.6 |
| 4 | 72.5 | 76.8 |
| 5 | 72.1 | 48.1 |
| 6 | 70.3 | 12.0 |
| 7 | 67.8 | 48.4 |
| 8 | 70.0 | 13.9 |
| 9 | 71.9 | 35.9 |
| 10 | 72.0 | 38.2 |
| 11 | 69.2 | 32.6 |
| 12 | 72.6 | 95.5 |
| 13 | 72.5 | 62.5 |
| 14 | 72.3 | 56.7 |
| 15 | 71.7 | 44.4 |
| 16 | 68.5 | 36.8 |
| 17 | 71.5 | 24.0 |
| 18 | 72.2 | 108.5 |
| 19 | 70.1 | 19.5 |
| 20 | 72.0 | 125.2 |

Worst gain 67.8 dB (budget 60 dB over the swing): the OTA keeps its gain at full swing in every sample, so
R3's failing case (gain collapse near full scale, column by column) does not appear. The output CM error
is large, though: up to 125 mV (sigma 34 mV), against 13.4 mV without mismatch; the DDA's degenerated
transconductance (about 7 uS a side) gives the CM loop little gain against mismatch currents. No row
covers it; it stays as it is in this first cut, and the CMFB's loop gain is the place to raise it.

## make ron: design review R4, R_on of the VIN switch at ss_cold

`signoff sim benches/design.toml ron --corner ss_cold`: ron_max_kohm = 16.69 at VIN = 0.835 V,
tau_ns_worst = 0.334 (limit 3 ns), ron_min_kohm = 1.60, ileak_off_pa = 1.62.

## noise: design review R7, input-referred noise per sample (estimate from .noise)

`signoff sim benches/design.toml noise --corner tt,ss_hot,ss_cold`:

| corner | ota_in_mv | ktc_in_mv | total_in_mv |
|---|---|---|---|
| tt | 2.15 | 0.46 | 2.20 |
| ss_hot | 2.31 | 0.51 | 2.37 |
| ss_cold | 1.70 | 0.40 | 1.75 |

An estimate: the OTA's output noise in the phi2 network integrated from 1 MHz to 10 GHz, referred to the
input by Ci / (2 Cs), beside sqrt(kT/Cs). The kT/Cs term is 0.51 mV at 105 C as the review computed; the
OTA's term is about four times its 0.5 mV budget, so the estimate is 2.4 mV against the budget's 1.0 mV
(3 mV still keeps 60 dB by the review's arithmetic). The 66 dB stretch row will need a quieter OTA; the
model, when built, takes this figure.
