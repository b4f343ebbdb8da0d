# cml_xor: the HBT Gilbert-cell XOR of the lane's Hogge detector (circuits/cml_xor.spice), drawn for
# ihp-sg13g2 in Magic.
#
#   make build/layout/cml_xor.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan (x east, y north, um; the cell is 63.2 x 24.8; P = 6.7 um is the npn13G2 pitch, at which
# the substrate implants abut; three HBT rows at a pitch of 7.11 um, mirror symmetric about the axis
# x = XC = 31.65 except rref):
#   south edge (y 0.2 .. 1.27): the vss strap, Metal1 and Metal2 over row 1's substrate rings.
#   row 1 (y 3.9): qtail's 8 cells at XC -+ 1P .. 4P and qref (the mirror's diode) at XC, so that the
#     tail and its reference share one centroid; collectors (tail) on a Metal3 bar over the row,
#     bases (nbias) on a Metal2 bar, each emitter down to the vss strap on Metal3.
#   row 2 (y 11.01): qfs1 x2 | qf1 | qb1 | (empty) | qb2 | qf2 | qfs2 x2 at XC -4P .. +4P: each lower
#     pair transistor right under the middle of the upper pair it feeds (qb1 under qa1 / qa2, qb2
#     under qa4 / qa3), each follower beside its lower transistor (bsp, bsn: one Metal2 jog from the
#     follower's emitter to the lower base, and a Metal2 riser to rfs), each follower's two sinks
#     beside it. The tail runs from qb1's and qb2's emitters (Metal2) down the empty slot to row 1.
#   row 3 (y 18.12): the upper quad qa1 qa2 qa4 qa3 at XC -1.5P .. +1.5P (collectors yp yn yp yn,
#     bases ap an an ap, emitters m1 m1 m2 m2). The mirror image about XC turns qa1 into qa3 and qa2
#     into qa4, that is yp into yn and m1 into m2: both emitter nodes are drawn alike (each pair's
#     emitters joined in Metal2, then one Metal3 drop to the lower collector, 12.5 um of wire each),
#     and so are the outputs but for their two track heights; ap and an are each their own mirror
#     image (ap spans the quad, 3P, on a Metal2 track under the bases; an joins the two middle base
#     strips, P). The emitters of the adjacent pair (m1 m1 m2 m2) keep m1 and m2 short; the other
#     order (qa1 qa4 qa2 qa3, each output's collectors adjacent) was drawn and gave outputs 0.5 fF
#     lighter but m1 and m2 1.3 fF heavier with 0.84 fF between them, and b to y 0.6 ps slower in the
#     cml_xor bench on the extraction (docs/failures/cml_xor-layout-output-coupling.md).
#     West and east of the quad, over the sinks: rfs1 and rfs2 (rppd w=0.5 l=5.6, east-west), their
#     bsp / bsn end 1.4 um outside the follower's centre, their fs end over the sinks.
#   outputs: every collector stub Metal2 (0.3 um); yp's track (Metal3, 0.3 um) 2.17 um above the quad's
#     centres inside its upper half, from qa1 to qa4; yn's 4.0 um above, over the quad's edge, from
#     qa2 to qa3, 1.5 um from yp's so that they couple 0.34 fF. The loads rl1 (over qa1) and rl2 (over
#     qa3), rppd w=1 l=2.5 east-west 0.52 um above the quad's implant, take the outer collectors'
#     stubs; their vcc ends sit on the followers' vcc risers. The script prints the nets' drawn
#     lengths (Metal2 and Metal3): yp's track is lengthened at its east end until yp and yn are equal.
#   north edge: rref (rppd w=0.5 l=62, one straight strip, vcc at its west end, nbias at its east end)
#     under the vcc rail (Metal2, 1.2 um), which the followers' risers and rref's west end reach.
#   nbias: Metal2 risers in the margins beyond the rows, west (row 1 to qfs1's bases) and east (row 1
#     to qfs2's bases and up to rref's east end).
# No clock in this cell. Ports: labels where the nets are drawn (ap, an on Metal3 pads under the
# quad's middle; bp, bn on Metal3 pads on the followers' bases; yp, yn on their tracks), vcc on the
# rail, vss on the south strap; nothing is drawn on Metal4 or above, so every pin can be reached from
# Metal4. Every HBT is the kit's npn13G2 (Nx = 1), through prims.tcl's hbt (the tail mirror and the
# sinks; with PAD 0, no emitter Metal3 pad, for the emitters wired in Metal2);
# every substrate ring is contacted and tied in Metal1, joined to its neighbours in the row and in the
# row below, and row 1's to the vss strap. Metal widths for the currents (the kit's LEF: Metal1 1
# mA/um, Metal2 and Metal3 2 mA/um, 0.4 mA a cut): output stubs and tracks 0.3 um (0.43 mA, the whole
# tail, in one load), m1 and m2 0.4 um, two Via2 cuts wherever a load or the tail current passes, tail
# wires 0.3 to 0.4 um, vcc risers 0.38 um (a load and a follower, 0.54 mA), the vcc rail 1.2 um and the
# vss strap 1.07 um of Metal1 and of Metal2 (0.71 mA in all).

source [file join [file dirname [info script]] prims.tcl]
kit cml_xor

# ---- floorplan constants (um)
set P 6.7                          ;# npn13G2 pitch
set XC 31.65                       ;# the cell's axis
set Y1 3.9                         ;# row 1 (tail mirror)
set Y2 [expr {$Y1 + 7.11}]         ;# row 2 (followers, lower pair, sinks)
set Y3 [expr {$Y2 + 7.11}]         ;# row 3 (upper quad)
set YF [expr {$Y2 + 4.3}]          ;# rfs1 / rfs2 (poly bottom)
set YL [expr {$Y3 + 4.3}]          ;# loads (poly bottom)
set YR [expr {$YL + 1.75}]         ;# rref (poly bottom)
set YV0 [expr {$YL + 1.35}]        ;# vcc rail
set YV1 [expr {$YV0 + 1.2}]
set XM 31.1                        ;# nbias risers at XC -+ XM
set HP [expr {$Y3 + 2.17}]         ;# yp track
set HN [expr {$Y3 + 4.0}]          ;# yn track (over the quad's edge, 1.5 um above yp's)
proc X {k} { return [expr {$::XC + $k * $::P}] }

# a rectangle whose corners may come in either order
proc rect {layer x1 y1 x2 y2} {
    r $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
# the outputs' and the emitter nodes' wiring is painted through this, which keeps each net's length
# (um of Metal2 and Metal3)
foreach net {yp yn m1 m2} { set olen($net) 0.0 }
proc ow {net layer x1 y1 x2 y2} {
    global olen
    rect $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set olen($net) [expr {$olen($net) + ($dx > $dy ? $dx : $dy)}]
}
# Via2 cuts alone (n at 0.41 um pitch along x) on a Metal2 strip that is already there, with a
# Metal3 pad of w x h over them (on an HBT's base strip each cut sits right over one of its Via1)
proc cuts2 {x y n w h} {
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x + 0.41 * $i - 0.205 * ($n - 1)}]
        r via2 [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
    }
    r m3 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
# two Via2 cuts in the upper part of the collector pad of the HBT at (x, y), with a Metal3 pad;
# they stay 0.11 um above the HBT's own Via1 (a Via2 cut drawn 5 nm beside a Via1 cut was lost from
# the GDS, see docs/failures/cml_xor-layout-lost-via.md)
proc cpad {x y} {
    foreach dx {-0.205 0.205} {
        r via2 [expr {$x + $dx - 0.1}] [expr {$y + 1.35}] [expr {$x + $dx + 0.1}] [expr {$y + 1.55}]
    }
    r m3 [expr {$x - 0.36}] [expr {$y + 1.295}] [expr {$x + 0.36}] [expr {$y + 1.6}]
}
# Metal1 between the rings of HBTs k1 and k2 (next to each other) in a row at y
proc hfill {y k1 k2} {
    r m1 [expr {[X $k1] + 2.65}] [expr {$y - 3.13}] [expr {[X $k2] - 2.65}] [expr {$y + 3.58}]
}
# Metal1 between the rings of a row at ylo and the row above it at yhi, over HBTs k1 .. k2
proc vfill {ylo yhi k1 k2} {
    r m1 [expr {[X $k1] - 3.15}] [expr {$ylo + 3.08}] [expr {[X $k2] + 3.15}] [expr {$yhi - 2.63}]
}

# ---- the HBTs
for {set k -4} {$k <= 4} {incr k} { hbt [X $k] $Y1 }
foreach k {-4 -3 -2 -1 1 2 3 4} { if {abs($k) >= 3} { hbt [X $k] $Y2 } else { hbt [X $k] $Y2 0 } }
foreach k {-1.5 -0.5 0.5 1.5} { hbt [X $k] $Y3 0 }
for {set k -4} {$k < 4} {incr k} { hfill $Y1 $k [expr {$k + 1}] }
foreach k {-4 -3 -2 1 2 3} { hfill $Y2 $k [expr {$k + 1}] }
foreach k {-1.5 -0.5 0.5} { hfill $Y3 $k [expr {$k + 1}] }
vfill $Y1 $Y2 -4 -1
vfill $Y1 $Y2 1 4
r m1 [expr {[X -1.5] - 3.15}] [expr {$Y2 + 3.08}] [expr {[X -1] + 3.15}] [expr {$Y3 - 2.63}]
r m1 [expr {[X 1] - 3.15}] [expr {$Y2 + 3.08}] [expr {[X 1.5] + 3.15}] [expr {$Y3 - 2.63}]

# ---- vss: the south strap (Metal1 and Metal2, Via1 between the cells), row 1's emitters down to it
set XW [expr {$XC - 31.4}]
set XE [expr {$XC + 31.4}]
r m1 $XW 0.2 $XE [expr {$Y1 - 2.63}]
r m2 $XW 0.2 $XE [expr {$Y1 - 2.63}]
for {set k -4.5} {$k <= 4.5} {set k [expr {$k + 1}]} { via via1 m1 m2 [X $k] 0.735 2 2 }
for {set k -4} {$k <= 4} {incr k} {
    r m3 [expr {[X $k] - 0.3}] 0.375 [expr {[X $k] + 0.3}] $Y1
    via via2 m2 m3 [X $k] 0.735 1 2
}
# the sinks' emitters (row 2) down to the rings' Metal1 between rows 1 and 2
foreach k {-4 -3 3 4} {
    set ys [expr {$Y2 - 3.33}]
    r m3 [expr {[X $k] - 0.3}] [expr {$ys - 0.155}] [expr {[X $k] + 0.3}] $Y2
    via via1 m1 m2 [X $k] $ys 2 1
    via via2 m2 m3 [X $k] $ys 2 1
}

# ---- tail: qtail's collectors on a Metal3 bar over row 1, up the empty slot to qb1's and qb2's emitters
foreach k {-4 -3 -2 -1 1 2 3 4} { cpad [X $k] $Y1 }
r m3 [expr {[X -4] - 0.36}] [expr {$Y1 + 1.3}] [expr {[X 4] + 0.36}] [expr {$Y1 + 1.6}]
r m3 [expr {$XC - 0.2}] [expr {$Y1 + 1.3}] [expr {$XC + 0.2}] $Y2
r m2 [X -1] [expr {$Y2 - 0.2}] [X 1] [expr {$Y2 + 0.2}]
via via2 m2 m3 $XC $Y2 2 1

# ---- nbias: row 1's bases on one Metal2 bar, qref's collector onto it, the sinks' bases, the risers
r m2 [expr {$XC - $XM - 0.25}] [expr {$Y1 - 1.235}] [expr {$XC + $XM + 0.25}] [expr {$Y1 - 1.025}]
r m2 [expr {$XC + 0.56}] [expr {$Y1 + 1.035}] [expr {$XC + 1.5}] [expr {$Y1 + 1.6}]
r m2 [expr {$XC + 1.2}] [expr {$Y1 - 1.235}] [expr {$XC + 1.5}] [expr {$Y1 + 1.6}]
r m2 [expr {$XC - $XM - 0.25}] [expr {$Y2 - 1.235}] [expr {[X -3] + 0.56}] [expr {$Y2 - 1.025}]
r m2 [expr {[X 3] - 0.56}] [expr {$Y2 - 1.235}] [expr {$XC + $XM + 0.25}] [expr {$Y2 - 1.025}]
r m2 [expr {$XC - $XM - 0.25}] [expr {$Y1 - 1.235}] [expr {$XC - $XM + 0.25}] [expr {$Y2 - 1.025}]
r m2 [expr {$XC + $XM - 0.25}] [expr {$Y1 - 1.235}] [expr {$XC + $XM + 0.25}] [expr {$YR + 0.5}]

# ---- the followers and their sinks (west side; the east side is its mirror image)
foreach s {-1 1} fs {fs1 fs2} rn {rfs1 rfs2} {
    # sinks' collectors (fs) on one Metal2 bar
    rect m2 [expr {[X [expr {4 * $s}]] - 0.56}] [expr {$Y2 + 1.035}] [expr {[X [expr {3 * $s}]] + 0.56}] [expr {$Y2 + 1.6}]
    # rfs: the bs end 1.4 um outside the follower's centre, the fs end over the sinks' bar
    if {$s < 0} {
        lassign [rppdh $rn [expr {$XC - 21.07}] $YF 0.5 5.6] xfs xbs yf
    } else {
        lassign [rppdh $rn [expr {$XC + 14.61}] $YF 0.5 5.6] xbs xfs yf
    }
    rect m2 [expr {$xfs - 0.25}] [expr {$Y2 + 1.035}] [expr {$xfs + 0.25}] [expr {$yf + 0.25}]
    # bs: the follower's emitter (Metal2) to the lower base, one jog below the lower emitter
    set xf [X [expr {2 * $s}]]
    set xb [X $s]
    set ya [expr {$Y2 - 0.785}]
    set yc [expr {$Y2 - 1.235}]
    rect m2 [expr {$xf + 0.8 * -$s}] $ya [expr {$xb + 1.2 * $s}] [expr {$Y2 - 0.385}]
    rect m2 [expr {$xb + 1.6 * $s}] $yc [expr {$xb + 1.2 * $s}] [expr {$Y2 - 0.385}]
    rect m2 [expr {$xb + 1.6 * $s}] $yc [expr {$xb + 0.56 * $s}] [expr {$Y2 - 1.025}]
    # bs: from the follower's emitter (Metal2, its outer edge) up to rfs's bs end, 0.64 um beside the
    # collector pad
    rect m2 [expr {$xbs - 0.2 * $s}] [expr {$Y2 - 0.5}] [expr {$xf - 0.9 * $s}] [expr {$Y2 - 0.1}]
    rect m2 [expr {$xbs - 0.2}] [expr {$Y2 - 0.5}] [expr {$xbs + 0.2}] [expr {$yf + 0.25}]
    # vcc: the follower's collector up to the rail on Metal2, past the load's vcc end
    set xv [expr {$XC + 13.03 * $s}]
    rect m2 [expr {$xv - 0.19}] [expr {$Y2 + 1.035}] [expr {$xv + 0.19}] $YV0
    # the b input on the follower's base strip
    cuts2 $xf [expr {$Y2 - 1.13}] 1 0.5 0.4
}

# ---- the upper quad's bases: an joins the two middle strips, ap runs under them
r m2 [expr {[X -0.5] - 0.56}] [expr {$Y3 - 1.235}] [expr {[X 0.5] + 0.56}] [expr {$Y3 - 1.025}]
r m2 [expr {[X -1.5] - 0.56}] [expr {$Y3 - 2.35}] [expr {[X 1.5] + 0.56}] [expr {$Y3 - 2.05}]
foreach k {-1.5 1.5} {
    r m2 [expr {[X $k] - 0.56}] [expr {$Y3 - 2.35}] [expr {[X $k] + 0.56}] [expr {$Y3 - 1.025}]
}
cuts2 [expr {$XC - 1.0}] [expr {$Y3 - 2.2}] 1 0.5 0.5
cuts2 [expr {$XC + 1.0}] [expr {$Y3 - 1.13}] 1 0.5 0.5

# ---- m1, m2: the upper pair's emitters joined in Metal2, then Metal3 down to the lower collector
foreach s {-1 1} net {m1 m2} {
    ow $net m2 [X [expr {1.5 * $s}]] [expr {$Y3 - 0.2}] [X [expr {0.5 * $s}]] [expr {$Y3 + 0.2}]
    ow $net m3 [expr {[X $s] - 0.2}] [expr {$Y2 + 1.3}] [expr {[X $s] + 0.2}] $Y3
    cpad [X $s] $Y2
    via via2 m2 m3 [X $s] $Y3 2 1
}

# ---- the loads (vcc end on the follower's riser, output end on the outer collector's stub)
lassign [rppdh rl1 [expr {[X -1.5] - 3.17}] $YL 1 2.5] - - yl
lassign [rppdh rl2 [expr {[X 1.5] - 0.19}] $YL 1 2.5] - - -

# ---- outputs: collector stubs (Metal2) up to the tracks (Metal3), the outer ones on to the loads
ow yp m2 [expr {[X -1.5] - 0.15}] [expr {$Y3 + 1.035}] [expr {[X -1.5] + 0.15}] [expr {$YL + 0.93}]
ow yp m2 [expr {[X 0.5] - 0.15}] [expr {$Y3 + 1.035}] [expr {[X 0.5] + 0.15}] [expr {$HP + 0.15}]
ow yn m2 [expr {[X 1.5] - 0.15}] [expr {$Y3 + 1.035}] [expr {[X 1.5] + 0.15}] [expr {$YL + 0.93}]
ow yn m2 [expr {[X -0.5] - 0.15}] [expr {$Y3 + 1.035}] [expr {[X -0.5] + 0.15}] [expr {$HN + 0.15}]
foreach k {-1.5 0.5} { via via2 m2 m3 [X $k] $HP 2 1 }
foreach k {1.5 -0.5} { via via2 m2 m3 [X $k] $HN 2 1 }
ow yn m3 [expr {[X -0.5] - 0.36}] [expr {$HN - 0.15}] [expr {[X 1.5] + 0.36}] [expr {$HN + 0.15}]
set x1 [expr {[X -1.5] - 0.36}]
set x2 [expr {[X 0.5] + 0.36}]
set x2 [expr {$x2 + round(($olen(yn) - $olen(yp) - ($x2 - $x1)) / 0.005) * 0.005}]
ow yp m3 $x1 [expr {$HP - 0.15}] $x2 [expr {$HP + 0.15}]
foreach net {yp yn m1 m2} { puts stdout [format "cml_xor.tcl: %s routed %.2f um (Metal2 and Metal3)" $net $olen($net)] }

# ---- rref under the vcc rail (Metal2, which its west end touches); nbias at its east end
lassign [rppdh rref [expr {$XC - 31.43}] $YR 0.5 62] xrw xre yr
r m2 [expr {$XC - 31.55}] $YV0 [expr {$XC + 30.3}] $YV1

# ---- ports
lab vss m2 $XC 0.7
lab vcc m2 $XC [expr {($YV0 + $YV1) / 2.0}]
lab ap m3 [expr {$XC - 1.0}] [expr {$Y3 - 2.0}]
lab an m3 [expr {$XC + 1.0}] [expr {$Y3 - 0.93}]
lab bp m3 [X -2] [expr {$Y2 - 1.13}]
lab bn m3 [X 2] [expr {$Y2 - 1.13}]
lab yp m3 [expr {$x2 - 0.2}] $HP
lab yn m3 [expr {[X 1.5] - 1.5}] $HN

done cml_xor
