# The modulator's real-number model

model/modulator_model.sv models one CLK cycle of the transistor modulator (spice/modulator.spice) in
SystemVerilog reals, under Icarus Verilog. It exists for the records that are too long for transistors: the
SNDR of a sine over 2^18 cycles at every corner, the decimator's bench over many rows (tests/logic/tb_dec.sv)
and the 64-level sweep (tests/logic/tb_sweep.sv). Every figure it gives is a model figure, and the documents
say so.

## Equations

u is the differential integrator output OUTP - OUTN, b the comparator's decision, g = Cs/Ci = 1/4.

    CLK rise (phi1):  b[n]   = ( u[n] + r[n] + VCMP > 0 )                       valid 8 ns later
    CLK fall (phi2):  u[n+1] = clip( p u[n] + (1 - EPS) g_e 2 (vin - VOS/2 + e[n] - vref(b[n])), +/-VCLIP )
                      p = (1 + 1/A) / (1 + (1 + g)/A),   g_e = g / (1 + (1 + g)/A),   A = A(u[n])

- vref(b) is VMAX for b = 1 and VMIN for b = 0: the single-input differencer of the reference thesis (chapter
  3, Fig. 3.3 and eq. 3.3) moves 2 Cs (vin - vref) onto the two Ci each phi2, so the ones density is
  (vin - VMIN)/(VMAX - VMIN), whatever g is.
- A(u) is the OTA's DC gain, straight from A0 at u = 0 to A1 at the full swing 0.35 V; p is the leak and g_e
  the gain of an integrator around an amplifier of gain A.
- EPS is the residual of the phi2 step left at phi2's end (incomplete settling).
- VOS is the OTA's input offset, V(INP) - V(INN) at a balanced output (as the OTA DC bench measures it); it
  enters at half weight with its sign turned (below). e[n] is the input-referred noise of one sample (Gaussian,
  VN rms, fixed seed);
  r[n] = PSR * (VDDA - its DC value), the supply ripple at the integrator's output; VCMP the comparator's
  offset; VCLIP the OTA's differential output limit.
- rst_int (from col_logic) clears u at CLK fall, as the integrator's reset phase does; PD clears u and b.

### The offset's weight

From the charge on each summing node of spice/integrator.spice. The OTA holds V(INP) - V(INN) = VOS (its
finite gain is p and g_e above; take A infinite here). In phi2 the summing nodes sit at INP2 = vc + VOS/2 and
INN2 = vc - VOS/2 about some common level vc, and at INP1, INN1 at the end of phi1; vcmi = VMIN is the right
plates' phi1 level.

Upper branch: in phi1 Cs has VIN on its left plate LU and vcmi on its right plate RU; in phi2 LU takes vref and RU
joins INN, whose Ci goes to OUTP. The charge on the node {INN, RU} is kept from the moment RU joins it:

    Cs (vcmi - VIN) + Ci (INN1 - OUTP1) = Cs (INN2 - vref) + Ci (INN2 - OUTP2)
    Ci (OUTP2 - OUTP1) = Cs (VIN - vref) + Cs (INN2 - vcmi) + Ci (INN2 - INN1)

Lower branch: in phi1 LL has vref and RL vcmi; in phi2 LL takes VIN and RL joins INP, whose Ci goes to OUTN:

    Cs (vcmi - vref) + Ci (INP1 - OUTN1) = Cs (INP2 - VIN) + Ci (INP2 - OUTN2)
    Ci (OUTN2 - OUTN1) = -Cs (VIN - vref) + Cs (INP2 - vcmi) + Ci (INP2 - INP1)

The difference, u = OUTP - OUTN:

    Ci (u2 - u1) = 2 Cs (VIN - vref) - Cs (INP2 - INN2) + Ci ((INP1 - INN1) - (INP2 - INN2))
                 = 2 Cs (VIN - vref) - Cs VOS

since the OTA holds the same VOS at the end of both phases. The common level vc and vcmi cancel, and so does
the offset's share on Ci. Each Cs meets the offset once, on one summing node, and the two nodes carry it with
opposite signs: against the signal's 2 Cs (VIN - vref) it is -Cs VOS, an input offset of -VOS/2. The same
algebra gives the input-referred noise of the noise benches, the summing nodes' differential noise halved.

The model's bench checks the equation as coded: model/tb_model.sv with DC = 1 and OFFSET_TEST = 1 runs, beside
the main model, one with VOS = 40 mV at the bench's VIN, one without offset at VIN - 20 mV and one without
offset at VIN - 40 mV, and stops with an error unless the first two count the same ones at each of the three
levels and the first and the third differ (`iverilog -g2012 -s tb_model -Ptb_model.DC=1
-Ptb_model.OFFSET_TEST=1 model/modulator_model.sv model/tb_model.sv`, then `vvp -n`: 30, 114 and 213 ones with the
offset and at half weight, 22, 107 and 205 at full weight). On transistors the step bench (benches/step.sp) reads
it: an OTA offset moves the one-cycle step's zero crossing, the effective VMAX and VMIN, both by +VOS/2, so the
mean of step.vmax_err_lsb and step.vmin_err_lsb against the OTA DC bench's vos_mv of the same mismatch sample
checks the half weight and its sign (not run yet).

## Parameters, from block runs at the same corner

benches/modelbench.py is the command bench `model` (and `agree`). At each corner signoff hands it the
corner's models ($SIGNOFF_HEADER) and the cells' netlists ($SIGNOFF_NETLIST, the integrator as its layout's
extraction). It simulates these decks again in its own folder, reads their printed figures and runs the model:

| parameter | deck | figure | note |
|---|---|---|---|
| A0, A1 | benches/ota_dc.sp | a0, a1 | the drawn core's OTA and CMFB (integrator_probe, held in phi1) with the bias cell; a servo on the summing nodes holds OUTP - OUTN at 0 and +/-0.35 V; gain from a 20 mV move (extracted, design review U2) |
| VCLIP | benches/ota_dc.sp | vclip_v | the output where a 3 V target leaves it (extracted) |
| VOS | benches/ota_dc.sp | vos_mv | the input that holds the output at 0; without mismatch it is the systematic offset only, zero on a capacitance-only extraction (extracted) |
| EPS | benches/settle.sp | residual_ppm | the worst of four full- and half-scale steps: the error left where a normal phi2 ends, against the settled value of a 250 ns phi2 (extracted integrator, design review U6) |
| VN | benches/noise.sp | total_in_mv | kT/Cs and the OTA's term per sample, an estimate from .noise, on the drawn core held in phi2 (design review T1, U2; extracted) |
| PSR | benches/psrr.sp | psrr_db | differential output per volt of VDDA at 10 kHz, the drawn core in hold (a transient), with the deck's own fixed-seed mismatch draw (extracted, design review U1) |
| VCMP | benches/cmp.sp | errors | the bench resolves every +/-50 uV input (0.1 mV differential) with no error, so the offset is below 0.1 mV; the model takes the bound. With errors the bench stops (schematic) |

## Runs and their measurements

- `model`: the model's bench (model/tb_model.sv) runs a -3 dBFS sine of 27 cycles in 2^18 samples (1030 Hz)
  after 2048 cycles, once without and once with the bench's VDDA ripple (50 mV peak to peak, 10 kHz); the same
  noise seed in both. tools/sndr.py takes the bits as +/-1, windows them (4-term Blackman-Harris), and sums the
  tone's lobe (+/-4 bins) against every other bin from bin 5 to the band's edge, 19.53 kHz (bin 512). It prints
  sndr_db (with the ripple), sndr_clean_db and ripple_loss_db (their difference).
- `agree`: benches/agree.sp runs the modulator alone on transistors (bias, phase generator, extracted
  integrator, comparator; the testbed's supplies, ripple, references, clock and pixel replica) through three
  DC levels at 0.146, 0.472 and 0.854 of the span, each after a reset: rst_int falls 2 ns after CLK rises 20,
  282 and 544 and rises 257 rises later. tools/ones.py reads BIT at the CLK falls after rises S+1 .. S+256 (as
  col_logic reads it) and averages VIN there; the model runs the same timeline at those VIN and the bench
  prints count_err, the worst |ones(transistors) - ones(model)|.

## What the model leaves out

- Slewing and any other signal-dependent settling: EPS is one linear residual.
- Signal-dependent charge injection and the switches' R_on: the whole-column benches hold them.
- The comparator's offset is the bench's bound, not a measurement; the OTA's offset without mismatch is zero.
  A column's mismatch offset is left to the per-column trim (datasheet, Performance).
- The whole column read about 0.2% high on the landed core (the mismatch runs' difference of two words, the rows
  bench): the plain-average ideal and the VMIN DAC gates' coupling into the Cs top plates (design review U3, U4).
  With the triangular ideal and the redrawn core the three rows read +20.5, +1.1 and -5.6 LSB (CI run of
  f6955b1); the model carries no gain term.
- The supply ripple enters only through the integrator's output (PSR); the references are the bench's.

## Agreement seen while designing

`signoff sim signoff/altcolsd.toml agree` at tt (the agreement deck alone, counted with tools/ones.py), ss_hot
and ff_cold (the whole command bench), 2026-12-21:

| corner | VIN (V) | transistors | model |
|---|---|---|---|
| tt | 0.6528, 0.8803, 1.1469 | 38, 121, 219 | 37, 120, 218 |
| ss_hot | 0.6517, 0.8791, 1.1456 | 38, 121, 218 | 37, 120, 217 |
| ff_cold | 0.6538, 0.8814, 1.1481 | 38, 121, 218 | 37, 121, 218 |

count_err = 1 at each. Where they differ the transistors read one count above the model. Over 256 cycles the
count of a first-order loop is the input's sum plus the difference of the integrator's states at the window's
two ends, so a start state after the reset that differs by about one step, or the column's systematic +0.2%,
would each give it; the cause is not found, and the model does not carry it.
