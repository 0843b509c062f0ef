* integrator: switched-capacitor differencer-integrator (the drawn core)
.subckt integrator VDDA VSS VIN VMAX VMIN P1 P1D P2 P2D P1H P1L P2H P2L RST IB_OTA IB_CMFB VCMO OUTP OUTN
* ---- OTA and its DDA common-mode feedback (pairs on VCMO, into the OTA's CM control CMC)
xota  VDDA VSS INP INN OUTP OUTN CMC IB_OTA ota
xcmfb VDDA VSS OUTP OUTN VCMO CMC IB_CMFB cmfb
* ---- capacitors: cap_mim_m3_1 units of W = L = 3 um, 19.8 fF at tt, each its own instance so that it
* draws its own mismatch. Pin order is top plate (c0, metal4 side) first, bottom plate (c1, metal3) second.
* Design review T8: the bottom plate carries the larger parasitic (to the substrate and the wiring under
* it), so it sits on the low-impedance node of every unit: the outputs for Ci, the switched left plates
* for Cs, VSS for Cc; the summing nodes INP/INN and the right plates RU/RL get the top plates.
* ---- Ci: 4 units a side, INN to OUTP and INP to OUTN: g = Cs/Ci = 1/4 holds the integrator's swing to
* +/-0.35 V differential (+/-0.175 V a side around VCMO), which keeps every output device saturated at
* 1.595 V (design review T3); 1/3 left the PMOS cascodes in triode at ss, 105 C
xci1 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci7 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci8 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* ---- Cc: two units from each output to VSS, 40 fF of load that holds the CM loop's phase margin at ff,
* -40 C to 62 deg (50 deg with none) and the DM loop's in phi1, where only Ci loads the summing node
xcc1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* ---- upper branch ("Low-Area Low-Power Delta-Sigma Column and Pixel Sensors", section 3.3.1, Fig. 3.3):
* Cs = 1 unit (20 fF, kT/Cs sized: 0.51 mV rms at the input per sample at 105 C, review R7).
* phi1: VIN on the left plate LU, right plate RU on vcmi (= VMIN); phi2: vref(BIT) on LU, RU on INN,
* so OUTP moves by +(Cs/Ci)(VIN - vref). P1D, P2D and the DAC gates open after P1 and P2 (bottom-plate
* sampling: the summing-node side opens first).
xcsu RU LU sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xsu_in  VIN  LU P1D VDDA VSS tgate
xsu_max VMAX LU P2H VDDA VSS tgate
xsu_min VMIN LU P2L VDDA VSS tgate
xsu_cm  RU VMIN P1  VDDA VSS tgate
xsu_sum RU INN  P2  VDDA VSS tgate
* ---- lower branch: phi1 samples vref(BIT) on LL (P1H/P1L, the phase generator's DAC gating), phi2
* takes VIN and puts RL on INP: OUTN moves by -(Cs/Ci)(VIN - vref). Per cycle, both branches together:
* d(OUTP - OUTN) = (2 Cs/Ci)(VIN - vref), vref = VMAX when BIT = 1, else VMIN.
xcsl RL LL sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xsl_in  VIN  LL P2D VDDA VSS tgate
xsl_max VMAX LL P1H VDDA VSS tgate
xsl_min VMIN LL P1L VDDA VSS tgate
xsl_cm  RL VMIN P1  VDDA VSS tgate
xsl_sum RL INP  P2  VDDA VSS tgate
* ---- reset (RST, review R1): summing nodes to vcmi and OUTP shorted to OUTN; the CMFB holds the
* outputs at VCMO, so each Ci starts at its running common-mode charge (VCMO - vcmi)
xrs_p INP VMIN RST VDDA VSS tgate
xrs_n INN VMIN RST VDDA VSS tgate
xrs_o OUTP OUTN RST VDDA VSS tgate
.ends integrator
