# cml_latch: the HBT CML D latch (circuits/cml_latch.spice), drawn for ihp-sg13g2 in Magic.
#
#   make build/layout/cml_latch.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan (x east, y north, um; the cell is 63.2 x 15.5 um; XC = 31.93 is its axis, the centre of
# rref; row A's devices are centred on YA = 4.76, row B's on YB = 11.87):
#   y 0.4 - 0.9   rref, rppd w=0.5 l=62, one straight strip along the south edge (x 0.5 - 63.4): vcc
#                 at its west end, nbias at its east end. Its 62.9 um of poly set the cell's width.
#   row A (YA)    the tail mirror, 9 npn13G2 at 6.7 um: qtail x4, qref, qtail x4, qref at XC, so the
#                 eight units share its centroid. Bases on one Metal2 line (nbias) under the row, on
#                 east to rref's nbias end; qref's collector joins it by a Metal2 loop beside its
#                 emitter; the eight collectors take Via2 onto the tail track (Metal3) over the row;
#                 each emitter a Metal2 tab and Via1 onto its ring's Metal1; a vss strap (Metal2) on
#                 the rings' south band.
#   band          Metal3 tracks et (YA + 2.5) and ex (YA + 3.7), the clock pair's collectors, reached
#                 by Metal4 stubs from the emitters above; Metal1 joining row A's and row B's rings.
#   row B (YB)    from west: qc1 (XC - 21.1), rl1, qt1 qx1 qx2 qt2 (XC - 10.05 .. XC + 10.05), rl2,
#                 qc2 (XC + 21.1).
#   y 14.7 - 15.7 vcc strap (Metal5) over row B's north edge; a Metal3 vertical down the west edge
#                 to rref.
# Why, the pairs: the tracking and cross-coupled pairs (qt1 qx1 qx2 qt2, abutting at 6.7 um) are
# point-symmetric about (XC, YB + 0.225): qt1 and qx1 are drawn as the kit's cell stands (collector
# north, base south), qx2 and qt2 turned 180 degrees (collector south, base north; 0.45 um higher, so
# that every ring lies on one line). So every collector and base of qn is on one line north of the
# emitters (YB + 1.7) and every one of qp on its image south of them (YB - 1.25): qn is one straight
# Metal2 wire from rl1's pad through the collectors of qt1 and qx1 to the base of qx2, qp its image
# from the base of qx1 through the collectors of qx2 and qt2 to rl2, with no via and no crossing;
# the cross-coupling is the two wires' own ends. The two are equal in length by construction (the
# script prints them). rl1 and rl2 (rppd w=1 l=2.5, east-west) are each other's image, each in line
# with its wire. The collectors and bases are not taken up on hbt's pads (0.24 um from the emitter's
# Metal2, most of the first drawing's output capacitance): each strip's Metal1 runs on away from the
# emitter to a Via1 on the wire. A ring that an output wire crosses keeps its contacts and Metal1 on
# its south band and the south ends of its sides only, so that no Metal1 lies under the wires.
# The clock pair (turned: collectors south to the band, bases north) are mirror images about x = XC,
# each beside the pair whose emitters it takes (qc1 and et west, qc2 and ex east); ckp and ckn are
# on their bases, and their emitters take the tail by Metal4 down to the tail track. There is no
# clock wire in the cell.
# Why, the ports: labelled where the devices are (dp, dn, ckp, ckn on the bases' Metal2 pads, qn
# and qp on their wires, vcc on the strap, vss on the south strap), not drawn out to the edges: a
# wire to an edge would add to the very nets that are the point of the layout, and the level above
# can drop onto them with a via stack. dp is south of the pairs (qt1's base) and dn north (qt2's);
# qn runs over the west half and qp over the east half: the price of the via-free cross-coupling.
# Substrate: every HBT's ring carries contacts tied by Metal1 (hbt's in row A, the same drawn here
# for row B's, turned or not); row A's rings are joined to each other, row B's to row A's by Metal1
# across the band, and row A's south band takes the vss strap.
# Metal for the currents (the kit's LEF: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a cut):
# the tail (0.43 mA) on a 0.3 um Metal3 track and 0.6 um Metal4 verticals, two Via3 at each end; et
# and ex (up to 0.43 mA) on 0.3 um Metal3 and 0.5 um Metal4, two cuts at every via; each collector
# two Via1; each output wire 0.3 um of Metal2 (0.6 mA) where its load's current runs, 0.2 um on to
# the cross-coupled base; vcc (0.49 mA) a 1 um Metal5 strap with two cuts a via at each load; vss a
# 0.5 um Metal2 strap with a Via1 every 2 um on the rings' Metal1.

source [file join [file dirname [info script]] prims.tcl]
kit cml_latch

# ---- floorplan constants (um)
set P 6.7               ;# npn13G2 pitch in a row (the substrate implants abut)
set H 7.11              ;# row pitch (row A's and row B's implants abut)
set X0 0.5              ;# rref's west end
set YR 0.4              ;# rref's south edge
set RL 62.0             ;# rref's length
set GAP 0.35            ;# a resistor's pSD (and EXTBlock) to an HBT's pSD (EXTB.c: 0.31)
set LL 2.5              ;# the loads' length (w = 1)
set XO 0.56             ;# qt1's and qt2's collector Via1 off their centres, towards their loads
set XB 0.8              ;# qx1's and qx2's base Via1 off their centres, towards the axis
set YCV 1.7             ;# row B: normal cells' collector Via1 and turned cells' base Via1, above YB
set YBV [expr {0.45 - $YCV}]                 ;# their images: normal bases, turned collectors
set XC [expr {$X0 + ($RL + 0.86) / 2.0}]
set YA [expr {$YR + 0.5 + 0.18 + $GAP + 3.33}]
set YB [expr {$YA + $H}]

# an HBT's emitter centre (on its Metal3 pad): normal or turned
proc ey {y turned} { return [expr {$turned ? $y + 0.455 : $y - 0.005}] }

# ---- row B's npn13G2: the kit's cell as it stands (turned 0) or turned 180 degrees (turned 1; the
# cell at (x, y + 0.45), so that its ring lies where hbt's does). full: the whole ring contacted
# (hbt's), else its south band and the south ends of its sides. The collector's Metal1 runs from
# its strip to nc Via1 at (x + xo, y + YCV), turned (x + xo, y + YBV); the base's to one Via1 at
# (x + xb, y + YBV), turned (x + xb, y + YCV). The emitter: 2 x 2 Via2 to a Metal3 pad.
proc npn {x y turned full nc xo {xb 0}} {
    global YCV YBV
    box 0 0 0 0
    if {$turned} {
        getcell npn13G2 180 child 0 0 parent [f $x]um [f [expr {$y + 0.45}]]um
    } else {
        getcell npn13G2 child 0 0 parent [f $x]um [f $y]um
    }
    select clear
    r m1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y - 2.63}]
    r psc [expr {$x - 3.0}] [expr {$y - 2.96}] [expr {$x + 3.0}] [expr {$y - 2.8}]
    set yr1 [expr {$full ? $y + 3.58 : $y - 2.2}]
    r m1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x - 2.65}] $yr1
    r m1 [expr {$x + 2.65}] [expr {$y - 3.13}] [expr {$x + 3.15}] $yr1
    r psc [expr {$x - 2.98}] [expr {$y - 2.5}] [expr {$x - 2.82}] [expr {$yr1 - 0.68}]
    r psc [expr {$x + 2.82}] [expr {$y - 2.5}] [expr {$x + 2.98}] [expr {$yr1 - 0.68}]
    if {$full} {
        r m1 [expr {$x - 3.15}] [expr {$y + 3.08}] [expr {$x + 3.15}] [expr {$y + 3.58}]
        r psc [expr {$x - 3.0}] [expr {$y + 3.25}] [expr {$x + 3.0}] [expr {$y + 3.41}]
    }
    # the kit cell's strips (inner edge): collector y + 1.1, base y - 1.1; turned y - 0.7, y + 1.6
    if {$turned} {
        set yc [expr {$y + $YBV}]; set cs [expr {$y - 0.7}]
        set yb [expr {$y + $YCV}]; set bs [expr {$y + 1.6}]
    } else {
        set yc [expr {$y + $YCV}]; set cs [expr {$y + 1.1}]
        set yb [expr {$y + $YBV}]; set bs [expr {$y - 1.1}]
    }
    set hx [expr {0.155 + 0.205 * ($nc - 1)}]
    set xc [expr {$x + $xo}]
    r m1 [expr {$xc - $hx}] [expr {min($cs, $yc)}] [expr {$xc + $hx}] [expr {max($cs, $yc)}]
    via via1 m1 m2 $xc $yc $nc 1
    r m1 [expr {$x + $xb - 0.155}] [expr {min($bs, $yb)}] [expr {$x + $xb + 0.155}] [expr {max($bs, $yb)}]
    via via1 m1 m2 [expr {$x + $xb}] $yb
    via via2 m2 m3 $x [ey $y $turned] 2 2
}

# output wiring is painted through this, which keeps each net's length of Metal2
proc ow {net x1 y1 x2 y2} {
    global olen
    r m2 $x1 $y1 $x2 $y2
    set olen($net) [expr {$olen($net) + max(abs($x2 - $x1), abs($y2 - $y1))}]
}
set olen(qp) 0.0
set olen(qn) 0.0

# ---- rref along the south edge: vcc west, nbias east
lassign [rppdh rref $X0 $YR 0.5 $RL] rrW rrE rrY

# ---- row A: the tail mirror (qtail x4, qref, qtail x4)
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$XC + ($k - 4) * $P}]
    hbt $x $YA
    if {$k == 4} {
        # qref: collector to its base line by a Metal2 loop east of the emitter; emitter tab west
        r m2 [expr {$x + 0.5}] [expr {$YA + 1.035}] [expr {$x + 1.5}] [expr {$YA + 1.6}]
        r m2 [expr {$x + 1.2}] [expr {$YA - 1.325}] [expr {$x + 1.5}] [expr {$YA + 1.6}]
        set tx [expr {$x - 2.9}]
        r m2 [expr {$x - 3.05}] [expr {$YA - 0.3}] [expr {$x - 0.9}] [expr {$YA + 0.3}]
    } else {
        via via2 m2 m3 $x [expr {$YA + 1.32}] 3 1
        set tx [expr {$x + 2.9}]
        r m2 [expr {$x + 0.9}] [expr {$YA - 0.3}] [expr {$x + 3.05}] [expr {$YA + 0.3}]
    }
    via via1 m1 m2 $tx $YA 1 2
    if {$k < 8} {
        r m1 [expr {$x + 2.65}] [expr {$YA - 3.13}] [expr {$x + $P - 2.65}] [expr {$YA + 3.58}]
    }
}
set xa0 [expr {$XC - 4 * $P}]
set xa1 [expr {$XC + 4 * $P}]
# tail track over the collectors; nbias line under the bases, on to rref's east end
set yt [expr {$YA + 1.32}]
r m3 [expr {$xa0 - 0.6}] [expr {$yt - 0.15}] [expr {$xa1 + 0.6}] [expr {$yt + 0.15}]
r m2 [expr {$xa0 - 0.56}] [expr {$YA - 1.325}] [expr {$rrE + 0.2}] [expr {$YA - 1.025}]
r m2 [expr {$rrE - 0.2}] [expr {$rrY - 0.2}] [expr {$rrE + 0.2}] [expr {$YA - 1.025}]
# vss strap on the rings' south band
r m2 [expr {$xa0 - 3.15}] [expr {$YA - 3.13}] [expr {$xa1 + 3.15}] [expr {$YA - 2.63}]
for {set x [expr {$xa0 - 2.0}]} {$x < $xa1 + 2.5} {set x [expr {$x + 2.0}]} {
    via via1 m1 m2 $x [expr {$YA - 2.88}]
}

# ---- row B: qc1 rl1 qt1 qx1 qx2 qt2 rl2 qc2
set xt [expr {1.5 * $P}]                      ;# qt1, qt2 at XC -/+ xt
set xq1 [expr {$XC - $P / 2.0}]               ;# qx1
set xq2 [expr {$XC + $P / 2.0}]               ;# qx2
set xre [expr {$xt + 3.35 + $GAP + 0.18}]     ;# the loads' inner poly ends at XC -/+ xre
set xcl [expr {$xre + $LL + 0.86 + 0.18 + $GAP + 3.35}]
set xc1 [expr {$XC - $xcl}]                   ;# qc1, west of rl1
set xc2 [expr {$XC + $xcl}]                   ;# qc2, east of rl2
npn $xc1 $YB 1 1 2 0.5
npn [expr {$XC - $xt}] $YB 0 0 2 -$XO
npn $xq1 $YB 0 0 2 0 $XB
npn $xq2 $YB 1 0 2 0 -$XB
npn [expr {$XC + $xt}] $YB 1 0 2 $XO
npn $xc2 $YB 1 1 2 -0.5
set yqn [expr {$YB + $YCV}]
set yqp [expr {$YB + $YBV}]
# rl1 (vcc west, qn east) in line with the qn wire; rl2 (qp west, vcc east) its image
lassign [rppdh rl1 [expr {$XC - $xre - $LL - 0.86}] [expr {$yqn - 0.5}] 1 $LL] r1W r1E -
lassign [rppdh rl2 [expr {$XC + $xre}] [expr {$yqp - 0.5}] 1 $LL] r2W r2E -
# qn: rl1's east pad, the collectors of qt1 and qx1 (0.3 um, the load's current), on to the base of
# qx2 (0.2 um, a base's current); qp: its image
ow qn [expr {$r1E - 0.185}] [expr {$yqn - 0.15}] [expr {$xq1 + 0.36}] [expr {$yqn + 0.15}]
ow qn $xq1 [expr {$yqn - 0.1}] [expr {$xq2 - $XB + 0.155}] [expr {$yqn + 0.1}]
ow qp [expr {$xq1 + $XB - 0.155}] [expr {$yqp - 0.1}] $xq2 [expr {$yqp + 0.1}]
ow qp [expr {$xq2 - 0.36}] [expr {$yqp - 0.15}] [expr {$r2W + 0.185}] [expr {$yqp + 0.15}]
foreach net {qn qp} { puts stdout [format "cml_latch.tcl: output %s routed %.2f um (Metal2)" $net $olen($net)] }
# the input bases' Metal2 pads, lengthened away from the emitter to Metal2's least area
r m2 [expr {$XC - $xt - 0.155}] [expr {$yqp - 0.355}] [expr {$XC - $xt + 0.155}] [expr {$yqp + 0.155}]
foreach x [list [expr {$XC + $xt}] $xc1 $xc2] {
    r m2 [expr {$x - 0.155}] [expr {$yqn - 0.155}] [expr {$x + 0.155}] [expr {$yqn + 0.355}]
}

# ---- the band: et and ex tracks (Metal3), emitter stubs (Metal4), clock collectors (Metal2)
set yet [expr {$YA + 2.5}]
set yex [expr {$YA + 3.7}]
# clock collectors (their Via1 0.5 um east of qc1's centre, west of qc2's) down to et and ex
set xd1 [expr {$xc1 + 0.5}]
set xd2 [expr {$xc2 - 0.5}]
foreach {xd y} [list $xd1 $yet $xd2 $yex] {
    r m2 [expr {$xd - 0.36}] [expr {$y - 0.155}] [expr {$xd + 0.36}] $yqp
    via via2 m2 m3 $xd $y 2 1
}
# emitters: each by a Metal4 stub south to its track, 0.95 um off the emitter, clear of the
# device's own base or collector Via1 (so qx1's misses the qp wire, which starts at its base)
set ev [list [expr {$XC - $xt}] [expr {$XC - $xt + 0.95}] 0 $yet  [expr {$XC + $xt}] [expr {$XC + $xt - 0.95}] 1 $yet \
             $xq1 [expr {$xq1 - 0.95}] 0 $yex  $xq2 [expr {$xq2 + 0.95}] 1 $yex]
foreach {x xv turned y} $ev {
    set ye [ey $YB $turned]
    r m3 [expr {min($x, $xv) - 0.36}] [expr {$ye - 0.36}] [expr {max($x, $xv) + 0.36}] [expr {$ye + 0.36}]
    via via3 m3 m4 $xv $ye 2 2
    r m4 [expr {$xv - 0.25}] [expr {$y - 0.155}] [expr {$xv + 0.25}] [expr {$ye + 0.36}]
    via via3 m3 m4 $xv $y 2 1
}
r m3 [expr {$xd1 - 0.36}] [expr {$yet - 0.15}] [expr {$XC + $xt - 0.95 + 0.36}] [expr {$yet + 0.15}]
r m3 [expr {$xq1 - 0.95 - 0.36}] [expr {$yex - 0.15}] [expr {$xd2 + 0.36}] [expr {$yex + 0.15}]
# tail: qc1's and qc2's emitters by Metal4 (west of qc1's centre, east of qc2's) to the tail track
foreach x [list [expr {$xc1 - 0.3}] [expr {$xc2 + 0.3}]] {
    set ye [ey $YB 1]
    r m4 [expr {$x - 0.3}] [expr {$yt - 0.155}] [expr {$x + 0.3}] [expr {$ye + 0.36}]
    via via3 m3 m4 $x $ye 1 2
    via via3 m3 m4 $x $yt 2 1
}
# rows A and B: rings joined across the band
r m1 [expr {$xc1 - 3.15}] [expr {$YA + 3.08}] [expr {$xc2 + 3.15}] [expr {$YB - 2.63}]

# ---- vcc: a Metal5 strap north of row B; the loads' vcc ends up to it, rref's by the west edge
set yv0 [expr {$YB + 2.8}]
set yv1 [expr {$yv0 + 1.0}]
set yvc [expr {($yv0 + $yv1) / 2.0}]
r m5 [expr {$rrW - 0.25}] $yv0 [expr {$r2E + 0.36}] $yv1
proc up {x y} {
    via via2 m2 m3 $x $y 2 1
    via via3 m3 m4 $x $y 2 1
    via via4 m4 m5 $x $y 2 1
}
r m2 [expr {$r1W - 0.2}] $yqn [expr {$r1W + 0.2}] $yvc
up $r1W $yvc
r m2 [expr {$r2E - 0.2}] $yqp [expr {$r2E + 0.2}] $yvc
up $r2E $yvc
r m3 [expr {$rrW - 0.25}] [expr {$rrY - 0.25}] [expr {$rrW + 0.25}] $yv1
via via3 m3 m4 $rrW $yvc 1 2
via via4 m4 m5 $rrW $yvc 1 2
r m2 [expr {$rrW - 0.25}] [expr {$rrY - 0.25}] [expr {$rrW + 0.25}] [expr {$rrY + 0.25}]
via via2 m2 m3 $rrW $rrY

# ---- ports: labels on metal in this cell
lab dp m2 [expr {$XC - $xt}] [expr {$yqp - 0.25}]
lab dn m2 [expr {$XC + $xt}] [expr {$yqn + 0.25}]
lab ckp m2 $xc1 [expr {$yqn + 0.25}]
lab ckn m2 $xc2 [expr {$yqn + 0.25}]
lab qn m2 [expr {$XC - $xt - 1.5}] $yqn
lab qp m2 [expr {$XC + $xt + 1.5}] $yqp
lab vcc m5 $XC $yvc
lab vss m2 $XC [expr {$YA - 2.88}]

done cml_latch
