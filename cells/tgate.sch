v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: transmission-gate switch A-B, on when EN is high; local inverter EN -> ENB.
LVT devices so that the gate conducts over 0.45..1.3 V at 1.62 V, -40 C (standard Vt leaves a dead band near 0.9 V).
One cell serves every switch of the integrator (20-60 fF nodes).} 40 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 40 120 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 30 2 1 {name=l2 lab=B}
C {devices/lab_pin.sym} 320 0 2 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=EN}
T {nfet lvt 1.0/0.15: carries the low half (VIN < ~1.0 V at ss_cold); min L for charge injection} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M2
L=0.35
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 2 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 740 30 2 1 {name=l6 lab=B}
C {devices/lab_pin.sym} 740 0 2 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 lab=ENB}
T {pfet lvt 2.0/0.35 (min L): carries the high half (VIN > ~0.7 V at ss_cold); W about 2x nfet for mobility} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -30 2 1 {name=l9 lab=ENB}
C {devices/lab_pin.sym} 1160 30 2 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1160 0 2 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l12 lab=EN}
T {local inverter, minimum nfet 0.42/0.15: drives one pfet gate} 1080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M4
L=0.2
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -30 2 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1580 30 2 1 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 1580 0 2 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=EN}
T {inverter pfet 0.84/0.2: 2x nfet; L 0.2 because pfet_01v8 at L 0.15 leaks ~100 nA/um at ff, 105 C (RST switches hold ENB low in PD)} 1500 50 0 0 0.2 0.2 {}
