# vco: the two-stage HBT CML ring oscillator (circuits/vco.spice), drawn for ihp-sg13g2 in Magic.
#
#   make build/layout/vco.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan, top to bottom (80 um wide; the ring and every mirror row are centred on the axis x = 40 um,
# and stage B is stage A mirrored about it):
#   vcc: a Metal2 strap over the four rppd loads, and down the left edge to the references.
#   loads (rppd w=2 l=3.68): in, ip | qp, qn, each over the two collectors of its output.
#   ring output bus: four Metal3 tracks, bottom to top qp, ip, qn, in, so that no track runs beside
#     its own complement; every stub to it is Metal2 (collectors and loads straight up and down, each
#     base by a riser inside its transistor's ring), so the outputs use the one pair Metal2/Metal3.
#     Each track spans its own stubs and is then lengthened at its outer end until the four nets are
#     equal in length (the script prints them); ports ip, in, qp, qn at the tracks' right ends.
#   ring row: eight npn13G2 (the kit's cell) at 6.7 um, A.q3 A.q1 A.q2 A.q4 | B.q4 B.q2 B.q1 B.q3: in
#     each stage the input pair sits inside (next to the other stage, whose outputs drive it) and the
#     cross-coupled pair outside, so the two collectors of each output are adjacent, under their load,
#     and each net spans at most six positions. Every transistor's substrate ring carries contacts and
#     a Metal1 ring to vss: the substrate taps around the HBTs.
#   tails: emitters down on Metal3 to the tail tracks (tia, tib over the input pairs; tla, tlb below
#     them, the length of each stage), then on Metal2 to the cascodes' collectors. The four cascodes
#     (npn13G2) sit under the input pairs, A.ci A.cl | B.cl B.ci; their bases on the vdd strap
#     (Metal2), the 1.2 V domain, which serves nothing else and stops short of both edges, apart from
#     vcc.
#   mirror rows (LV NMOS, one unit device per finger), top to bottom: x family (its diode and both
#     latch tails), ifine (three rows: the diode with latch-tail units, latch-tail units, input-tail
#     units), icoarse (two rows), y family (diode and both input tails), icentre (two rows). In every
#     row the stage-A and stage-B tail units alternate A B B A ... about the row's centre, with the
#     diode and sink units in the middle: A and B share one centroid where each has an even number
#     of drain slots; where each has an odd number (x row 11, ifine's second row 3 and third row 5)
#     the two are mirror images about the centre, their centroids within 0.3 slot of it.
#     Every ifine row's gate track runs to the left edge, where Metal4 joins them as it joins the
#     icoarse and icentre rows.
#     Under each row its ptap rail (Metal1 on the tap, Metal2 beside it) to vss, which also keeps every
#     N+ region within the 20 um latch-up rule; above it its Metal3 tracks. Metal4 trunks join the
#     rows' tail tracks to the cascodes' emitters (sla, slb, sia, sib) and the references to their
#     diodes (x, y).
#   references: rx (l = 70.8 um) and ry (l = 67.4 um), each one straight rppd strip (w=1, bar 0), along
#     the bottom edge, the cell's far side from the ring; vcc at their left ends.
#   Pins ifine, icoarse, icentre on Metal3 at the left edge (towards tune and centre_dac); vss on the
#   strap down the right edge (Metal1 and Metal2) that joins every rail and every transistor ring.
#
# Devices are exactly as the schematic: each m unit is one finger of its row (the extraction merges
# parallel fingers into m), HBTs Nx=1, rppd with bar 0 and no bends. Magic leaves EXTBlock out of its
# rppd, which layout/extblock.py adds to the GDS afterwards. Magic's GDS writer reports "parent and
# child disagree on CIF" for pSD where the contacts drawn here sit on the kit cell's substrate ring
# (about 120 notes); the pSD it writes is the union of the two, which the kit's DRC deck passes.

# ---- the kit: stop before writing anything if it is not there
proc fail {msg} {
    puts stderr "vco.tcl: $msg"
    exit 1
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    fail "PDK_ROOT does not hold ihp-sg13g2 (PDK_ROOT=[expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {unset}}])"
}
set prgds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
if {![file isfile $prgds]} {
    fail "no kit cell library $prgds"
}
if {[tech name] ne "ihp-sg13g2"} {
    fail "Magic's technology is [tech name], not ihp-sg13g2 (run with the kit's magicrc)"
}
foreach p {sg13g2::sg13_lv_nmos_draw sg13g2::rppd_draw} {
    if {[info procs $p] eq ""} { fail "the kit's device generator $p is not loaded" }
}
gds readonly true
gds rescale false
if {[catch {gds read $prgds} err]} { fail "could not read $prgds: $err" }
if {[lsearch -exact [cellname list allcells] npn13G2] < 0} {
    fail "the kit's npn13G2 cell is not in $prgds"
}

load vco -silent
box 0 0 0 0

# ---- small local helpers: a rectangle, a via array, a port label
proc f {v} { return [format %.3f $v] }
proc r {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# nx by ny cuts of via type $cut at 0.41 um pitch centred on (x, y), with $lo and $hi pads around them
proc via {cut lo hi x y {nx 1} {ny 1}} {
    set hx [expr {0.095 + 0.205 * ($nx - 1) + 0.06}]
    set hy [expr {0.095 + 0.205 * ($ny - 1) + 0.06}]
    r $lo [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    r $hi [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x + 0.41 * $i - 0.205 * ($nx - 1)}]
            set cy [expr {$y + 0.41 * $j - 0.205 * ($ny - 1)}]
            r $cut [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
        }
    }
}
proc lab {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make
}
# ring-output wiring is painted through this, which keeps each net's length (um of Metal2 and Metal3)
proc ow {net layer x1 y1 x2 y2} {
    global olen
    r $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set olen($net) [expr {$olen($net) + ($dx > $dy ? $dx : $dy)}]
}

# ---- floorplan constants (um); the ring's heights follow from the mirror rows' top
set XC 40.0            ;# the mirror axis
set P 6.7              ;# npn13G2 pitch in the ring and cascode rows (substrate implants abut)
set XR 78.2            ;# left edge of the vss strap
set XRE 79.7           ;# right edge of the vss strap
for {set i 0} {$i < 8} {incr i} { set X($i) [expr {$XC + ($i - 3.5) * $P}] }

# references along the bottom edge (left ends to vcc), their right heads feed the x and y trunks
set RXL 2.6
foreach {name l yc} {ry 67.4 1.2 rx 70.8 3.2} {
    box [f $RXL]um [f [expr {$yc - 0.5}]]um [f $RXL]um [f [expr {$yc - 0.5}]]um
    magic::gencell sg13g2::rppd $name w 1 l $l bar 0 guard 0
    select cell $name
    rotate 90
    move to [f $RXL]um [f [expr {$yc - 0.5}]]um
    select clear
    set head [expr {$l / 2.0 + 0.24}]
    set xo [expr {$RXL + $l / 2.0 + 0.43}]
    # vcc end
    r m2 1.8 [expr {$yc - 0.3}] [expr {$xo - $head + 0.185}] [expr {$yc + 0.3}]
    # x or y end: Via2 and Via3 up to its trunk
    set xh [expr {$xo + $head}]
    via via2 m2 m3 $xh $yc 1 2
    via via3 m3 m4 $xh $yc 1 2
    set TRUNK([string index $name 1]) $xh
}

# ---- mirror rows
# A row is one multi-finger device: terminals alternate source (even, to the ptap rail below) and
# drain (odd); each drain slot serves two fingers, and an odd row ends in a one-finger drain ($single).
# Pattern letters: A stage-A tail, B stage-B tail, D the diode (the gate net), S the sink.
# Tracks above the row (Metal3), index 0 first: the gate net, then A, B and the sink.
set TRUNK(sia) $X(1); set TRUNK(sla) $X(2); set TRUNK(slb) $X(5); set TRUNK(sib) $X(6)
proc mosrow {name w l pat single y0 gate A B S leftpin} {
    global XC XR XRE TRUNK TRK ROWTOP RAILS
    set net(A) $A; set net(B) $B; set net(D) $gate; set net(S) $S
    set tracks [list $gate $A $B]
    if {$S ne ""} { lappend tracks $S }
    set slots [split $pat ""]
    set nf [expr {2 * [llength $slots] + ($single ne "" ? 1 : 0)}]
    set pitch [expr {$l + 0.38}]
    set width [expr {0.3 + $nf * $pitch}]
    set xll [expr {$XC - $width / 2.0}]
    set xur [expr {$XC + $width / 2.0}]
    box [f $xll]um [f $y0]um [f $xll]um [f $y0]um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
    select clear
    # ptap rail
    r psd $xll [expr {$y0 - 0.75}] $xur [expr {$y0 - 0.35}]
    r psc [expr {$xll + 0.2}] [expr {$y0 - 0.67}] [expr {$xur - 0.2}] [expr {$y0 - 0.43}]
    # the rail: Metal1 on the tap, Metal2 beside it through a row of Via1 (the row's whole current)
    r m1 [expr {$xll - 0.2}] [expr {$y0 - 1.1}] $XRE [expr {$y0 - 0.3}]
    r m2 [expr {$xll - 0.2}] [expr {$y0 - 1.1}] $XRE [expr {$y0 - 0.6}]
    r via1 $xll [expr {$y0 - 1.05}] [expr {$XR - 0.3}] [expr {$y0 - 0.85}]
    lappend RAILS [expr {$y0 - 0.95}]
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        set yt($i) [expr {$y0 + $w + 1.13 + 0.7 * $i}]
        set ti([lindex $tracks $i]) $i
    }
    set ymid [expr {$y0 + 0.18 + $w / 2.0}]
    set last [expr {$nf % 2 ? $nf - 1 : $nf}]
    set mid [expr {($nf / 4) * 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xll + 0.15 + $k * $pitch}]
        if {$k % 2 == 0} {
            r m1 [expr {$x - 0.13}] [expr {$y0 - 0.3}] [expr {$x + 0.13}] [expr {$y0 + 0.3}]
            if {$k == 0 || $k == $mid || $k == $last} {
                # gate tap: Via1 on a pad over the gate bar, Metal2 up to the gate track
                set yg [expr {$y0 + $w + 0.475}]
                r m1 [expr {$x - 0.155}] [expr {$y0 + $w + 0.32}] [expr {$x + 0.155}] [expr {$y0 + $w + 0.63}]
                r via1 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
                r m2 [expr {$x - 0.155}] [expr {$yg - 0.155}] [expr {$x + 0.155}] [expr {$yt(0) + 0.15}]
                r via2 [expr {$x - 0.1}] [expr {$yt(0) - 0.1}] [expr {$x + 0.1}] [expr {$yt(0) + 0.1}]
            }
        } else {
            if {$k == $nf} { set letter $single } else { set letter [lindex $slots [expr {($k - 1) / 2}]] }
            set t $ti($net($letter))
            r via1 [expr {$x - 0.1}] [expr {$ymid - 0.1}] [expr {$x + 0.1}] [expr {$ymid + 0.1}]
            r m2 [expr {$x - 0.13}] [expr {$ymid - 0.15}] [expr {$x + 0.13}] [expr {$yt($t) + 0.15}]
            r via2 [expr {$x - 0.1}] [expr {$yt($t) - 0.1}] [expr {$x + 0.1}] [expr {$yt($t) + 0.1}]
        }
    }
    # tracks, run out to their trunk or to the left edge for a pin
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        set n [lindex $tracks $i]
        set x1 $xll; set x2 $xur
        if {[info exists TRUNK($n)]} {
            if {$TRUNK($n) - 0.4 < $x1} { set x1 [expr {$TRUNK($n) - 0.4}] }
            if {$TRUNK($n) + 0.4 > $x2} { set x2 [expr {$TRUNK($n) + 0.4}] }
            via via3 m3 m4 $TRUNK($n) $yt($i) 2 1
        }
        if {$i == 0 && $leftpin} { set x1 0.2 }
        r m3 $x1 [expr {$yt($i) - 0.15}] $x2 [expr {$yt($i) + 0.15}]
        lappend TRK($n) $yt($i)
    }
    set ROWTOP [expr {$yt([expr {[llength $tracks] - 1}]) + 0.15}]
}

set y0 5.5
foreach {name w l pat single gate A B S leftpin} {
    me2 1   2 BADDDDAB             ""  icentre sia sib x 1
    me1 1   2 ABDDSDDBA            ""  icentre sia sib x 1
    my  2   1 ABBAABBADDABBAABBA   D y       sia sib "" 0
    mc2 1   2 BADDDDDDDDAB         ""  icoarse sla slb y 1
    mc1 1   2 ABDDDDSDDDDBA        ""  icoarse sla slb y 1
    mf3 0.5 2 ABBAABBAAB           ""  ifine   sia sib "" 1
    mf2 0.5 2 ABBAAB               ""  ifine   sla slb "" 1
    mf  0.5 2 ABBADDDDABBA         ""  ifine   sla slb "" 1
    mx  2   1 ABBAABBAABADDDBABBAABBAAB "" x sla slb "" 0
} {
    mosrow $name $w $l $pat $single $y0 $gate $A $B $S $leftpin
    set y0 [expr {$ROWTOP + 1.4}]
    if {$name eq "me1"} { set yE1 [lindex $TRK(icentre) end] }
    if {$name eq "mc1"} { set yC1 [lindex $TRK(icoarse) end] }
    if {$name eq "mf"}  { set yF [lindex $TRK(ifine) end] }
}

# ---- the ring's heights
set YC [expr {round(($ROWTOP + 3.7) * 20) / 20.0}]   ;# cascode row (npn origin = emitter centre)
set YH [expr {$YC + 7.5}]    ;# ring row
set YTI [expr {$YC + 2.9}]   ;# tail tracks: input pairs' (ti*), latch pairs' (tl*)
set YTL [expr {$YC + 1.9}]
set T0 [expr {$YH + 2.4}]    ;# ring output bus, track k at T0 + TP k
set TP 1.6                   ;# bus track pitch (0.3 um tracks, 1.3 um apart)
set k 0
foreach net {qp ip qn in} { set TB($net) [expr {$T0 + $TP * $k}]; set olen($net) 0.0; incr k }
set YL [expr {$T0 + 3 * $TP + 2.8}]    ;# load centres

# ---- an npn13G2 with its substrate ring contacted and tied in Metal1
proc hbt {x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [f $x]um [f $y]um
    select clear
    r m1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y - 2.63}]
    r m1 [expr {$x - 3.15}] [expr {$y + 3.08}] [expr {$x + 3.15}] [expr {$y + 3.58}]
    r m1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x - 2.65}] [expr {$y + 3.58}]
    r m1 [expr {$x + 2.65}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y + 3.58}]
    r psc [expr {$x - 3.0}] [expr {$y - 2.96}] [expr {$x + 3.0}] [expr {$y - 2.8}]
    r psc [expr {$x - 3.0}] [expr {$y + 3.25}] [expr {$x + 3.0}] [expr {$y + 3.41}]
    r psc [expr {$x - 2.98}] [expr {$y - 2.5}] [expr {$x - 2.82}] [expr {$y + 2.9}]
    r psc [expr {$x + 2.82}] [expr {$y - 2.5}] [expr {$x + 2.98}] [expr {$y + 2.9}]
    # three Via1 on the collector strip (top) and on the base strip (bottom)
    foreach dx {-0.41 0 0.41} {
        r via1 [expr {$x + $dx - 0.1}] [expr {$y + 1.04}] [expr {$x + $dx + 0.1}] [expr {$y + 1.24}]
        r via1 [expr {$x + $dx - 0.1}] [expr {$y - 1.23}] [expr {$x + $dx + 0.1}] [expr {$y - 1.03}]
    }
    r m2 [expr {$x - 0.56}] [expr {$y + 1.035}] [expr {$x + 0.56}] [expr {$y + 1.6}]
    r m2 [expr {$x - 0.56}] [expr {$y - 1.235}] [expr {$x + 0.56}] [expr {$y - 1.025}]
    # the emitter: 3 x 3 Via2 to a Metal3 pad
    r m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    foreach dx {-0.41 0 0.41} {
        foreach dy {-0.41 0 0.41} {
            set cy [expr {$y - 0.005 + $dy}]
            r via2 [expr {$x + $dx - 0.1}] [expr {$cy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$cy + 0.1}]
        }
    }
}

# ---- ring row: position, the side of its base riser (+1 right in stage A, -1 left in stage B, both
# towards the axis), C, B, E
set ring {
    0  1 in ip tla
    1  1 in qn tia
    2  1 ip qp tia
    3  1 ip in tla
    4 -1 qp qn tlb
    5 -1 qp in tib
    6 -1 qn ip tib
    7 -1 qn qp tlb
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
    # collector: from its pad straight up to its bus track (0.7 um, two Via2)
    ow $c m2 [expr {$x - 0.35}] [expr {$YH + 1.6}] [expr {$x + 0.35}] [expr {$TB($c) + 0.15}]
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
for {set i 0} {$i < 7} {incr i} {
    r m1 [expr {$X($i) + 2.65}] [expr {$YH - 3.13}] [expr {$X([expr {$i + 1}]) - 2.65}] [expr {$YH + 3.58}]
}
r m1 [expr {$X(7) + 2.65}] [expr {$YH - 3.13}] $XRE [expr {$YH - 2.63}]

# tail tracks (Metal3, 0.6 um): ti* (upper) joins the input pair's emitters, tl* (lower) the latch pair's
r m3 [expr {$X(1) - 0.6}] [expr {$YTI - 0.3}] [expr {$X(2) + 0.6}] [expr {$YTI + 0.3}]
r m3 [expr {$X(0) - 0.6}] [expr {$YTL - 0.3}] [expr {$X(3) + 0.6}] [expr {$YTL + 0.3}]
r m3 [expr {$X(5) - 0.6}] [expr {$YTI - 0.3}] [expr {$X(6) + 0.6}] [expr {$YTI + 0.3}]
r m3 [expr {$X(4) - 0.6}] [expr {$YTL - 0.3}] [expr {$X(7) + 0.6}] [expr {$YTL + 0.3}]

# ---- cascodes: qcia at X1, qcla at X2, qclb at X5, qcib at X6 (collector from its tail track,
# base down to the vdd strap, emitter by a Metal4 trunk down to the mirror rows)
set YVDD [expr {$YC - 2.7}]  ;# vdd strap centre (1 um tall)
foreach {i yt} [list 1 $YTI 2 $YTL 5 $YTL 6 $YTI] {
    set x $X($i)
    hbt $x $YC
    r m2 [expr {$x - 0.56}] [expr {$YC + 1.6}] [expr {$x + 0.56}] [expr {$yt + 0.15}]
    via via2 m2 m3 $x $yt 3 1
    r m2 [expr {$x - 0.56}] [expr {$YVDD}] [expr {$x + 0.56}] [expr {$YC - 1.025}]
    via via3 m3 m4 $x $YC 2 2
}
r m2 [expr {$X(1) - 1.0}] [expr {$YVDD - 0.5}] [expr {$XR - 0.6}] [expr {$YVDD + 0.5}]
# cascode rings: X1-X2 and X5-X6 abut; joined along their top and bottom sides and run to vss
foreach yy [list [expr {$YC - 3.13}] [expr {$YC + 3.08}]] {
    r m1 [expr {$X(2) + 2.65}] $yy [expr {$X(5) - 2.65}] [expr {$yy + 0.5}]
    r m1 [expr {$X(6) + 2.65}] $yy $XRE [expr {$yy + 0.5}]
}
foreach {a b} {1 2 5 6} {
    r m1 [expr {$X($a) + 2.65}] [expr {$YC - 3.13}] [expr {$X($b) - 2.65}] [expr {$YC + 3.58}]
}

# ---- loads: rppd w=2 l=3.68 (bar 0, no guard), bottom head to its bus track, top head to vcc
set YVCC [expr {$YL + 2.6}]
foreach {net j} {in 0 ip 1 qp 2 qn 3} {
    set x [expr {($X([expr {2 * $j}]) + $X([expr {2 * $j + 1}])) / 2.0}]
    box [f [expr {$x - 1.0}]]um [f [expr {$YL - 2.27}]]um [f [expr {$x - 1.0}]]um [f [expr {$YL - 2.27}]]um
    magic::gencell sg13g2::rppd rl_$net w 2 l 3.68 bar 0 guard 0
    select clear
    ow $net m2 [expr {$x - 0.35}] [expr {$TB($net) - 0.15}] [expr {$x + 0.35}] [expr {$YL - 1.9}]
    via via2 m2 m3 $x $TB($net) 2 1
    span $net [expr {$x - 0.4}] [expr {$x + 0.4}]
    r m2 [expr {$x - 0.4}] [expr {$YL + 1.9}] [expr {$x + 0.4}] $YVCC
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

# trunks (Metal4, 1 um): each from its top to its lowest track
foreach n {sia sla slb sib} {
    r m4 [expr {$TRUNK($n) - 0.5}] [expr {[lindex [lsort -real $TRK($n)] 0] - 0.3}] \
        [expr {$TRUNK($n) + 0.5}] [expr {$YC + 0.4}]
}
r m4 [expr {$TRUNK(x) - 0.5}] [expr {3.2 - 0.5}] [expr {$TRUNK(x) + 0.5}] [expr {[lindex [lsort -real $TRK(x)] end] + 0.3}]
r m4 [expr {$TRUNK(y) - 0.5}] [expr {1.2 - 0.5}] [expr {$TRUNK(y) + 0.5}] [expr {[lindex [lsort -real $TRK(y)] end] + 0.3}]

# the two icoarse rows, the two icentre rows and the three ifine rows joined at the left edge (Metal4)
foreach n {icoarse icentre ifine} {
    set ys [lsort -real $TRK($n)]
    foreach y $ys { via via3 m3 m4 0.9 $y 1 1 }
    r m4 0.6 [expr {[lindex $ys 0] - 0.2}] 1.2 [expr {[lindex $ys end] + 0.2}]
}

# ---- supplies: vcc over the loads and down the left edge, vss strap on the right edge
r m2 0.3 $YVCC [expr {$X(7) + 1.0}] [expr {$YVCC + 1.5}]
r m2 0.3 0.7 1.8 [expr {$YVCC + 1.5}]
r m1 $XR 4.3 $XRE [expr {$YH + 3.58}]
r m2 $XR 4.3 $XRE [expr {$YVDD + 1.0}]
foreach y [lsort -real $RAILS] {
    r via1 [expr {$XR + 0.3}] [expr {$y - 0.1}] [expr {$XRE - 0.3}] [expr {$y + 0.1}]
}

# ---- ports
lab vcc m2 1.05 [expr {$YVCC + 0.75}]
lab vdd m2 [expr {$XR - 0.9}] $YVDD
lab vss m1 [expr {($XR + $XRE) / 2.0}] 20.0
lab ifine m3 0.4 $yF
lab icoarse m3 0.4 $yC1
lab icentre m3 0.4 $yE1

select top cell
puts stdout "vco.tcl: cell vco [box values] um"
gds write vco.gds
quit -noprompt
