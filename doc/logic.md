# altcolsd logic notes

What the logic sources under rtl/ and the logic benches under tests/logic do as a whole and why. The reasons
for single lines sit beside those lines in the sources.

## rtl/altcolsd_logic.sv

The logic that acts during a column run: the column's col_logic fed by the chip's shared coef_gen. In silicon
coef_gen sits once at the array's edge and drives COEF, FIRST and LAST to every column; in the transistor
benches both run in this one module because ngspice's Icarus interface (d_cosim, "ivlng") runs a single Icarus
engine per simulation.

## rtl/coef_gen.sv

The shared coefficient generator of the altcolsd column array (one a chip). After a ROW strobe (one CLK cycle
high, sampled on CLK rise) it counts n = 0..511, one step a CLK rise, and drives the triangular (sinc^2) window
of two 256-sample boxcars:

```
COEF = n + 1      for n = 0..255
COEF = 511 - n    for n = 256..510
COEF = 0          for n = 511             (sum over the window: 65536)
```

FIRST is high during n = 0 and LAST during n = 511. Every output changes on CLK rise; the columns capture COEF,
FIRST and LAST with BIT on CLK fall, half a period later, so a column's clock may lag the generator's by up to
the half period less the output delay without a hold race. A ROW inside a window restarts it. With no ROW after
n = 511 the generator idles with COEF = 0. PD (high = off) resets it asynchronously; its release is
synchronised to CLK.

## rtl/col_logic.sv

The per-column decimator and control of altcolsd:

```
acc += BIT ? COEF : 0      over one window, BIT, COEF, FIRST and LAST all captured on CLK fall
                           (BIT is valid from phi1 rise + 8 ns; COEF, FIRST, LAST change on CLK rise)
saturates at 65535         (an all-ones window sums to 65536)
WORD <= acc at LAST        READY high for the one CLK cycle after each load (from that CLK fall
                           to the next), so two equal words in a row each get their READY
rst_int                    high for the 12 cycles after the synchronised PD release (integrator reset
                           at wake-up), and for the first cycle of every window (a row starts from a
                           cleared integrator, so an over-range row can't spill into the next one)
no load, no READY          for a window whose FIRST came while the modulator was not yet valid, and for a
                           window cut by a new FIRST (it never reaches its LAST)
```

PD (high = off) clears everything, WORD included, asynchronously; its release is synchronised to CLK.

## tests/logic/tb_frame.sv

Self-checking Icarus bench of the column logic's frame rules (design review R9; second review case 3), around
rtl/altcolsd_logic.sv (coef_gen + col_logic). BIT comes from patterns with known words; the bench does not
model the modulator. Prints one line per failed expectation and, last, "N passed, N failed"; exits through
$fatal when a check failed. `make logic-test` runs it.

## tests/logic/tb_reset.sv

Reset test of the column logic in Icarus (rtl/altcolsd_logic.sv: coef_gen + col_logic). Every register starts
unknown (Icarus's x). PD is raised while CLK, ROW and BIT are still unknown, then the inputs are driven and PD
released. Every output bit is checked for x or z at each CLK edge from PD's rise through 600 cycles of running
(one window included). Prints "unknown_outputs = N": the number of output bits that were ever unknown after
reset (the bits are counted once each). `make dec-reset` runs it for the row dec_reset.

## tests/logic/tb_dec.sv (make dec-bench, row dec_bench)

The decimator checked around the modulator model: model/modulator_model.sv with its default (typical)
parameters and no noise, cleared by col_logic's rst_int, feeds rtl/altcolsd_logic.sv (coef_gen + col_logic). CLK
rises at 10 ns + n 100 ns, as in model/tb_model.sv; the bench sets ROW and VIN 1 ns after a CLK fall.

The reference sits in the bench. From the ROW and PD it drives it follows the frame: a ROW on a CLK rise starts a
window (n = 0 on that rise) unless it comes on rise 1 or 2 after PD falls (the synchroniser), and the window gets
its READY only if its ROW came on rise 14 or later (2 synchroniser rises and 12 cycles of integrator reset); a new
ROW cuts a window; PD clears WORD and READY at once. It sums the BIT it observes at each CLK fall times the
coefficient written out from its definition (n + 1 for n = 0..255, 511 - n for n = 256..510, 0 at n = 511),
saturates at 65535, and expects WORD and READY from the CLK fall of n = 511 to the next fall. 25 ns after every
CLK edge it compares READY and WORD with that: a READY event (READY high in the logic or the reference) that
differs anywhere counts one failure, and outside READY a WORD that goes wrong counts once. Also counted as
failures: each case's number of READY pulses against the number the case expects (counted from the logic's
READY alone), rst_int low at a window's first CLK fall or high inside a valid window, the model's integrator
not at 0 after a window's first CLK fall, an unknown BIT inside a window, and a DC row's word further than
270 LSB from its ideal.

The bound for a DC row (default parameters, no noise): x = (VIN - VMIN)/(VMAX - VMIN), ideal 65536 x clipped to
[0, 65535]. The triangular window is two 256-sample boxcars, so WORD = sum over m = 0..255 of B_m, B_m the ones
among the 256 decisions n = m..m+255. The integrator is cleared at the window's first CLK fall; from there its
state, counted in steps of 2 (Cs/Ci) (VMAX - VMIN), stays inside [-(1 - x), x], one step wide, so each B_m
(m >= 1) is 256 x less the change of the state over its 256 decisions, within 1 of 256 x; B_0 also holds the
first decision, taken before the clear, and lies within 2. That is 255 + 2 = 257 LSB. The OTA's leak
(1 - p < G/A1 = 1e-4 a step) and the spread of its gain between A0 and A1 over the swing (8.3e-5) add at most
0.047 to each B_m, 12 LSB in all: 270 LSB. The bound is loose on purpose (the loop's pattern error near simple
fractions of the span is real, design review R8); the exact check against the bench's own sum is what holds
the logic.

Cases (one run, about 30000 cycles):

| case | what is checked |
|---|---|
| levels | 25 rows back to back at k 0.618034 mod 1 of the span (k = 1..25): each word exact, and within the bound |
| equal words | three rows at 0.4142 of the span: three READY pulses, the last two words equal (R9) |
| over range, typical comparator | two rows 100 mV above VMAX through the typical model: exact words (65534, see below) |
| all ones | three rows 100 mV above VMAX through a second model with a +1 mV comparator offset: every BIT 1, WORD 65535 twice in a row, each with its READY |
| all zeros | three rows 100 mV below VMIN: WORD 0 from the second row |
| over range then normal | a row at 0.618 of the span after an in-range row, after a whole over-range row, after an over-range row cut after 128 cycles and after an under-range row: exact words, each within 1 LSB of the first (second review case S3) |
| cut windows | ROW after 200 cycles, on the rise of n = 511 and after 1 cycle: no READY for the cut window, the next one right |
| PD inside a window | PD at n = 300: WORD and READY 0 at once, no READY for that window, the row after the wake-up right |
| PD after READY | PD one row after READY: WORD 0 at once |
| ROW during wake-up | ROW on rise 3, 8 and 13 after PD falls: no READY, WORD stays 0; on rise 2: no window; on rises 14 and 17: READY and the word right |

Figures (`signoff sim signoff/altcolsd.toml dec_tb --corner tt --out build/runs/dec/sim -j 1`, Icarus 13, the
model, no transistors): failures = 0; the worst DC word in the span 6.0 LSB from its ideal (at 0.9787 of the
span, the 25 levels); an over-range row through the typical model reads 65534.

Two things the bench shows about the design:
- An over-range row reads 65534, not 65535, through a comparator without offset: the first decision after the
  window's clear sees the integrator at exactly 0, which the model takes as 0, so COEF(1) = 2 is missing. A
  column whose comparator offset is positive reads 65535. It is within the bound of the clipped ideal; the
  saturation itself is exercised by the +1 mV model.
- The logic gives READY to a window whose ROW comes on rise 14 after PD falls or later; the datasheet's frame
  rule asks for the first ROW at least 16 cycles after PD falls, and a ROW on rises 14 to 16 gets its READY with
  a right word.

The planted fault tests/faults/bit_on_rise.patch (BIT registered on CLK rise in col_logic) gives failures = 37
in the same bench (applied with patch -p1 to a copy, `signoff sim` as above). Other faults tried by hand in
scratch copies, each caught: saturation lost (7), no integrator clear at a window's start (115), 10 and 14 cycles
of wake-up reset in place of 12 (3 and 4), READY for windows begun in wake-up (5), COEF n in place of n + 1 (48),
READY held past one cycle (16), WORD not cleared by PD (15).

## tests/logic/tb_sweep.sv (make sweep64, make sweep-fine)

Design review R8: DC levels across the span, each converted by the model (default parameters) and the decimator
over one whole row after a first row at the same level, as the column converts row after row. Two columns run
side by side on the same VIN: one without noise, one with the typical corner's input-referred noise, 0.525 mV
rms a sample (the noise bench at tt), from seed 1. build/sweep64/sweep64.csv holds, per level, x, VIN, the ideal
65536 x, each column's word and |WORD - ideal| in LSB; summary.txt the worst of each.

The 64 levels are x = (i + 15/16)/64, i = 0..63 (VIN = 0.55 V + 0.7 V x, from 0.5603 V to 1.2493 V), each 1/1024
of the span below a multiple of 1/64: levels 1/1024 below 1/4, 1/2, 3/4 and 1, 0.0059 below 1/3 and 0.0036 below
2/3. A grid at (i + 1/2)/64 would hide the pattern error: there 256 x is a whole number, so every boxcar of the
window holds 256 x ones give or take one, and the worst word is 4 LSB from its ideal without noise, 8 LSB with it
(`vvp -n build/logic/tb_sweep.vvp +offset=0.5 +csv=...`).

| run | worst without noise | worst with noise |
|---|---|---|
| `make sweep64` (64 levels) | 64 LSB at 0.499023 (VIN 0.899316 V) | 62 LSB at 0.999023 (VIN 1.249316 V) |
| `make sweep-fine` (4096 levels at (i + 1/2)/4096) | 118 LSB at 0.998169 (VIN 1.248718 V) | 118 LSB at 0.998169 |

In the 64-level sweep the other levels are within 6 LSB without noise (12 LSB with it) but two: 1/1024 below
1/2 (64 LSB; 61 with noise) and 1/1024 below 1 (62 LSB). The 4096-level sweep (3 CPU-minutes) finds the largest
errors within about 1/500 of the span's ends (117 LSB at 0.001831, 118 LSB at 0.998169), 56 LSB near 1/2, 38-39
near 1/3 and 2/3, 24-28 near 1/5, 1/4 and 3/4, 8 LSB or less near 0.382 and 0.618 without noise (within 0.01 of
each; with noise 35-42 near 1/3 and 2/3, 21 near 0.618); 6.8 LSB rms over the span without noise, 7.3 LSB with
it. The noise moves single words by a few LSB and leaves the pattern
error as it is (0.525 mV is about 1/1300 of the span).
