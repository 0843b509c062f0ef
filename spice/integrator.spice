* integrator: the switched-capacitor differencer-integrator of altcolsd (the drawn core).
*
* Single-input differencer, differential output ("Low-Area Low-Power Delta-Sigma Column and Pixel
* Sensors", section 3.3.1, Fig. 3.3, eq. 3.3):
*   upper branch: phi1 samples VIN (left plate) against vcmi (right plate); phi2 takes vref(BIT) on the
*                 left plate and puts the right plate on INN, so OUTP moves by +Cs (VIN - vref) / Ci
*   lower branch: phi1 samples vref(BIT); phi2 takes VIN and puts the right plate on INP, so OUTN moves by
*                 -Cs (VIN - vref) / Ci
*   per cycle:    d(OUTP - OUTN) = (2 Cs / Ci) (VIN - vref),  vref = VMAX when BIT = 1, else VMIN
* vcmi = VMIN (the OTA input common mode). The 1-bit DAC is the pair of muxes on VMAX/VMIN driven by
* P1H/P1L (lower branch, phi1) and P2H/P2L (upper branch, phi2), which the phase generator gates with BIT.
* Bottom-plate sampling: P1 and P2 switch the right (summing-node side) plates and open first; P1D, P2D
* and the DAC gates switch the left plates and open later.
* Reset (RST, finding R1 of the design review): both summing nodes to vcmi and OUTP shorted to OUTN;
* the CMFB holds the outputs at vcmo, so each Ci starts at its running common-mode charge (vcmo - vcmi).
*
* Capacitors: one cap_mim_m3_1 unit is W = L = 3 um, 19.8 fF at tt (about 2.0 fF/um2 plus its edge).
*   Cs = 1 unit (20 fF): kT/Cs sized, 0.51 mV rms input noise per sample at 105 C (finding R7).
*   Ci = 3 units (60 fF): g = Cs/Ci = 1/3 keeps the swing at +/-0.47 V differential.
*   Units are separate instances so that each draws its own mismatch. Top plate (c0) first; the top
*   plates face the low-impedance side (left plates, OTA outputs) where the parasitic is harmless.
* Wire loads are estimates until the core is drawn: plain capacitors named cw*, marked "wire estimate".
.subckt integrator VDDA VSS VIN VMAX VMIN P1 P1D P2 P2D P1H P1L P2H P2L RST IB_OTA IB_CMFB VCMO OUTP OUTN
* ---- OTA and its DDA common-mode feedback
xota  VDDA VSS INP INN OUTP OUTN CMC IB_OTA ota
xcmfb VDDA VSS OUTP OUTN VCMO CMC IB_CMFB cmfb
* ---- Ci: feedback, 3 units a side (OUTP to INN, OUTN to INP)
xci1 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* ---- upper branch: Cs from LU (left) to RU (right)
xcsu LU RU sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xsu_in  VIN  LU P1D VDDA VSS tgate
xsu_max VMAX LU P2H VDDA VSS tgate
xsu_min VMIN LU P2L VDDA VSS tgate
xsu_cm  RU VMIN P1  VDDA VSS tgate
xsu_sum RU INN  P2  VDDA VSS tgate
* ---- lower branch: Cs from LL (left) to RL (right)
xcsl LL RL sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xsl_in  VIN  LL P2D VDDA VSS tgate
xsl_max VMAX LL P1H VDDA VSS tgate
xsl_min VMIN LL P1L VDDA VSS tgate
xsl_cm  RL VMIN P1  VDDA VSS tgate
xsl_sum RL INP  P2  VDDA VSS tgate
* ---- reset: summing nodes to vcmi, outputs shorted
xrs_p INP VMIN RST VDDA VSS tgate
xrs_n INN VMIN RST VDDA VSS tgate
xrs_o OUTP OUTN RST VDDA VSS tgate
* ---- wire estimates (20 um pitch core, metal 2-3 runs of 20-60 um at about 0.1 fF/um)
cw_inp INP VSS 2f
cw_inn INN VSS 2f
cw_lu LU VSS 3f
cw_ll LL VSS 3f
cw_ru RU VSS 2f
cw_rl RL VSS 2f
cw_op OUTP VSS 6f
cw_on OUTN VSS 6f
.ends integrator
