# clkbuf: the VCO's I and Q clock buffers (circuits/clkbuf.spice), drawn for ihp-sg13g2 in Magic.
#
#   make build/layout/clkbuf.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan (x east, y north, um; 21.6 x 51.57 um). Three npn13G2 columns at 6.7 um (the substrate
# implants abut): pair x 3.35, follower x 10.05, sink x 16.75. Seven rows, bottom to top; the Q half
# (rows 5-7) is the mirror image of the I half (rows 1-3) about y = 25.785:
#   1  y 3.78   row In:  qpi1 (base ip, collector ci_n) | qfi2 (base ci_n, emitter cki_n) | qsi2
#   2  y 11.115 row It:  qti (x 3.35, y 10.89) | rli1 (ci_n, south) and rli2 (ci_p, north), rppd
#               standing north-south at x 7.2-9.2, their vcc heads at the row's middle | reti east-west
#               (x 9.9-13.16) | resi2 (south) and resi1 (north) standing at x 15.9-16.9
#   3  y 18.45  row Ip:  qpi2 (base in, collector ci_p) | qfi1 (cki_p) | qsi1: row In's mirror image
#               about the tail row
#   4  y 25.56  the reference: qref (x 17.2); rref east-west along y 24.18-24.68 (x 0.18-13.84, vcc at
#               its west head, nb at its east head); rer east-west (x 9.8-13.76, y 25.61-26.11, qref's
#               emitter at its east head, vss at its west head, on Metal1 up to row 5's rings)
#   5-7 y 33.12, 40.455, 47.79: rows Qp (qn -> ckq_p), Qt (qtq, rlq1, rlq2, retq, resq1, resq2),
#               Qn (qp -> ckq_n): the I rows' images
#   west edge: the vcc spine (Metal4 and Metal5, x 0-1.6) from the south to the north edge, the pin
#               at its north end; the inputs' Metal2 lines run under it to the edge, the pins at x 0.3.
#   east edge: the vss strap (Metal1 x 19.9-21.6, Metal2 x 20.1-21.6), the pin at its south end; the
#               outputs' Metal3 lines cross it to the edge.
# Why: in each row In, Ip, Qp, Qn the pair's collector faces the tail row and so does the follower's
# base (the follower and the sink are turned upside down against the pair), so each collector net
# (ci_n, ci_p, cq_n, cq_p) is one straight Metal2 line (5.3 um) from the pair's collector to the
# follower's base and one 1.5 um Metal2 riser to its load's head just inside the tail row. The load
# stands no nearer (0.9 um from the follower's TRANS, npnG2.d1). The follower's emitter goes east on
# Metal3 over the sink's collector (its own net) to the output pin at the east edge: each output's
# wire is the follower-to-edge run only, 12.35 um (printed below). Collector and base are taken off
# the kit cell on Metal1 risers away from the emitter, not on hbt's Metal2 strips 0.24 um from the
# emitter's Metal2. Both pairs are mirror symmetric about their tail (rows In and Ip about y 11.115,
# Qp and Qn about y 40.455): the two sides of every pair, load, follower, sink and sink resistor are
# mirror images, so p and n wires are equal in length and shape; the Q half is the mirror image of
# the I half, so the I and Q clocks see the same wiring and I/Q skew comes from their loads only.
# The tail rows hold each half's tail with its degeneration (the tail's emitter on Metal2 to reti),
# the loads (between the pair's and the follower's columns) and the sink resistors (each sink's
# emitter on a Metal3 riser to its resi). Each tail's collector joins both pair emitters on a Metal3
# trunk (x 2.25-2.75). The mirrors' bias nb is one Metal4 trunk (x 17.7-18.1) over the sink column
# from the south to the north edge, which every sink's base, each tail row's Metal4 bar from its
# tail's base and the reference reach; it runs on past the outer sinks to both edges, so that it
# crosses each of the four output lines once (cki_p and ckq_p on its way to the reference). The
# reference sits alone between the halves, so that neither half holds a device the other lacks. No
# clock is routed in the cell beyond the outputs.
# Substrate: every HBT's substrate ring is contacted and tied in Metal1 (npn, as hbt does), the rings
# of each row joined in Metal1, the pair column's to the tail's, and the sink column's run into the
# vss strap.
# Currents (kit LEF: Metal1 1 mA/um, Metal2-5 2 mA/um, 0.4 mA a cut; 4.3 mA from vcc): the vcc spine
# is 1.6 um of Metal4 and of Metal5 (6.4 mA); each follower's collector (0.62 mA) on a 0.72 um Metal1
# riser, two Via1 and two Via2 to a 0.6 um Metal3 bar west to the spine (two Via3, two Via4); each
# load's vcc head (0.82 mA while its side conducts) on four Via2, a Metal3 step outwards, four Via3
# and four Via4 to a 0.45 um Metal5 bar (0.9 mA) west to the spine; the vss strap has 1.7 um of
# Metal1 (2.2 um beside the sinks' rings) and 1.5 um of Metal2 (4.7 mA), fed in each tail row by a
# 1 um Metal2 bar (2.1 mA) from reti's and both resi's heads. A pair collector (0.41 mA average,
# 0.82 mA while switched) has four Via1 on a 0.72 um riser; a tail's collector three Via1 and three
# Via2 onto its 0.5 um Metal3 trunk; a tail's emitter a 0.41 um Metal2 bar to reti; each sink's
# emitter (0.62 mA) two columns of Via2, a 0.5 um Metal3 riser and two Via2 on its resi's head; each
# sink's collector two Via1 and two Via2.
# Devices are exactly the schematic's: HBTs from the kit's npn13G2 (Nx = 1), rppd from the kit's
# generator with bar 0, no guard and no bends. Magic writes rppd without EXTBlock (layout/extblock.py
# adds it); its GDS writer leaves feedback on the substrate rings' contact strips, where the contacts
# drawn here sit on the kit cell's ring (parent and child disagree on CIF for pSD); the pSD it writes
# is the union, which the kit's deck passes.

source [file join [file dirname [info script]] prims.tcl]
kit clkbuf

# ---- floorplan constants (um)
set XP 3.35                     ;# pair column
set XF [expr {$XP + 6.7}]       ;# follower column
set XS [expr {$XF + 6.7}]       ;# sink column
set XE 21.6                     ;# east edge (vss strap to here)
set XL 8.2                      ;# the loads' axis
set XR [expr {$XS - 0.35}]      ;# the sinks' resi
set XN 17.9                     ;# nb trunk
set XV 1.0                      ;# the vcc bars' stacks on the spine
set XQ 17.2                     ;# qref
set D 7.335                     ;# a pair's row from its tail row
set YI [expr {3.78 + $D}]       ;# I tail row (the I half's axis)
set YM [expr {$YI + $D + 7.11}] ;# qref
set YA [expr {$YM + 0.225}]     ;# the axis between the halves
set YQ [expr {2 * $YA - $YI}]   ;# Q tail row
set YTOP [expr {2 * $YA}]

# ---- a frame: y = OY + SY * v, so that one drawing serves a row and its mirror image
set OY 0.0
set SY 1
proc frame {oy sy} { set ::OY $oy; set ::SY $sy }
proc V {v} { return [expr {$::OY + $::SY * $v}] }
proc R {layer x1 v1 x2 v2} {
    set a [V $v1]; set b [V $v2]
    r $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}
proc Via {cut lo hi x v {nx 1} {ny 1}} { via $cut $lo $hi $x [V $v] $nx $ny }
# one cut alone (drawn 0.2 um as hbt's; Magic writes the kit's 0.19 um cut), its pads drawn by the caller
proc cut {layer x v} { R $layer [expr {$x - 0.1}] [expr {$v - 0.1}] [expr {$x + 0.1}] [expr {$v + 0.1}] }

# the kit's npn13G2 at (x, v) in the frame, o = 1 with its collector towards +v, o = -1 with its base
# towards +v (the cell mirrored about its centre line), its substrate ring contacted and tied in
# Metal1 as hbt's; ecols: the x offsets of the columns of three Via2 on the emitter under a Metal3
# pad (hbt's pad is {-0.41 0 0.41}; none for an emitter taken on Metal2). Collector and base are
# not taken up on hbt's Metal2 strips, which lie 0.24 um from the emitter's Metal2 (about 0.2 fF
# each): each is carried on Metal1 away from the emitter to its own Via1 (riser, below).
proc npn {x v o ecols} {
    box 0 0 0 0
    if {$::SY * $o > 0} {
        getcell npn13G2 child 0 0 parent [f $x]um [f [V $v]]um
    } else {
        getcell npn13G2 v child 0 0 parent [f $x]um [f [V $v]]um
    }
    select clear
    set b [expr {$v - 3.13 * $o}]; set t [expr {$v + 3.58 * $o}]
    R m1 [expr {$x - 3.15}] $b [expr {$x + 3.15}] [expr {$b + 0.5 * $o}]
    R m1 [expr {$x - 3.15}] [expr {$t - 0.5 * $o}] [expr {$x + 3.15}] $t
    R m1 [expr {$x - 3.15}] $b [expr {$x - 2.65}] $t
    R m1 [expr {$x + 2.65}] $b [expr {$x + 3.15}] $t
    R psc [expr {$x - 3.0}] [expr {$v - 2.96 * $o}] [expr {$x + 3.0}] [expr {$v - 2.8 * $o}]
    R psc [expr {$x - 3.0}] [expr {$v + 3.25 * $o}] [expr {$x + 3.0}] [expr {$v + 3.41 * $o}]
    R psc [expr {$x - 2.98}] [expr {$v - 2.5 * $o}] [expr {$x - 2.82}] [expr {$v + 2.9 * $o}]
    R psc [expr {$x + 2.82}] [expr {$v - 2.5 * $o}] [expr {$x + 2.98}] [expr {$v + 2.9 * $o}]
    if {[llength $ecols]} {
        set x1 [expr {$x + [tcl::mathfunc::min {*}$ecols] - 0.19}]
        set x2 [expr {$x + [tcl::mathfunc::max {*}$ecols] + 0.19}]
        R m3 $x1 [expr {$v - 0.6}] $x2 [expr {$v + 0.6}]
        foreach dx $ecols {
            foreach dy {-0.41 0 0.41} {
                cut via2 [expr {$x + $dx}] [expr {$v + (-0.005 + $dy) * $o}]
            }
        }
    }
}
# a stack of single cuts from Metal1 (a riser's end) up to Metal`top` at (x, v), with 0.4 um landings
# between (the top metal is the wire that the caller draws there)
proc stack {x v top} {
    set m {m1 m2 m3 m4 m5}
    set c {via1 via2 via3 via4}
    for {set k 1} {$k < $top} {incr k} {
        if {$k < $top - 1} {
            R [lindex $m $k] [expr {$x - 0.2}] [expr {$v - 0.2}] [expr {$x + 0.2}] [expr {$v + 0.2}]
        }
        cut [lindex $c [expr {$k - 1}]] $x $v
    }
}
# rppd standing north-south in the frame, poly from v1 to v1 + l + 0.86 (either way), x from x
proc rppdv {name x v1 w l} {
    set a [V $v1]; set b [V [expr {$v1 + $l + 0.86}]]
    box [f $x]um [f [expr {min($a, $b)}]]um [f $x]um [f [expr {min($a, $b)}]]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select clear
}

# wire lengths of the collector and output nets (um of Metal2 and Metal3, along each piece)
proc wl {net layer x1 v1 x2 v2} {
    global len
    R $layer $x1 $v1 $x2 $v2
    if {![info exists len($net)]} { set len($net) 0.0 }
    set dx [expr {abs($x2 - $x1)}]; set dy [expr {abs($v2 - $v1)}]
    set len($net) [expr {$len($net) + ($dx > $dy ? $dx : $dy)}]
}

# ---- a pair's row in its frame (+v towards the tail row): pair, follower, sink; names of its input,
# its collector net and its output. The kit cell's bars: collector v 1.01..1.25 and base -1.26..-1.02
# for o = 1 (x +-0.925 and +-0.975), the mirror image for o = -1; emitter Metal2 +-0.925, -0.785..0.77.
proc row {inp col out} {
    global XP XF XS XE XL XR XN XV
    npn $XP 0 1 {-0.41 0 0.41}
    npn $XF 0 -1 {-0.41 0 0.41}
    npn $XS 0 -1 {-0.41 0}
    # the rings joined: pair to follower, follower to sink, pair to the tail row's ring
    R m1 [expr {$XP + 3.15}] -3.13 [expr {$XF - 3.15}] 3.13
    R m1 [expr {$XF + 3.15}] -3.58 [expr {$XS - 3.15}] 3.13
    R m1 [expr {$XP - 3.15}] 3.58 [expr {$XP + 3.15}] 3.98
    # input: the pair's base carried down at its west end (Metal1), Metal2 west to the edge
    R m1 [expr {$XP - 0.86}] -1.805 [expr {$XP - 0.54}] -1.02
    Via via1 m1 m2 [expr {$XP - 0.7}] -1.65
    R m2 0 -1.8 [expr {$XP - 0.545}] -1.5
    lab $inp m2 0.3 [V -1.65]
    # collector net: the pair's collector up at its east end (2 x 2 Via1), the follower's base up at
    # its west end (one Via1), one Metal2 line between them and a riser to the load's head
    R m1 [expr {$XP + 0.18}] 1.01 [expr {$XP + 0.9}] 2.31
    Via via1 m1 m2 [expr {$XP + 0.54}] 1.95 2 2
    R m1 [expr {$XF - 0.86}] 1.02 [expr {$XF - 0.54}] 2.105
    Via via1 m1 m2 [expr {$XF - 0.7}] 1.95
    wl $col m2 [expr {$XP + 0.9}] 1.8 [expr {$XF - 0.545}] 2.1
    wl $col m2 [expr {$XL - 0.15}] 2.1 [expr {$XL + 0.15}] 3.6
    # the pair's emitter (tail): its pad carried west onto the Metal3 trunk
    R m3 [expr {$XP - 1.15}] -0.6 $XP 0.6
    # vcc: the follower's collector down at its west end (two Via1, two Via2), a Metal3 bar west to
    # the spine
    R m1 [expr {$XF - 0.86}] -2.755 [expr {$XF - 0.14}] -1.01
    Via via1 m1 m2 [expr {$XF - 0.5}] -2.6 2 1
    Via via2 m2 m3 [expr {$XF - 0.5}] -2.6 2 1
    R m3 0.2 -2.9 [expr {$XF - 0.135}] -2.3
    Via via3 m3 m4 $XV -2.6 2 1
    Via via4 m4 m5 $XV -2.6 2 1
    # output: from the follower's emitter pad down and east over the sink's collector to the edge;
    # the sink's collector down to it (two Via1, two Via2)
    wl $out m3 [expr {$XF + 0.1}] -0.6 [expr {$XF + 0.6}] -2.0
    wl $out m3 [expr {$XF + 0.6}] -2.0 $XE -1.5
    R m1 [expr {$XS - 0.36}] -1.905 [expr {$XS + 0.36}] -1.01
    Via via1 m1 m2 $XS -1.75 2 1
    Via via2 m2 m3 $XS -1.75 2 1
    lab $out m3 [expr {$XE - 0.3}] [V -1.75]
    # the sink's emitter up to its resi's head in the tail row
    R m3 [expr {$XS - 0.6}] 0 [expr {$XS - 0.1}] 3.745
    R m3 [expr {$XR - 0.4}] 3.3 [expr {$XR + 0.4}] 3.745
    cut via2 [expr {$XR - 0.205}] 3.525
    cut via2 [expr {$XR + 0.205}] 3.525
    # the sink's base up at its east end to the nb trunk (Via1, Via2, Via3)
    R m1 [expr {$XS + 0.75}] 1.02 [expr {$XN + 0.16}] 2.11
    stack $XN 1.95 4
}

# ---- a tail row in its half's frame (+v towards the row p): the tail, both loads, reti, both resi
proc tailrow {rtl rln rlp rsn rsp} {
    global XP XL XR XN XE XV
    # the tail, its bars 0.225 lower than a pair's (collector 0.785..1.025, base -1.485..-1.245)
    npn $XP -0.225 1 {}
    # collector up at its west end (three Via1, three Via2) onto the Metal3 trunk of both pair emitters
    R m1 [expr {$XP - 1.01}] 0.785 [expr {$XP - 0.69}] 2.365
    foreach {c lo hi} {via1 m1 m2 via2 m2 m3} { Via $c $lo $hi [expr {$XP - 0.85}] 1.8 1 3 }
    R m3 [expr {$XP - 1.1}] [expr {-$::D - 0.4}] [expr {$XP - 0.6}] [expr {$::D + 0.4}]
    # base down at its east end, up to Metal4 and a Metal4 bar along the row's middle to the trunk
    R m1 [expr {$XP + 0.7}] -2.0 [expr {$XP + 1.36}] -1.245
    stack [expr {$XP + 1.2}] -1.85 4
    R m4 [expr {$XP + 1.0}] -2.1 [expr {$XP + 1.4}] 0.15
    R m4 [expr {$XP + 1.0}] -0.15 $XN 0.15
    # tail's emitter (its Metal2) east to reti's west head: 0.41 um (0.82 mA), 0.24 um from the heads
    R m2 [expr {$XP + 0.7}] -0.205 10.2 0.205
    set a [V -1.0]; set b [V 1.0]
    rppdh $rtl 9.9 [expr {min($a, $b)}] 2 2.4
    # loads: standing, heads ci at the outer ends, vcc at the inner ends (v -0.63, 0.63), each on
    # Metal3 0.67 um outwards (clear of the nb bar) and up to a Metal5 bar west to the spine
    rppdv $rln 7.2 -4.0 2 2.7
    rppdv $rlp 7.2 0.44 2 2.7
    foreach s {-1 1} {
        Via via2 m2 m3 $XL [expr {0.63 * $s}] 4 1
        R m3 7.43 [expr {0.475 * $s}] 8.97 [expr {1.5 * $s}]
        Via via3 m3 m4 $XL [expr {1.3 * $s}] 4 1
        Via via4 m4 m5 $XL [expr {1.3 * $s}] 4 1
        R m5 0 [expr {1.0 * $s}] 9.0 [expr {1.45 * $s}]
    }
    # vss: reti's east head and both resi's inner heads on a Metal2 bar to the east strap
    R m2 12.8 -0.5 $XE 0.5
    rppdv $rsn [expr {$XR - 0.5}] -4.0 1 1.6
    rppdv $rsp [expr {$XR - 0.5}] 1.54 1 1.6
    R m2 [expr {$XR - 0.43}] -1.915 [expr {$XR + 0.43}] 1.915
}

# ---- a half: its tail row at yc, mirrored (m = -1) for Q
proc half {yc m names} {
    global D
    lassign $names inn inp con cop outn outp rtl rln rlp rsn rsp
    frame [expr {$yc - $m * $D}] $m
    row $inn $con $outn
    frame [expr {$yc + $m * $D}] [expr {-$m}]
    row $inp $cop $outp
    frame $yc $m
    tailrow $rtl $rln $rlp $rsn $rsp
}
half $YI 1 {ip in ci_n ci_p cki_n cki_p reti rli1 rli2 resi2 resi1}
half $YQ -1 {qp qn cq_n cq_p ckq_n ckq_p retq rlq1 rlq2 resq2 resq1}

# ---- the reference between the halves
frame $YM 1
npn $XQ 0 1 {-0.41}
# qref's collector and base (both nb) carried up and down at x XN onto the trunk
R m1 [expr {$XN - 0.16}] 1.01 [expr {$XN + 0.16}] 2.11
stack $XN 1.95 4
R m1 [expr {$XN - 0.16}] -2.11 [expr {$XN + 0.16}] -1.02
stack $XN -1.95 4
# rref: vcc at its west head (a stack up to the spine), nb at its east head (Metal2 to qref's base
# stack)
lassign [rppdh rref 0.18 [expr {$YM - 1.38}] 0.5 12.8] rw re ry
R m2 [expr {$rw - 0.25}] -1.38 [expr {$rw + 0.25}] -0.88
R m3 [expr {$rw - 0.25}] -1.38 [expr {$rw + 0.25}] -0.88
R m4 [expr {$rw - 0.25}] -1.38 [expr {$rw + 0.25}] -0.88
cut via2 $rw -1.13
cut via3 $rw -1.13
cut via4 $rw -1.13
R m2 [expr {$re - 0.15}] -2.1 [expr {$re + 0.15}] -0.95
R m2 [expr {$re - 0.15}] -2.1 [expr {$XN + 0.25}] -1.8
# rer: qref's emitter (Metal3) west to its east head, vss at its west head (Metal1 up to row Qp's ring)
lassign [rppdh rer 9.8 [expr {$YM + 0.05}] 0.5 3.1] ew ee ey
R m2 [expr {$ee - 0.25}] 0.05 [expr {$ee + 0.25}] 0.55
cut via2 $ee 0.3
R m2 [expr {$ew - 0.25}] 0.05 [expr {$ew + 0.25}] 0.55
R m3 [expr {$ee - 0.25}] 0.05 $XQ 0.55
R m1 [expr {$ew - 0.14}] 0.07 [expr {$ew + 0.14}] [expr {$YQ - $D - 3.45 - $YM}]
frame 0.0 1

# ---- the trunks and straps: nb (Metal4), vcc (Metal4 and Metal5 at the west edge), vss (east edge)
r m4 [expr {$XN - 0.2}] 0 [expr {$XN + 0.2}] $YTOP
r m4 0 0 1.6 $YTOP
r m5 0 0 1.6 $YTOP
r m1 [expr {$XS + 3.15}] 0 $XE $YTOP
r m2 [expr {$XS + 3.35}] 0 $XE $YTOP
for {set y 1.0} {$y < $YTOP - 0.5} {set y [expr {$y + 2.5}]} {
    via via1 m1 m2 [expr {($XS + 3.35 + $XE) / 2.0}] $y 3 2
}
lab vcc m5 0.8 [expr {$YTOP - 0.5}]
lab vss m2 [expr {($XS + 3.35 + $XE) / 2.0}] 0.5

foreach net {ci_n ci_p cq_n cq_p cki_n cki_p ckq_n ckq_p} {
    puts stdout [format "clkbuf.tcl: %s routed %.2f um" $net $len($net)]
}
done clkbuf
