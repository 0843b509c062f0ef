v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phasegen: two non-overlapping phases from CLK, each with a delayed copy and the 1-bit DAC gating; RST = RST_IN | PD.
P1 = CLK & !P2D_fb & !PD, P2 = !CLK & !P1D_fb & !PD (NOR3 each). The feedback is taken from the driven P1D / P2D pins
through a long-L delay, so a phase rises only after the other phase's delayed copy has fallen at its load (gap).
P1D, P1H, P1L (and P2D, P2H, P2L) come from one delayed node through matched NAND2 + inverter drivers, so they move together.
PD high: every phase low and every node static: no current.
Logic gates: nfet L = 0.15 um, pfet L = 0.2 um (notes give Wn/Wp): pfet_01v8 at L = 0.15 leaks about 100 nA/um at ff, 105 C.} 40 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 120 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=RST_IN}
C {devices/ipin.sym} 40 200 0 0 {name=p6 lab=BIT}
C {devices/opin.sym} 40 240 0 0 {name=p7 lab=P1}
C {devices/opin.sym} 40 280 0 0 {name=p8 lab=P1D}
C {devices/opin.sym} 40 320 0 0 {name=p9 lab=P2}
C {devices/opin.sym} 40 360 0 0 {name=p10 lab=P2D}
C {devices/opin.sym} 40 400 0 0 {name=p11 lab=P1H}
C {devices/opin.sym} 40 440 0 0 {name=p12 lab=P1L}
C {devices/opin.sym} 40 480 0 0 {name=p13 lab=P2H}
C {devices/opin.sym} 40 520 0 0 {name=p14 lab=P2L}
C {devices/opin.sym} 40 560 0 0 {name=p15 lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -30 2 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 320 30 2 1 {name=l2 lab=CKB_p1}
C {devices/lab_pin.sym} 320 0 2 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=PD}
T {CKB = !(CLK | PD), NOR2 0.42/0.84: a running CLK draws nothing from VDDA in PD} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 740 -30 2 1 {name=l5 lab=CKB_p1}
C {devices/lab_pin.sym} 740 30 2 1 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 740 0 2 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 lab=CLK}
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
C {devices/lab_pin.sym} 1160 -30 2 1 {name=l9 lab=CKB}
C {devices/lab_pin.sym} 1160 30 2 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1160 0 2 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l12 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1580 -30 2 1 {name=l13 lab=CKB}
C {devices/lab_pin.sym} 1580 30 2 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1580 0 2 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 2000 -30 2 1 {name=l17 lab=BITB}
C {devices/lab_pin.sym} 2000 30 2 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2000 0 2 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l20 lab=BIT}
T {BIT inverter: BITB for P1L/P2L; minimum load on the comparator Q} 1920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 2420 -30 2 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 2420 30 2 1 {name=l22 lab=BITB}
C {devices/lab_pin.sym} 2420 0 2 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l24 lab=BIT}
C {sky130_fd_pr/pfet_01v8.sym} 2820 0 0 0 {name=M7
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 2840 -30 2 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 2840 30 2 1 {name=l26 lab=A1_p1}
C {devices/lab_pin.sym} 2840 0 2 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l28 lab=PD}
T {NOR3 0.42/1.26 (3 series pfets): phase 1 enable; PD on top (static)} 2760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=M8
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 3260 -30 2 1 {name=l29 lab=A1_p1}
C {devices/lab_pin.sym} 3260 30 2 1 {name=l30 lab=A1_p2}
C {devices/lab_pin.sym} 3260 0 2 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l32 lab=FB2}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M9
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 320 230 2 1 {name=l33 lab=A1_p2}
C {devices/lab_pin.sym} 320 290 2 1 {name=l34 lab=A1}
C {devices/lab_pin.sym} 320 260 2 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 280 260 0 0 {name=l36 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M10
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
C {devices/lab_pin.sym} 740 230 2 1 {name=l37 lab=A1}
C {devices/lab_pin.sym} 740 290 2 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 740 260 2 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 700 260 0 0 {name=l40 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=M11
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
C {devices/lab_pin.sym} 1160 230 2 1 {name=l41 lab=A1}
C {devices/lab_pin.sym} 1160 290 2 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1160 260 2 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l44 lab=FB2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=M12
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
C {devices/lab_pin.sym} 1580 230 2 1 {name=l45 lab=A1}
C {devices/lab_pin.sym} 1580 290 2 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1580 260 2 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l48 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 1980 260 0 0 {name=M13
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
C {devices/lab_pin.sym} 2000 230 2 1 {name=l49 lab=A1B}
C {devices/lab_pin.sym} 2000 290 2 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 2000 260 2 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l52 lab=A1}
T {buffer 0.42/0.84} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M14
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
C {devices/lab_pin.sym} 2420 230 2 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 2420 290 2 1 {name=l54 lab=A1B}
C {devices/lab_pin.sym} 2420 260 2 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l56 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 2820 260 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 230 2 1 {name=l57 lab=P1}
C {devices/lab_pin.sym} 2840 290 2 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2840 260 2 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2800 260 0 0 {name=l60 lab=A1B}
T {P1 driver 1/2: 2-3 tgate EN pins (+ comparator CLK) and 5 fF, about 20 fF; edge about 0.2 ns} 2760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 260 0 0 {name=M16
L=0.2
W=2.0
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
C {devices/lab_pin.sym} 3260 230 2 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 3260 290 2 1 {name=l62 lab=P1}
C {devices/lab_pin.sym} 3260 260 2 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 3220 260 0 0 {name=l64 lab=A1B}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M17
L=0.78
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
C {devices/lab_pin.sym} 320 490 2 1 {name=l65 lab=DL1_1}
C {devices/lab_pin.sym} 320 550 2 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 320 520 2 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 280 520 0 0 {name=l68 lab=P1}
T {delay stage 0.42/0.84 L 0.78 x2: long L sets the P1 -> P1D delay (0.5-1.5 ns over corners)} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=M18
L=0.78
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
C {devices/lab_pin.sym} 740 490 2 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 740 550 2 1 {name=l70 lab=DL1_1}
C {devices/lab_pin.sym} 740 520 2 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 700 520 0 0 {name=l72 lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=M19
L=0.78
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
C {devices/lab_pin.sym} 1160 490 2 1 {name=l73 lab=D1}
C {devices/lab_pin.sym} 1160 550 2 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1160 520 2 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l76 lab=DL1_1}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M20
L=0.78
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
C {devices/lab_pin.sym} 1580 490 2 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 1580 550 2 1 {name=l78 lab=D1}
C {devices/lab_pin.sym} 1580 520 2 1 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l80 lab=DL1_1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 520 0 0 {name=M21
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2000 490 2 1 {name=l81 lab=P1D_B}
C {devices/lab_pin.sym} 2000 550 2 1 {name=l82 lab=P1D_B_n1}
C {devices/lab_pin.sym} 2000 520 2 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l84 lab=D1}
T {P1D: NAND2 0.84/0.84 (tied high: matches P1H/L timing)} 1920 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=M22
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2420 490 2 1 {name=l85 lab=P1D_B_n1}
C {devices/lab_pin.sym} 2420 550 2 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2420 520 2 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 520 0 0 {name=M23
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
C {devices/lab_pin.sym} 2840 490 2 1 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 2840 550 2 1 {name=l90 lab=P1D_B}
C {devices/lab_pin.sym} 2840 520 2 1 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 2800 520 0 0 {name=l92 lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 3240 520 0 0 {name=M24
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
C {devices/lab_pin.sym} 3260 490 2 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 3260 550 2 1 {name=l94 lab=P1D_B}
C {devices/lab_pin.sym} 3260 520 2 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 3220 520 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M25
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 320 750 2 1 {name=l97 lab=P1D}
C {devices/lab_pin.sym} 320 810 2 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 320 780 2 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 280 780 0 0 {name=l100 lab=P1D_B}
T {P1D driver 0.65/1.3: one tgate EN + 5 fF, about 10 fF} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=M26
L=0.2
W=1.3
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
C {devices/lab_pin.sym} 740 750 2 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 740 810 2 1 {name=l102 lab=P1D}
C {devices/lab_pin.sym} 740 780 2 1 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} 700 780 0 0 {name=l104 lab=P1D_B}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=M27
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1160 750 2 1 {name=l105 lab=P1H_B}
C {devices/lab_pin.sym} 1160 810 2 1 {name=l106 lab=P1H_B_n1}
C {devices/lab_pin.sym} 1160 780 2 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l108 lab=D1}
T {P1H: NAND2 0.84/0.84 (gated by BIT)} 1080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=M28
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1580 750 2 1 {name=l109 lab=P1H_B_n1}
C {devices/lab_pin.sym} 1580 810 2 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1580 780 2 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l112 lab=BIT}
C {sky130_fd_pr/pfet_01v8.sym} 1980 780 0 0 {name=M29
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
C {devices/lab_pin.sym} 2000 750 2 1 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} 2000 810 2 1 {name=l114 lab=P1H_B}
C {devices/lab_pin.sym} 2000 780 2 1 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l116 lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=M30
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
C {devices/lab_pin.sym} 2420 750 2 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 2420 810 2 1 {name=l118 lab=P1H_B}
C {devices/lab_pin.sym} 2420 780 2 1 {name=l119 lab=VDDA}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l120 lab=BIT}
C {sky130_fd_pr/nfet_01v8.sym} 2820 780 0 0 {name=M31
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 2840 750 2 1 {name=l121 lab=P1H}
C {devices/lab_pin.sym} 2840 810 2 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2840 780 2 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2800 780 0 0 {name=l124 lab=P1H_B}
T {P1H driver 0.65/1.3: one tgate EN + 5 fF, about 10 fF} 2760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 780 0 0 {name=M32
L=0.2
W=1.3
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
C {devices/lab_pin.sym} 3260 750 2 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 3260 810 2 1 {name=l126 lab=P1H}
C {devices/lab_pin.sym} 3260 780 2 1 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l128 lab=P1H_B}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M33
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 320 1010 2 1 {name=l129 lab=P1L_B}
C {devices/lab_pin.sym} 320 1070 2 1 {name=l130 lab=P1L_B_n1}
C {devices/lab_pin.sym} 320 1040 2 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l132 lab=D1}
T {P1L: NAND2 0.84/0.84 (gated by BITB)} 240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M34
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 740 1010 2 1 {name=l133 lab=P1L_B_n1}
C {devices/lab_pin.sym} 740 1070 2 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 740 1040 2 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l136 lab=BITB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1040 0 0 {name=M35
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
C {devices/lab_pin.sym} 1160 1010 2 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1160 1070 2 1 {name=l138 lab=P1L_B}
C {devices/lab_pin.sym} 1160 1040 2 1 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l140 lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=M36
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
C {devices/lab_pin.sym} 1580 1010 2 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 1580 1070 2 1 {name=l142 lab=P1L_B}
C {devices/lab_pin.sym} 1580 1040 2 1 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l144 lab=BITB}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1040 0 0 {name=M37
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 2000 1010 2 1 {name=l145 lab=P1L}
C {devices/lab_pin.sym} 2000 1070 2 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2000 1040 2 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1960 1040 0 0 {name=l148 lab=P1L_B}
T {P1L driver 0.65/1.3: one tgate EN + 5 fF, about 10 fF} 1920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1040 0 0 {name=M38
L=0.2
W=1.3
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
C {devices/lab_pin.sym} 2420 1010 2 1 {name=l149 lab=VDDA}
C {devices/lab_pin.sym} 2420 1070 2 1 {name=l150 lab=P1L}
C {devices/lab_pin.sym} 2420 1040 2 1 {name=l151 lab=VDDA}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l152 lab=P1L_B}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1040 0 0 {name=M39
L=1.3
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
C {devices/lab_pin.sym} 2840 1010 2 1 {name=l153 lab=GL1_1}
C {devices/lab_pin.sym} 2840 1070 2 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2840 1040 2 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2800 1040 0 0 {name=l156 lab=P1D}
T {non-overlap delay 0.42/0.84 L 1.3 x2: from the driven P1D pin to the P2 NOR (gap 1-3 ns)} 2760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1040 0 0 {name=M40
L=1.3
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
C {devices/lab_pin.sym} 3260 1010 2 1 {name=l157 lab=VDDA}
C {devices/lab_pin.sym} 3260 1070 2 1 {name=l158 lab=GL1_1}
C {devices/lab_pin.sym} 3260 1040 2 1 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 3220 1040 0 0 {name=l160 lab=P1D}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M41
L=1.3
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
C {devices/lab_pin.sym} 320 1270 2 1 {name=l161 lab=FB1}
C {devices/lab_pin.sym} 320 1330 2 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 320 1300 2 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l164 lab=GL1_1}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=M42
L=1.3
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
C {devices/lab_pin.sym} 740 1270 2 1 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 740 1330 2 1 {name=l166 lab=FB1}
C {devices/lab_pin.sym} 740 1300 2 1 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l168 lab=GL1_1}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1300 0 0 {name=M43
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 1160 1270 2 1 {name=l169 lab=VDDA}
C {devices/lab_pin.sym} 1160 1330 2 1 {name=l170 lab=A2_p1}
C {devices/lab_pin.sym} 1160 1300 2 1 {name=l171 lab=VDDA}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l172 lab=PD}
T {NOR3 0.42/1.26 (3 series pfets): phase 2 enable; PD on top (static)} 1080 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=M44
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 1580 1270 2 1 {name=l173 lab=A2_p1}
C {devices/lab_pin.sym} 1580 1330 2 1 {name=l174 lab=A2_p2}
C {devices/lab_pin.sym} 1580 1300 2 1 {name=l175 lab=VDDA}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l176 lab=FB1}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1300 0 0 {name=M45
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 2000 1270 2 1 {name=l177 lab=A2_p2}
C {devices/lab_pin.sym} 2000 1330 2 1 {name=l178 lab=A2}
C {devices/lab_pin.sym} 2000 1300 2 1 {name=l179 lab=VDDA}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l180 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=M46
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
C {devices/lab_pin.sym} 2420 1270 2 1 {name=l181 lab=A2}
C {devices/lab_pin.sym} 2420 1330 2 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2420 1300 2 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l184 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1300 0 0 {name=M47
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
C {devices/lab_pin.sym} 2840 1270 2 1 {name=l185 lab=A2}
C {devices/lab_pin.sym} 2840 1330 2 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2840 1300 2 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2800 1300 0 0 {name=l188 lab=FB1}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1300 0 0 {name=M48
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
C {devices/lab_pin.sym} 3260 1270 2 1 {name=l189 lab=A2}
C {devices/lab_pin.sym} 3260 1330 2 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 3260 1300 2 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3220 1300 0 0 {name=l192 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=M49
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
C {devices/lab_pin.sym} 320 1530 2 1 {name=l193 lab=A2B}
C {devices/lab_pin.sym} 320 1590 2 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 320 1560 2 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l196 lab=A2}
T {buffer 0.42/0.84} 240 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1560 0 0 {name=M50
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
C {devices/lab_pin.sym} 740 1530 2 1 {name=l197 lab=VDDA}
C {devices/lab_pin.sym} 740 1590 2 1 {name=l198 lab=A2B}
C {devices/lab_pin.sym} 740 1560 2 1 {name=l199 lab=VDDA}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l200 lab=A2}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1560 0 0 {name=M51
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 1530 2 1 {name=l201 lab=P2}
C {devices/lab_pin.sym} 1160 1590 2 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1160 1560 2 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l204 lab=A2B}
T {P2 driver 1/2: 2-3 tgate EN pins (+ comparator CLK) and 5 fF, about 20 fF; edge about 0.2 ns} 1080 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1560 0 0 {name=M52
L=0.2
W=2.0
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
C {devices/lab_pin.sym} 1580 1530 2 1 {name=l205 lab=VDDA}
C {devices/lab_pin.sym} 1580 1590 2 1 {name=l206 lab=P2}
C {devices/lab_pin.sym} 1580 1560 2 1 {name=l207 lab=VDDA}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l208 lab=A2B}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1560 0 0 {name=M53
L=0.78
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
C {devices/lab_pin.sym} 2000 1530 2 1 {name=l209 lab=DL2_1}
C {devices/lab_pin.sym} 2000 1590 2 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2000 1560 2 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1960 1560 0 0 {name=l212 lab=P2}
T {delay stage 0.42/0.84 L 0.78 x2: long L sets the P2 -> P2D delay (0.5-1.5 ns over corners)} 1920 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1560 0 0 {name=M54
L=0.78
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
C {devices/lab_pin.sym} 2420 1530 2 1 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} 2420 1590 2 1 {name=l214 lab=DL2_1}
C {devices/lab_pin.sym} 2420 1560 2 1 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l216 lab=P2}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1560 0 0 {name=M55
L=0.78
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
C {devices/lab_pin.sym} 2840 1530 2 1 {name=l217 lab=D2}
C {devices/lab_pin.sym} 2840 1590 2 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2840 1560 2 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2800 1560 0 0 {name=l220 lab=DL2_1}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1560 0 0 {name=M56
L=0.78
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
C {devices/lab_pin.sym} 3260 1530 2 1 {name=l221 lab=VDDA}
C {devices/lab_pin.sym} 3260 1590 2 1 {name=l222 lab=D2}
C {devices/lab_pin.sym} 3260 1560 2 1 {name=l223 lab=VDDA}
C {devices/lab_pin.sym} 3220 1560 0 0 {name=l224 lab=DL2_1}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=M57
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 320 1790 2 1 {name=l225 lab=P2D_B}
C {devices/lab_pin.sym} 320 1850 2 1 {name=l226 lab=P2D_B_n1}
C {devices/lab_pin.sym} 320 1820 2 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l228 lab=D2}
T {P2D: NAND2 0.84/0.84 (tied high: matches P2H/L timing)} 240 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=M58
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 740 1790 2 1 {name=l229 lab=P2D_B_n1}
C {devices/lab_pin.sym} 740 1850 2 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 740 1820 2 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l232 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1820 0 0 {name=M59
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
C {devices/lab_pin.sym} 1160 1790 2 1 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} 1160 1850 2 1 {name=l234 lab=P2D_B}
C {devices/lab_pin.sym} 1160 1820 2 1 {name=l235 lab=VDDA}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l236 lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1820 0 0 {name=M60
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
C {devices/lab_pin.sym} 1580 1790 2 1 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} 1580 1850 2 1 {name=l238 lab=P2D_B}
C {devices/lab_pin.sym} 1580 1820 2 1 {name=l239 lab=VDDA}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l240 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1820 0 0 {name=M61
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 2000 1790 2 1 {name=l241 lab=P2D}
C {devices/lab_pin.sym} 2000 1850 2 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 2000 1820 2 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1960 1820 0 0 {name=l244 lab=P2D_B}
T {P2D driver 0.65/1.3: one tgate EN + 5 fF, about 10 fF} 1920 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1820 0 0 {name=M62
L=0.2
W=1.3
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
C {devices/lab_pin.sym} 2420 1790 2 1 {name=l245 lab=VDDA}
C {devices/lab_pin.sym} 2420 1850 2 1 {name=l246 lab=P2D}
C {devices/lab_pin.sym} 2420 1820 2 1 {name=l247 lab=VDDA}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l248 lab=P2D_B}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1820 0 0 {name=M63
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2840 1790 2 1 {name=l249 lab=P2H_B}
C {devices/lab_pin.sym} 2840 1850 2 1 {name=l250 lab=P2H_B_n1}
C {devices/lab_pin.sym} 2840 1820 2 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 2800 1820 0 0 {name=l252 lab=D2}
T {P2H: NAND2 0.84/0.84 (gated by BIT)} 2760 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1820 0 0 {name=M64
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3260 1790 2 1 {name=l253 lab=P2H_B_n1}
C {devices/lab_pin.sym} 3260 1850 2 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 3260 1820 2 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 3220 1820 0 0 {name=l256 lab=BIT}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=M65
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
C {devices/lab_pin.sym} 320 2050 2 1 {name=l257 lab=VDDA}
C {devices/lab_pin.sym} 320 2110 2 1 {name=l258 lab=P2H_B}
C {devices/lab_pin.sym} 320 2080 2 1 {name=l259 lab=VDDA}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l260 lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 720 2080 0 0 {name=M66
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
C {devices/lab_pin.sym} 740 2050 2 1 {name=l261 lab=VDDA}
C {devices/lab_pin.sym} 740 2110 2 1 {name=l262 lab=P2H_B}
C {devices/lab_pin.sym} 740 2080 2 1 {name=l263 lab=VDDA}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l264 lab=BIT}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2080 0 0 {name=M67
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 1160 2050 2 1 {name=l265 lab=P2H}
C {devices/lab_pin.sym} 1160 2110 2 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 1160 2080 2 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l268 lab=P2H_B}
T {P2H driver 0.65/1.3: one tgate EN + 5 fF, about 10 fF} 1080 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2080 0 0 {name=M68
L=0.2
W=1.3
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
C {devices/lab_pin.sym} 1580 2050 2 1 {name=l269 lab=VDDA}
C {devices/lab_pin.sym} 1580 2110 2 1 {name=l270 lab=P2H}
C {devices/lab_pin.sym} 1580 2080 2 1 {name=l271 lab=VDDA}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l272 lab=P2H_B}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2080 0 0 {name=M69
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2000 2050 2 1 {name=l273 lab=P2L_B}
C {devices/lab_pin.sym} 2000 2110 2 1 {name=l274 lab=P2L_B_n1}
C {devices/lab_pin.sym} 2000 2080 2 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1960 2080 0 0 {name=l276 lab=D2}
T {P2L: NAND2 0.84/0.84 (gated by BITB)} 1920 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2080 0 0 {name=M70
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2420 2050 2 1 {name=l277 lab=P2L_B_n1}
C {devices/lab_pin.sym} 2420 2110 2 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 2420 2080 2 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 2380 2080 0 0 {name=l280 lab=BITB}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2080 0 0 {name=M71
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
C {devices/lab_pin.sym} 2840 2050 2 1 {name=l281 lab=VDDA}
C {devices/lab_pin.sym} 2840 2110 2 1 {name=l282 lab=P2L_B}
C {devices/lab_pin.sym} 2840 2080 2 1 {name=l283 lab=VDDA}
C {devices/lab_pin.sym} 2800 2080 0 0 {name=l284 lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 3240 2080 0 0 {name=M72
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
C {devices/lab_pin.sym} 3260 2050 2 1 {name=l285 lab=VDDA}
C {devices/lab_pin.sym} 3260 2110 2 1 {name=l286 lab=P2L_B}
C {devices/lab_pin.sym} 3260 2080 2 1 {name=l287 lab=VDDA}
C {devices/lab_pin.sym} 3220 2080 0 0 {name=l288 lab=BITB}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=M73
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 320 2310 2 1 {name=l289 lab=P2L}
C {devices/lab_pin.sym} 320 2370 2 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 320 2340 2 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l292 lab=P2L_B}
T {P2L driver 0.65/1.3: one tgate EN + 5 fF, about 10 fF} 240 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2340 0 0 {name=M74
L=0.2
W=1.3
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
C {devices/lab_pin.sym} 740 2310 2 1 {name=l293 lab=VDDA}
C {devices/lab_pin.sym} 740 2370 2 1 {name=l294 lab=P2L}
C {devices/lab_pin.sym} 740 2340 2 1 {name=l295 lab=VDDA}
C {devices/lab_pin.sym} 700 2340 0 0 {name=l296 lab=P2L_B}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2340 0 0 {name=M75
L=1.3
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
C {devices/lab_pin.sym} 1160 2310 2 1 {name=l297 lab=GL2_1}
C {devices/lab_pin.sym} 1160 2370 2 1 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 1160 2340 2 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 1120 2340 0 0 {name=l300 lab=P2D}
T {non-overlap delay 0.42/0.84 L 1.3 x2: from the driven P2D pin to the P1 NOR (gap 1-3 ns)} 1080 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2340 0 0 {name=M76
L=1.3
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
C {devices/lab_pin.sym} 1580 2310 2 1 {name=l301 lab=VDDA}
C {devices/lab_pin.sym} 1580 2370 2 1 {name=l302 lab=GL2_1}
C {devices/lab_pin.sym} 1580 2340 2 1 {name=l303 lab=VDDA}
C {devices/lab_pin.sym} 1540 2340 0 0 {name=l304 lab=P2D}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2340 0 0 {name=M77
L=1.3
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
C {devices/lab_pin.sym} 2000 2310 2 1 {name=l305 lab=FB2}
C {devices/lab_pin.sym} 2000 2370 2 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 2000 2340 2 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 1960 2340 0 0 {name=l308 lab=GL2_1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2340 0 0 {name=M78
L=1.3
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
C {devices/lab_pin.sym} 2420 2310 2 1 {name=l309 lab=VDDA}
C {devices/lab_pin.sym} 2420 2370 2 1 {name=l310 lab=FB2}
C {devices/lab_pin.sym} 2420 2340 2 1 {name=l311 lab=VDDA}
C {devices/lab_pin.sym} 2380 2340 0 0 {name=l312 lab=GL2_1}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2340 0 0 {name=M79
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
C {devices/lab_pin.sym} 2840 2310 2 1 {name=l313 lab=VDDA}
C {devices/lab_pin.sym} 2840 2370 2 1 {name=l314 lab=RSTB_p1}
C {devices/lab_pin.sym} 2840 2340 2 1 {name=l315 lab=VDDA}
C {devices/lab_pin.sym} 2800 2340 0 0 {name=l316 lab=PD}
T {RST = RST_IN | PD: NOR2 0.42/0.84} 2760 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 2340 0 0 {name=M80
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
C {devices/lab_pin.sym} 3260 2310 2 1 {name=l317 lab=RSTB_p1}
C {devices/lab_pin.sym} 3260 2370 2 1 {name=l318 lab=RSTB}
C {devices/lab_pin.sym} 3260 2340 2 1 {name=l319 lab=VDDA}
C {devices/lab_pin.sym} 3220 2340 0 0 {name=l320 lab=RST_IN}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=M81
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
C {devices/lab_pin.sym} 320 2570 2 1 {name=l321 lab=RSTB}
C {devices/lab_pin.sym} 320 2630 2 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 320 2600 2 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l324 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=M82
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
C {devices/lab_pin.sym} 740 2570 2 1 {name=l325 lab=RSTB}
C {devices/lab_pin.sym} 740 2630 2 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 740 2600 2 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l328 lab=RST_IN}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2600 0 0 {name=M83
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 2570 2 1 {name=l329 lab=RST}
C {devices/lab_pin.sym} 1160 2630 2 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 1160 2600 2 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 1120 2600 0 0 {name=l332 lab=RSTB}
T {RST driver 1/2: three tgate EN pins and 5 fF} 1080 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2600 0 0 {name=M84
L=0.2
W=2.0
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
C {devices/lab_pin.sym} 1580 2570 2 1 {name=l333 lab=VDDA}
C {devices/lab_pin.sym} 1580 2630 2 1 {name=l334 lab=RST}
C {devices/lab_pin.sym} 1580 2600 2 1 {name=l335 lab=VDDA}
C {devices/lab_pin.sym} 1540 2600 0 0 {name=l336 lab=RSTB}
