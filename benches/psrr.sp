* psrr: differential supply rejection at 10 kHz, the drawn integrator in hold
.param vdd=1.8
* the corner's models come from signoff (signoff sim, signoff run)
* judged over fixed-seed mismatch samples: the kit's mismatch models on (signoff's nominal runs set it off)
.param mc_mm_switch=1

* Design review U1: the integrator core as drawn (the cell integrator, which signoff simulates as its layout's
* extraction) held in phi1, so that the layout's couplings from the supply and bias tracks into the summing nodes
* are in the figure. A held integrator has no DC path at its summing nodes, so this is a transient: RST clears
* the integrator as in operation, then 10 mV of 10 kHz ripple rides on VDDA for two whole periods.
* psrr_db = 20 log10(ripple on VDDA / ripple on OUTP - OUTN) at 10 kHz, each read from its time derivative
* (below), so that the held outputs' slow drift (junction leakage at the summing nodes) does not count as ripple
vsup vsup 0 dc {vdd} sin({vdd} 10m 10k 10u 0 0)
rsup vsup VDDA 0.5
* the references and the column line from quiet bench sources through 100 Ohm and 1 pF, as in the testbed
vmaxs vmaxs 0 1.25
rmax vmaxs VMAX 100
cmax VMAX 0 1p
vmins vmins 0 0.55
rmin vmins VMIN 100
cmin VMIN 0 1p
vins vins 0 0.9
rin vins VIN 100
cin VIN 0 1.5p
vpd pd 0 0
* IBIAS: 2 uA from a kit PMOS mirror on the bench's own quiet supply (a chip's bias generator)
vbg vbg 0 {vdd}
iref bref 0 2u
xbr bref bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbo IBIAS bref vbg vbg sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* the bias cell on the same VDDA, so that the ripple reaches IB_OTA, IB_CMFB and VCMO as in the column (review T3);
* its ICOL pin is the column line's 16 uA load
xbias VDDA 0 pd IBIAS VIN VCMO IB_OTA IB_CMFB bias
* hold (phi1, BIT = 1): P1, P1D and P1H high at VDDA, as the phase generator's inverters on VDDA drive them
* (ripple and all); P2, P2D, P2H, P2L and P1L low. RST high for the first 3 us (the bias is up in 0.4 us), then low
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
xdut VDDA 0 VIN VMAX VMIN VDDA VDDA 0 0 VDDA 0 0 0 rst IB_OTA IB_CMFB VCMO OUTP OUTN integrator
* the comparator as the integrator's load, clocked by phi1 as in the column (held in its decision)
xcmp VDDA 0 OUTP OUTN VDDA pd Q QB comparator
cq Q 0 5f
cqb QB 0 5f
.options method=gear reltol=1e-4
.tran 0.1u 212u 0 0.2u
.control
save VDDA OUTP OUTN VCMO
run
let vdiff_mv = 1000*(v(outp) - v(outn))
let vcm_out = (v(outp) + v(outn))/2
meas tran op_vcm_out_v avg vcm_out from=3e-6 to=5e-6
meas tran op_vdiff_out_mv avg vdiff_mv from=3e-6 to=5e-6
meas tran op_vcmo_v avg v(vcmo) from=3e-6 to=5e-6
* the held outputs' drift over the two periods, differential (for the record: leakage at the summing nodes)
meas tran vd_start find vdiff_mv at=10e-6
meas tran vd_end find vdiff_mv at=210e-6
let drift_mv = vd_end - vd_start
echo "drift_mv = $&drift_mv"
.endc
.include inc/psrr_measure.inc
.end
