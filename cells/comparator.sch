v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: double-tail latched comparator (a StrongARM variant whose latch has its own tail), clocked by CLK (= P1), SR latch after it.
Stage 1: nfet lvt pair integrates its current difference on FP/FN (precharged to VDDA while CLK is low).
Stage 2: cross-coupled inverters with their own pfet tail; FP/FN hold both outputs low until they fall; INP > INN releases OA first -> Q = 1.
Chosen over the plain StrongARM: at 0.6 V input CM and ss_cold its whole latch current passes the weak input pair (about 15 ns for 1 mV).
CLK low: FP/FN precharged, OA/OB reset low, both tails off: no static current. PD high: clock gated off, QB forced high, Q low.
Logic gates: nfet L = 0.15 um, pfet L = 0.2 um (notes give Wn/Wp): pfet_01v8 at L = 0.15 leaks about 100 nA/um at ff, 105 C.} 40 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 40 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} 40 200 0 0 {name=p6 lab=PD}
C {devices/opin.sym} 40 240 0 0 {name=p7 lab=Q}
C {devices/opin.sym} 40 280 0 0 {name=p8 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -30 2 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 320 30 2 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=PD}
T {PD inverter, minimum: static signal} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M2
L=0.2
W=0.42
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
C {devices/lab_pin.sym} 740 -30 2 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 740 30 2 1 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 740 0 2 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1160 -30 2 1 {name=l9 lab=CKB}
C {devices/lab_pin.sym} 1160 30 2 1 {name=l10 lab=CKB_n1}
C {devices/lab_pin.sym} 1160 0 2 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l12 lab=PDB}
T {clock gate NAND 0.84/0.84: CKB = !(CLK & !PD), drives the latch tail; PDB on top so CLK draws nothing in PD} 1080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1580 -30 2 1 {name=l13 lab=CKB_n1}
C {devices/lab_pin.sym} 1580 30 2 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1580 0 2 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l16 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 2000 -30 2 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 2000 30 2 1 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 2000 0 2 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l20 lab=PDB}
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
C {devices/lab_pin.sym} 2420 30 2 1 {name=l22 lab=CKB}
C {devices/lab_pin.sym} 2420 0 2 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l24 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 230 2 1 {name=l25 lab=CKI}
C {devices/lab_pin.sym} 320 290 2 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 320 260 2 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 280 260 0 0 {name=l28 lab=CKB}
T {clock driver 1/2: drives stage-1 tail and the two precharge pfets} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M8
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
C {devices/lab_pin.sym} 740 230 2 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 740 290 2 1 {name=l30 lab=CKI}
C {devices/lab_pin.sym} 740 260 2 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 700 260 0 0 {name=l32 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=M9
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 1160 230 2 1 {name=l33 lab=TL}
C {devices/lab_pin.sym} 1160 290 2 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1160 260 2 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l36 lab=CKI}
T {stage-1 tail 2.0/0.15: clocked switch, keeps TL near VSS} 1080 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=M10
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1580 230 2 1 {name=l37 lab=FP}
C {devices/lab_pin.sym} 1580 290 2 1 {name=l38 lab=TL}
C {devices/lab_pin.sym} 1580 260 2 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l40 lab=INP}
T {input pair nfet lvt 3.0/0.15: conducts at 0.57 V CM, ss_cold; small for kickback on 60-100 fF} 1500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 260 0 0 {name=M11
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 2000 230 2 1 {name=l41 lab=FN}
C {devices/lab_pin.sym} 2000 290 2 1 {name=l42 lab=TL}
C {devices/lab_pin.sym} 2000 260 2 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l44 lab=INN}
T {input pair, matched to the other side} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 230 2 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 2420 290 2 1 {name=l46 lab=FP}
C {devices/lab_pin.sym} 2420 260 2 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l48 lab=CKI}
T {precharge 0.42/0.15 (minimum): FP to VDDA in the 50 ns low phase} 2340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M13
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 2 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 320 550 2 1 {name=l50 lab=FN}
C {devices/lab_pin.sym} 320 520 2 1 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 280 520 0 0 {name=l52 lab=CKI}
T {precharge FN} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=M14
L=0.25
W=3.0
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
C {devices/lab_pin.sym} 740 490 2 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 740 550 2 1 {name=l54 lab=TP}
C {devices/lab_pin.sym} 740 520 2 1 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 700 520 0 0 {name=l56 lab=CKB}
T {latch tail pfet 3.0/0.25: the latch current does not pass the input pair; L 0.25 as it is off in PD (L 0.15 leaks ~100 nA/um at ff, 105 C)} 660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 520 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 490 2 1 {name=l57 lab=TP}
C {devices/lab_pin.sym} 1160 550 2 1 {name=l58 lab=OA}
C {devices/lab_pin.sym} 1160 520 2 1 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l60 lab=OB}
T {latch pfet 0.84/0.15} 1080 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 490 2 1 {name=l61 lab=TP}
C {devices/lab_pin.sym} 1580 550 2 1 {name=l62 lab=OB}
C {devices/lab_pin.sym} 1580 520 2 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l64 lab=OA}
T {latch pfet, matched} 1500 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 520 0 0 {name=M17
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
C {devices/lab_pin.sym} 2000 490 2 1 {name=l65 lab=OA}
C {devices/lab_pin.sym} 2000 550 2 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2000 520 2 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1960 520 0 0 {name=l68 lab=OB}
T {latch nfet 0.42/0.15 (minimum): small node capacitance} 1920 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=M18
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
C {devices/lab_pin.sym} 2420 490 2 1 {name=l69 lab=OB}
C {devices/lab_pin.sym} 2420 550 2 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2420 520 2 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l72 lab=OA}
T {latch nfet, matched} 2340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M19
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
C {devices/lab_pin.sym} 320 750 2 1 {name=l73 lab=OA}
C {devices/lab_pin.sym} 320 810 2 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 320 780 2 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 280 780 0 0 {name=l76 lab=FP}
T {reset/input nfet 0.42/0.15: holds OA low until FP falls (FP falls first when INP > INN)} 240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M20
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
C {devices/lab_pin.sym} 740 750 2 1 {name=l77 lab=OB}
C {devices/lab_pin.sym} 740 810 2 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 740 780 2 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 700 780 0 0 {name=l80 lab=FN}
T {reset/input nfet on OB, driven by FN} 660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=M21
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
C {devices/lab_pin.sym} 1160 750 2 1 {name=l81 lab=SB}
C {devices/lab_pin.sym} 1160 810 2 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1160 780 2 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l84 lab=OA}
T {output inverter 0.42/0.84: equal, state-independent load on OA} 1080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 780 0 0 {name=M22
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
C {devices/lab_pin.sym} 1580 750 2 1 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 1580 810 2 1 {name=l86 lab=SB}
C {devices/lab_pin.sym} 1580 780 2 1 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l88 lab=OA}
C {sky130_fd_pr/nfet_01v8.sym} 1980 780 0 0 {name=M23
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
C {devices/lab_pin.sym} 2000 750 2 1 {name=l89 lab=RB}
C {devices/lab_pin.sym} 2000 810 2 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2000 780 2 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l92 lab=OB}
T {output inverter on OB, matched} 1920 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=M24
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
C {devices/lab_pin.sym} 2420 750 2 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 2420 810 2 1 {name=l94 lab=RB}
C {devices/lab_pin.sym} 2420 780 2 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l96 lab=OB}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M25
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
C {devices/lab_pin.sym} 320 1010 2 1 {name=l97 lab=Q}
C {devices/lab_pin.sym} 320 1070 2 1 {name=l98 lab=Q_n1}
C {devices/lab_pin.sym} 320 1040 2 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l100 lab=QB}
T {SR latch NAND2 0.84/0.84: SB low sets Q; drives logic + phasegen BIT (~15 fF). SB on the bottom nfet: its load does not depend on the held state} 240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M26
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
C {devices/lab_pin.sym} 740 1010 2 1 {name=l101 lab=Q_n1}
C {devices/lab_pin.sym} 740 1070 2 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 740 1040 2 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l104 lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1040 0 0 {name=M27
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
C {devices/lab_pin.sym} 1160 1010 2 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1160 1070 2 1 {name=l106 lab=Q}
C {devices/lab_pin.sym} 1160 1040 2 1 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l108 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=M28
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
C {devices/lab_pin.sym} 1580 1010 2 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 1580 1070 2 1 {name=l110 lab=Q}
C {devices/lab_pin.sym} 1580 1040 2 1 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l112 lab=SB}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1040 0 0 {name=M29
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
C {devices/lab_pin.sym} 2000 1010 2 1 {name=l113 lab=QB}
C {devices/lab_pin.sym} 2000 1070 2 1 {name=l114 lab=QB_n1}
C {devices/lab_pin.sym} 2000 1040 2 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1960 1040 0 0 {name=l116 lab=PDB}
T {SR latch NAND3 0.84/0.84: RB (bottom nfet, as SB) low resets Q; PDB low forces QB high, so Q low} 1920 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1040 0 0 {name=M30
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
C {devices/lab_pin.sym} 2420 1010 2 1 {name=l117 lab=QB_n1}
C {devices/lab_pin.sym} 2420 1070 2 1 {name=l118 lab=QB_n2}
C {devices/lab_pin.sym} 2420 1040 2 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l120 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M31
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
C {devices/lab_pin.sym} 320 1270 2 1 {name=l121 lab=QB_n2}
C {devices/lab_pin.sym} 320 1330 2 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 320 1300 2 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l124 lab=RB}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=M32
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
C {devices/lab_pin.sym} 740 1270 2 1 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 740 1330 2 1 {name=l126 lab=QB}
C {devices/lab_pin.sym} 740 1300 2 1 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l128 lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1300 0 0 {name=M33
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
C {devices/lab_pin.sym} 1160 1270 2 1 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 1160 1330 2 1 {name=l130 lab=QB}
C {devices/lab_pin.sym} 1160 1300 2 1 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l132 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=M34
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
C {devices/lab_pin.sym} 1580 1270 2 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 1580 1330 2 1 {name=l134 lab=QB}
C {devices/lab_pin.sym} 1580 1300 2 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l136 lab=RB}
