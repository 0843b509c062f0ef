v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential folded cascode, pfet_01v8_lvt input pair} 0 -1200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=CMC}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=IB}
T {Ports, in order: VDDA VSS INP INN OUTP OUTN CMC IB.  OUTP - OUTN = +A (INP - INN).} -400 -1170 0 0 0.2 0.2 {}
T {INP INN: summing nodes, CM 0.55 V (vcmi).  OUTP OUTN: CM at VCMO (VDDA/2), +/-0.175 V each at full swing (g = 1/4).} -400 -1148 0 0 0.2 0.2 {}
T {CMC: from cmfb, gate of the PMOS CM-correction sources MP3A/B; CMC up = less current = output CM down.} -400 -1126 0 0 0.2 0.2 {}
T {IB: 2 uA into the NMOS diode MB0 (0.6-0.8 V); every bias} -400 -1104 0 0 0.2 0.2 {}
T {comes from it, so IB = 0 (PD) leaves no current. Current at tt: 2 (IB) + 2 + 1 + 1 (bias) + 8 (tail) + 2 x 4 = 22 uA.} -400 -1082 0 0 0.2 0.2 {}
T {Matched devices are drawn as one device with nf fingers and its whole width (design review T10). Sizes hold every output device 0.075 V or more above Vdsat at full swing over the corners and their crossings at the 1.595 V ripple trough (headroom bench).} -400 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MB0
L=3
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l9 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l11 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MB0: IB diode, W/L 8/3 in 2 fingers (2 uA); L=3 like the fold sinks it mirrors: shorter than 4 for a smaller fold-node capacitance (phase margin), long enough for the ratio} 130 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=MB1
L=3
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l15 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MB1: 2 uA into the PMOS diode MB2; same W/L as MB0} 1630 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -840 0 0 {name=MB2
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {MB2: vbp diode, W/L 8/2 in 2 fingers (2 uA)} 130 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -840 0 0 {name=MB3
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 -810 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -840 0 0 {name=l23 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 -840 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MB3: 1 uA through the vcp generator MB4/MB4B; half of MB0} 1630 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -680 0 0 {name=MB4
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l26 sig_type=std_logic lab=vcpx}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l27 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {MB4: vcp diode: a quarter of MP4 (1.5/0.5 against 6/0.5) at a quarter of its current, so its |Vgs| is MP4's} 130 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -680 0 0 {name=MB4B
L=4
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l29 sig_type=std_logic lab=vcpx}
C {devices/lab_pin.sym} 1520 -710 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 -680 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 -680 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {MB4B: self-cascode: long LVT PMOS (1.3/4) in triode under MB4; its Vds becomes the Vds of MP2/MP3. W=1.3 (0.42 first) moves 0.1-0.2 V from MP2/MP3 to MP4 at 105 C, where MP4 left saturation} 1630 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MB5
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l33 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {MB5: 1 uA into the vcn generator MB6/MB6B} 130 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -520 0 0 {name=MB6
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l37 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l38 sig_type=std_logic lab=vcnx}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MB6: vcn diode: MN2's density at half its W/L (0.5/0.5 against 4/0.5 at a quarter of the current), so its Vgs is MN2's plus a little} 1630 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MB6B
L=9
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l41 sig_type=std_logic lab=vcnx}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l43 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MB6B: self-cascode: long NMOS (0.8/9) in triode under MB6; its Vds becomes the fold-node voltage. W=0.8 (0.42 first) lowers the fold node at 105 C, where MN2 left saturation; the fold sinks keep 0.075 V at -40 C} 130 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=MT
L=2
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {MT: tail 8 uA, W/L 32/2 in 8 fingers; 0.16 V of margin at ss, -40 C, 1.595 V} 1630 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1
L=1
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l49 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l51 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {M1: input pair, 24/1 in 4 fingers (common centroid with M2): LVT to sit at a 0.55 V input CM; wide for weak inversion (low |Vgs|, gm ~60 uS at 4 uA); bulk on VDDA keeps the tail node's well capacitance off the CM loop} 130 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=M2
L=1
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l54 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l55 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {M2: input pair, matched to M1} 1630 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN1A
L=3
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l57 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l59 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MN1A: fold sink 8 uA = tail/2 + output branch ~4 uA; W/L 32/3 in 8 fingers: low Vdsat (0.1-0.2 V) and a small drain (fold-node pole)} 130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MN1B
L=3
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l61 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l63 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MN1B: fold sink, matched to MN1A} 1630 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN2A
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l66 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 120 0 0 {name=l67 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MN2A: NMOS cascode 4/0.5: INP side drives OUTN (INP up, less M1 current, OUTN down); short L keeps its Cgs off the fold node (DM phase margin 73 deg at tt against 64 at L=1)} 130 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MN2B
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l69 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l70 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l71 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MN2B: NMOS cascode, matched to MN2A} 1630 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP2A
L=2
W=4.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 310 0 1 {name=l73 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 250 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 280 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 280 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {MP2A: fixed output source 4.2/2, about 1 uA: the smaller part of the branch, so that the CM loop sets most of it. One finger, drawn so: in the kit's width bin of MB2's 4 um fingers; two fingers of 2.1 (a narrower bin) gave 32% more current from the same vbp and, with MP3 in two fingers, put the output CM 52-120 mV above VCMO} 130 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=MP2B
L=2
W=4.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l77 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {MP2B: fixed output source, matched to MP2A} 1630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP3A
L=1
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l81 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 410 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 440 0 0 {name=l83 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 440 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {MP3A: CM correction source 4.8/1, 1.2 times cmfb's MPY: about 2.8 uA at balance; carrying most of the branch raises the CM loop gain. L=1: longer devices here and in MPY lower the CMC pole (CM margin 33-43 deg at L=2). One finger, drawn so: two fingers of 2.4 (MPY's width bin in the kit's models) mirror 21% more of MPY's current; resized to balance at those fingers (MP2 one 4/2 finger, MP3 2 x 1.8) the error over the corners fell to +/-19 mV but reached -77 mV at ss with low res and cap at 105 C, where one finger of 4.8 holds -23 mV (design notes)} 130 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MP3B
L=1
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l87 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {MP3B: CM correction source, matched to MP3A} 1630 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP4A
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l89 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l90 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l91 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {MP4A: PMOS cascode 6/0.5 LVT, ~4 uA: short L keeps its Cgs off node pa; LVT so that vcp stays well above MB3's Vdsat} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MP4B
L=0.5
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l93 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l94 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l95 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {MP4B: PMOS cascode, matched to MP4A} 1630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 760 0 0 {name=MDA
L=1
W=12
nf=2
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 730 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 790 0 1 {name=l98 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 760 0 0 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 760 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {MDA: dummies of the input pair's row on fa, two fingers 6/1: gate and outer side on VDDA, always off; they end the row so that no finger of M1 or M2 sits at its edge (Layout notes). ad = pd = 0: the diffusion on fa is M1's, shared} 130 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 760 0 0 {name=MDB
L=1
W=12
nf=2
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l102 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {MDB: dummies of the input pair's row on fb, as MDA} 1630 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MDP2A
L=2
W=4.2
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 890 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 950 0 1 {name=l106 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 920 0 0 {name=l107 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 920 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {MDP2A: the MP2 row's left end dummy, one finger 4.2/2 from pa to VDDA, gate and outer side on VDDA: off; it ends the row D A B D so that MP2A's finger does not sit at its edge (Layout notes); ad = pd = 0: the diffusion on pa is MP2A's, shared} 130 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MDP3A
L=1
W=4.8
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 890 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 950 0 1 {name=l110 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 920 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {MDP3A: the MP3 row's left end dummy, one finger 4.8/1 from pa to VDDA, as MDP2A} 1630 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MDN
L=0.5
W=36
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MDN: end dummies of the fold-sink rows and the bias row, nine fingers 4/0.5 wholly on VSS; L 0.5 because two more fingers of L 3 do not fit a row in 20 um (Layout notes)} 130 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1080 0 0 {name=MDN3
L=0.5
W=4
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l117 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MDN3: the bias row's end dummy beside MB3, 4/0.5 from vcp to VSS, gate on VSS: off; ad = pd = 0 (MB3's diffusion, shared)} 1630 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MDP2B
L=2
W=4.2
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l122 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l123 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l124 sig_type=std_logic lab=VDDA}
T {MDP2B: the MP2 row's right end dummy, on pb, as MDP2A} 130 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1240 0 0 {name=MDP3B
L=1
W=4.8
nf=1
mult=1
ad=0
pd=0
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l126 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l127 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1520 1240 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {MDP3B: the MP3 row's right end dummy, on pb, as MDP2A} 1630 1220 0 0 0.2 0.2 {}
