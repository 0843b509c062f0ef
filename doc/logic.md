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
