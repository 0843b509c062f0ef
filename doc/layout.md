# Layout notes

How layout/integrator.tcl draws the integrator core, and what its extraction (capacitance only) couples into
the summing nodes INP, INN and the Cs top plates RU, RL. It answers findings U1 (supply coupling into the
summing nodes), U4 (DAC gates into the Cs top plates) and U5 (matched rows without dummies) of the design
review, Review of the landed column with its drawn core.

## Floorplan, bottom to top

20.00 um wide, 153.24 um tall (3064.7 um2, the bounding box in the sign-off run of the current sources' single fingers,
below); y in um.

| y | what |
|---|---|
| 0 - 23.6 | MIM array, 4 x 4 units of cap_mim_m3_1 3 x 3 um: Cc; Ci; Ci; dummy / Cs / Cs / dummy (as before) |
| 24.5 - 54.1 | three rows of transmission gates (reset and summing-node switches; common-mode and VMIN DAC; VIN and VMAX DAC), each with a channel of m3 buses below it |
| 54.8 - 56.7 | NR9: CMFB degeneration MR2, MR1 |
| 56.7 - 69.4 | NR8: CMFB tail sinks and their bias diode MB0 in three rows |
| 69.4 - 74.9 | NR7: CMFB pairs |
| 74.9 - 80.5 | NR6: OTA NMOS cascodes MN2A, MN2B and the vcn stack MB6, MB6B |
| 80.5 - 108.2 | NR1 - NR5: fold sinks MN1A, MN1B and the IB_OTA family MB1, MB0, MB3 (centre row) |
| 108.2 - 109.4 | the bias tracks' jogs (m2) between the last NMOS tap strip and the n-well |
| 109.4 - 153.2 | PMOS region in one n-well: PR1 input pair; PR2, PR3 tail MT with MB2, MB5; PR4 MP2; PR5 MP3; PR5b MPY, MPX; PR6 cascodes MP4A, MP4B with MB4, MB4B |

Substrate tap strips (VSS) lie under every NMOS row, n-well tap strips (VDDA) under every PMOS row, and
substrate tap columns run up both edges to the last NMOS strip.

## Rows with dummies

D is a dummy. A dummy shares the end contact's diffusion of the row, so that no active finger sits at a
diffusion's edge; its gate and its outer contact are on the rail (VDDA in the n-well, VSS outside it). Where
the end contact is a signal node, the dummy's drain is on that node and it is always off (Vgs = 0). The
dummies are in the leaf schematics (ota: MDA, MDB, MDP2A, MDP2B, MDP3A, MDP3B, MDN, MDN3; cmfb: MDXY, MDS1A..MDS2B, MDB0,
MDN1..MDN4), with no drain area of their own where the diffusion is an active device's.

| row | order | dummies | ends |
|---|---|---|---|
| PR1 input pair (A = M1 on INP, B = M2 on INN), 6/1 LVT fingers | D A B B A D D B A A B D | 6/1, outer side and gate on VDDA, drains on fa (2) and fb (2) | A beside the left end dummy, B beside the right; A and B each beside one middle dummy |
| PR4 MP2A (A), MP2B (B), one finger 4.2/2 each | D A B D | 4.2/2, outer side and gate on VDDA, drains on pa and pb | A left, B right, sharing the VDDA contact between them |
| PR5 MP3A (A), MP3B (B), one finger 4.8/1 each | D A B D | 4.8/1, as PR4 | as PR4 |
| PR5b MPY (Y, CMC diode), MPX (X, X diode), 2/1 | D Y Y X X D | wholly on VDDA | Y left, X right |
| NR1, NR4 fold sinks (A = MN1A on fa, B = MN1B on fb), 4/3 | D A A B B D | 4/0.5, wholly on VSS | A left, B right |
| NR2, NR5 fold sinks | D B B A A D | 4/0.5, wholly on VSS | B left, A right |
| NR3 IB_OTA family | D MB1 MB1 MB0 MB0 MB3 D | 4/0.5, the left wholly on VSS, the right from vcp to VSS | MB1 left, MB3 right |
| NR8 CMFB sinks, 3/4 | D MS2A MS1A D / D MB0 MB0 D / D MS1B MS2B D | 3/4 (2/4 beside MB0), drains on s2a, s1a, s1b, s2b, MB0's wholly on VSS | each pair's sinks cross-coupled about MB0's row |
| NR7 CMFB pairs, 4/1 LVT | D MN3 MN1 D, D MN2 MN4 D (mirrored about the centre) | 4/1 LVT, drains on s2a, s1a, s1b, s2b | MN3 and MN4 outside, MN1 and MN2 inside |

The current sources MP2 and MP3 are one finger each, not two: see Finger widths of the current sources.

The fold-sink rows' dummies have L = 0.5, not 3: two more fingers of L = 3 (3.29 um a finger) do not fit a
row of four in 20 um. The cascodes (NR6, PR6) and MR1/MR2 are single devices, each on its own diffusion,
placed as mirror images about the core's centre.

## Finger widths of the current sources

The kit's models are binned by finger width (pfet_01v8: 1 to 3 um and 3 to 5 um, among others), and a narrow
finger's bin gives another current at the same gate voltage. The rows first drew MP2 (W 4.2) as two fingers of 2.1
and MP3 (W 4.8) as two of 2.4, where the schematic had one finger each. On the schematic with the drawn fingers,
MP2 carried 32% more than one 4.2 finger from the same vbp (MB2's fingers are 4 um), and MP3 mirrored 21% more of
MPY's current; the CMFB then had to unbalance the DDA to pull CMC up, and the output CM stood 52 to 120 mV above
VCMO at the five corners (extracted: 59 to 111 mV). Resized at the narrow fingers (MP2 one 4/2 finger, MP3 two
of 1.8) the five corners came within -19 to +19 mV, but at ss with low res and cap at 105 C, where the bias
current is nearly twice its typical value and the DDA's sinks are at the edge of saturation, the error was
-77 mV against -23 mV with one finger of 4.8 (the OTA and CMFB with the bias cell at no swing, schematic), and that crossing's headroom
fell from 93 to 24 mV. So each device is one finger as in the schematic, in rows D A B D: the output CM on the
extraction is -15.3 to +14.5 mV from VCMO at the five corners (`signoff sim signoff/altcolsd.toml stb --corner C`,
2026-12-21), and -24.8 to +26.3 mV on the schematic (the kit scales a corner's threshold shift with the instance's
width, which for a schematic device of nf fingers is the whole width and for an extracted finger its own; with
each multi-finger device split into its fingers the schematic reads the extraction's figures within 0.2 mV). The two rows are 4.5 um taller; the summing nodes' couplings
in the table below read the same on their extraction.

## INP and INN: routing and shields

- Trunks: INP in m4 at x = 0.9 (left), INN at x = 19.1 (right), from the Ci top-plate straps up to 0.2 um past
  INP's gate bar; both end at the same height, so INN runs on past its own bar: one length, mirror images.
- Under each trunk an m3 VSS shield (0.31 um wide, the width the output trunk beside it leaves) from the first
  channel's INP/INN bus to the trunk's end, tied to the switch rows' VSS rails and the first NMOS strip.
- Both summing nodes carry the same capacitance to everything but their own output (26.87 fF each, extracted): in
  hold the output CM follows VCMO = VDDA/2, and through Ci each summing node takes a share of that ripple set by
  its own capacitance, so a difference turns supply ripple into a differential error. INN carried 0.20 fF more;
  INP's trunk is widened to x = 1.15 over a wider piece of its VSS shield for 10.5 um above the CMFB pairs' row
  (0.206 fF). The psrr bench (tt, 20 samples, extracted) read 49.6 dB worst before and 53.2 dB after; with the
  same 0.2 fF added in the bench from INP to VSS it read 53.0-53.4 dB, with 0.1-0.2 fF from VDDA to INP 48.5-47.5 dB.
- Beside each trunk, from the CMFB pairs' row to the n-well, a VSS shield in m3 and m4 (x = 1.5 - 1.95 and
  18.05 - 18.5) between the trunk and the bias tracks at the core's sides (CMC and vcn on the left, X and vcp on
  the right). An m3 shield alone left the path over it from the m4 trunk to the m3 CMC track (0.13 fF).
- The input pair's row is the same picture turned by 180 degrees about its centre, with A and B swapped: INP's
  m2 bar over the A gates' top pads, INN's under the B gates' bottom pads, each 0.77 um from a VDDA tap strip
  that carries m2 over its m1 on both sides; fa and tail and fb in m2 at 1.5, 3 and 4.5 um up the 6 um fingers.
  Each bar runs on past the other device's outer gate (INP to x = 15.4, INN from x = 4.6).
- Every track that passes the pair's row crosses both bars: the bias tracks leave the NMOS region's sides in
  m2 just below the n-well (CMC to x = 8.65, X to 11.35, vcn to 5.9, vcp to 14.935), so that CMC and X, and vbp
  (5.065) and vcp, cross the row at places that are each other's image under the 180-degree turn; the tail
  track runs down past INN's bar as well as up past INP's.

## DAC gates, phase lines and the Cs top plates

The VMIN DAC gates' pins (P1L, P2L) and the VMAX DAC and VIN switch gates' pins (P1H, P2H, P1D, P2D) are m2
stubs of one length (1.875 um) from their cells into the channel below, ending clear of the channel's RL/RU bus
and of the switch row below it. The P1L and P2L stubs used to run down to the foot of their channel, next to
the RL and RU bus, and coupled 8.7 aF each into RL and RU.

## Coupling table (extracted, capacitance only)

fF, before / after. Before: the extraction of commit 9dc660f, `signoff run signoff/integrator.toml --only
drc,lvs,pex` (2026-12-21, 19:08 UTC). After: the extraction of the whole sign-off run `signoff run
signoff/integrator.toml -j 2` on commit 27bb0ae (2026-12-21, 19:43 UTC, SIGNOFF PASS). Each read with
`python3 tools/couplings.py build/signoff/integrator/netlists/integrator.spice` (vbp is the extraction's
xota_vbp; vcp, X and tail, xota_vcp, xcmfb_x and xota_tail, were added with `--aggressors`: they follow VDDA
too). The total is the victim's capacitance to every net.

| aggressor | INP | INN | INP - INN | RU | RL |
|---|---|---|---|---|---|
| VDDA | 4.2143 / 4.6834 | 3.3520 / 4.6586 | +0.8623 / +0.0248 | 0.4199 / 0.4201 | 0.4199 / 0.4201 |
| CMC | 0.3458 / 0.1612 | 0.0014 / 0.1162 | +0.3444 / +0.0450 | 0 / 0 | 0 / 0 |
| vbp | 0.3200 / 0.2301 | 0.1565 / 0.1814 | +0.1635 / +0.0486 | 0 / 0 | 0 / 0 |
| P1H | 0.0021 / 0.0021 | 0 / 0 | +0.0021 / +0.0021 | 0 / 0 | 0 / 0 |
| P1L | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0.0087 / 0 |
| P2H | 0 / 0 | 0.0021 / 0.0021 | -0.0021 / -0.0021 | 0 / 0 | 0 / 0 |
| P2L | 0 / 0 | 0 / 0 | 0 / 0 | 0.0087 / 0 | 0 / 0 |
| P1 | 0.0072 / 0.0065 | 0.0072 / 0.0065 | 0 / 0 | 0.0426 / 0.0426 | 0.0426 / 0.0426 |
| P2 | 0.3240 / 0.3240 | 0.3240 / 0.3240 | 0 / 0 | 0.0663 / 0.0663 | 0.0663 / 0.0663 |
| P1D | 0 / 0 | 0.0068 / 0.0053 | -0.0068 / -0.0053 | 0 / 0 | 0 / 0 |
| P2D | 0.0068 / 0.0053 | 0 / 0 | +0.0068 / +0.0053 | 0 / 0 | 0 / 0 |
| vcp | 0 / 0.1936 | 0.2390 / 0.1973 | -0.2390 / -0.0037 | 0 / 0 | 0 / 0 |
| X | 0.1064 / 0.1244 | 0.2018 / 0.1776 | -0.0954 / -0.0532 | 0 / 0 | 0 / 0 |
| tail | 1.7563 / 1.6013 | 2.0733 / 1.6013 | -0.3170 / 0.0000 | 0 / 0 | 0 / 0 |
| total | 31.94 / 36.71 | 31.02 / 36.88 | +0.92 / -0.16 | 7.14 / 7.15 | 7.14 / 7.15 |

With INP's wider trunk piece (INP and INN: routing and shields) every row above reads the same but INP's total,
36.92 fF (+0.04 fF against INN, the 0.04 fF being INP's larger coupling to its own output, 10.05 against 10.01 fF).

VDDA, CMC and vbp into INP minus the same into INN: 1.370 fF before, 0.118 fF after (with vcp and X as well:
1.036 and 0.061 fF). The four DAC gates couple nothing into RU or RL after; P1D and P2D (the VIN switches of
the two branches) and P1H and P2H reach the summing nodes by 2 - 5 aF, each the other's mirror image. The
summing nodes carry 4.8 fF (INP) and 5.9 fF (INN) more than before (the shields, the longer trunks past the taller NMOS region, the
bars' runs past the outer gates); in the same sign-off run the settle row on the extraction reads 27.8 (ff_cold)
to 41.2 ns (ss_cold) against 45 ns, where the core before read 24.8 to 40.3 ns (the CI run of 2026-12-21).
