* agree: the modulator alone on transistors converting three DC levels, for the model's agreement
* the corner's models come from signoff (signoff sim, signoff run)
* the column's testbed: supplies with 50 mV peak-to-peak 10 kHz ripple on VDDA, references, CLK (rises at
* 10 ns + n 100 ns), IBIAS and the pixel replica that drives VIN
.include inc/testbed.inc
.include inc/solver.inc
.include ../spice/modulator.spice
* the modulator as the column holds it; RST_INT and PD come from the bench in place of col_logic
xmod VDDA 0 VIN VMAX VMIN IBIAS CLK PD RST_INT BIT BITB modulator
* col_logic's BIT input and the column's wire on it (as benches/inc/column.inc loads BIT)
cl_bit BIT 0 3f
* PD falls at 0.1 us; the bias is within 1% well before the first release (startup row: under 0.4 us)
vpd pd_src 0 pwl(0 {vddd} 0.1u {vddd} 0.101u 0)
rpd pd_src PD 100
* rst_int falls 2 ns after the CLK rises S0 = 20, S1 = 282 and S2 = 544 (2.01, 28.21, 54.41 us) and rises again
* 257 rises later, as col_logic's register would move it; the 256 decisions of rises S+1 .. S+256 are counted
* (model/tb_model.sv runs the same timeline)
vrst rst_src 0 pwl(0 {vddd} 2.012u {vddd} 2.013u 0 27.712u 0 27.713u {vddd}
+ 28.212u {vddd} 28.213u 0 53.912u 0 53.913u {vddd}
+ 54.412u {vddd} 54.413u 0 80.112u 0 80.113u {vddd})
rrst rst_src RST_INT 100
* three pixel levels at 0.146, 0.472 and 0.854 of the span (none near a simple fraction, design review R8);
* each changes during the reset before its window, 8 cycles ahead of the release
.param l1=0.146 l2=0.472 l3=0.854
vxph XPH 0 pwl(0 {1e-15*(pwr(10, 7*l1) - 1)} 27.812u {1e-15*(pwr(10, 7*l1) - 1)}
+ 27.813u {1e-15*(pwr(10, 7*l2) - 1)} 54.012u {1e-15*(pwr(10, 7*l2) - 1)}
+ 54.013u {1e-15*(pwr(10, 7*l3) - 1)})
.tran 5n 80.08u
.control
save BIT VIN VDDA
run
set wr_singlescale
set wr_vecnames
* tools/ones.py counts BIT at each counted CLK fall and averages VIN there
wrdata agree.dat BIT VIN VDDA
.endc
.end
