# term: the trimmed 100 ohm input termination with its trim DAC (circuits/term.spice), drawn for
# ihp-sg13g2 in Magic on layout/prims.tcl.
#
#   make -o build/venv/done build/layout/term.gds   (this script in build/layout, then layout/extblock.py,
#                                                    which gives the rppd and rhigh cells EXTBlock and
#                                                    the rhigh cells nSD)
#
# Floorplan (x east, y north, um; the cell is 98.8 x 44.5 um, x 0 .. 98.8, y -22.2 .. 22.2). y = 0 is
# the axis between the two pads (the lane's pads sit on its west edge, circuits/lanerx.spice's wire-load
# notes): the inp leg is drawn north of it and the inn leg south, each the other's mirror image about
# y = 0, device for device and wire for wire (the PMOS switches take their gate contacts on the axis
# side in both: botc north, topc south, which the kit's generator draws as exact mirror images).
#   |y| 20.7 - 22.2   the pad's bar (Metal2): inp along the north edge, inn along the south edge, over
#                     the outer pads of every resistor (all the resistors' outer ends on one line, |y|
#                     20.7); 2.05 um deep over rm (x 0 - 36.0; rm carries 3.5 mA at 0.2 V of signal), 0.5
#                     um over the branches (under 1 mA); the port labels at the west end (x 0.5).
#   |y| 8 - 20.7      the resistors, each the schematic's m = 8 strips of one geometry side by side
#                     (the kit's generator, nx = 8, vertical, bar 0, no guard): rm (rppd 4/6.9) at x
#                     0.5 - 36.3, then the five branch columns at x 41.3 (rb0, rhigh 0.5/11.51), 50.3
#                     (rb1, rhigh 0.5/5.707), 59.7 (rb2, rhigh 0.5/2.804), 71.2 (rb3, rppd 0.5/7.89)
#                     and 86.8 (rb4, rppd 0.5/3.81). Each group's inner pads are joined by a Metal2 bar.
#   |y| 4.3 - 6.5     the switch rows (sp0..sp4 north, sn0..sn4 south), each switch centred under its
#                     resistor group, one generator device of the schematic's fingers (8, 8, 16, 16,
#                     32; 0.5 um for bit 0, 1 um for the others): odd strips (drains, np_k / nn_k)
#                     outwards on Metal2 to a drain bar at |y| 6.5 and on by a 0.6 um Metal2 strip to
#                     the group's inner bar; even strips (sources) inwards to a source bar under the vcm
#                     track (Metal3, |y| 4.5). The gate contacts are joined by a Metal1 bar that runs
#                     east to the switch's gate line.
#   |y| < 4.3         the axis band: the five inverters (x = gate line + 0.255; PMOS w 1 at y 1.1, NMOS
#                     w 0.5 at y -0.9, their gates joined across the axis: the trim_k labels), each on
#                     its bit's gate line g_k, one straight Metal2 line at x 44.2, 53.1, 64.6, 76.1,
#                     95.7 from the north switch's gate bar through the inverter's drains to the south
#                     switch's, so that g_k reaches both legs alike (9.8 um of Metal2, 10.3 for bit 0).
#                     The vdd track (Metal3, y 2.4) over the north n-well's tie, the vss track (Metal3, y -2.05)
#                     over the substrate tie, the south n-well's tie at y -3.4, joined to vdd by a
#                     Metal2 line at the east end (x 97.8).
#   vcm               rm's inner bars (1.6 um deep) joined across the axis by a 4 um Metal2 strap at x
#                     16.4 - 20.4 (the vcm label at (18.38, 0), on the axis); the two vcm tracks run
#                     from it over the switches' source bars.
# Why: the termination's two legs carry the pads' signal, so each is the other's mirror image about
# the pads' axis (the same resistor heads, metal and switch junctions on inp as on inn), and vcm, which
# both legs share, sits on that axis; the trim legs are mirrored the same way, bit k of both legs in
# one column, so that a code changes both legs alike. The gate drivers sit on the axis between the
# two switch rows, which makes each g_k one straight line to both legs. The pads' nets run on Metal2
# with no via from the port to any resistor (the level above drops onto the bar), and rm, which
# carries most of the current, is the column nearest the pads (west). The trim inputs are labelled
# on the gates (the logic's wires come from the east), vdd and vss on their tracks at the east end.
# n-wells: north y 0.25 - 6.5 (the north switches and the inverters' PMOS), south y -6.5 - -2.9; their
# only asymmetry is that the north one also holds the inverters' PMOS. Ties: n-well ties under vdd
# (y 2.4) and at y -3.4, the substrate tie under vss (y -2.05), each along the whole band.
# No sub-cell: term has none in the schematic; every device is one generator cell placed here.
#
# Results (PDK_ROOT=/opt/pdk, signoff 1.4, a scratch configuration with this cell alone, kind analog,
# kit ihp-sg13g2, [library] schematic circuits/{cell}.spice, ports as the .subckt line):
#   signoff run SCRATCH --only drc        PASS  drc  1 of 1 items passed (term: no violation): DRC 0 in
#                                         the kit's KLayout deck (antenna and density rules not run)
#   signoff run SCRATCH --only lvs        FAIL  lvs  "the schematic holds ideal elements, which can't be
#                                         drawn: Ccg0, Ccg1, Ccg2, Ccg3, Ccg4 and 1 more": the
#                                         schematic's six wire-load capacitors (Ccg0..Ccg4, Ccvcm)
#   the same, its schematic a copy of circuits/term.spice without those six C lines:
#                                         PASS  lvs  "term: 32 devices and 10 ports match", port order as
#                                         the configuration's ports (netgen: circuits match uniquely)
#   signoff extract on that configuration: the drawn wiring's capacitance (Magic, all nets summed):
#   inp 18.0 fF, inn 17.9 fF (the schematic gives the pads' nets no wire in the block), vcm 97.9 fF
#   (estimated 5 fF: mostly the strap and the two vcm tracks), g0..g4 4.9 / 5.1 / 8.1 / 8.1 / 14.1 fF
#   (estimated 10 fF each), np4 / nn4 15.2 / 15.3 fF. Not simulated here.
#   Since then (2026-12-24) the six wire loads are out of xschem/term.sch, and signoff/loop.toml holds
#   this cell: signoff run signoff/loop.toml --only drc,lvs gave drc PASS (no violation) and lvs PASS,
#   "32 devices and 10 ports match", port order as the configuration's; its benches simulate this
#   extraction (docs/drawn-cells.md, "The drawn loop and termination").

source [file join [file dirname [info script]] prims.tcl]
kit term

# ---- the schematic's devices (circuits/term.spice), one leg; the other leg is the same, mirrored
# branch k: resistor model, l (um), switch fingers (w per finger: 0.5 um for bit 0, 1 um for the others)
set branches {
    {rhigh 11.51 8 0.5}
    {rhigh 5.707 8 1.0}
    {rhigh 2.804 16 1.0}
    {rppd 7.89 16 1.0}
    {rppd 3.81 32 1.0}
}
set RMW 4.0                 ;# rm: rppd w = 4 um, l = 6.9 um, m = 8
set RML 6.9
set RBW 0.5                 ;# every branch resistor w = 0.5 um, m = 8
set FP 0.51                 ;# the kit generator's finger pitch at l = 0.13 um

# ---- floorplan constants (um); y = 0 is the axis between the two pads (inp north, inn south)
set YS 5.6                  ;# the switch rows' active centres at +-YS
set YVCM 4.5                ;# vcm tracks (Metal3) over the switches' source bars, +-YVCM
set YDB 6.5                 ;# the switches' drain bars (Metal2), +-YDB
set YR0 8.0                 ;# the resistors' inner pSD edges, +-YR0
set YP 1.1                  ;# inverter PMOS active centre (north of the axis)
set YN -0.9                 ;# inverter NMOS active centre (south of the axis)
set YVDD 2.4                ;# vdd track (Metal3) over the north n-well tie
set YVSS -2.05              ;# vss track (Metal3) over the substrate tie
set YNT -3.4                ;# the south n-well's tie
set NWN0 0.25               ;# north n-well: NWN0 .. YDB
set NWS1 -2.9               ;# south n-well: -YDB .. NWS1
set X0 0.5                  ;# the west edge of the resistors

# the longest resistor sets the outer edge, where every resistor's inp end lies
set lmax $RML
foreach b $branches { set lmax [expr {max($lmax, [lindex $b 1])}] }
set YOUT [expr {$YR0 + $lmax + 1.22}]

# The kit's generator places a new cell with the lower-left corner of its bounding box at the box; at
# puts the box there. The corners below are the generator's (read from its GDS): a MOS of w (a finger)
# and nf fingers spans x +-(0.255 nf + 0.46) about its centre and, with its gate contacts south (botc),
# y -(w/2 + 0.275) .. w/2 + 0.405 about its origin, whose active is centred 0.095 above it (topc: the
# mirror image); an nx = 8 resistor group spans +-(3.5 pitch + w/2 + 0.2) by +-(l/2 + 0.61).
proc at {x y} { box values [f $x]um [f $y]um [f $x]um [f $y]um }

# ---- a resistor group: nx = 8 strips of the kit's generator side by side (vertical), centred on x,
# outer pSD edge at s * YOUT. Returns {x1 x2 y1 y2}: its pads' x span and the inner pads' band. The
# pads (Metal2) lie l/2 + 0.055 .. 0.425 from the strips' centre, w - 0.14 wide; pitch w + 0.48.
proc resgroup {dev name x s w l} {
    global YOUT
    set pitch [expr {$w + 0.48}]
    set hx [expr {3.5 * $pitch + $w / 2.0 + 0.2}]
    set hy [expr {$l / 2.0 + 0.61}]
    set yc [expr {$s * ($YOUT - $hy)}]
    at [expr {$x - $hx}] [expr {$yc - $hy}]
    magic::gencell sg13g2::$dev $name w $w l $l nx 8 bar 0 guard 0 doports 0
    select clear
    set px1 [expr {$x - 3.5 * $pitch - $w / 2.0 + 0.07}]
    set px2 [expr {$x + 3.5 * $pitch + $w / 2.0 - 0.07}]
    # the inner pads' band (on the axis side): its edge nearer the axis, then the other
    set yi1 [expr {$yc - $s * ($l / 2.0 + 0.425)}]
    set yi2 [expr {$yc - $s * ($l / 2.0 + 0.055)}]
    return [list $px1 $px2 $yi1 $yi2]
}

# ---- a PMOS switch: nf fingers of wf, active centred on (x, s * YS), gate contacts on the axis side
proc pswitch {name x s nf wf} {
    global YS
    set yc [expr {$s * $YS}]
    set hx [expr {$nf * 0.255 + 0.46}]
    if {$s > 0} {
        set ll [expr {$yc - 0.095 - $wf / 2.0 - 0.275}]
        set opts {topc 0 botc 1}
    } else {
        set ll [expr {$yc + 0.095 - $wf / 2.0 - 0.405}]
        set opts {topc 1 botc 0}
    }
    at [expr {$x - $hx}] $ll
    magic::gencell sg13g2::sg13_lv_pmos $name w $wf l 0.13 nf $nf m 1 {*}$opts viagate 0 guard 0 doports 0
    select clear
}

# ---- an inverter's devices, centred on x: PMOS (w 1) north of the axis, NMOS (w 0.5) south, gates
# facing each other across the axis
proc inverter {k x} {
    global YP YN
    at [expr {$x - 0.715}] [expr {$YP - 0.095 - 0.775}]
    magic::gencell sg13g2::sg13_lv_pmos ip$k w 1 l 0.13 nf 1 m 1 topc 0 botc 1 viagate 0 guard 0 doports 0
    select clear
    at [expr {$x - 0.405}] [expr {$YN + 0.095 - 0.525}]
    magic::gencell sg13g2::sg13_lv_nmos in$k w 0.5 l 0.13 nf 1 m 1 topc 1 botc 0 viagate 0 guard 0 doports 0
    select clear
}

# ---- x plan: rm's column on the west, then the five branch columns, each a resistor group over its
# switch, the switch's gate line (Metal2) and inverter east of it
set RMP [expr {$RMW + 0.48}]
set xm [expr {$X0 + 3.5 * $RMP + $RMW / 2.0 + 0.2}]
set east [expr {$xm + 3.5 * $RMP + $RMW / 2.0 + 0.2}]
set rbh [expr {3.5 * ($RBW + 0.48) + $RBW / 2.0 + 0.2}]
set cols {}
set xsweast $east
foreach b $branches {
    lassign $b dev l nf wf
    set hd [expr {$nf * 0.255 + 0.46}]
    set cx [expr {max($east + 1.2 + $rbh, $xsweast + 1.0 + $hd)}]
    set xgv [expr {$cx + $nf / 2.0 * $FP + 0.8}]
    lappend cols [list $cx $xgv]
    set east [expr {$cx + $rbh}]
    set xsweast [expr {$xgv + 0.255 + 0.8}]
}
set xe [expr {max($east, $xsweast) + 1.0}]      ;# the vdd line (Metal2) joining both wells' ties
set xend [expr {$xe + 1.0}]
set xw0 [expr {[lindex $cols 0 0] - [lindex $branches 0 2] * 0.255 - 1.5}]   ;# the n-wells' west edge

# ---- draw both legs: s = 1 inp (north), s = -1 inn (south)
foreach s {1 -1} leg {p n} pad {inp inn} {
    # rm: pads joined by an inner bar (vcm), 1.6 um deep for its 3.5 mA, and the inp bar outside
    lassign [resgroup rppd rm$leg $xm $s $RMW $RML] px1 px2 yi1 yi2
    r m2 $px1 [expr {min($yi1 - $s * 1.2, $yi2)}] $px2 [expr {max($yi1 - $s * 1.2, $yi2)}]
    set ymin($leg) [expr {$yi1 - $s * 1.2}]
    # branches
    set k 0
    foreach b $branches col $cols {
        lassign $b dev l nf wf
        lassign $col cx xgv
        lassign [resgroup $dev r$leg$k $cx $s $RBW $l] bx1 bx2 bi1 bi2
        # inner bar (np/nn k), deepened towards the axis
        set bdeep [expr {$bi1 - $s * 0.25}]
        r m2 $bx1 [expr {min($bdeep, $bi2)}] $bx2 [expr {max($bdeep, $bi2)}]
        pswitch s$leg$k $cx $s $nf $wf
        set yc [expr {$s * $YS}]
        set x0 [expr {$cx - $nf / 2.0 * $FP}]
        # source (even) strips towards the axis onto the source bar; drain (odd) strips outwards
        set ysb [expr {$s * $YVCM}]
        set ydb [expr {$s * $YDB}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$x0 + $i * $FP}]
            if {$i % 2 == 0} {
                r m2 [expr {$x - 0.1}] [expr {min($ysb, $yc)}] [expr {$x + 0.1}] [expr {max($ysb, $yc)}]
            } else {
                r m2 [expr {$x - 0.1}] [expr {min($ydb, $yc)}] [expr {$x + 0.1}] [expr {max($ydb, $yc)}]
            }
        }
        r m2 [expr {$x0 - 0.1}] [expr {$ysb - 0.15}] [expr {$x0 + $nf * $FP + 0.1}] [expr {$ysb + 0.15}]
        for {set x [expr {$x0}]} {$x <= $x0 + $nf * $FP + 0.01} {set x [expr {$x + 2 * $FP}]} {
            sqcut via2 $x $ysb
        }
        r m2 [expr {$x0 + $FP - 0.1}] [expr {$ydb - 0.15}] [expr {$x0 + ($nf - 1) * $FP + 0.1}] [expr {$ydb + 0.15}]
        # the drain bar up to the resistor group's inner bar (Metal2, 1.6 um wide)
        r m2 [expr {$cx - 0.3}] [expr {min($ydb, $bdeep)}] [expr {$cx + 0.3}] [expr {max($ydb, $bdeep)}]
        # gate bar (Metal1 over the gate contacts) east to the gate line
        set yg [expr {$yc - $s * ($wf / 2.0 + 0.22)}]
        r m1 [expr {$x0 + 0.5 * $FP - 0.13}] [expr {$yg - 0.08}] [expr {$xgv + 0.155}] [expr {$yg + 0.08}]
        via via1 m1 m2 $xgv $yg
        set ygate($leg$k) $yg
        incr k
    }
    # the pad's bar over every resistor's outer pads, on to the west edge
    set yo1 [expr {$s * ($YOUT - 0.555)}]
    set yo2 [expr {$s * ($YOUT + 1.5)}]
    set yo3 [expr {$s * ($YOUT - 0.055)}]
    r m2 0 [expr {min($yo1, $yo2)}] $px2 [expr {max($yo1, $yo2)}]
    r m2 $px2 [expr {min($yo1, $yo3)}] $east [expr {max($yo1, $yo3)}]
    lab $pad m2 0.5 [expr {$s * ($YOUT + 1.0)}]
    # vcm track over the source bars, from rm's strap to the last switch
    track vcm [expr {$xm - 1.5}] [expr {[lindex $cols end 1] - 0.5}] [expr {$s * $YVCM}] 0.5
}

# ---- vcm: rm's inner bars joined across the axis by a 4 um strap (Metal2); the vcm tracks onto it
r m2 [expr {$xm - 2.0}] $ymin(n) [expr {$xm + 2.0}] $ymin(p)
foreach s {1 -1} { via via2 m2 m3 $xm [expr {$s * $YVCM}] 6 1 }
lab vcm m2 $xm 0

# ---- the inverters, each on its switches' gate line (Metal2 from the north gate bar to the south one)
set k 0
foreach col $cols {
    lassign $col cx xgv
    set xi [expr {$xgv + 0.255}]
    inverter $k $xi
    r m2 [expr {$xgv - 0.1}] $ygate(n$k) [expr {$xgv + 0.1}] $ygate(p$k)
    # gates joined across the axis (Metal1): trim_k
    r m1 [expr {$xi - 0.13}] [expr {$YN + 0.25 + 0.14}] [expr {$xi + 0.13}] [expr {$YP - 0.5 - 0.14}]
    lab trim_$k m1 $xi 0
    # sources: PMOS up to vdd (the north tie and the vdd track), NMOS down to vss (the substrate tie)
    set xs [expr {$xi + 0.255}]
    r m2 [expr {$xs - 0.1}] $YP [expr {$xs + 0.1}] $YVDD
    via via1 m1 m2 $xs $YVDD
    via via2 m2 m3 $xs $YVDD
    r m2 [expr {$xs - 0.1}] $YVSS [expr {$xs + 0.1}] $YN
    via via1 m1 m2 $xs $YVSS
    via via2 m2 m3 $xs $YVSS
    incr k
}

# ---- ties and supplies: n-well ties (north under the vdd track, south at YNT), the substrate tie
# under the vss track; the vdd line (Metal2) at the east end joins the south tie to the north one
set xt0 [expr {$xw0 + 0.6}]
tiestrip n $xt0 $xe $YVDD
tiestrip n $xt0 $xe $YNT
tiestrip p $xt0 $xe $YVSS
r nwell $xw0 $NWN0 $xend $YDB
r nwell $xw0 [expr {-$YDB}] $xend $NWS1
track vdd $xt0 $xe $YVDD
track vss $xt0 $xe $YVSS
r m2 [expr {$xe - 0.155}] $YNT [expr {$xe + 0.155}] $YVDD
via via1 m1 m2 $xe $YNT
via via1 m1 m2 $xe $YVDD
via via2 m2 m3 $xe $YVDD
lab vdd m3 [expr {$xe - 1.0}] $YVDD
lab vss m3 [expr {$xe - 1.0}] $YVSS

done term
