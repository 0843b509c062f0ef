v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -400 -1080 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -400 -1040 0 0 {name=p5 lab=ICOL}
C {devices/opin.sym} -400 -1000 0 0 {name=p6 lab=VCMO}
C {devices/opin.sym} -400 -960 0 0 {name=p7 lab=IB_OTA}
C {devices/opin.sym} -400 -920 0 0 {name=p8 lab=IB_CMFB}
T {bias: beta-multiplier bias of one altcolsd column. Core about 2 uA a branch at tt (constant gm: I about 1/(k'
R^2), 1.4-3.0 uA over the corners); IB_OTA, IB_CMFB: 1:1 PMOS copies that source into the consumer's NMOS
diode; VCMO about 0.80 V from an NMOS diode on a half copy; ICOL sinks 5 x IBIAS. PD high (VDDA level) cuts
every branch: vp to VDDA, vn and nib to VSS, the IBIAS switch and the start-up kick open. Start-up: su is
pulled up from vp while vn is low and pulls vp down through M13; once vn is up, M11 is off (Vsg = vp - vn < 0.5
V) and M12 holds su low: no current once running. vr: top of R1, V = R*I.} -400 -1700 0 0 0.35 0.35 {}
T {PD complement (pdb high = running)} -60 -1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPI
W=0.84
L=0.5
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
C {devices/lab_pin.sym} 20 -970 0 1 {name=l9 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l11 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {inverter pull-up; L=0.5 keeps its PD-state leakage low} 150 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNI
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 20 -830 0 1 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l15 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {inverter pull-down; drives only small gates} 150 -820 0 0 0.2 0.2 {}
T {Beta multiplier: I = 2/(k'(W/L)R^2)(1-1/sqrt(K))^2, K=4, about 2 uA a branch} 840 -1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1000 0 0 {name=M3
W=4
L=4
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
C {devices/lab_pin.sym} 920 -970 0 1 {name=l17 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l19 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {PMOS diode of the core; lvt, W/L=1: Vsg 0.87 V at ss, -40 C leaves M2 0.66 V of Vds at 1.62 V; L=4 halves the supply sensitivity of L=2} 1050 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 0 {name=M4
W=4
L=4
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
C {devices/lab_pin.sym} 920 -770 0 1 {name=l21 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l23 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {1:1 copy of M3 into the NMOS diode M1} 1050 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M1
W=1
L=4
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
C {devices/lab_pin.sym} 920 -630 0 1 {name=l25 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l27 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NMOS diode, W/L=1/4: moderate inversion at 2 uA, long L for low lambda} 1050 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M2
W=4
L=4
nf=4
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l29 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l30 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l31 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {K=4 units of M1, drawn as 4 fingers: its source sits on R} 1050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -170 0 0 {name=R1
W=0.35
L=57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l33 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {res_high_po W=0.35 L=57, about 57 kOhm (325 ohm/sq): sets I; vr = R*I, 0.09-0.16 V} 1070 -190 0 0 0.2 0.2 {}
T {Outputs: PMOS copies of M3, 1.2:1} 1740 -1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1000 0 0 {name=M5
W=4.8
L=4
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
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l36 sig_type=std_logic lab=IB_OTA}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l39 sig_type=std_logic lab=VDDA}
T {2.4 uA (tt) to the OTA's NMOS diode, W 4.8 against M3's 4: the OTA's gm for the settling row at ss (design review U6, extracted: 45.8 ns at ss_hot with the x8 column load alone, 42.9 ns with both); 1.3:1 read 41.8 ns but took the headroom at ss, low res and cap, 105 C to -2 mV} 1950 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -800 0 0 {name=M6
W=4.8
L=4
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
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l40 sig_type=std_logic lab=IB_CMFB}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l42 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {2.4 uA to the CMFB's NMOS diode: the same 1.2:1 as M5, so that the CM loop keeps its balance with the OTA} 1950 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M7
W=2
L=0.5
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
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l44 sig_type=std_logic lab=vm1}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l46 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l47 sig_type=std_logic lab=VDDA}
T {vcmo divider, PD switch (PMOS half, gate PD): 2/0.5, its drop under 1 mV} 1950 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M8
W=0.5
L=4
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
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l48 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l49 sig_type=std_logic lab=vm2}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l50 sig_type=std_logic lab=vm2}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l51 sig_type=std_logic lab=VCMO}
T {vcmo divider, lower diode 0.5/4 LVT PMOS in a well of its own (bulk on its source, VCMO): with M20 it sets VCMO = VDDA/2 within 3 mV, the centre of the OTA's output range at every corner and supply (design review T3: the old diode stack on the core current gave 0.74-0.90 V); 0.08-1.4 uA} 1950 -420 0 0 0.2 0.2 {}
T {Start-up (off once vn is up) and PD clamps} 2640 -1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1000 0 0 {name=M11
W=0.42
L=2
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
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l52 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l53 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l54 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {pull-up of su from vp, gated by vn: Vsg = vp - vn is VDDA with the core off and below 0.5 V once it runs; standard Vt keeps it fully off then (no running current)} 2850 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -800 0 0 {name=M12
W=0.42
L=1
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
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l56 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l58 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {pulls su low once vn passes Vth; much stronger than M11} 2850 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=M13
W=0.42
L=1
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
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l60 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l61 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l62 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {start-up kick: pulls vp down while su is high} 2850 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=M14
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l64 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l66 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {opens the kick path in PD (su is high then)} 2850 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=M9
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l68 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l70 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l71 sig_type=std_logic lab=VDDA}
T {PD: vp to VDDA, every PMOS copy off} 2850 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M10
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l72 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l74 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {PD: vn to VSS; the core restarts from here through M11-M13} 2850 -20 0 0 0.2 0.2 {}
T {IBIAS diode and the x8 column load} 3540 -1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1000 0 0 {name=M15
W=4
L=2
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
C {devices/lab_pin.sym} 3620 -970 0 1 {name=l76 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 3620 -1030 0 1 {name=l77 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3580 -1000 0 0 {name=l78 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3620 -1000 0 1 {name=l79 sig_type=std_logic lab=VDDA}
T {series switch, PMOS half (PD high opens it): lvt for a pin near 0.8 V; L=2 keeps it at 5 nA off at ff, 105 C (1.8 uA at L=0.35)} 3750 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M19
W=2
L=0.5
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
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l80 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l81 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l82 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {series switch, NMOS half (gate pdb): helps at tt/ff, pin 0.74 V at tt, 0.92 V at ss, -40 C} 3750 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -800 0 0 {name=M16
W=2
L=4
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
C {devices/lab_pin.sym} 3620 -830 0 1 {name=l84 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l86 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 3620 -800 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {IBIAS diode, 2 uA: long L for output resistance of the copy} 3750 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -600 0 0 {name=M17
W=16
L=4
nf=8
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
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l88 sig_type=std_logic lab=ICOL}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l90 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {x8 (8 fingers of M16): 16 uA column load, saturated from 0.3 V; L=4: rout about 1.3 MOhm. Not the architecture's x5 (10 uA): the column line recovers from Cs's charge with tau 14.8 ns at ss_hot at 10 uA, and the settling row (45 ns) needs it faster (design review U6)} 3750 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=M18
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l92 sig_type=std_logic lab=nib}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l94 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {PD: mirror gate to VSS} 3750 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M20
W=0.5
L=4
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
C {devices/lab_pin.sym} 1820 30 0 1 {name=l1087 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l1088 sig_type=std_logic lab=vm1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l1089 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l1090 sig_type=std_logic lab=vm1}
T {vcmo divider, upper diode: the twin of M8 in a well of its own (bulk on its source), so the two split VDDA in half} 1950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M21
W=2
L=0.5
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
C {devices/lab_pin.sym} 1820 170 0 1 {name=l1091 sig_type=std_logic lab=vm2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l1092 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l1093 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l1094 sig_type=std_logic lab=VSS}
T {PD switch of the divider, NMOS half (pdb low in PD); W=2 so its drop is under 1 mV at 1.4 uA} 1950 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M22
W=3
L=4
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l1095 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l1096 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l1097 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l1098 sig_type=std_logic lab=VSS}
T {VCMO decoupling, an nfet gate of about 100 fF to VSS: holds VCMO against the DDA pairs gate coupling (CM phase margin +5 deg at ff, -40 C)} 1950 380 0 0 0.2 0.2 {}
