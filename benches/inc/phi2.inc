* phi2.inc: the integrating (phi2) network around the amplifier, for the noise benches
vvmin vmin 0 0.55
* Ci: 4 units a side, OUTP to INN and OUTN to INP (19.8 fF a unit at tt; read from the instances); Cc: 2 units
* from each output to VSS, as in spice/integrator.spice
xci1 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci2 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci3 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci7 op inn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci4 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci6 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci8 on inp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc1 op 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc2 op 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc3 on 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcc4 on 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* Cs: one unit a side; the upper's left plate from the input source, the lower's from vmin (the DAC level)
vin vs 0 dc 0.55 ac 1
xcsu lu ru sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcsl ll rl sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
* the phi2 switches, on (kit nfet_01v8_lvt W=1 L=0.15, gate at vdda, as in the stb bench). Names of the four
* switches are fixed: the referral (noise_refer.inc) takes their noise apart
xslu vs vdda lu 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsll vmin vdda ll 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssu ru vdda inn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssl rl vdda inp 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* their noise vectors, for the referral (noise_refer.inc)
.control
set noise_switches = ( m.xslu.msky130_fd_pr__nfet_01v8_lvt m.xsll.msky130_fd_pr__nfet_01v8_lvt m.xssu.msky130_fd_pr__nfet_01v8_lvt m.xssl.msky130_fd_pr__nfet_01v8_lvt )
.endc
* DC path of the summing nodes (bench only, noiseless): 1 GOhm to vcmi puts a pole near 2 kHz, far
* below the 1 MHz where the referral starts; the off switches alone are weaker than the solver's gmin
rgp inp vmin 1g noisy=0
rgn inn vmin 1g noisy=0
* comparator input pair (precharged in phi2, tail off) and the wire estimate on each output
xcpp vdda op ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn vdda on ctl 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl ctl 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwp op 0 10f
cwn on 0 10f
* the temperature in kelvin, for kT/Cs
btk tk 0 V = temper + 273.15
