# cp: the charge pump (circuits/cp.spice) with its two error amplifiers (cp_ea), drawn for ihp-sg13g2 in
# Magic.
#
#   make -o build/venv/done build/layout/cp.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan (x east, y north, um; the cell is 74.8 x 147.9 um, x 0.3 - 75.1, y 0.6 - 148.5). Six device
# rows, south (vss side) to north (vdd side), each with its tie strip (pSD to vss under an NMOS row, nSD to
# vdd in the row's n-well under a PMOS row), one Metal3 track a source/drain net under the devices and one a
# gate net over them (0.6 um pitch); each strip's Metal2 drops to its track, each gate rises to its track.
# A net with more than one track has one Metal4 vertical (0.4 um; vss and vdd 1 um), placed where its
# tracks overlap, or at the median of their centres, then moved in 0.4 um steps clear of the others; its
# tracks run on to it, and a Via3 goes only where it crosses a track of its own net (prims.tcl's track
# and vertical). So every net's wire stays near its devices: no channel of long tracks.
#   y 0.9           vdd track from rref's south end.
#   y 2.0 - 17.2    K row: the series switches (l=0.13, one a tail unit): KREF, KU x6, the A/B run's
#                   twelve (KA w=2.3 and KB w=1.45 in their tails' order), KD x6, KPB. Gates en (KA, KB),
#                   vdd (the others).
#   y 18.1 - 36.8   tail row (l=1 um units): MNREF (the reference diode, w=4), the bleed's three west
#                   units, replica RU's six, the pairs' twelve in the common-centroid run
#                   A2 B2 B2 A1 A0 B0 B0 A0 A2 B1 B2 A2 (A: pair A, UP, w=2.3; B: pair B, DN, w=1.45; the
#                   digit the code line on its gate: 0 nref, 1 rb1, 2 rb2), replica RD's six, the bleed's
#                   three east units.
#   y 37.7 - 64.2   switch row: the code logic's NMOS (IE_N, I0_N, I1_N, PR1, DR1, PR2, DR2), the switches
#                   (w=6 ng=2, two 3 um fingers) SBL, SRU1, SRU2, SA1, SB1, SB2, SA2, SRD1, SRD2, then the
#                   dum MOS capacitor CDUM (w=10 l=4).
#   y 65.1 - 85.5   EA NMOS row: EA1 (turned round: ND2O ND2 ND1O ND1 NCO NC N2 N1 NT), MNPB (the EA
#                   bias, w=0.3 l=8), EA2 (NT N1 N2 NC NCO ND1 ND1O ND2 ND2O).
#   y 87.0 - 112.5  EA PMOS row, one n-well: the logic's PMOS (IE_P, I0_P, I1_P), EA1 (turned round: PEO
#                   PE PA2O PA2 PA1O PA1 P2 P1 PT), MPPB (w=1 l=4), EA2 (PT P1 P2 PA1 PA1O PA2 PA2O PE PEO).
#   y 114.0 - 127.1 source row, one n-well: KPR KP0 KPR (w=16 ng=4, four 4 um fingers), then MPR MP0 MPR
#                   MPDR (w=48 ng=8, eight 6 um fingers).
#   y 128.0         nref track from rref's north end.
#   y 133.3 - 148.5 CC (top plate pg, bottom r) and CC2 (top gd, bottom dum), cap_cmim 14 x 14, at the
#                   west; each plate down to a Metal3 track of its own (top plate: TopMetal1 strip,
#                   TopVia1 / Via4 / Via3; bottom plate: Metal5 tab, Via4 / Via3).
#   x 74.1 - 75.1   rref (rppd w=1 l=100, bar 0), one straight strip north-south along the east edge,
#                   y 2.0 - 102.9: vdd at its south end, nref at its north end, each pad on Metal2 to its
#                   track (Metal2 over no other Metal2: the rows end 2.5 um west of it).
# Why: the pump's DN-to-UP current ratio (k = 0.60, a device ratio of pair B's tail units to pair A's)
# sets the detector's lock point in both modes, so the UP and DN tails are one common-centroid run (both
# pairs' six units share the run's centroid; each pair's two nref units are symmetric about it, the code
# units as near as the odd counts 1 and 3 allow), their series switches the same run in the K row, and
# the two switch pairs common-centroid in the switch row (SA1 SB1 SB2 SA2: pair A outside, pair B
# inside, both about one axis). The replicas RU and RD, whose tails must sit where the real tails sit,
# are beside the run on either side (in the tail, K and switch rows alike), the bleed's units at both
# ends; MNREF, the diode the tails mirror, is in the same row at the same l. MP0 sits between MPR's two
# units (common centroid: EA1 holds MPR's drain at vctl, so MP0 copies MPR's current). The three l=8 um
# NMOS that mirror nref into the amplifiers' tails (EA1's NT, MNPB, EA2's NT) are side by side, and so
# are the three l=4 um PMOS on pb (EA1's PT, MPPB, EA2's PT); each cp_ea's input pair (N1 N2, P1 P2)
# is side by side.
# Ports (the lane's floorplan, circuits/lanerx.spice's wire-load notes: pads west, the data path
# eastwards, the pump between the detector and lpf/tune): upp, upn, dnp, dnn (from hogge_pd) on their
# Metal3 gate tracks, run to the west edge and labelled there; vctl, icp_0, icp_1, en, vdd and vss on
# their Metal4 verticals' north ends, where the nets are (vctl at x 31.6, y 117.0): a wire to an edge
# would add to vctl, the net this layout keeps short, and the level above can drop onto a vertical with
# a via stack (as cml_latch's ports).
# Devices as the schematic: every m unit one device, ng fingers as the generator's nf (its w a finger's);
# cp_ea drawn flat in this cell (signoff's LVS flattens the schematic's two cp_ea instances, and matched;
# the internal nets are e1_* and e2_*). The generator's w=0.5 l=0.13 device is drawn without its strip
# vias (their Metal2 lay 0.12 um from the gate pad's, M2.b), with one Via1 low on each strip; the w=0.3
# device's strips get Metal1 to the least area (M1.d) (docs/failures/cp-layout-generator-pads.md).
# Checks (build/layout/cp.gds from `make -o build/venv/done layout`; signoff 1.4, nice -n 19, on a scratch
# configuration of kind analog with this cell alone, its three corners as signoff/vco.limits.toml's, not
# committed):
#   signoff run scratch.toml --only drc: PASS, no marker in the kit's KLayout deck (density and antenna
#     rules not run).
#   signoff run scratch.toml --only lvs: FAIL, "the schematic holds ideal elements, which can't be drawn:
#     CWV, CWD, CWR, CWA, CWB and 1 more" (circuits/cp.spice's six estimated wire loads, which this task
#     does not edit: docs/failures/cp-layout-ideal-wire-caps.md).
#   The same LVS on a scratch copy of circuits/cp.spice less those six lines: PASS, "96 devices and 10
#     ports match", port order as the configuration's; with one B tail unit's gate moved from rb1 to rb2
#     (a scratch copy of this script) it failed (sg13_lv_nmos 64 in the layout, 66 in the schematic).
#   --only pex on that copy: cp.wiring_fF = 774 (capacitance only); vctl 41 fF in all (6 fF of it to
#     vss), ta 27, tb 25, r 55, pg 59, dum 46 (the schematic's estimates: 4, 1, 1, 3, 3, 3 fF).
#   Since then (2026-12-24) the six wire loads are out of xschem/cp.sch, and signoff/loop.toml holds this
#   cell: signoff run signoff/loop.toml --only drc,lvs gave drc PASS (no marker) and lvs PASS, "96 devices
#   and 10 ports match", port order as the configuration's; with pair B's units at w=1.45 (2026-12-25) the
#   same run gave the same: drc "no violation", lvs "96 devices and 10 ports match", port order as the
#   configuration's.

# ---- the kit (stop before anything is drawn if it is not there: prims.tcl's kit) and the shared
# primitives: f, r, sqcut, lab, rppdh, track, vertical and done (layout/prims.tcl)
source [file join [file dirname [info script]] prims.tcl]
kit cp
vwidth 0.4

# ---- the devices: one entry a kind of the schematic (w per finger: the generator's w is a finger's
# width, the schematic's the total), read from the kit generator's own cells (topc 1 botc 0): the
# generator's name and parameters, the cell's box from its centre {x1 y1 x2 y2}, the source/drain
# strips' x (west to east: drain, source, drain, ...), the strips' Metal2 bottom and top, the gates'
# x, the top gate pads' Metal2 box and Metal1 box (joined by a bar where a device has more than one
# finger).
array set D {
    A {sg13_lv_nmos {w 0.5 l 0.13 nf 1} {-0.405 -0.525 0.405 0.525} {-0.255 0.255} -0.315 0.125 {0} {-0.1 0.23 0.1 0.52} {-0.215 0.27 0.215 0.48}}
    B {sg13_lv_nmos {w 4 l 1 nf 1} {-0.84 -2.275 0.84 2.275} {-0.69 0.69} -2.065 1.875 {0} {-0.39 1.98 0.39 2.27} {-0.44 2.02 0.44 2.23}}
    C {sg13_lv_nmos {w 4 l 0.13 nf 1} {-0.405 -2.275 0.405 2.275} {-0.255 0.255} -1.96 1.77 {0} {-0.1 1.98 0.1 2.27} {-0.215 2.02 0.215 2.23}}
    D {sg13_lv_nmos {w 0.3 l 8 nf 1} {-4.34 -0.425 4.34 0.425} {-4.19 4.19} -0.24 0.05 {0} {-3.89 0.13 3.89 0.42} {-3.94 0.17 3.94 0.38}}
    E {sg13_lv_nmos {w 3 l 0.13 nf 2} {-0.66 -1.775 0.66 1.775} {-0.51 0 0.51} -1.46 1.27 {-0.255 0.255} {-0.355 1.48 0.355 1.77} {-0.47 1.52 0.47 1.73}}
    F {sg13_lv_nmos {w 2.3 l 1 nf 1} {-0.84 -1.425 0.84 1.425} {-0.69 0.69} -1.215 1.025 {0} {-0.39 1.13 0.39 1.42} {-0.44 1.17 0.44 1.38}}
    G {sg13_lv_nmos {w 1.45 l 1 nf 1} {-0.84 -1.0 0.84 1.0} {-0.69 0.69} -0.79 0.6 {0} {-0.39 0.705 0.39 0.995} {-0.44 0.745 0.44 0.955}}
    H {sg13_lv_nmos {w 2.3 l 0.13 nf 1} {-0.405 -1.425 0.405 1.425} {-0.255 0.255} -1.11 0.92 {0} {-0.1 1.13 0.1 1.42} {-0.215 1.17 0.215 1.38}}
    I {sg13_lv_nmos {w 1.45 l 0.13 nf 1} {-0.405 -1.0 0.405 1.0} {-0.255 0.255} -0.685 0.495 {0} {-0.1 0.705 0.1 0.995} {-0.215 0.745 0.215 0.955}}
    J {sg13_lv_nmos {w 10 l 4 nf 1} {-2.34 -5.275 2.34 5.275} {-2.19 2.19} -5.065 4.875 {0} {-1.89 4.98 1.89 5.27} {-1.94 5.02 1.94 5.23}}
    K {sg13_lv_nmos {w 2 l 1 nf 1} {-0.84 -1.275 0.84 1.275} {-0.69 0.69} -1.065 0.875 {0} {-0.39 0.98 0.39 1.27} {-0.44 1.02 0.44 1.23}}
    L {sg13_lv_nmos {w 1 l 0.5 nf 1} {-0.59 -0.775 0.59 0.775} {-0.44 0.44} -0.565 0.375 {0} {-0.14 0.48 0.14 0.77} {-0.215 0.52 0.215 0.73}}
    P {sg13_lv_pmos {w 1 l 0.13 nf 1} {-0.715 -0.905 0.715 0.775} {-0.255 0.255} -0.46 0.27 {0} {-0.1 0.48 0.1 0.77} {-0.215 0.52 0.215 0.73}}
    Q {sg13_lv_pmos {w 4 l 0.13 nf 4} {-1.48 -2.405 1.48 2.275} {-1.02 -0.51 0 0.51 1.02} -1.96 1.77 {-0.765 -0.255 0.255 0.765} {-0.865 1.98 0.865 2.27} {-0.98 2.02 0.98 2.23}}
    R {sg13_lv_pmos {w 6 l 1 nf 8} {-5.98 -3.405 5.98 3.275} {-5.52 -4.14 -2.76 -1.38 0 1.38 2.76 4.14 5.52} -3.065 2.875 {-4.83 -3.45 -2.07 -0.69 0.69 2.07 3.45 4.83} {-5.22 2.98 5.22 3.27} {-5.27 3.02 5.27 3.23}}
    S {sg13_lv_pmos {w 1 l 4 nf 1} {-2.65 -0.905 2.65 0.775} {-2.19 2.19} -0.565 0.375 {0} {-1.89 0.48 1.89 0.77} {-1.94 0.52 1.94 0.73}}
    T {sg13_lv_pmos {w 4 l 1 nf 1} {-1.15 -2.405 1.15 2.275} {-0.69 0.69} -2.065 1.875 {0} {-0.39 1.98 0.39 2.27} {-0.44 2.02 0.44 2.23}}
    U {sg13_lv_pmos {w 2 l 0.5 nf 1} {-0.9 -1.405 0.9 1.275} {-0.44 0.44} -1.065 0.875 {0} {-0.14 0.98 0.14 1.27} {-0.215 1.02 0.215 1.23}}
}

# one device of kind k centred at (xc, yc): the first of a kind from the kit's generator, the rest
# instances of that cell
set ::cdef {}
proc place {k xc yc} {
    lassign $::D($k) dev params bb
    set x [expr {$xc + [lindex $bb 0]}]
    set y [expr {$yc + [lindex $bb 1]}]
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    if {![dict exists $::cdef $k]} {
        set extra [expr {$k eq "A" ? {viasrc 0 viadrn 0} : {}}]
        magic::gencell sg13g2::$dev u$k {*}$params m 1 topc 1 botc 0 {*}$extra
        dict set ::cdef $k [instance list celldef u$k]
    } else {
        getcell [dict get $::cdef $k]
    }
}

# Metal3 tracks are collected first (net, y, x1, x2, width) and drawn once the verticals
# are placed, so that each track of a net that has a vertical runs on to it.
set ::segs {}
set ::m4obs {}
proc seg {net y x1 x2 {w 0.3}} { lappend ::segs [list $net $y $x1 $x2 $w] }

# A tie strip (contacts over pSD, or nSD in the well) with Metal1 over it, x1..x2 at y, and a stack
# up to Metal3 at its east end (a track of its net there)
proc tiestrip {kind net x1 x2 y} {
    if {$kind eq "p"} { set c psc; set d psd } else { set c nsc; set d nsd }
    r $d [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    r $c $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    r m1 [expr {$x1 - 0.05}] [expr {$y - 0.18}] [expr {$x2 + 0.05}] [expr {$y + 0.18}]
    r m1 [expr {$x2 - 0.2}] [expr {$y - 0.18}] [expr {$x2 + 0.2}] [expr {$y + 0.18}]
    r m2 [expr {$x2 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    sqcut via1 $x2 $y
    sqcut via2 $x2 $y
    seg $net $y [expr {$x2 - 0.3}] [expr {$x2 + 0.3}]
}

# A row of devices, west to east from x0, its tie strip at y0. devs: one {kind drain gate source} a
# device. Under the devices one Metal3 track a source/drain net (0.6 um pitch, first appearance
# nearest the tie), over them one a gate net; each strip's Metal2 drops to its net's track, each
# gate (the fingers' pads joined by a bar) rises to its track. Returns the y of the next row's tie.
set ::rowbox {}
proc row {type x0 y0 devs {gap 0.6}} {
    set sdn {}
    set gn {}
    foreach d $devs {
        lassign $d k dn g sn
        foreach n [list $dn $sn] { if {$n ni $sdn} { lappend sdn $n } }
        if {$g ni $gn} { lappend gn $g }
    }
    set i 0
    foreach n $sdn { incr i; set ty($n) [expr {$y0 + 0.6 * $i}] }
    set yb [expr {$y0 + 0.6 * $i + 0.55}]
    set x $x0
    set gtop -1e9
    set ytop -1e9
    set gates {}
    foreach d $devs {
        lassign $d k dn g sn
        lassign $::D($k) dev params bb xs sbot stop gxs gm2 gm1
        set xc [expr {$x - [lindex $bb 0]}]
        set yc [expr {$yb - [lindex $bb 1]}]
        place $k $xc $yc
        set x [expr {$xc + [lindex $bb 2] + $gap}]
        set ytop [expr {max($ytop, $yc + [lindex $bb 3])}]
        set j 0
        foreach sx $xs {
            set n [expr {$j % 2 == 0 ? $dn : $sn}]
            incr j
            set ax [expr {$xc + $sx}]
            if {$k eq "A"} {
                # drawn without the generator's strip vias (their Metal2 would lie 0.12 um from the
                # gate pad's): one Via1 low on each strip, its Metal2 0.215 um below the gate pad's
                sqcut via1 $ax [expr {$yc - 0.13}]
                r m2 [expr {$ax - 0.1}] [expr {$ty($n) - 0.15}] [expr {$ax + 0.1}] [expr {$yc + 0.015}]
            } else {
                r m2 [expr {$ax - 0.1}] [expr {$ty($n) - 0.15}] [expr {$ax + 0.1}] [expr {$yc + $sbot + 0.05}]
            }
            # the 0.3 um wide device's strips are under Metal1's least area (M1.d): lengthened down
            if {$k eq "D"} { r m1 [expr {$ax - 0.15}] [expr {$yc - 0.39}] [expr {$ax + 0.15}] [expr {$yc + 0.01}] }
            sqcut via2 $ax $ty($n)
            lappend span($n) $ax
        }
        lassign $gm2 g1 g2 g3 g4
        set yp [expr {$yc + $g2}]
        if {[llength $gxs] > 1} {
            # the fingers' gate pads joined: a Metal1 bar over their Metal1, a Metal2 bar 0.22 um clear
            # of the strips' Metal2 (the gate riser starts on it)
            set b1 [expr {max($g2, $stop + 0.22)}]
            set b2 [expr {max($g4, $b1 + 0.22)}]
            r m2 [expr {$xc + $g1}] [expr {$yc + $b1}] [expr {$xc + $g3}] [expr {$yc + $b2}]
            lassign $gm1 h1 h2 h3 h4
            r m1 [expr {$xc + $h1}] [expr {$yc + $h2}] [expr {$xc + $h3}] [expr {$yc + $h4}]
            set yp [expr {$yc + $b1}]
            set g4 $b2
        }
        lappend gates [list $xc $yp $g]
        set gtop [expr {max($gtop, $yc + $g4)}]
    }
    set xend [expr {$x - $gap}]
    set j 0
    foreach n $gn { set gy($n) [expr {$gtop + 0.45 + 0.6 * $j}]; incr j }
    foreach gg $gates {
        lassign $gg xc yp n
        r m2 [expr {$xc - 0.1}] $yp [expr {$xc + 0.1}] [expr {$gy($n) + 0.15}]
        sqcut via2 $xc $gy($n)
        lappend gspan($n) $xc
    }
    foreach n $sdn {
        seg $n $ty($n) [expr {[tcl::mathfunc::min {*}$span($n)] - 0.25}] [expr {[tcl::mathfunc::max {*}$span($n)] + 0.25}]
    }
    foreach n $gn {
        seg $n $gy($n) [expr {[tcl::mathfunc::min {*}$gspan($n)] - 0.25}] [expr {[tcl::mathfunc::max {*}$gspan($n)] + 0.25}]
    }
    if {$type eq "n"} {
        tiestrip p vss [expr {$x0 - 0.3}] [expr {$xend + 0.6}] $y0
    } else {
        tiestrip n vdd [expr {$x0 - 0.3}] [expr {$xend + 0.6}] $y0
        r nwell [expr {$x0 - 1.0}] [expr {$y0 - 0.6}] [expr {$xend + 1.3}] $ytop
    }
    set ylast [expr {$gtop + 0.45 + 0.6 * ([llength $gn] - 1)}]
    lappend ::rowbox [list $x0 $y0 $xend $ylast]
    return [expr {$ylast + 0.9}]
}

# ---- floorplan constants (um)
set X0 1.5              ;# the rows' west end
set Y0 2.0              ;# the first row's tie strip
set y $Y0

# ---- the tail band: the pairs' tail units and their series switches, the replicas' beside them.
# Pair A's (UP, w=2.3) and pair B's (DN, w=1.45) twelve tail units in one common-centroid run
# A B B A A B B A A B B A; the replicas RU (west) and RD (east) either side, the bleed's units at
# both ends, the reference diode MNREF at the west end and the EA bias MNPB at the east end.
# code unit of each slot of the A/B run: 0 nref (m=2), 1 rb1 (m=1), 2 rb2 (m=3)
set run  {A2 B2 B2 A1 A0 B0 B0 A0 A2 B1 B2 A2}
set ruru {0 2 1 2 0 2}
set rdrd {2 0 2 1 2 0}
set gline {0 nref 1 rb1 2 rb2}
set kdevs {}
set tdevs {}
lappend kdevs {C sref vdd vss}
lappend tdevs {B nref nref sref}
foreach c {2 0 1} { lappend tdevs [list G tbl [dict get $gline $c] vss] }
foreach c $ruru {
    lappend kdevs [list H su$c vdd vss]
    lappend tdevs [list F tru [dict get $gline $c] su$c]
}
foreach s $run {
    set p [string index $s 0]; set c [string index $s 1]
    if {$p eq "A"} {
        lappend kdevs [list H sa$c en vss]
        lappend tdevs [list F ta [dict get $gline $c] sa$c]
    } else {
        lappend kdevs [list I sb$c en vss]
        lappend tdevs [list G tb [dict get $gline $c] sb$c]
    }
}
foreach c $rdrd {
    lappend kdevs [list H sd$c vdd vss]
    lappend tdevs [list F trd [dict get $gline $c] sd$c]
}
foreach c {2 0 2} { lappend tdevs [list G tbl [dict get $gline $c] vss] }
lappend kdevs {C spb vdd vss}
set y [row n $X0 $y $kdevs]
set y [row n $X0 $y $tdevs]

# ---- the switch row: the bleed switch, replica RU, pairs A and B common-centroid (SA1 SB1 SB2 SA2),
# replica RD; the code logic (west) and the dum MOS capacitor (east)
set sdevs {
    {A enb en vss} {A i0b icp_0 vss} {A i1b icp_1 vss} {A rb1 icp_0 nref} {A rb1 i0b vss}
    {A rb2 icp_1 nref} {A rb2 i1b vss}
    {E dum enb tbl} {E r upp tru} {E r upn tru}
    {E vctl upn ta} {E vctl dnp tb} {E dum dnn tb} {E dum upp ta}
    {E r dnp trd} {E r dnn trd}
    {J vss dum vss}
}
set y [row n $X0 $y $sdevs]

# ---- the error amplifiers (cp_ea, drawn flat): EA1 (inp r, out pg) west, EA2 (inp dum, out gd) east;
# their NMOS row, then their PMOS row with the EA bias diode MPPB and the logic's PMOS
proc ea_n {p inp out} {
    return [list [list D ${p}tn nref vss] [list L ${p}da1 $inp ${p}tn] [list L ${p}da2 vctl ${p}tn] \
        [list K ${p}dc ${p}dc vss] [list K $out ${p}dc vss] [list K ${p}dd1 ${p}dd1 vss] \
        [list K $out ${p}dd1 vss] [list K ${p}dd2 ${p}dd2 vss] [list K ${p}de ${p}dd2 vss]]
}
proc ea_p {p inp out} {
    return [list [list S ${p}tp pb vdd] [list U ${p}dd1 $inp ${p}tp] [list U ${p}dd2 vctl ${p}tp] \
        [list T ${p}da1 ${p}da1 vdd] [list T $out ${p}da1 vdd] [list T ${p}da2 ${p}da2 vdd] \
        [list T ${p}dc ${p}da2 vdd] [list T ${p}de ${p}de vdd] [list T $out ${p}de vdd]]
}
# EA1's list turned round, so that the three l=8 um tails (EA1's NT, MNPB, EA2's NT) and the three l=4 um
# PMOS (EA1's PT, MPPB, EA2's PT) sit side by side
set y [row n $X0 $y [concat [lreverse [ea_n e1_ r pg]] {{D pb nref spb}} [ea_n e2_ dum gd]]]
set y [row p $X0 [expr {$y + 0.6}] [concat {{P enb en vdd} {P i0b icp_0 vdd} {P i1b icp_1 vdd}} \
    [lreverse [ea_p e1_ r pg]] {{S pb pb vdd}} [ea_p e2_ dum gd]]]

# ---- the PMOS sources: series switches KPR KP0 KPR, then MPR MP0 MPR (MP0 between the replica's two
# units, common centroid), then the dummy source MPDR
set y [row p $X0 [expr {$y + 0.6}] {
    {Q spr vss vdd} {Q sp0 enb vdd} {Q spr vss vdd}
    {R r pg spr} {R vctl pg sp0} {R r pg spr} {R dum gd vdd}
}]

# ---- the Miller capacitors CC (top pg, bottom r) and CC2 (top gd, bottom dum), cap_cmim 14 x 14, north
# of the rows. Each top plate comes down through a TopVia1 / Via4 / Via3 stack south of the capacitor
# (TopMetal1 strip), each bottom plate through a Metal5 tab and Via4 / Via3; each on a Metal3 track of its
# own height, on to its net's vertical.
proc cmim {name x y top ytop bot ybot} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::cap_cmim $name w 14 l 14
    set xt [expr {$x + 3.6}]
    set xb [expr {$x + 11.6}]
    set yt [expr {$y + $ytop}]
    set ybt [expr {$y + $ybot}]
    r metal6 [expr {$xt - 1.0}] [expr {$yt - 0.9}] [expr {$xt + 1.0}] [expr {$y + 1.8}]
    r metal5 [expr {$xt - 0.7}] [expr {$yt - 0.7}] [expr {$xt + 0.7}] [expr {$yt + 0.7}]
    sqcut via5 $xt $yt 0.62
    r metal4 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
    lappend ::m4obs [list [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]]
    sqcut via4 $xt $yt
    sqcut via3 $xt $yt
    seg $top $yt [expr {$xt - 0.3}] [expr {$xt + 0.3}]
    r metal5 [expr {$xb - 0.7}] [expr {$ybt - 0.7}] [expr {$xb + 0.7}] [expr {$y + 0.5}]
    r metal4 [expr {$xb - 0.3}] [expr {$ybt - 0.3}] [expr {$xb + 0.3}] [expr {$ybt + 0.3}]
    lappend ::m4obs [list [expr {$xb - 0.3}] [expr {$ybt - 0.3}] [expr {$xb + 0.3}] [expr {$ybt + 0.3}]]
    sqcut via4 $xb $ybt
    sqcut via3 $xb $ybt
    seg $bot $ybt [expr {$xb - 0.3}] [expr {$xb + 0.3}]
}
# ---- rref (rppd w=1 l=100, bar 0, as the generator draws it: north-south) along the east edge, from the
# first row's tie up: vdd at its south end on Metal2 down to a track under the rows, nref at its north
# end on Metal2 up to a track over the source row
set xr 0
foreach b $::rowbox { set xr [expr {max($xr, [lindex $b 2] + 2.5)}] }
box values [f $xr]um [f $Y0]um [f $xr]um [f $Y0]um
magic::gencell sg13g2::rppd xrref w 1 l 100 bar 0 guard 0
set xrp [expr {$xr + 0.5}]
set ynref $y
foreach {net yp yt} [list vdd [expr {$Y0 + 0.19}] [expr {$Y0 - 1.1}] nref [expr {$Y0 + 100.67}] $ynref] {
    r m2 [expr {$xrp - 0.25}] [expr {$yp - 0.25}] [expr {$xrp + 0.25}] [expr {$yp + 0.25}]
    r m2 [expr {$xrp - 0.2}] [expr {min($yp, $yt) - 0.15}] [expr {$xrp + 0.2}] [expr {max($yp, $yt) + 0.15}]
    sqcut via2 $xrp $yt
    seg $net $yt [expr {$xrp - 0.3}] [expr {$xrp + 0.3}]
}
set ycap [expr {$ynref + 5.3}]
cmim xcc $X0 $ycap pg -4.6 r -1.2
cmim xcc2 [expr {$X0 + 18.2}] $ycap gd -3.4 dum -2.2
set ytopcell [expr {$ycap + 15.2}]

# ---- the verticals: one Metal4 vertical a net that has more than one track (vss and vdd 1 um, the rest
# 0.4 um), each placed where its tracks overlap (or at the median of their centres), moved in 0.4 um steps
# to the nearest x clear of every vertical and capacitor pad it would meet; every track of such a net runs
# on to it. Short tracks on the tail nodes, vctl, r, pg and the rest, not a channel's long ones.
set byn [dict create]
foreach s $::segs { dict lappend byn [lindex $s 0] $s }
set nets {}
dict for {n ss} $byn {
    if {[llength $ss] < 2} { continue }
    set ys {}
    foreach s $ss { lappend ys [lindex $s 1] }
    lappend nets [list $n [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
}
set order {vss vdd}
foreach p [lsort -real -decreasing -index 1 $nets] {
    if {[lindex $p 0] ni $order} { lappend order [lindex $p 0] }
}
set placed $::m4obs
set vxs [dict create]
foreach n $order {
    set ss [dict get $byn $n]
    set w [expr {$n in {vss vdd} ? 1.0 : 0.4}]
    set x1s {}; set x2s {}; set cs {}; set ys {}
    foreach s $ss {
        lassign $s - ty x1 x2
        lappend x1s $x1; lappend x2s $x2; lappend cs [expr {($x1 + $x2) / 2.0}]; lappend ys $ty
    }
    set lo [tcl::mathfunc::max {*}$x1s]
    set hi [tcl::mathfunc::min {*}$x2s]
    if {$lo + $w <= $hi} {
        set want [expr {($lo + $hi) / 2.0}]
    } else {
        set cs [lsort -real $cs]
        set want [lindex $cs [expr {[llength $cs] / 2}]]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set got ""
    for {set k 0} {$k < 800} {incr k} {
        set x [f [expr {$want + 0.4 * (($k + 1) / 2) * ($k % 2 ? 1 : -1)}]]
        if {$x - $w / 2.0 < 0.5} { continue }
        set ok 1
        foreach o $placed {
            lassign $o ox1 oy1 ox2 oy2
            if {$oy1 > $y2 + 0.4 || $oy2 < $y1 - 0.4} { continue }
            if {$x + $w / 2.0 + 0.4 > $ox1 && $x - $w / 2.0 - 0.4 < $ox2} { set ok 0; break }
        }
        if {$ok} { set got $x; break }
    }
    if {$got eq ""} { fail "no place for the vertical of $n" }
    dict set vxs $n [list $got $w $y1 $y2]
    lappend placed [list [expr {$got - $w / 2.0}] $y1 [expr {$got + $w / 2.0}] $y2]
}
# the single-track inputs from the detector (west: the data path) run to the west edge
set west {upp upn dnp dnn}
foreach s $::segs {
    lassign $s n ty x1 x2 w
    if {[dict exists $vxs $n]} {
        lassign [dict get $vxs $n] xv wv
        set x1 [expr {min($x1, $xv - $wv / 2.0 - 0.1)}]
        set x2 [expr {max($x2, $xv + $wv / 2.0 + 0.1)}]
    }
    if {$n in $west} { set x1 0.3 }
    track $n $x1 $x2 $ty $w
}
dict for {n v} $vxs {
    lassign $v xv wv y1 y2
    vertical $n $xv $y1 $y2 $wv
}

# ---- ports: labels on metal in this cell; the detector's inputs on their tracks at the west edge, the
# rest on their verticals' north ends
foreach n $west {
    foreach s $::segs { if {[lindex $s 0] eq $n} { lab $n m3 0.5 [lindex $s 1] } }
}
foreach n {vctl icp_0 icp_1 en vdd vss} {
    lassign [dict get $vxs $n] xv wv
    set ys {}
    foreach s [dict get $byn $n] { lappend ys [lindex $s 1] }
    lab $n m4 $xv [expr {[tcl::mathfunc::max {*}$ys]}]
    puts stdout [format "cp.tcl: port %s on Metal4 at (%.2f, %.2f)" $n $xv [tcl::mathfunc::max {*}$ys]]
}
foreach b $::rowbox name {K tail switch ea_n ea_p sources} {
    puts stdout [format "cp.tcl: row %-7s x %.2f - %.2f, y %.2f - %.2f" $name {*}[lrange $b 0 0] [lindex $b 2] [lindex $b 1] [lindex $b 3]]
}
puts stdout [format "cp.tcl: %d tracks, %d verticals" [llength $::segs] [dict size $vxs]]

done cp
