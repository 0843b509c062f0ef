* modulator: the analog part of one altcolsd column: bias, phase generator, integrator, comparator
.include integrator.spice
* RST_INT comes from col_logic; PD (high = off) powers everything down
.subckt modulator VDDA VSS VIN VMAX VMIN IBIAS CLK PD RST_INT BIT BITB
* the column's VIN pin is also where the bias cell's x8 IBIAS mirror (ICOL) sinks the pixel follower's load current
xbias VDDA VSS PD IBIAS VIN VCMO IB_OTA IB_CMFB bias
xph   VDDA VSS CLK PD RST_INT BIT P1 P1D P2 P2D P1H P1L P2H P2L RST phasegen
xint  VDDA VSS VIN VMAX VMIN P1 P1D P2 P2D P1H P1L P2H P2L RST IB_OTA IB_CMFB VCMO OUTP OUTN integrator
* BIT is the comparator's SR-latch output, valid from phi1 rise + 8 ns to the next phi1 rise
xcmp  VDDA VSS OUTP OUTN P1 PD BIT BITB comparator
* ---- wire estimates: the wires between blocks are estimates (only the integrator core is drawn, and its own
* wiring comes from its extraction); phase lines run the core's height (about 100 um, 0.1 fF/um)
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_p1d P1D VSS 8f
cw_p2d P2D VSS 8f
cw_p1h P1H VSS 6f
cw_p1l P1L VSS 6f
cw_p2h P2H VSS 6f
cw_p2l P2L VSS 6f
cw_rst RST VSS 8f
cw_bit BIT VSS 5f
cw_vcmo VCMO VSS 3f
cw_ibo IB_OTA VSS 3f
cw_ibc IB_CMFB VSS 3f
.ends modulator
