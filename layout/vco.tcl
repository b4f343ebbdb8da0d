# vco: the two-stage HBT CML ring oscillator (circuits/vco.spice), drawn for ihp-sg13g2 in Magic.
#
#   make build/layout/vco.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan, bottom to top (x east, y north, um; 174 um wide; the ring rows are centred on x = 84 um,
# stage B the mirror image of stage A about it):
#   filter strips: rf1 .. rf4 (rppd w=0.5 l=150, in series r -> rfa -> rfb -> rfc -> rf), four straight
#     strips at 1.5 um pitch along the bottom edge, their ends joined by Metal2 jogs, alternately east and
#     west; above them rr (rppd w=1 l=46.2, vcc at its west end, r at its east end) and re (rppd w=0.5
#     l=36, ef west, icentre east), each with its own Metal3 track to the left column.
#   band: mce (16 NMOS capacitors w=10 l=10, two rows of 8, gates on ef, source, drain and bulk on vss)
#     in the west; cf (two cap_cmim 30 x 30 um, top plates rf, bottom plates vss) in the east, its top
#     plate down to the rf track west of it, its bottom plate onto the vss strap.
#   mirror rows: every mirror unit of the schematic, 816 units, one device each, 17 rows, a row holding
#     one kind: first the 690 units of kind A (w=2 l=2) in rows of 48 at 3.1 um (tune's unit rows; 15
#     rows, the last of 18 units), in order the fixed latch tails (mla, mlb; gate rf), the fixed input
#     tails (mia, mib; rf), the reference diode mr, the icoarse diode and its latch outputs, the icentre
#     diode mde, the centre outputs (mea, meb; gate ef); then the fine family's 126 units of kind F
#     (w=0.7 l=0.7) in two rows of 63 at 2.35 um: the ifine diode mdf, its latch outputs (mfa, mfb) and
#     its input outputs (mfia, mfib). In each family the stage-A and stage-B units alternate A B B A,
#     so both stages share the family's centroid along the row. Under each row its pSD tie (vss) with a
#     Metal2 rail over it (the row's vss return, about 1 mA, with the tie's Metal1 and the vss track) and
#     its Metal3 tracks: vss, the diode nets, the four tails; above it the gate tracks. Every tail track
#     spans the row, so it crosses every Metal4 trunk of its tail.
#   left column: Metal4 verticals ifine, icoarse, icentre, ef, rf, r (0.4 um at 0.8 um pitch) that join
#     their nets' tracks in every row and reach the strips; vcc on Metal2 at the very edge, from the top
#     strap down to rr. Pins ifine, icoarse, icentre on Metal3 at the left edge (towards tune and
#     centre_dac).
#   tail trunks: one Metal4 trunk (1.2 um) from each cascode's emitter straight down through every
#     mirror row, 24 in all (6 a tail, 0.6 mA each), joining the tail's tracks wherever they cross.
#   cascode row: 24 npn13G2, each under the pair unit whose tail it carries: A.cl x3 A.ci x6 A.cl x3 |
#     B.cl x3 B.ci x6 B.cl x3; bases on the vdd strap (Metal2) below the row.
#   tail tracks: Metal3, ti* (upper) over the input pairs, tl* (lower) the length of each stage.
#   ring row: 24 npn13G2 at 6.7 um, A.q3 x3 A.q1 x3 A.q2 x3 A.q4 x3 | B.q4 x3 B.q2 x3 B.q1 x3 B.q3 x3:
#     in each stage the input pair sits inside (next to the other stage, whose outputs drive it) and the
#     cross-coupled pair outside, so the six collectors of each output are adjacent, under its load.
#     Every transistor's substrate ring carries contacts and a Metal1 ring to vss.
#   ring output bus: four Metal3 tracks, bottom to top qp, ip, qn, in (no track beside its own
#     complement), every stub Metal2; each track spans its own stubs and is then lengthened at its outer
#     end until the four nets are equal in length (the script prints them); ports at the tracks' right
#     ends. Each output's six collector stubs run on up to its load bar (Metal2, over the bus).
#   loads: each output's 8 rppd units (w=2 l=3.68) over its six collectors, bottom heads on the load
#     bar, top heads on the vcc strap.
#   vcc strap: Metal2 and Metal3, 7 um (the cell's 14 mA), from the left edge.
#   output capacitors: one cap_cmim 13.75 x 13.75 um over each output's group, above the strap: bottom
#     plate (Metal5) down onto the strap (Via4, Via3), top plate (TopMetal1) down through a TopVia1 /
#     Via4 stack and a Metal4 vertical over the loads to its load bar.
#   vss: a strap of Metal1, Metal2 and Metal3 (6 um) down the right edge, which every row's tie and vss
#     track, every transistor ring and cf's bottom plate reach.
#
# Devices are exactly as the schematic: every m unit a device of its own (the extraction and LVS merge
# parallel units), HBTs Nx=1 from the kit's cell, rppd with bar 0 and no bends, cap_cmim under 30 um a
# side. Magic leaves EXTBlock out of its rppd, which layout/extblock.py adds to the GDS afterwards.
# Magic's GDS writer reports "parent and child disagree on CIF" for pSD where the contacts drawn here
# sit on the kit cell's substrate ring; the pSD it writes is the union of the two, which the kit's DRC
# deck passes.

# ---- the kit (stop before writing anything if it is not there) and the shared primitives: f, r, via,
# lab, hbt, rppdh, track, vertical, unitrow, rowvias and rpad (layout/prims.tcl)
source [file join [file dirname [info script]] prims.tcl]
kit vco

# ring-output wiring is painted through this, which keeps each net's length (um of Metal2 and Metal3)
proc ow {net layer x1 y1 x2 y2} {
    global olen
    r $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set olen($net) [expr {$olen($net) + ($dx > $dy ? $dx : $dy)}]
}

# Metal3 tracks and Metal4 verticals: prims.tcl's track and vertical (a Via3 only where a net's vertical
# crosses a track of that same net); a vertical here is 0.4 um wide unless given its width (tune.tcl's 0.3)
vwidth 0.4

# ---- floorplan constants (um)
set XC 84.0            ;# the ring's axis
set P 6.7              ;# npn13G2 pitch in the ring and cascode rows (substrate implants abut)
set XR 167.5           ;# left edge of the vss strap
set XRE 173.5          ;# right edge of the vss strap
for {set i 0} {$i < 24} {incr i} { set X($i) [expr {$XC + ($i - 11.5) * $P}] }
# the left column's verticals
array set XV {ifine 0.9 icoarse 1.7 icentre 2.5 ef 3.3 rf 4.1 r 4.9}
set XVCC0 0.2          ;# vcc on Metal2 at the left edge
set XVCC1 0.6

# ---- the filter strips along the bottom edge
set SX 7.5
set ys {1.0 2.5 4.0 5.5}
set pads {}
for {set k 0} {$k < 4} {incr k} {
    lappend pads [rppdh rf[expr {$k + 1}] $SX [lindex $ys $k] 0.5 150]
}
# jogs: rf1 east - rf2 east (rfa), rf2 west - rf3 west (rfb), rf3 east - rf4 east (rfc)
foreach {a b side} {0 1 1 1 2 0 2 3 1} {
    set x [lindex [lindex $pads $a] $side]
    set y1 [lindex [lindex $pads $a] 2]
    set y2 [lindex [lindex $pads $b] 2]
    r m2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
# r at rf1's west end, rf at rf4's west end, each by Metal2 to its vertical's landing
lassign [lindex $pads 0] w1 - y1
r m2 [expr {$XV(r) - 0.25}] [expr {$y1 - 0.2}] [expr {$w1 + 0.2}] [expr {$y1 + 0.2}]
rpad r $XV(r) $y1
lassign [lindex $pads 3] w4 - y4
r m2 [expr {$XV(rf) - 0.25}] [expr {$y4 - 0.2}] [expr {$w4 + 0.2}] [expr {$y4 + 0.2}]
rpad rf $XV(rf) $y4

# rr: vcc (west) to r (east); r's track back to the left column
lassign [rppdh rr $SX 7.0 1 46.2] rrW rrE rrY
r m2 $XVCC0 [expr {$rrY - 0.3}] [expr {$rrW + 0.185}] [expr {$rrY + 0.3}]
rpad r $rrE $rrY
track r [expr {$XV(r) - 0.25}] [expr {$rrE + 0.25}] $rrY
# re: ef (west) to icentre (east), each on its own track to the left column
lassign [rppdh re 60.0 9.0 0.5 36] reW reE reY
rpad ef $reW $reY
track ef [expr {$XV(ef) - 0.25}] [expr {$reW + 0.25}] $reY
set yic [expr {$reY + 0.8}]
r m2 [expr {$reE - 0.2}] [expr {$reY - 0.2}] [expr {$reE + 0.2}] [expr {$yic + 0.2}]
rpad icentre $reE $yic
track icentre [expr {$XV(icentre) - 0.25}] [expr {$reE + 0.25}] $yic

# ---- unit devices (one m unit each): generator parameters, the lower-left corner of the cell from its
# centre, the drain and source strips' x from the centre, the strips' bottom, the gate pad's y, and a
# dummy gate's poly (half length, bottom and top from the centre)
array set unit {
    A {sg13_lv_nmos {w 2 l 2 nf 1 m 1 topc 1 botc 0} -1.34 -1.275 1.19 -1.065 1.125 {1.0 -1.275 1.085}}
    F {sg13_lv_nmos {w 0.7 l 0.7 nf 1 m 1 topc 1 botc 0} -0.69 -0.625 0.54 -0.415 0.475 {0.35 -0.625 0.435}}
    K {sg13_lv_nmos {w 10 l 10 nf 1 m 1 topc 1 botc 0} -5.34 -5.275 5.19 -5.065 5.125 {}}
}
# its rows' Via2s (and ties' Via1s) with Metal2 and Metal3 landings (prims.tcl's unitrow and rowvias)
rowvias pad

# ---- the band: mce (two rows of 8 NMOS capacitors) west, cf (two cap_cmim 30 um) east
set yb0 11.8
set KX0 15.2
set KP 11.1
set y $yb0
set KROWS {}
for {set row 0} {$row < 2} {incr row} {
    set tie $y
    set tv [expr {$tie + 0.6}]
    set yc [expr {$tv + 0.45 + 5.065}]
    set yg [expr {$yc + 5.125}]
    set devs {}
    for {set k 0} {$k < 8} {incr k} { lappend devs {vss vss ef} }
    unitrow K $KX0 $KP $yc $devs [dict create vss $tv] [dict create ef $yg] $tie vss \
        [dict create vss [list $KX0 [expr {$XR + 0.3}]] g:ef [list [expr {$XV(ef) - 0.25}] 10]]
    tiestrip p [expr {$KX0 - 6.0}] [expr {$XR + 0.5}] $tie
    set y [expr {$yg + 0.15 + 0.9}]
}
# cf: two units side by side, bottom plates (Metal5) and top plates (TopMetal1) joined by bars
set CFX 101.4
set CFP 32.4
set CFW 31.2
for {set k 0} {$k < 2} {incr k} {
    box [f [expr {$CFX + $k * $CFP}]]um [f $yb0]um [f [expr {$CFX + $k * $CFP}]]um [f $yb0]um
    magic::gencell sg13g2::cap_cmim cf$k w 30 l 30
    select clear
}
set cfy [expr {$yb0 + $CFW / 2.0}]
r metal5 [expr {$CFX + $CFW - 1.0}] [expr {$cfy - 2.0}] [expr {$CFX + $CFP + 1.0}] [expr {$cfy + 2.0}]
r metal6 [expr {$CFX + $CFW - 2.0}] [expr {$cfy - 2.0}] [expr {$CFX + $CFP + 2.0}] [expr {$cfy + 2.0}]
# bottom plate onto the vss strap: Metal5 east over the strap, Via4 and Via3 there (4 um from the MIM)
set cfe [expr {$CFX + $CFP + $CFW}]
r metal5 [expr {$cfe - 1.0}] [expr {$cfy - 3.0}] [expr {$XRE - 0.2}] [expr {$cfy + 3.0}]
via via4 m4 m5 [expr {($XR + $XRE) / 2.0}] $cfy 6 3
via via3 m3 m4 [expr {($XR + $XRE) / 2.0}] $cfy 6 3
# top plate west to a TopVia1 / Via4 / Via3 stack clear of the bottom plate, then the rf track west
set yrf [expr {$yb0 + $CFW - 4.0}]
set xs [expr {$CFX - 2.2}]
r metal6 [expr {$xs - 1.0}] [expr {$yrf - 1.0}] [expr {$CFX + 3.0}] [expr {$yrf + 1.0}]
r metal5 [expr {$xs - 0.7}] [expr {$yrf - 0.7}] [expr {$xs + 0.7}] [expr {$yrf + 0.7}]
box [f [expr {$xs - 0.31}]]um [f [expr {$yrf - 0.31}]]um [f [expr {$xs + 0.31}]]um [f [expr {$yrf + 0.31}]]um
paint via5
r m4 [expr {$xs - 0.3}] [expr {$yrf - 0.3}] [expr {$xs + 0.3}] [expr {$yrf + 0.3}]
r via4 [expr {$xs - 0.1}] [expr {$yrf - 0.1}] [expr {$xs + 0.1}] [expr {$yrf + 0.1}]
r via3 [expr {$xs - 0.1}] [expr {$yrf - 0.1}] [expr {$xs + 0.1}] [expr {$yrf + 0.1}]
track rf [expr {$XV(rf) - 0.25}] [expr {$xs + 0.3}] $yrf
set yband [expr {max($y, $yb0 + $CFW) + 1.3}]

# ---- the mirror rows
# the units of each kind in order: {drain source gate} each; a family of outputs alternates A B B A
proc family {gate a b n} {
    global units kind
    for {set k 0} {$k < 2 * $n} {incr k} {
        lappend units($kind) [list [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}] vss $gate]
    }
}
proc diodes {net n} {
    global units kind
    for {set k 0} {$k < $n} {incr k} { lappend units($kind) [list $net vss $net] }
}
set kind A
family rf sla slb 108
family rf sia sib 85
diodes r 8
diodes icoarse 16
family icoarse sla slb 64
diodes icentre 8
family ef sia sib 72
set kind F
diodes ifine 16
family ifine sla slb 32
family ifine sia sib 23
# each kind in rows of its own (units a row, pitch in um): the rows in order, {kind pitch units} each
set rows {}
foreach {kind NROW UP} {A 48 3.1 F 63 2.35} {
    for {set i 0} {$i < [llength $units($kind)]} {incr i $NROW} {
        lappend rows $kind $UP [lrange $units($kind) $i [expr {$i + $NROW - 1}]]
    }
}
set TAILS {sla slb sia sib}
set ALLX [list 6.0 [expr {$XR - 0.6}]]
set y $yband
set yrows0 $y
set row 0
foreach {kind UP devs} $rows {
    lassign $unit($kind) - - - - - sb gy
    # nets under the row: vss, then the diode nets, then the tails; gate nets above
    set dnets {}
    set gnets {}
    foreach d $devs {
        lassign $d dn sn gn
        if {$dn ni $dnets} { lappend dnets $dn }
        if {$gn ni $gnets} { lappend gnets $gn }
    }
    set under [list vss]
    foreach n $dnets { if {$n ni $TAILS} { lappend under $n } }
    foreach n $TAILS { if {$n in $dnets} { lappend under $n } }
    set tie $y
    set sd [dict create]
    set k 1
    foreach n $under { dict set sd $n [expr {$tie + 0.6 * $k}]; incr k }
    set yc [expr {$tie + 0.6 * [llength $under] + 0.45 - $sb}]
    set gt [dict create]
    set k 0
    foreach n $gnets { dict set gt $n [expr {$yc + $gy + 0.6 * $k}]; incr k }
    set ext [dict create vss [list 6.0 [expr {$XR + 0.3}]]]
    foreach n $TAILS { dict set ext $n $ALLX }
    foreach n $under { if {[info exists XV($n)]} { dict set ext $n [list [expr {$XV($n) - 0.25}] 10] } }
    foreach n $gnets { if {[info exists XV($n)]} { dict set ext g:$n [list [expr {$XV($n) - 0.25}] 10] } }
    # a short last row sits at the row's centre
    set x0 [expr {$XC - ([llength $devs] - 1) * $UP / 2.0}]
    unitrow $kind $x0 $UP $yc $devs $sd $gt $tie vss $ext
    tiestrip p 6.5 [expr {$XR + 0.5}] $tie
    # the row's vss return (about 1 mA): Metal2 over the tie beside its Metal1 and the vss track
    r m2 6.5 [expr {$tie - 0.2}] [expr {$XR + 0.5}] [expr {$tie + 0.2}]
    set ROWGATE($row) $gt
    set y [expr {$yc + $gy + 0.6 * ([llength $gnets] - 1) + 0.15 + 0.9}]
    incr row
}
set yrows1 [expr {$y - 0.9}]
puts stdout [format "vco.tcl: %d mirror rows from y = %.2f to %.2f um" $row $yrows0 $yrows1]

# ---- the ring's heights
set YC [expr {round(($yrows1 + 4.4) * 20) / 20.0}]   ;# cascode row (npn origin = emitter centre)
set YVDD [expr {$YC - 2.7}]  ;# vdd strap centre (1 um tall)
set YH [expr {$YC + 7.5}]    ;# ring row
set YTI [expr {$YC + 2.9}]   ;# tail tracks: input pairs' (ti*), latch pairs' (tl*)
set YTL [expr {$YC + 1.9}]
set T0 [expr {$YH + 2.4}]    ;# ring output bus, track k at T0 + TP k
set TP 1.6                   ;# bus track pitch (0.3 um tracks, 1.3 um apart)
set k 0
foreach net {qp ip qn in} { set TB($net) [expr {$T0 + $TP * $k}]; set olen($net) 0.0; incr k }
set YBAR [expr {$T0 + 3 * $TP + 1.3}]  ;# each output's load bar (Metal2, 0.8 um)
set YL [expr {$YBAR + 3.0}]            ;# load centres
set YVCC [expr {$YL + 2.6}]            ;# vcc strap, YVCC .. YVCC + 7
set YCAP [expr {$YVCC + 8.0}]          ;# output capacitors' bottom edge (Metal5)

# ---- the HBTs: prims.tcl's hbt (the kit's npn13G2, its substrate ring contacted and tied in Metal1,
# the emitter on a Metal3 pad)

# ---- ring row: per group of three units, the side of its base riser (+1 right in stage A, -1 left in
# stage B, both towards the axis), C, B, E
set groups {
     1 in ip tla
     1 in qn tia
     1 ip qp tia
     1 ip in tla
    -1 qp qn tlb
    -1 qp in tib
    -1 qn ip tib
    -1 qn qp tlb
}
set ring {}
set i 0
foreach {side c b e} $groups {
    for {set u 0} {$u < 3} {incr u} { lappend ring $i $side $c $b $e; incr i }
}
foreach net {ip qp in qn} { set xlo($net) 1e9; set xhi($net) -1e9 }
proc span {net x1 x2} {
    global xlo xhi
    if {$x1 < $xlo($net)} { set xlo($net) $x1 }
    if {$x2 > $xhi($net)} { set xhi($net) $x2 }
}
foreach {i side c b e} $ring {
    set x $X($i)
    hbt $x $YH
    # collector: from its pad straight up through the bus (a via onto its own track) to its load bar
    ow $c m2 [expr {$x - 0.45}] [expr {$YH + 1.6}] [expr {$x + 0.45}] [expr {$YBAR + 0.4}]
    via via2 m2 m3 $x $TB($c) 2 1
    span $c [expr {$x - 0.4}] [expr {$x + 0.4}]
    # base: its pad runs to a riser 2 um to the side, inside the ring, then up to its bus track
    set xr [expr {$x + 2.0 * $side}]
    if {$side < 0} {
        ow $b m2 [expr {$xr - 0.15}] [expr {$YH - 1.235}] [expr {$x - 0.56}] [expr {$YH - 1.025}]
    } else {
        ow $b m2 [expr {$x + 0.56}] [expr {$YH - 1.235}] [expr {$xr + 0.15}] [expr {$YH - 1.025}]
    }
    ow $b m2 [expr {$xr - 0.15}] [expr {$YH - 1.235}] [expr {$xr + 0.15}] [expr {$TB($b) + 0.15}]
    via via2 m2 m3 $xr $TB($b)
    span $b [expr {$xr - 0.2}] [expr {$xr + 0.2}]
    # emitter: Metal3 down to its tail track
    set yt [expr {[string index $e 1] eq "i" ? $YTI : $YTL}]
    r m3 [expr {$x - 0.6}] [expr {$yt - 0.3}] [expr {$x + 0.6}] $YH
}
# the rings' Metal1 joined between neighbours and run to the vss strap
for {set i 0} {$i < 23} {incr i} {
    r m1 [expr {$X($i) + 2.65}] [expr {$YH - 3.13}] [expr {$X([expr {$i + 1}]) - 2.65}] [expr {$YH + 3.58}]
}
r m1 [expr {$X(23) + 2.65}] [expr {$YH - 3.13}] $XRE [expr {$YH - 2.63}]

# tail tracks (Metal3, 0.6 um): ti* (upper) joins the input pairs' emitters, tl* (lower) the latch pairs'
r m3 [expr {$X(3) - 0.6}] [expr {$YTI - 0.3}] [expr {$X(8) + 0.6}] [expr {$YTI + 0.3}]
r m3 [expr {$X(0) - 0.6}] [expr {$YTL - 0.3}] [expr {$X(11) + 0.6}] [expr {$YTL + 0.3}]
r m3 [expr {$X(15) - 0.6}] [expr {$YTI - 0.3}] [expr {$X(20) + 0.6}] [expr {$YTI + 0.3}]
r m3 [expr {$X(12) - 0.6}] [expr {$YTL - 0.3}] [expr {$X(23) + 0.6}] [expr {$YTL + 0.3}]

# ---- cascodes: one under each pair unit, carrying that unit's tail (collector up to its tail track,
# base down to the vdd strap, emitter onto its tail's Metal4 trunk)
for {set i 0} {$i < 24} {incr i} {
    set x $X($i)
    set inner [expr {($i >= 3 && $i <= 8) || ($i >= 15 && $i <= 20)}]
    set yt [expr {$inner ? $YTI : $YTL}]
    if {$i < 12} { set tail [expr {$inner ? "sia" : "sla"}] } else { set tail [expr {$inner ? "sib" : "slb"}] }
    set CASC($i) $tail
    hbt $x $YC
    r m2 [expr {$x - 0.56}] [expr {$YC + 1.6}] [expr {$x + 0.56}] [expr {$yt + 0.15}]
    via via2 m2 m3 $x $yt 3 1
    r m2 [expr {$x - 0.56}] [expr {$YVDD}] [expr {$x + 0.56}] [expr {$YC - 1.025}]
    via via3 m3 m4 $x $YC 2 2
}
r m2 [expr {$X(0) - 1.0}] [expr {$YVDD - 0.5}] [expr {$XR - 0.6}] [expr {$YVDD + 0.5}]
for {set i 0} {$i < 23} {incr i} {
    r m1 [expr {$X($i) + 2.65}] [expr {$YC - 3.13}] [expr {$X([expr {$i + 1}]) - 2.65}] [expr {$YC + 3.58}]
}
r m1 [expr {$X(23) + 2.65}] [expr {$YC - 3.13}] $XRE [expr {$YC - 2.63}]
r m1 [expr {$X(23) + 2.65}] [expr {$YC + 3.08}] $XRE [expr {$YC + 3.58}]

# ---- tail trunks (Metal4, 1.2 um): from each cascode's emitter down through every mirror row
for {set i 0} {$i < 24} {incr i} {
    vertical $CASC($i) $X($i) [expr {$yrows0 - 0.3}] [expr {$YC + 0.4}] 1.2
}

# ---- loads: each output's 8 rppd units (w=2 l=3.68, bar 0, no guard) over its six collectors, the
# bottom heads on the load bar, the top heads up to the vcc strap
set LP 4.4
foreach {net g} {in 0 ip 1 qp 2 qn 3} {
    set gc [expr {($X([expr {6 * $g}]) + $X([expr {6 * $g + 5}])) / 2.0}]
    set GC($net) $gc
    r m2 [expr {$gc - 17.4}] [expr {$YBAR - 0.4}] [expr {$gc + 17.4}] [expr {$YBAR + 0.4}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$gc + ($k - 3.5) * $LP}]
        box [f [expr {$x - 1.0}]]um [f [expr {$YL - 2.27}]]um [f [expr {$x - 1.0}]]um [f [expr {$YL - 2.27}]]um
        magic::gencell sg13g2::rppd rl_${net}_$k w 2 l 3.68 bar 0 guard 0
        select clear
        r m2 [expr {$x - 0.4}] [expr {$YBAR}] [expr {$x + 0.4}] [expr {$YL - 1.9}]
        r m2 [expr {$x - 0.4}] [expr {$YL + 1.9}] [expr {$x + 0.4}] [expr {$YVCC + 0.5}]
    }
}

# ---- the bus: each track spans its own stubs, then the shorter nets' tracks are lengthened at their
# outer end (within the cell) until the four nets are equal in length; ports at each track's right end
foreach net {ip qp in qn} {
    set xhi($net) [expr {$xhi($net) + 0.4}]   ;# room for the port label beyond the last via
    set own($net) [expr {$olen($net) + $xhi($net) - $xlo($net)}]
}
set lmax 0.0
foreach net {ip qp in qn} { if {$own($net) > $lmax} { set lmax $own($net) } }
foreach net {ip qp in qn} {
    set ext [expr {round(($lmax - $own($net)) / 0.005) * 0.005}]
    set x1 $xlo($net); set x2 $xhi($net)
    if {($x1 + $x2) / 2.0 < $XC} {
        set x1 [expr {$x1 - $ext}]
        if {$x1 < 2.4} { set x2 [expr {$x2 + 2.4 - $x1}]; set x1 2.4 }
    } else {
        set x2 [expr {$x2 + $ext}]
        if {$x2 > $XR - 0.6} { set x1 [expr {$x1 - ($x2 - $XR + 0.6)}]; set x2 [expr {$XR - 0.6}] }
    }
    ow $net m3 $x1 [expr {$TB($net) - 0.15}] $x2 [expr {$TB($net) + 0.15}]
    lab $net m3 [expr {$x2 - 0.2}] $TB($net)
}
foreach net {ip in qp qn} { puts stdout [format "vco.tcl: ring output %s routed %.2f um (Metal2 and Metal3)" $net $olen($net)] }

# ---- vcc strap (Metal2 and Metal3, joined by Via2 along it)
set YVCC1 [expr {$YVCC + 7.0}]
r m2 $XVCC0 $YVCC [expr {$X(23) + 1.0}] $YVCC1
r m3 $XVCC0 $YVCC [expr {$X(23) + 1.0}] $YVCC1
for {set x 2.0} {$x < $X(23)} {set x [expr {$x + 4.0}]} {
    via via2 m2 m3 $x [expr {($YVCC + $YVCC1) / 2.0}] 2 12
}
# down the left edge to rr
r m2 $XVCC0 [expr {$rrY - 0.3}] $XVCC1 $YVCC1

# ---- output capacitors: one cap_cmim over each output's group, above the strap
foreach net {in ip qp qn} {
    set gc $GC($net)
    set cx0 [expr {$gc - 7.475}]
    box [f $cx0]um [f $YCAP]um [f $cx0]um [f $YCAP]um
    magic::gencell sg13g2::cap_cmim co_$net w 13.75 l 13.75
    select clear
    # bottom plate: Metal5 down over the strap (west half), Via4 and Via3 onto the strap's Metal3
    r metal5 $cx0 [expr {$YVCC + 0.5}] [expr {$gc - 1.0}] [expr {$YCAP + 1.0}]
    via via4 m4 m5 [expr {$gc - 4.2}] [expr {$YVCC + 3.5}] 8 3
    via via3 m3 m4 [expr {$gc - 4.2}] [expr {$YVCC + 3.5}] 8 3
    # top plate: TopMetal1 down on the east side to a TopVia1 / Via4 stack below the plate, then a
    # Metal4 vertical over the strap and the loads to the load bar (Via3, Via2)
    set xs [expr {$gc + 4.5}]
    set ysk [expr {$YCAP - 1.5}]
    r metal6 [expr {$xs - 1.0}] [expr {$ysk - 1.0}] [expr {$xs + 1.0}] [expr {$YCAP + 2.0}]
    r metal5 [expr {$xs - 0.7}] [expr {$ysk - 0.7}] [expr {$xs + 0.7}] [expr {$ysk + 0.7}]
    box [f [expr {$xs - 0.31}]]um [f [expr {$ysk - 0.31}]]um [f [expr {$xs + 0.31}]]um [f [expr {$ysk + 0.31}]]um
    paint via5
    r m4 [expr {$xs - 0.6}] [expr {$YBAR - 0.3}] [expr {$xs + 0.6}] [expr {$ysk + 0.3}]
    r via4 [expr {$xs - 0.1}] [expr {$ysk - 0.1}] [expr {$xs + 0.1}] [expr {$ysk + 0.1}]
    via via3 m3 m4 $xs $YBAR 2 1
    via via2 m2 m3 $xs $YBAR 2 1
}

# ---- the left column's verticals (Metal4) over every row, and the pins
set ytop [expr {$yrows1 + 0.3}]
vertical r $XV(r) 0.9 $ytop
vertical rf $XV(rf) 5.4 $ytop
vertical ef $XV(ef) 8.9 $ytop
vertical icentre $XV(icentre) 9.5 $ytop
vertical icoarse $XV(icoarse) $yrows0 $ytop
vertical ifine $XV(ifine) $yrows0 $ytop
# pins: a Metal3 stub from the left edge to each pin's vertical, at the top of the mirror rows
set k 0
foreach n {ifine icoarse icentre} {
    set yp [expr {$yrows1 - 0.3 - 0.8 * $k}]
    track $n 0.2 [expr {$XV($n) + 0.25}] $yp
    r via3 [expr {$XV($n) - 0.15}] [expr {$yp - 0.1}] [expr {$XV($n) + 0.15}] [expr {$yp + 0.1}]
    lab $n m3 0.4 $yp
    incr k
}

# ---- vss strap down the right edge: Metal1, Metal2 and Metal3 joined by Via1 and Via2
r m1 $XR 0.5 $XRE [expr {$YH + 3.58}]
r m2 $XR 0.5 $XRE [expr {$YVDD - 1.0}]
r m3 $XR 0.5 $XRE [expr {$YVDD - 1.0}]
for {set y 2.0} {$y < $YVDD - 2.0} {set y [expr {$y + 3.0}]} {
    via via1 m1 m2 [expr {($XR + $XRE) / 2.0}] $y 12 2
    via via2 m2 m3 [expr {($XR + $XRE) / 2.0}] $y 12 2
}

# ---- ports
lab vcc m2 [expr {$XVCC0 + 1.0}] [expr {$YVCC1 - 1.0}]
lab vdd m2 [expr {$XR - 0.9}] $YVDD
lab vss m1 [expr {($XR + $XRE) / 2.0}] [expr {$YH}]

select top cell
puts stdout "vco.tcl: cell vco [box values] um"
gds write vco.gds
quit -noprompt
