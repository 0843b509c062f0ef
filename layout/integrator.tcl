# integrator core layout

# run by Magic with the kit's magicrc (make layout); writes integrator.gds to $LAYOUT_OUT (build/layout)
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------- sizes (from the netlists)
# W is the finger width; a device of nf fingers may hold fingers of several netlist devices, which its
# S/D wiring sorts out (LVS merges parallel fingers):
#  cmfb: ms = MS2A+MS1A, MS1B+MS2B, each with 2 dummies (D MS2A MS1A D); mb0d = MB0 (W 4 nf 2) and 2 dummies;
#        mnq = MN3+MN1 (drain X), MN2+MN4 (drain CMC), each with 2 dummies; mr = MR1, MR2
#  ota:  mnd = the fold-sink rows' end dummies (MDN, MDN3); mn2 = MN2A, MN2B; mb6, mb6b = MB6, MB6B; mn1 = MN1A, MN1B (two fingers each a row, 4 rows);
#        mb01 = MB1 MB1 MB0 MB0 MB3; m12 = M1, M2 and 4 dummies (D A B B A D D B A A B D); mt1 = MT x4 + MB2 x2;
#        mt2 = MB5 + MT x4; mp2 = MP2A/B (W 4.2, one finger each) and 2 dummies (D A B D); mp3 = MP3A/B
#        (W 4.8, one finger each) and 2 dummies (D A B D); mpxy = MPY, MPX (cmfb) and 2 dummies (D Y Y X X D);
#        mp4 = MP4A, MP4B; mb4, mb4b = MB4, MB4B
#  tgate (x13): tgn, tgp the pass pair, tgni, tgpi its local inverter
# name          generator                     W     L    nf
set SZ {
  ms            sky130_fd_pr__nfet_01v8       3     4    4
  mb0d          sky130_fd_pr__nfet_01v8       2     4    4
  mnq           sky130_fd_pr__nfet_01v8_lvt   4     1    4
  mr            sky130_fd_pr__nfet_01v8       0.42  7    1
  mn2           sky130_fd_pr__nfet_01v8       4     0.5  1
  mb6           sky130_fd_pr__nfet_01v8       0.5   0.5  1
  mb6b          sky130_fd_pr__nfet_01v8       0.8   9    1
  mn1           sky130_fd_pr__nfet_01v8       4     3    4
  mnd           sky130_fd_pr__nfet_01v8       4     0.5  1
  mb01          sky130_fd_pr__nfet_01v8       4     3    5
  m12           sky130_fd_pr__pfet_01v8_lvt   6     1    12
  mt1           sky130_fd_pr__pfet_01v8       4     2    6
  mt2           sky130_fd_pr__pfet_01v8       4     2    5
  mp2           sky130_fd_pr__pfet_01v8       4.2   2    4
  mp3           sky130_fd_pr__pfet_01v8       4.8   1    4
  mpxy          sky130_fd_pr__pfet_01v8       2     1    6
  mp4           sky130_fd_pr__pfet_01v8_lvt   6     0.5  1
  mb4           sky130_fd_pr__pfet_01v8_lvt   1.5   0.5  1
  mb4b          sky130_fd_pr__pfet_01v8_lvt   1.3   4    1
  tgn           sky130_fd_pr__nfet_01v8_lvt   1     0.15 1
  tgp           sky130_fd_pr__pfet_01v8_lvt   2     0.35 1
  tgni          sky130_fd_pr__nfet_01v8       0.42  0.15 1
  tgpi          sky130_fd_pr__pfet_01v8       0.84  0.2  1
}
# MIM unit: cap_mim_m3_1 3 x 3 um (Cs 1, Ci 4 and Cc 2 a side, 2 dummies)
set CAPW 3

# ---------------------------------------------------------------- drawing helpers
proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return "[g $v]um"}
proc bx {x1 y1 x2 y2} {box values [um $x1] [um $y1] [um $x2] [um $y2]}
proc rect {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc ctr {x y hw hh} {bx [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]}
# vias, centred on (x, y), with the kit's own via procs (they add the metal enclosures)
proc v1 {x y} {ctr $x $y 0.13 0.13; sky130::via1_draw}
proc v2 {x y} {ctr $x $y 0.14 0.14; sky130::via2_draw}
proc v3 {x y} {ctr $x $y 0.16 0.16; sky130::via3_draw}
# via1 on a 0.23 um S/D stripe: the stripe gives m1 its enclosure along it, m2 runs vertically
proc v1n {x y} {ctr $x $y 0.13 0.13; paint via1; ctr $x $y 0.13 0.18; paint m2}
proc v12 {x y} {v1 $x $y; v2 $x $y}
proc v123 {x y} {v1 $x $y; v2 $x $y; v3 $x $y; ctr $x $y 0.25 0.25; paint m3}
proc v23 {x y} {v2 $x $y; v3 $x $y; ctr $x $y 0.25 0.25; paint m3}
# wires: horizontal (h) and vertical (v), width w
proc h {layer y x1 x2 {w 0.38}} {rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}]}
proc v {layer x y1 y2 {w 0.38}} {rect $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}]}
# substrate tap strip (VSS) and n-well tap strip (VDDA), horizontal or vertical, with m1 over them
proc ptap {x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2; sky130::subconn_draw
    bx $x1 $y1 $x2 $y2; paint mcon
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}
proc ntap {x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2; paint nsc
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect nsd [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    } else {
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect nsd $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    }
    bx $x1 $y1 $x2 $y2; paint mcon
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}
# (the tap diffusion keeps 0.3 um from the core's sides, so that its implant stays inside the 20 um)
set y_taps {}
proc hptap {y x1 x2} {
    global y_taps; lappend y_taps $y
    ptap [expr {max($x1, 0.3)}] [expr {$y - 0.085}] [expr {min($x2, 19.7)}] [expr {$y + 0.085}]
    h m1 $y $x1 $x2 0.4
}
proc hntap {y x1 x2} {ntap 0.4 [expr {$y - 0.085}] 19.6 [expr {$y + 0.085}]; h m1 $y 0.3 19.7 0.4}

# MOS device from the kit's generator, placed with its diffusion's top edge at ytop and its centre at x.
# Records the x of each S/D contact (dev_c) and gate (dev_g), the pad y (dev_pad) and the diffusion span.
array set dev_c {}; array set dev_g {}; array set dev_pad {}; array set dev_y {}
proc dev {inst kind x ytop {topc 1} {botc 1} {orient 0}} {
    global SZ dev_c dev_g dev_pad dev_y
    foreach {k gen w l nf} $SZ {if {$k eq $kind} break}
    set c [magic::gencell_makecell sky130::$gen w $w l $l nf $nf guard 0 topc $topc botc $botc]
    set pc [expr {[string match *pfet* $gen] ? 0.32 : 0.275}]
    # the generator centres the drawn box, which is not the diffusion when one gate contact is left out
    set ymax [expr {$w/2.0 + ($topc ? $pc + 0.165 : 0.13)}]
    set ymin [expr {-$w/2.0 - ($botc ? $pc + 0.165 : 0.13)}]
    set yc [expr {$ytop - $w/2.0}]
    set oy [expr {$yc + ($ymax + $ymin)/2.0}]
    box values [um $x] [um $oy] [um $x] [um $oy]
    getcell $c child 0 0 $orient
    identify $inst
    set p [expr {$l + 0.29}]
    set dev_c($inst) {}; set dev_g($inst) {}
    for {set k 0} {$k <= $nf} {incr k} {lappend dev_c($inst) [g [expr {$x + ($k - $nf/2.0)*$p}]]}
    for {set k 0} {$k < $nf} {incr k} {lappend dev_g($inst) [g [expr {$x + ($k + 0.5 - $nf/2.0)*$p}]]}
    set dev_pad($inst) [list [expr {$ytop + $pc}] [expr {$ytop - $w - $pc}] $l]
    set dev_y($inst) [list [expr {$ytop - $w}] $ytop]
}
proc cx {inst k} {global dev_c; return [lindex $dev_c($inst) $k]}
proc gx {inst k} {global dev_g; return [lindex $dev_g($inst) $k]}
proc padtop {inst} {global dev_pad; return [lindex $dev_pad($inst) 0]}
proc padbot {inst} {global dev_pad; return [lindex $dev_pad($inst) 1]}
# m1 bar over a device's top (or bottom) gate pads, from x1 to x2 at least over every finger
proc gbar {inst {side top} {x1 {}} {x2 {}}} {
    global dev_g dev_pad
    set l [lindex $dev_pad($inst) 2]
    set y [expr {$side eq "top" ? [padtop $inst] : [padbot $inst]}]
    set a [expr {[lindex $dev_g($inst) 0] - $l/2.0 + 0.02}]
    set b [expr {[lindex $dev_g($inst) end] + $l/2.0 - 0.02}]
    if {$x1 ne {}} {set a [expr {min($a, $x1)}]}
    if {$x2 ne {}} {set b [expr {max($b, $x2)}]}
    h m1 $y $a $b 0.26
}
# a dummy finger's gate (finger k) onto its outer contact kc over its top or bottom pad (m1)
proc dtie {inst k kc {side top}} {
    global dev_y
    set y [expr {$side eq "top" ? [padtop $inst] : [padbot $inst]}]
    set yd [expr {$side eq "top" ? [lindex $dev_y($inst) 1] - 0.1 : [lindex $dev_y($inst) 0] + 0.1}]
    rect m1 [expr {min([cx $inst $kc] - 0.115, [gx $inst $k])}] [expr {min($y, $yd) - 0.115}] \
        [expr {max([cx $inst $kc] + 0.115, [gx $inst $k])}] [expr {max($y, $yd) + 0.115}]
}
# S/D contact k of inst onto the m2 track at y, the track running to x2 (an m3 track there: via2)
proc sd {inst k y {x2 {}} {up 1}} {
    set x [cx $inst $k]
    v1 $x $y
    if {$x2 ne {}} {h m2 $y $x $x2; if {$up} {v2 $x2 $y}}
}

# ---------------------------------------------------------------- the transmission-gate cell
# One switch: pass nfet (c1, bottom) and pfet (c1, top) with their local inverter (c2). EN enters the
# pass nfet's bottom pad and the inverter; ENB (m2) runs from the inverter's drains to the pass pfet's
# top pad. A and B are m1 verticals over the pass pair; A, B and EN leave the cell downwards in m2 at
# x = 0.55, 1.25, 1.75. VSS rail at the bottom, VDDA rail (n-well tap) at the top; cells abut (their
# tap contacts stop short of the cell's sides, the metal rails run through).
set TGW 3.6
set TGH 6.55
load tgsw
set c1 0.9; set c2 2.5
ptap 0.3 0.125 3.3 0.295; h m1 0.21 0 $TGW 0.4
rect nwell 0 2.58 $TGW $TGH
ntap 0.3 6.015 3.3 6.185; h m1 6.1 0 $TGW 0.4
# the pass nfet has only its bottom gate contact and the pass pfet only its top one, so that the A and B
# verticals run clear between them; the pfets sit high enough that their own n-well (drawn round the
# bottom gate contact of the inverter pfet) stays inside the cell's well, 0.38 um from the nfet
dev tmn tgn $c1 2.2 0 1
dev tmni tgni $c2 1.62 1 1
dev tmp tgp $c1 5.25 1 0
dev tmpi tgpi $c2 4.09 0 1
# EN: pass nfet bottom pad to the inverter's bottom pad (m1), inverter top pad up to its pfet's pad
h m1 [padbot tmn] [expr {$c1 - 0.145}] [expr {$c2 + 0.145}] 0.23
v m1 $c2 [padtop tmni] [padbot tmpi] 0.23
# A and B over the pass pair: m1 verticals that take in both devices' stripes
v m1 0.55 1.2 5.25 0.23
v m1 1.25 1.2 5.25 0.23
v1 0.55 1.4
v1 1.25 1.4
v1 1.75 [padbot tmn]
# inverter nfet source to VSS (m2 over the EN bar), drains (ENB) up to the pass pfet's top pad
# (vias on the inverter's 0.44 um pitch stripes: narrow m1 and m2, the metal lengthened along the stripe)
set yi 1.41
set yp 3.67
foreach {x y} [list [cx tmni 0] $yi [cx tmni 0] 0.21 [cx tmni 1] $yi [cx tmpi 1] $yp] {
    v1n $x $y; ctr $x $y 0.13 0.16; paint m1
}
v m2 [cx tmni 0] 0.21 $yi 0.26
v m2 [cx tmni 1] $yi $yp 0.26
v m2 [cx tmpi 1] $yp [padtop tmp] 0.26
h m2 [padtop tmp] $c1 [cx tmpi 1] 0.26
v1 $c1 [padtop tmp]
# inverter pfet source straight up to the VDDA rail (it has no top pad in the way)
v m1 [cx tmpi 0] 4.09 6.1 0.23

# ---------------------------------------------------------------- the core
# 20 um wide (x = 0 .. 20). Bottom to top: the MIM array, three rows of transmission gates with a channel
# of m3 buses under each, the NMOS region (CMFB, then the OTA's cascodes and fold sinks), the PMOS region
# in one n-well (input pair, tail, current sources, cascodes). Side A (INP, OUTN, the lower branch) on
# the left, side B mirrored on the right. Layers: m1 gate bars and S/D stripes, m2 S/D tracks in the rows
# and stubs in the switch rows, m3 vertical net tracks and channel buses, m4 for the summing nodes, the
# MIM top plates and the VDDA spine; VSS shields in m3 under the summing-node trunks and in m3 and m4 beside
# them. Every matched row ends in dummies (Layout notes).
load integrator

# ---- MIM array, 4 columns x 4 rows of 3 x 3 um units, turned so that each unit's bottom-plate contact
# strip lies north of its top plate. Rows (bottom to top): Cc (bottom plates on VSS, the low-impedance
# side, design review T8), Ci, Ci (bottom plates on the outputs, top plates on the summing nodes),
# dummy / Cs / Cs / dummy (Cs bottom plates on the switched left plates). Each Ci and Cs unit has a unit
# at the same pitch on every side that faces into the array; the outer columns and the Cs row face the
# array's edge (a ring of dummies does not fit in 20 um). The dummies have both plates on VSS. Pitches:
# 4.6 um across and 6 um between rows of different bottom plates keep each MIM 1.34 um from any other
# plate (capm.11); no metal3 but the plates lies in the array.
set CX {3.1 7.7 12.3 16.9}
set XON 0.25; set XOP 19.75; set XIP 0.9; set XIN 19.1; set XJP 1.6; set XJN 18.4
set CY {2.7 8.75 14.01 20.06}
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $CAPW l $CAPW]
proc unit {name col row} {
    global CX CY cap
    set x [lindex $CX $col]; set y [lindex $CY $row]
    box values [um $x] [um [expr {$y + 0.73}]] [um $x] [um [expr {$y + 0.73}]]
    getcell $cap child 0 0 270
    identify $name
}
foreach {n c r} {xcc1 2 0 xcc2 3 0 xcc3 0 0 xcc4 1 0  xci5 0 1 xci6 1 1 xci1 2 1 xci2 3 1
                 xci7 0 2 xci8 1 2 xci3 2 2 xci4 3 2  xcd1 0 3 xcsl 1 3 xcsu 2 3 xcd2 3 3} {unit $n $c $r}
foreach {y0 y1 y2 y3} $CY break
# Cc row: one VSS bottom plate, taken down to the substrate tap strip at the array's foot
hptap 0.3 0.2 19.8
rect m3 1.4 0.1 18.6 [expr {$y0 + 3.16}]
foreach x {2.4 6.0 10.0 14.0 17.6} {v12 $x 0.3}
# Cc top plates: OUTN (left pair) and OUTP (right pair) straps to the m4 output lines at the edges
h m4 $y0 [expr {$XON - 0.15}] 7.7 0.5
h m4 $y0 12.3 [expr {$XOP + 0.15}] 0.5
# Ci: OUTN and OUTP bottom plates, each one m3 plate over its 2 x 2 units, mirrored, with a stub out to
# the m4 output line
set ym [expr {($y1 + $y2)/2.0}]
rect m3 1.4 [expr {$y1 - 1.7}] 9.4 [expr {$y2 + 3.16}]
rect m3 10.6 [expr {$y1 - 1.7}] 18.6 [expr {$y2 + 3.16}]
h m3 $ym $XON 1.4 0.6; v3 $XON $ym
h m3 $ym 18.6 $XOP 0.6; v3 $XOP $ym
# Ci top plates: summing nodes INP (left) and INN (right), m4 straps out to the m4 trunks at the edges
foreach y [list $y1 $y2] {h m4 $y $XIP 7.7 0.5; h m4 $y 12.3 $XIN 0.5}
# dummies: top plate tied to the bottom plate's strip, bottom plate up to the substrate tap strip
set YS [expr {$y3 + 3.55}]
hptap $YS 0.2 19.8
foreach x {3.1 16.9} {
    rect m4 [expr {$x - 1.0}] [expr {$y3 + 1.2}] [expr {$x + 1.0}] [expr {$y3 + 2.7}]
    rect m3 [expr {$x - 1.7}] [expr {$y3 + 3.0}] [expr {$x + 1.7}] [expr {$YS + 0.3}]
    v12 [expr {$x - 0.8}] $YS; v12 [expr {$x + 0.8}] $YS
}
# Cs: top plate (RL, RU) out sideways into the column gap, bottom plate (LL, LU) up from its strip
h m4 $y3 5.4 7.7 0.5
h m4 $y3 12.3 14.6 0.5

# ---- output and summing-node trunks, mirrored: OUTN and INP at the left edge, OUTP and INN at the
# right edge; in the array all four are m4 (INP/INN inside), above it the outputs turn to m3; INP and
# INN jog inwards (XJP, XJN) where they drop to m3
set C0 [expr {$YS + 0.85}]
v m4 $XON [expr {$y0 - 0.25}] $C0 0.3
v m4 $XOP [expr {$y0 - 0.25}] $C0 0.3
v3 $XON $C0; v3 $XOP $C0

# ---- switch rows: each row of cells with a channel of m3 buses below it; stubs are m2
# cell list: x0 flip A-net B-net EN-net
proc tgrow {base cells} {
    global TGW stubs
    set lo 20; set hi 0
    foreach {x0 flip a b en} $cells {
        if {$flip} {
            box values [um [expr {$x0 + $TGW}]] [um $base] [um [expr {$x0 + $TGW}]] [um $base]
            getcell tgsw child 0 0 h
            set xs [list [expr {$x0 + $TGW - 0.55}] [expr {$x0 + $TGW - 1.25}] [expr {$x0 + $TGW - 1.75}]]
        } else {
            box values [um $x0] [um $base] [um $x0] [um $base]
            getcell tgsw child 0 0
            set xs [list [expr {$x0 + 0.55}] [expr {$x0 + 1.25}] [expr {$x0 + 1.75}]]
        }
        set lo [expr {min($lo, $x0)}]; set hi [expr {max($hi, $x0 + $TGW)}]
        foreach x $xs n [list $a $b $en] yv [list [expr {$base + 1.4}] [expr {$base + 1.4}] [expr {$base + 0.925}]] {
            lappend stubs($n) [list $x $yv]
        }
    }
    # VSS rail out to the edge guard columns
    set y [expr {$base + 0.21}]
    ptap 0.3 [expr {$y - 0.085}] [expr {$lo - 0.3}] [expr {$y + 0.085}]
    ptap [expr {$hi + 0.3}] [expr {$y - 0.085}] 19.7 [expr {$y + 0.085}]
    h m1 $y 0.2 19.8 0.4
}
# a stub from each listed cell pin of net n down to its bus at y (via2 there); bus spans the stubs and xs
proc bus {n y {xs {}} {label {}}} {
    global stubs
    foreach p $stubs($n) {
        foreach {x yv} $p break
        v m2 $x $y $yv 0.2
        v2 $x $y
        lappend xs $x
    }
    set stubs($n) {}
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    if {$hi - $lo < 0.4} {set hi [expr {$lo + 0.4}]}
    h m3 $y [expr {$lo - 0.19}] [expr {$hi + 0.19}] 0.34
    if {$label ne {}} {ctr [expr {($lo + $hi)/2.0}] $y 0.1 0.1; label $label c m3}
}
# a stub with no bus: the pin's own port, labelled on m2 at its foot
proc pin {n y} {
    global stubs
    foreach p $stubs($n) {
        foreach {x yv} $p break
        v m2 $x $y $yv 0.2
        ctr $x [expr {$y + 0.1}] 0.07 0.07; label $n c m2
    }
    set stubs($n) {}
}
foreach n {INP INN OUTN OUTP VMIN RL RU LL LU RST P1 P2 VIN VMAX P1D P2D P1H P1L P2H P2L} {set stubs($n) {}}

# T1: reset and summing-node switches: xrs_p xsl_sum | xrs_o | xsu_sum xrs_n (C0 buses below)
set T1 [expr {$C0 + 4.4}]
tgrow $T1 {1.0 0 INP VMIN RST  4.6 0 RL INP P2  8.2 0 OUTN OUTP RST  11.8 1 RU INN P2  15.4 1 INN VMIN RST}
set yb [expr {$C0 + 0.2}]
bus OUTN $yb [list $XON]
bus OUTP $yb [list $XOP]
set yb [expr {$yb + 0.7}]
bus INP $yb [list $XJP]; v3 $XJP $yb; h m4 $yb $XIP $XJP 0.4
bus INN $yb [list $XJN]; v3 $XJN $yb; h m4 $yb $XJN $XIN 0.4
set yin0 $yb
set yb [expr {$yb + 0.7}]
bus RL $yb {5.4}; v3 5.4 $yb
bus RU $yb {14.6}; v3 14.6 $yb
set yrl0 $yb
set yb [expr {$yb + 0.7}]
bus VMIN $yb {9.0} VMIN; v3 9.0 $yb
set yvm0 $yb
set yb [expr {$yb + 0.7}]
bus RST $yb {} RST
set yb [expr {$yb + 0.7}]
bus P2 $yb {} P2
# T2: common-mode and VMIN DAC switches: xsl_cm xsl_min | xsu_min xsu_cm (C1 buses below)
set C1 [expr {$T1 + $TGH}]
set T2 [expr {$C1 + 3.15}]
tgrow $T2 {2.8 0 RL VMIN P1  6.4 0 LL VMIN P1L  10.0 1 LU VMIN P2L  13.6 1 RU VMIN P1}
set yb [expr {$C1 + 0.45}]
bus RL $yb {5.4}; v3 5.4 $yb
bus RU $yb {14.6}; v3 14.6 $yb
set yrl1 $yb
set yb [expr {$yb + 0.7}]
bus VMIN $yb {9.0}; v3 9.0 $yb
set yvm1 $yb
set yb [expr {$yb + 0.7}]
bus LL $yb {7.7}; v3 7.7 $yb
bus LU $yb {12.3}; v3 12.3 $yb
set yll1 $yb
set yb [expr {$yb + 0.7}]
bus P1 $yb {} P1
# the DAC gates' and the VIN switches' pins: stubs 1.875 um long from their cells, alike in both channels, ending
# clear of the RL/RU bus and the switch row below (a stub down to the channel's foot coupled P1L into RL and
# P2L into RU)
pin P1L [expr {$C1 + 2.2}]
pin P2L [expr {$C1 + 2.2}]
# T3: input and VMAX DAC switches: xsl_in xsl_max | xsu_max xsu_in (C2 buses below)
set C2 [expr {$T2 + $TGH}]
set T3 [expr {$C2 + 2.45}]
tgrow $T3 {2.8 0 VIN LL P2D  6.4 0 VMAX LL P1H  10.0 1 VMAX LU P2H  13.6 1 VIN LU P1D}
set yb [expr {$C2 + 0.45}]
bus VIN $yb {} VIN
set yb [expr {$yb + 0.7}]
bus VMAX $yb {} VMAX
set yb [expr {$yb + 0.7}]
bus LL $yb {7.7}; v3 7.7 $yb
bus LU $yb {12.3}; v3 12.3 $yb
set yll2 $yb
foreach n {P2D P1H P2H P1D} {pin $n [expr {$C2 + 1.5}]}
# m4 links: Cs plates and VMIN between the channels
v m4 5.4 $y3 $yrl1 0.4
v m4 14.6 $y3 $yrl1 0.4
v m4 7.7 [expr {$y3 + 2.8}] $yll2 0.4
v m4 12.3 [expr {$y3 + 2.8}] $yll2 0.4
v m4 9.0 $yvm0 $yvm1 0.4
set YSW [expr {$T3 + $TGH}]

# ---------------------------------------------------------------- NMOS region (substrate, VSS taps)
# Rows are top-aligned: every device's diffusion ends at the row's ytop, so the gate pads line up and
# one m1 bar joins the gates of a row where they share a net. A tap strip (VSS) lies under each row.
# m3 tracks (x): CMFB sources s2a 1.855, s2b 9.145, s1b 10.855, s1a 18.145; IB_CMFB 8.365; CMC 2.7;
# vcn 4.0; vbp 5.065; fa 6.71; IB_OTA 11.645; fb 13.29; X 16.0; vcp 17.5 (fa/fb, pa/pb mirrored or
# central; OUTN/OUTP trunks at 0.35/19.65).
set S [expr {$YSW + 0.65}]
hptap $S 0.2 19.8
# NR9: degeneration MR2 (s2a-s2b) and MR1 (s1b-s1a), gates on VDDA
set yt [expr {$S + 0.6 + 0.42}]
dev xmr2 mr 5.5 $yt 1 0
dev xmr1 mr 14.5 $yt 1 0
h m1 [padtop xmr2] 2.0 18.0 0.26
set ymr [expr {$yt - 0.21}]
foreach {i k x} {xmr2 0 1.855 xmr2 1 9.145 xmr1 0 10.855 xmr1 1 18.145} {v12 [cx $i $k] $ymr}
set y_vdda_mr [padtop xmr2]
set S [expr {$yt + 0.95}]; hptap $S 0.2 19.8
# NR8: CMFB tail sinks and their bias diode in three rows, D MS2A MS1A D / D MB0 MB0 D / D MS1B MS2B D: the
# pairs' sinks cross-coupled about MB0, each row ended by dummies (gate and outer contact on VSS), sources and
# the dummies' outer sides on the VSS line; all gates on IB_CMFB
set y_ibc {}
foreach {row inst kind w} {a xmsa ms 3 m xmb0 mb0d 2 b xmsb ms 3} {
    set yt [expr {$S + 0.6 + $w}]
    dev $inst $kind 10.0 $yt 1 0
    set y0 [expr {$yt - $w}]
    set yv [expr {$y0 + 0.33}]
    dtie $inst 0 0; dtie $inst 3 4
    foreach k [expr {$row eq "m" ? {0 1 3 4} : {0 2 4}}] {v1 [cx $inst $k] $yv}
    h m2 $yv 0.3 19.7; v1 0.3 $yv; v1 19.7 $yv
    h m1 [padtop $inst] [expr {[gx $inst 1] - 1.98}] [expr {[gx $inst 2] + 1.98}] 0.26
    v12 8.365 [padtop $inst]
    lappend y_ibc [padtop $inst]
    if {$row eq "a"} {
        sd $inst 1 [expr {$y0 + 0.93}] 1.855
        sd $inst 3 [expr {$y0 + 1.53}] 18.145
    } elseif {$row eq "b"} {
        sd $inst 1 [expr {$y0 + 0.93}] 10.855
        sd $inst 3 [expr {$y0 + 1.53}] 9.145
    } else {
        # MB0: diode, the drain between its two fingers up onto the gate bar
        v m1 [cx $inst 2] [expr {$yt - 0.1}] [padtop $inst] 0.23
        set y_ibl [expr {$y0 + 1.0}]
    }
    set S [expr {$yt + 0.95}]; hptap $S 0.2 19.8
}
v m3 8.365 [lindex $y_ibc 0] [lindex $y_ibc end]
ctr 8.365 $y_ibl 0.1 0.1; label IB_CMFB c m3
# NR7: CMFB pairs, D MN3 MN1 D | D MN2 MN4 D mirrored about the centre: pair 1 (MN1 on OUTP, MN2 on VCMO) in
# the middle, pair 2 (MN3 on OUTN, MN4 on VCMO) outside it; each device pair shares its drain (X, CMC); the
# dummies (gate and outer contact on VSS) end both halves
set yt [expr {$S + 0.6 + 4}]
dev xmna mnq 6.5 $yt 1 0
dev xmnb mnq 13.5 $yt 1 0
set y0 [expr {$yt - 4}]
foreach i {xmna xmnb} {dtie $i 0 0; dtie $i 3 4}
sd xmna 2 [expr {$y0 + 0.2}] 16.0
sd xmnb 2 [expr {$y0 + 0.8}] 2.7
sd xmna 1 [expr {$y0 + 1.4}] 1.855
sd xmnb 3 [expr {$y0 + 1.4}] 9.145
sd xmna 3 [expr {$y0 + 2.0}] 18.145
sd xmnb 1 [expr {$y0 + 2.6}] 10.855
set yv [expr {$y0 + 3.2}]
foreach i {xmna xmnb} {foreach k {0 4} {v1 [cx $i $k] $yv}}
h m2 $yv 0.3 19.7; v1 0.3 $yv; v1 19.7 $yv
# pair gates: OUTN and OUTP from the trunks in m2 (OUTP above the VCMO via), VCMO (port) up in m3
set yg [padtop xmna]
v1 [gx xmna 1] $yg; h m2 $yg $XON [gx xmna 1]; v2 $XON $yg
v1 [gx xmna 2] $yg; v m2 [gx xmna 2] $yg [expr {$yg + 0.55}] 0.26
h m2 [expr {$yg + 0.55}] [gx xmna 2] $XOP; v2 $XOP [expr {$yg + 0.55}]
h m1 $yg [expr {[gx xmnb 1] - 0.48}] [expr {[gx xmnb 2] + 0.48}] 0.26; v12 13.5 $yg
v m3 13.5 $yg [expr {$yg + 1.4}]
ctr 13.5 [expr {$yg + 1.2}] 0.1 0.1; label VCMO c m3
# CMFB source tracks, from NR9 up to NR7
v m3 1.855 $ymr [expr {$y0 + 1.4}]
v m3 9.145 $ymr [expr {$y0 + 1.4}]
v m3 10.855 $ymr [expr {$y0 + 2.6}]
v m3 18.145 $ymr [expr {$y0 + 2.0}]
set y_x0 [expr {$y0 + 0.2}]
set y_cmc0 [expr {$y0 + 0.8}]
set y_sh0 [expr {$y0 + 2.55}]
set S [expr {$yt + 0.95}]; hptap $S 0.2 19.8
# NR6: OTA NMOS cascodes MN2A / MN2B (mirrored) and the vcn bias stack MB6 / MB6B, all gates on vcn
set yt [expr {$S + 0.6 + 4}]
dev xmn2a mn2 2.2 $yt 1 0
dev xmb6 mb6 5.0 $yt 1 0
dev xmb6b mb6b 10.69 $yt 1 0
dev xmn2b mn2 17.8 $yt 1 0
set y0 [expr {$yt - 4}]
sd xmn2a 0 [expr {$y0 + 0.63}] $XON
sd xmn2b 1 [expr {$y0 + 0.63}] $XOP
sd xmn2a 1 [expr {$y0 + 1.23}] 6.71
sd xmn2b 0 [expr {$y0 + 1.23}] 13.29
set y_fab0 [expr {$y0 + 1.23}]
set yv [expr {$yt - 0.25}]
v1 [cx xmb6 0] $yv; h m2 $yv 4.0 [cx xmb6 0]; v2 4.0 $yv
set y_vcn0 $yv
h m1 $yv [cx xmb6 1] [cx xmb6b 0] 0.23
set yv [expr {$yt - 0.4}]
v1 [cx xmb6b 1] $yv; h m2 $yv [cx xmb6b 1] 19.7; v1 19.7 $yv
h m1 [padtop xmn2a] 1.9 18.1 0.26
v12 4.0 [padtop xmn2a]
set S [expr {$yt + 0.95}]; hptap $S 0.2 19.8
# NR1..NR5: fold sinks MN1A/MN1B (L 3, four fingers a row, D A A B B D / D B B A A D about the centre row,
# each device owning one end) and the MB0 family in the centre row (D MB1 MB1 MB0 MB0 MB3 D): one gate line
# IB_OTA for all
set y_ib {}
foreach r {1 2 3 4 5} {
    set yt [expr {$S + 0.6 + 4}]
    set y0 [expr {$yt - 4}]
    set yv [expr {$y0 + 0.38}]
    if {$r == 3} {
        dev xmb01 mb01 10.0 $yt 1 0
        foreach k {0 2 4} {v1 [cx xmb01 $k] $yv}
        v12 [cx xmb01 1] [expr {$y0 + 1.58}]
        v12 [cx xmb01 3] [expr {$y0 + 1.58}]
        sd xmb01 5 [expr {$y0 + 1.58}] 17.5
        set y_vbp0 [expr {$y0 + 1.58}]
        gbar xmb01
        v12 11.645 [padtop xmb01]
        lappend y_ib [padtop xmb01]
    } else {
        set i xmn1_$r
        dev $i mn1 10.0 $yt 1 0
        foreach k {0 2 4} {v1 [cx $i $k] $yv}
        if {$r == 1 || $r == 4} {
            # A A B B: fa drains on the left, fb on the right, under their own tracks
            v12 [cx $i 1] [expr {$y0 + 1.58}]
            v12 [cx $i 3] [expr {$y0 + 1.58}]
        } else {
            # B B A A
            sd $i 1 [expr {$y0 + 1.58}] 13.29
            sd $i 3 [expr {$y0 + 2.78}] 6.71
        }
        gbar $i
        v12 11.645 [padtop $i]
        lappend y_ib [padtop $i]
    }
    # a dummy at each end (L 0.5: two more fingers of L 3 do not fit in 20 um) that shares the end contact's
    # diffusion, gate over its top pad onto its outer contact, which the VSS line takes
    set i [expr {$r == 3 ? "xmb01" : "xmn1_$r"}]
    dev ${i}_dl mnd [expr {[cx $i 0] - 0.395}] $yt 1 0
    dev ${i}_dr mnd [expr {[cx $i end] + 0.395}] $yt 1 0
    foreach {d k} [list ${i}_dl 0 ${i}_dr 1] {dtie $d 0 $k; v1 [cx $d $k] $yv}
    h m2 $yv 0.3 19.7; v1 0.3 $yv; v1 19.7 $yv
    set S [expr {$yt + 0.95}]; hptap $S 0.2 19.8
}
v m3 11.645 [lindex $y_ib 0] [lindex $y_ib end]
ctr 11.645 [expr {[lindex $y_ib 2] + 0.8}] 0.1 0.1; label IB_OTA c m3

# ---------------------------------------------------------------- PMOS region (one n-well, VDDA taps)
# edge guard columns: substrate taps (VSS) up to the NMOS region's last tap strip
set YPW [expr {$S - 0.6}]
ptap 0.215 0.2 0.385 $YPW
ptap 19.615 0.2 19.785 $YPW
# the bias tracks leave the NMOS region's sides here, between its last tap strip and the n-well, CMC and X in m2
# at y_ja to 8.65 and 11.35, vcn and vcp at y_jb to 5.9 and 14.935: in the PMOS region every track that passes the
# input pair crosses both gate bars
set y_ja [expr {$S + 0.3}]; set y_jb [expr {$S + 0.9}]
set YNW [expr {$S + 1.13}]
set S [expr {$YNW + 0.5}]
hntap $S 0.2 19.8
# PR1: input pair M1 (A, INP) / M2 (B, INN) with dummies (D), one row of 12 fingers D A B B A D D B A A B D:
# dummies take both ends and the middle, each device has one finger beside an end dummy and one beside a middle
# dummy, and the row turned by 180 degrees about its centre swaps A and B (common centroid). Contacts: VDDA 0 6
# 12 (the dummies' outer sides), fa 1 5 9, tail 2 4 8 10, fb 3 7 11; the dummies' gates join their VDDA contacts
# over both pads and go to both tap strips. INP joins the A gates over their top pads, INN the B gates under
# their bottom pads; the tap strips lie 1.09 um from the diffusion on both sides, so that the two bars, like the
# fa and fb lines (1.5 um from either edge, the tail between), are the same picture turned. Each bar runs on past
# the other device's outer gate (INP to 15.4, INN from 4.6), so that a track that crosses one crosses both
# (the tap strips on both sides carry m2 over their m1, so that past each bar lies the same VDDA line)
set yt [expr {$S + 1.09 + 6}]
dev xm12 m12 10.0 $yt 1 1
set y0 [expr {$yt - 6}]
set Sn [expr {$yt + 1.09}]
foreach {k a b} {0 0 0 6 5 6 12 11 11} {
    foreach y [list [padtop xm12] [padbot xm12]] {
        set ys [expr {$y > $yt ? $Sn : $S}]
        set yd [expr {$y > $yt ? $yt - 0.1 : $y0 + 0.1}]
        rect m1 [expr {min([cx xm12 $k] - 0.115, [gx xm12 $a])}] [expr {min($y, $yd) - 0.115}] \
            [expr {max([cx xm12 $k] + 0.115, [gx xm12 $b])}] [expr {max($y, $yd) + 0.115}]
        v m1 [cx xm12 $k] $y $ys 0.23
    }
}
foreach k {1 5 9} {v1 [cx xm12 $k] [expr {$y0 + 1.5}]}
h m2 [expr {$y0 + 1.5}] [cx xm12 1] [cx xm12 9]; v2 6.71 [expr {$y0 + 1.5}]
foreach k {2 4 8 10} {v1 [cx xm12 $k] [expr {$y0 + 3}]}
h m2 [expr {$y0 + 3}] [cx xm12 2] [cx xm12 10]; v2 9.35 [expr {$y0 + 3}]
set y_tail0 [expr {$y0 + 3}]
foreach k {3 7 11} {v1 [cx xm12 $k] [expr {$y0 + 4.5}]}
h m2 [expr {$y0 + 4.5}] [cx xm12 3] [cx xm12 11]; v2 13.29 [expr {$y0 + 4.5}]
set y_fa1 [expr {$y0 + 1.5}]; set y_fb1 [expr {$y0 + 4.5}]
foreach k {1 4 8 9} {v1 [gx xm12 $k] [padtop xm12]}
h m2 [padtop xm12] $XJP 15.4; v23 $XJP [padtop xm12]; h m4 [padtop xm12] [expr {$XIP - 0.15}] $XJP 0.4
foreach k {2 3 7 10} {v1 [gx xm12 $k] [padbot xm12]}
h m2 [padbot xm12] 4.6 $XJN; v23 $XJN [padbot xm12]; h m4 [padbot xm12] $XJN [expr {$XIN + 0.15}] 0.4
# the summing-node trunks end level, INN's a little above its bar, so that both are the same length
set y_in1 [expr {[padtop xm12] + 0.2}]
v m4 $XIP [expr {$y1 - 0.25}] $y_in1 0.3
v m4 $XIN [expr {$y1 - 0.25}] $y_in1 0.3
foreach y [list $S $Sn] {h m2 $y 0.3 19.7 0.4; foreach x {0.485 10.0 19.515} {v1 $x $y}}
set S $Sn; hntap $S 0.2 19.8
# PR2, PR3: tail MT (8 fingers over two rows) with MB2 (vbp diode) in the first and MB5 (vcn) in the
# second, all gates on vbp
set yt [expr {$S + 0.6 + 4}]
dev xmt1 mt1 10.0 $yt 1 0
set y0 [expr {$yt - 4}]
set yv [expr {$y0 + 0.4}]
foreach k {0 2 4 6} {v1 [cx xmt1 $k] $yv}
h m2 $yv 0.3 19.7; v1 0.485 $yv; v1 19.515 $yv
foreach k {1 5} {v1 [cx xmt1 $k] [expr {$y0 + 1.6}]}
h m2 [expr {$y0 + 1.6}] [cx xmt1 1] [cx xmt1 5]; v2 9.35 [expr {$y0 + 1.6}]
sd xmt1 3 [expr {$y0 + 2.8}] 5.065
gbar xmt1; v12 5.065 [padtop xmt1]
set S [expr {$yt + 1.0}]; hntap $S 0.2 19.8
set yt [expr {$S + 0.6 + 4}]
dev xmt2 mt2 10.0 $yt 1 0
set y0 [expr {$yt - 4}]
set yv [expr {$y0 + 0.4}]
foreach k {1 3 5} {v1 [cx xmt2 $k] $yv}
h m2 $yv 0.3 19.7; v1 0.485 $yv; v1 19.515 $yv
foreach k {2 4} {v1 [cx xmt2 $k] [expr {$y0 + 1.6}]}
h m2 [expr {$y0 + 1.6}] [cx xmt2 2] [cx xmt2 4]; v2 9.35 [expr {$y0 + 1.6}]
set y_tail1 [expr {$y0 + 1.6}]
sd xmt2 0 [expr {$y0 + 2.8}] 5.9
set y_vcn1 [expr {$y0 + 2.8}]
gbar xmt2; v12 5.065 [padtop xmt2]
# (the tail track also runs down past INN's bar to the tap strip, so that it crosses both bars)
v m3 9.35 [expr {[padbot xm12] - 0.77}] $y_tail1
set S [expr {$yt + 1.0}]; hntap $S 0.2 19.8
# PR4: current sources MP2A (A) / MP2B (B) with dummies, D A B D (W 4.2, one finger each: the width bin of MB2's
# 4 um fingers; two of 2.1 carried a third more, Layout notes): each device has its finger beside an end dummy;
# contacts VDDA 0 2 4 (A and B share the middle one), pa 1, pb 3, so that each dummy's drain is on pa or pb (off,
# gate and outer side on VDDA); gates on vbp, which comes in over m2 to the vbp track (the pa track lies between)
set yt [expr {$S + 0.6 + 4.2}]
dev xmp2 mp2 10.0 $yt 1 0
set y0 [expr {$yt - 4.2}]
dtie xmp2 0 0; dtie xmp2 3 4
foreach k {0 2 4} {v1 [cx xmp2 $k] [expr {$y0 + 0.3}]}
h m2 [expr {$y0 + 0.3}] 0.3 19.7; v1 0.485 [expr {$y0 + 0.3}]; v1 19.515 [expr {$y0 + 0.3}]
sd xmp2 1 [expr {$y0 + 0.9}] 7.42
set y_pa0 [expr {$y0 + 0.9}]
sd xmp2 3 [expr {$y0 + 1.5}] 12.58
set y_pb0 [expr {$y0 + 1.5}]
h m1 [padtop xmp2] [expr {[gx xmp2 1] - 0.98}] [expr {[gx xmp2 2] + 0.98}] 0.26
v m3 5.065 $y_vbp0 [padtop xmp2]; v1 [gx xmp2 1] [padtop xmp2]; h m2 [padtop xmp2] 5.065 [gx xmp2 1] 0.26
v2 5.065 [padtop xmp2]
set S [expr {$yt + 1.0}]; hntap $S 0.2 19.8
# PR5: CM control devices MP3A (A) / MP3B (B) with dummies, D A B D (W 4.8, one finger each: two of 2.4 mirrored
# a fifth more of MPY's current, Layout notes), as PR4, gates on CMC, which comes in over m2 from its track
set yt [expr {$S + 0.6 + 4.8}]
dev xmp3 mp3 10.0 $yt 1 0
set y0 [expr {$yt - 4.8}]
dtie xmp3 0 0; dtie xmp3 3 4
foreach k {0 2 4} {v1 [cx xmp3 $k] [expr {$y0 + 0.3}]}
h m2 [expr {$y0 + 0.3}] 0.3 19.7; v1 0.485 [expr {$y0 + 0.3}]; v1 19.515 [expr {$y0 + 0.3}]
sd xmp3 1 [expr {$y0 + 0.9}] 7.42
sd xmp3 3 [expr {$y0 + 1.5}] 12.58
h m1 [padtop xmp3] [expr {[gx xmp3 1] - 0.48}] [expr {[gx xmp3 2] + 0.48}] 0.26
v1 [gx xmp3 1] [padtop xmp3]; h m2 [padtop xmp3] 8.65 [gx xmp3 1] 0.26; v2 8.65 [padtop xmp3]
set S [expr {$yt + 1.0}]; hntap $S 0.2 19.8
# PR5b: the CMFB loads MPY (Y, CMC diode) / MPX (X, X diode) with dummies, D Y Y X X D; contacts VDDA 0 1 3 5 6,
# CMC 2, X 4; each pair of gates joined over its top pads and down onto its drain between them
set yt [expr {$S + 0.6 + 2}]
dev xmpxy mpxy 10.0 $yt 1 0
set y0 [expr {$yt - 2}]
dtie xmpxy 0 0; dtie xmpxy 5 6
foreach k {0 1 3 5 6} {v1 [cx xmpxy $k] [expr {$y0 + 0.3}]}
h m2 [expr {$y0 + 0.3}] 0.3 19.7; v1 0.485 [expr {$y0 + 0.3}]; v1 19.515 [expr {$y0 + 0.3}]
foreach {k1 k2 kd x} {1 2 2 8.65 3 4 4 11.35} {
    h m1 [padtop xmpxy] [expr {[gx xmpxy $k1] - 0.48}] [expr {[gx xmpxy $k2] + 0.48}] 0.26
    v m1 [cx xmpxy $kd] [expr {$yt - 0.1}] [padtop xmpxy] 0.23
    v12 $x [padtop xmpxy]
}
v m3 8.65 $y_ja [padtop xmpxy]
v m3 11.35 $y_ja [padtop xmpxy]
set S [expr {$yt + 1.0}]; hntap $S 0.2 19.8
# PR6: PMOS cascodes MP4A / MP4B (mirrored, outputs outermost) and the vcp bias stack MB4B / MB4,
# all gates on vcp
set yt [expr {$S + 0.6 + 6}]
dev xmp4a mp4 2.2 $yt 1 0
dev xmb4b mb4b 10.87 $yt 1 0
dev xmb4 mb4 14.2 $yt 1 0
dev xmp4b mp4 17.8 $yt 1 0
set y0 [expr {$yt - 6}]
sd xmp4a 0 [expr {$y0 + 0.6}] $XON
sd xmp4b 1 [expr {$y0 + 0.6}] $XOP
set y_out1 [expr {$y0 + 0.6}]
sd xmp4a 1 [expr {$y0 + 1.2}] 7.42
sd xmp4b 0 [expr {$y0 + 1.2}] 12.58
set y_pab1 [expr {$y0 + 1.2}]
set yv [expr {$yt - 0.7}]
v1 [cx xmb4b 0] $yv; h m2 $yv 0.3 [cx xmb4b 0]; v1 0.485 $yv
h m1 $yv [cx xmb4b 1] [cx xmb4 0] 0.23
v1 [cx xmb4 1] $yv; h m2 $yv [cx xmb4 1] 14.935; v2 14.935 $yv
h m1 [padtop xmp4a] 1.9 18.4 0.26
v12 14.935 [padtop xmp4a]
set y_vcp1 [padtop xmp4a]
v m3 7.42 $y_pa0 $y_pab1
v m3 12.58 $y_pb0 $y_pab1
set S [expr {$yt + 1.0}]; hntap $S 0.2 19.8
set YTOP [expr {$S + 0.55}]
rect nwell 0 $YNW 20 $YTOP
ntap 0.4 [expr {$YNW + 0.5}] 0.57 $S
ntap 19.43 [expr {$YNW + 0.5}] 19.6 $S

# ---- long OTA tracks
v m3 6.71 $y_fab0 $y_fa1
v m3 13.29 $y_fab0 $y_fb1
v m3 4.0 $y_vcn0 $y_jb; h m2 $y_jb 4.0 5.9 0.26; v2 4.0 $y_jb; v2 5.9 $y_jb; v m3 5.9 $y_jb $y_vcn1
v m3 17.5 $y_vbp0 $y_jb; h m2 $y_jb 14.935 17.5 0.26; v2 17.5 $y_jb; v2 14.935 $y_jb; v m3 14.935 $y_jb $y_vcp1
v m3 2.7 $y_cmc0 $y_ja; h m2 $y_ja 2.7 8.65 0.26; v2 2.7 $y_ja; v2 8.65 $y_ja
v m3 16.0 $y_x0 $y_ja; h m2 $y_ja 11.35 16.0 0.26; v2 16.0 $y_ja; v2 11.35 $y_ja
# output trunks above the array
v m3 $XON $C0 $y_out1 0.38
v m3 $XOP $C0 $y_out1 0.38
# VSS shields in m3 under the summing-node trunks, from the first channel's INP/INN bus to the trunks' ends: the
# trunks see VSS below them, not the n-wells, the VDDA rails or the bias tracks; tied to the switch rows' VSS
# rails and the first NMOS tap strip (no m2 crosses there)
rect m3 0.74 [expr {$yin0 - 0.23}] 1.05 [expr {$y_in1 + 0.5}]
rect m3 18.95 [expr {$yin0 - 0.23}] 19.26 [expr {$y_in1 + 0.5}]
# INP's trunk widened to x = 1.15 over a wider piece of its shield for LINP um above the CMFB pairs' row, so that
# INP carries as much capacitance as INN to everything but its own output (0.2 fF more before): in hold the outputs'
# CM follows VCMO = VDDA/2, and unequal summing-node capacitance turns that ripple differential (Layout notes)
set LINP 10.5
rect m4 [expr {$XIP - 0.15}] $y_sh0 [expr {$XIP + 0.25}] [expr {$y_sh0 + $LINP}]
rect m3 0.74 $y_sh0 1.16 [expr {$y_sh0 + $LINP}]
foreach y [list [expr {$T1 + 0.21}] [expr {$T2 + 0.21}] [expr {$T3 + 0.21}] [lindex $y_taps 2]] {
    v12 1.0 $y; v12 19.0 $y
}
# and VSS shields in m3 and m4 between the trunks and the bias tracks at their sides (CMC and vcn, X and vcp)
# from the CMFB pairs' row, above the CMFB source tracks, to the n-well (an m3 shield alone leaves the path over
# it from the m4 trunk to the m3 tracks), tied to two tap strips
foreach {x1 x2} {1.5 1.95 18.05 18.5} {
    foreach layer {m3 m4} {rect $layer $x1 $y_sh0 $x2 [expr {$YNW + 0.5}]}
}
foreach y [list [lindex $y_taps 8] [lindex $y_taps 11]] {
    foreach x {1.725 18.275} {v12 $x $y; ctr $x $y 0.16 0.16; sky130::via3_draw}
}

# ---- VDDA spine (m4, x = 10): the switch rows' n-well rails, the MR gates and the PMOS region
v m4 10.0 [expr {$T1 + 6.1}] $S 0.4
foreach y [list [expr {$T1 + 6.1}] [expr {$T2 + 6.1}] [expr {$T3 + 6.1}] $y_vdda_mr $S] {v123 10.0 $y}

# ---- ports
ctr 0.3 50.0 0.1 0.1; label VSS c m1
ctr 5.0 $S 0.1 0.1; label VDDA c m1
ctr $XON 60.0 0.1 0.1; label OUTN c m3
ctr $XOP 60.0 0.1 0.1; label OUTP c m3

select top cell
puts "CORE [box values]"
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "MAGIC_DRC [drc list count total]"
gds write $out/integrator.gds
quit -noprompt
