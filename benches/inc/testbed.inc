* testbed.inc: what the whole-column benches put around one altcolsd column
.param vdd=1.8 vddd=1.8
.param vmax_v=1.25 vmin_v=0.55 tclk=100n
* ---- supplies
* VDDA: {vdd} with 50 mV peak-to-peak of 10 kHz ripple (the specification's bench ripple), through 0.5 Ohm
vsup_a vdda_src 0 dc {vdd} sin({vdd} 25m 10k 0 0 0)
rsup_a vdda_src VDDA 0.5
* VDDD: {vddd} through 1 Ohm
vsup_d vddd_src 0 dc {vddd}
rsup_d vddd_src VDDD 1
* the 3.3 V pixel supply
vsup_pix VPIX 0 dc 3.3
vsup_bg VBG 0 dc {vdd}
* ---- references
* VMAX, VMIN: 1.25 V and 0.55 V from a reference buffer (an ideal source behind r_out; its output nodes VMAXB and
* VMINB) through r_line of reference line, with c_line of line at the macro: 100 Ohm and 1 pF in every bench but
* benches/refload.sp, which sets them for a whole array
.param r_out=1m r_line=100 c_line=1p
vref_max vmax_src 0 dc {vmax_v}
rout_max vmax_src VMAXB {r_out}
rref_max VMAXB VMAX {r_line}
cref_max VMAX 0 {c_line}
vref_min vmin_src 0 dc {vmin_v}
rout_min vmin_src VMINB {r_out}
rref_min VMINB VMIN {r_line}
cref_min VMIN 0 {c_line}
* ---- clock
* logic inputs (CLK, ROW, PD) swing 0..{vddd} with 1 ns edges through 100 Ohm; the first CLK rise is at 10 ns,
* CLK period 100 ns, 50% duty
vclk clk_src 0 pulse(0 {vddd} 10n 1n 1n {tclk/2-1n} {tclk})
rclk clk_src CLK 100
* ---- IBIAS from a kit PMOS mirror (1:1, L = 2 um for output resistance): 2 uA on its own bench supply VBG
* (a chip's bias generator)
iref_bg ref_bg 0 dc 2u
xmbg1 ref_bg ref_bg VBG VBG sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmbg2 ibias_m ref_bg VBG VBG sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vam_ibias ibias_m IBIAS dc 0
* ---- pixel: log law, replica for the follower's Vgs, follower, column line
* a log pixel y = a + b log10(c + x), b = 0.1 V/decade, c = 1 fA dark current. The offset a is VMIN plus the
* follower's Vgs at its load, taken from a replica of the follower (same device, 16 uA, drain near 3.3 V, source
* at the wanted level, gate set by a bench servo), so that the photocurrent x sets the line at
* VMIN + b log10(1 + x/c): x = c (10^(7 f) - 1) puts it at f of the 0.70 V span. The row's photocurrent is
* the node XPH, in amps written as volts.
* The replica is the follower's twin held at the follower's own operating point: the macro's column load of
* 16 uA (8 x IBIAS), its source at the
* wanted level pix_vt and its drain near the pixel supply. A bench servo (ideal, outside the macro) drives
* its gate until the 16 uA source into its drain balances: pix_grep = pix_vt + Vgs(16 uA, Vds ~ 2.3 V).
blog pix_vt 0 V = {vmin_v} + 0.1*log10(1 + max(v(XPH), 0)/1e-15)
vsup_rep VREP 0 dc 3.3
irep VREP pix_rd dc 16u
xmrep pix_rd pix_grep pix_vt 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
erep pix_grep 0 pix_rd pix_rdset 200
vrdset pix_rdset 0 dc 3.28
crep pix_rd 0 1p
bpix pix_g 0 V = v(pix_grep)
* the pixel drives the gate of a kit 5 V nfet source follower (W 2, L 0.5) on the 3.3 V pixel supply; its
* source is the column line (1.5 pF) and its load is the macro's x8 IBIAS mirror
xmpix VPIX pix_g VIN 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ccol VIN 0 1.5p
