# centre_dac: the VCO's 9-bit centring DAC (circuits/centre_dac.spice with its centre_dac_bit), drawn
# for ihp-sg13g2 in Magic.
#
#   make -o build/venv/done build/layout/centre_dac.gds    (runs this script in build/layout, then
#                                                           layout/extblock.py)
#
# Drawn flat: centre_dac_bit's five devices for each of the nine bits are drawn in this script, in
# the parent's cell (signoff's LVS extracts the flattened layout, and netgen matches it against the
# schematic with centre_dac_bit flattened into its nine instances; see the results below).
#
# Floorplan (x east, y north, um; the cell is 470.7 x 80.5 um, x 0.9 - 471.6, y -0.6 - 79.9):
#
#  y 53.7-79.9  xcf: nine cap_cmim 25 x 25 um in a row (x 112.1 - 355.9), top plates pgf (TopMetal1 bars
#               between them, down to a TopVia1 stack on the pgf vertical at x 110.6), bottom plates
#               vdd (Metal5 bars; a Metal5 tab and Via4/Via3 from each onto the vdd bus)
#  y 51.7       xrf, rppd w=0.5 l=28.1 east-west: pg at its west end (x 82.0), pgf at its east end (110.6)
#  y 50.7       vdd bus (Metal3, 0.6 um), edge vertical to edge vertical; every column's source line ends on it
#  y 49.8       pgf bus (Metal4) over the DAC's and xmo's gate lines (Metal3), a Via3 on each
#  y 26.6-49.0  the current-source array: 48 columns of 16 units (PMOS 0.3/8, rows at 1.2 um, columns at
#               9.4 um), between n-well ties (y 26.6 and 49.0); from the west: a dummy column (x 10.0),
#               xmd (7 columns, x 19.4 - 75.8: 102 units, the westmost column 6 units and 10 dummies), the
#               DAC's 32 columns (x 88.2 - 229.2 and 243.2 - 384.2 about the axis x 236.2, a 4.6 um gap at
#               the axis for the mixed columns' lines), xmo (7 columns, x 396.6 - 453.0: 112 units), a
#               dummy column (x 462.4). Each column: the units' sources on one Metal2 line (vdd, north to
#               the vdd bus), drains on another (south to the column's bus), gates on a Metal3 line at
#               the column's centre (north to pgf; xmd's south to pg with its drains). Columns west of
#               the axis have the drain line east, columns east of it west: the array is its own mirror.
#               One row pitch beyond row 0 and row 15, a dummy row of poly alone over every column,
#               each piece tied to vdd by a poly contact and Metal1 to the well tie beside it.
#  y 19.4-25.7  the buses (Metal3 at 0.7 um): ds_0 (south) to ds_8, then icentre (x 85.2 - 449.0) and,
#               west of it, pg (xmd's drains and gates)
#  y 17.9       switch row A: bit 8's xsw (x 92.0 - 223.5) and xsd (226.5 - 358.0)
#  y 13.5       switch row B: bits 7 to 0, each xsw then xsd (x 92.0 - 401.3)
#               (each cell the kit's PMOS 0.5/0.13 with nf = the bit's weight and its gates on one bar:
#               xsw's strips alternate ds_k / icentre, xsd's ds_k / vss; under each row the ds_k,
#               icentre and vss tracks and an n-well tie with its vdd track; between a bit's two
#               cells its three verticals: cb_k, ds_k (up to the bus), c_k)
#  y 8.5, 3.0   the nine inverters, xi1p (PMOS row, in the switch rows' well) over xi1n (NMOS row, its
#               substrate tie at y 0.8), each at its bit's c_k vertical; code_k is that vertical
#  west, y 3-17 xmn and xmnm: two rows of 8 NMOS 4/8 (ABBAABBA over BAABBAAB, A xmn, B xmnm), under
#               the xmd block, their substrate ties to the west vss vertical
#  y 0.5-1.5    xrr, rppd w=1 l=73.4 east-west (x 6.0 - 80.3): vdd west, ng east
#  y -0.3       vss track (Metal3) between the edge verticals (vss x 1.5 and 471.0, vdd x 3.0 and 469.5,
#               Metal4, 1 um); verticals ng (x 80.1), pg (82.0), icentre (85.5), pgf (110.6)
#
# Why, the array: the DAC's steps set the static phase error under mismatch, so the 511 unit current
# sources (xms of the nine bits, PMOS 0.3/8) are built common-centroid. Every column of the DAC is
# one bit (its 16 units on one drain line) and has its mirror image about the axis: column c and
# column 31 - c carry the same bit, so every bit's centroid lies on the axis in x, and a full column
# lies on the array's centre in y. From the outside in (place p = 0 .. 15 from each edge): p even
# bit 8 (8 pairs of columns), p = 1, 5, 9, 13 bit 7, p = 3, 11 bit 6, p = 7 bit 5, p = 15 (the two
# columns at the axis) the small bits: in those two, rows r and 15 - r carry the same bit (bit 4 on
# pairs 0, 2, 4, 6, bit 3 on 1 and 5, bit 2 on 3), and the middle pair holds bit 1 at (west, row 7)
# and (east, row 8), bit 0 at (west, row 8) and a dummy at (east, row 7): bits 4 to 1 are centred in
# both x and y, bit 0 is the unit next to the centre. So each weight is spread over the array, the
# larger ones interleaved with each other, and a linear gradient in x or y adds nothing to any bit's
# ratio to the others. Their drains leave by their column's line to their bus, the mixed columns'
# by Metal3 stubs to five Metal4 lines in the gap at the axis. The DAC's columns are flanked by xmd
# (the reference diode, whose units set the current that every bit copies) and xmo (the always-on
# part) of the same unit, so that the DAC's outer columns have the same neighbours as its inner ones;
# a dummy column (source, gate and drain on vdd) ends the array on each side, and the poly dummy rows
# give rows 0 and 15 the poly neighbours of the inner rows. xmd's and xmo's units are not centroided
# (their ratio to the DAC is a gain, not a step).
# Why, the rest: the switches are not matched (each bit's pair steers its current to icentre or to
# vss), so they are drawn compact, one generator cell a device and bit; the resistors and the NMOS
# mirror sit west, under xmd, whose pg they drive; the nine caps (on pgf, the sources' common gate)
# lie north of the array, over nothing of the DAC's.
# The ports, for the lane's floorplan (circuits/lanerx.spice, its wire-load notes: the VCO in the
# middle, the logic's static code lines with no wire load): code_0 .. code_8 on the south edge (the
# inverters' c_k verticals, Metal4, at x 160.5 (code_7), 225.8 (code_8), 264.8, 320.1, 350.9, 369.5,
# 381.9, 391.3, 399.2 (code_0)); icentre on its bus (Metal3) under xmo, where the level above drops a
# via stack onto it (Metal4 and up are free there); vdd on the vdd bus, vss on the south vss track.
#
# Results (run on this script's GDS from `make -o build/venv/done layout`, signoff 1.4, on a scratch
# configuration of kind analog with this cell and lpf alone, not committed):
#   signoff run scratch.toml --only drc    centre_dac: no violation (KLayout deck; density rules run
#                                          only on cells with density = true, antenna rules not run)
#   signoff run scratch.toml --only lvs    centre_dac: 52 devices and 12 ports match; port order as
#                                          the configuration's ports (cell area 37891 um2)
#   and the same in signoff/loop.toml, which holds this cell (signoff run signoff/loop.toml --only
#   drc,lvs, 2026-12-24): drc PASS, lvs PASS "52 devices and 12 ports match".
#   Again once the dummy poly was tied to vdd (signoff run signoff/loop.toml --only drc,lvs,pex,
#   2026-12-24): drc PASS, lvs PASS (52 devices, 12 ports), and the extraction's floating nets down from
#   100 to 2 (the two rppd bodies); the extracted wiring 2535 fF in all (2660 before).

source [file join [file dirname [info script]] prims.tcl]
kit centre_dac
vwidth 0.4

# ---- unit devices: the kit's generator, one cell a kind (placed again with getcell); the last two
# numbers are the cell's lower-left corner from the unit's centre, so that prims.tcl's unitcell places a
# unit by its centre. U: the current-source unit (xmd, xmo, xms: PMOS 0.3/8); K: xmn and xmnm (NMOS
# 4/8); P and N: the bits' inverters (PMOS 0.5/0.13, NMOS 0.3/0.13), whose gate contact is moved out to
# 0.45 um from the channel (the generator's 0.22 puts the gate's Metal1, Via1 and Metal2 within M1.b,
# V1.b and M2.b of the source and drain contacts at l = 0.13).
array set unit {
    U {sg13_lv_pmos {w 0.3 l 8 nf 1 m 1 topc 1 botc 0} -4.65 -0.555}
    K {sg13_lv_nmos {w 4 l 8 nf 1 m 1 topc 1 botc 0} -4.34 -2.275}
    P {sg13_lv_pmos {w 0.5 l 0.13 nf 1 m 1 topc 1 botc 0 gate_to_polycont 0.45} -0.715 -0.77}
    N {sg13_lv_nmos {w 0.3 l 0.13 nf 1 m 1 topc 1 botc 0 gate_to_polycont 0.45} -0.405 -0.54}
}

# a tie strip (contacts over pSD, or nSD in the well) with Metal1 over it, x1..x2 at y
# Metal1 up to Metal3 at (x, y) on a tie strip, the Metal3 kept as a track of net

# Metal4 verticals go through vert, which refuses two of different nets closer than 0.8 um (centre
# to centre, beyond their half widths) where their spans overlap, then draws it (prims.tcl's
# vertical: a Via3 on every track of the same net that it crosses)
set ::verts {}
proc vert {net x y1 y2 {w 0.4}} {
    foreach v $::verts {
        lassign $v vn vx vy1 vy2 vw
        if {$vn eq $net} { continue }
        if {abs($vx - $x) < ($vw + $w) / 2.0 + 0.4 && $y1 < $vy2 && $vy1 < $y2} {
            fail "vertical $net at x $x ($y1 - $y2) runs into $vn at x $vx ($vy1 - $vy2)"
        }
    }
    lappend ::verts [list $net $x $y1 $y2 $w]
    vertical $net $x $y1 $y2 $w
}

# ---- the current-source array: columns of 16 units -----------------------------------------------
set PX 9.4                 ;# column pitch
set PY 1.2                 ;# row pitch
set NR 16
set GB 3.0                 ;# between the xmd block and the DAC's columns, and the DAC's and xmo's
set GC 4.6                 ;# the centre gap (the mixed columns' Metal4 lines)
set XD 10.0                ;# the west dummy column
# y, from the south (computed down the floorplan below)
set yNn 3.0                ;# inverter NMOS row
set yP  8.5                ;# inverter PMOS row
set yB  13.5               ;# switch row B
set yA  17.9               ;# switch row A
set yK1 7.5                ;# xmn/xmnm rows
set yK2 15.0
set ybus0 [expr {$yA + 1.5}]           ;# ds_0's bus; ds_k at ybus0 + 0.7 k; icentre and pg at k = 9
proc ybus {k} { return [expr {$::ybus0 + 0.7 * $k}] }
set yIC [ybus 9]
set yTs [expr {$yIC + 0.9}]            ;# the array's south well tie
set Y0 [expr {$yTs + 2.2}]             ;# row 0 (row -1: the south dummy row, poly alone)
set yTn [expr {$Y0 + ($NR - 1) * $PY + 2.2}]   ;# north well tie (beyond row 16, the north dummy row)
set yG [expr {$yTn + 0.8}]             ;# pgf bus (Metal4)
set yV [expr {$yG + 0.9}]              ;# vdd bus (Metal3)
set yR [expr {$yV + 1.0}]              ;# xrf
set yC [expr {$yR + 2.0}]              ;# the caps' Metal5

# columns, west to east: {x kind side}. kind: dummy, xmd, xmdp (xmd partial: rows 0-5 real), dac
# (with its bit or mixed), xmo. side: the drain line's side, +1 east, -1 west (mirror about the axis)
set cols {}
lappend cols [list $XD dummy 1]
for {set i 1} {$i <= 7} {incr i} {
    lappend cols [list [expr {$XD + $i * $PX}] [expr {$i == 1 ? "xmdp" : "xmd"}] 1]
}
set XDAC0 [expr {$XD + 8 * $PX + $GB}]
# a DAC column's bit from its place p (0 the outermost, 15 the mixed column at the centre)
proc pbit {p} {
    if {$p == 15} { return mixed }
    if {$p % 2 == 0} { return 8 }
    if {$p % 4 == 1} { return 7 }
    if {$p % 8 == 3} { return 6 }
    return 5
}
for {set c 0} {$c < 32} {incr c} {
    if {$c < 16} {
        set x [expr {$XDAC0 + $c * $PX}]; set p $c; set side 1
    } else {
        set x [expr {$XDAC0 + $c * $PX + $GC}]; set p [expr {31 - $c}]; set side -1
    }
    lappend cols [list $x dac $side [pbit $p] $c]
}
set XA [expr {$XDAC0 + 15 * $PX + ($PX + $GC) / 2.0}]      ;# the array's axis
set XMO0 [expr {$XDAC0 + 31 * $PX + $GC + $PX + $GB}]
for {set i 0} {$i < 7} {incr i} { lappend cols [list [expr {$XMO0 + $i * $PX}] xmo -1] }
set XDE [expr {$XMO0 + 7 * $PX}]
lappend cols [list $XDE dummy -1]

# the mixed columns (15 west of the axis, 16 east): a row's bit; pairs of rows (r, 15 - r) share it,
# and the last pair (7, 8) holds bit 1 at (15, 7) and (16, 8), bit 0 at (15, 8), a dummy at (16, 7)
proc mixbit {c r} {
    set q [expr {min($r, 15 - $r)}]
    if {$q == 7} {
        if {$c == 15} { return [expr {$r == 7 ? 1 : 0}] }
        return [expr {$r == 8 ? 1 : "dummy"}]
    }
    if {$q % 2 == 0} { return 4 }
    if {$q == 1 || $q == 5} { return 3 }
    return 2
}
# the mixed lines (Metal4) in the centre gap, west to east
set mixx [dict create 0 [expr {$XA - 1.8}] 4 [expr {$XA - 0.9}] 3 $XA 2 [expr {$XA + 0.9}] 1 [expr {$XA + 1.8}]]
set mixtop [dict create]

proc yrow {r} { return [expr {$::Y0 + $r * $::PY}] }

# every drain line's x, by net, for the buses' spans; the units by kind, for the count
set dlines [dict create]
set count [dict create]
proc cnt {k} { dict incr ::count $k }

foreach col $cols {
    lassign $col x kind side bit c
    set xs [expr {$x - $side * 4.35}]     ;# source line (vdd)
    set xd [expr {$x + $side * 4.35}]     ;# drain line
    set real {}
    for {set r 0} {$r < $NR} {incr r} {
        set y [yrow $r]
        unitcell U $x $y
        # the source and drain contacts' Metal1 lengthened to Metal1's least area (M1.d)
        foreach sx {-1 1} {
            r m1 [expr {$x + $sx * 4.04}] [expr {$y - 0.36}] [expr {$x + $sx * 4.34}] [expr {$y + 0.01}]
        }
        set what $kind
        if {$kind eq "xmdp" && $r > 5} { set what dummy }
        if {$kind eq "dac" && $bit eq "mixed"} {
            set b [mixbit $c $r]
            if {$b eq "dummy"} { set what dummy }
        }
        if {$what eq "dummy"} {
            # a dummy: source, gate and drain joined in Metal2 over the unit (all vdd, on the source line)
            r m2 [expr {$x - 4.29}] [expr {$y - 0.24}] [expr {$x + 4.29}] [expr {$y + 0.42}]
            cnt dummy
            continue
        }
        lappend real $r
        sqcut via2 $x [expr {$y + 0.275}]
        if {$kind eq "dac" && $bit eq "mixed"} {
            # drain pad to a Metal3 stub across the centre gap, to its bit's Metal4 line
            set xp [expr {$x + $side * 4.55}]
            r m2 [expr {min($x + $side * 4.09, $x + $side * 4.8)}] [expr {$y - 0.24}] \
                 [expr {max($x + $side * 4.09, $x + $side * 4.8)}] [expr {$y + 0.05}]
            sqcut via2 $xp [expr {$y - 0.095}]
            set xl [dict get $mixx $b]
            track ds$b [expr {min($xp, $xl) - 0.25}] [expr {max($xp, $xl) + 0.25}] [expr {$y - 0.095}]
            if {![dict exists $mixtop $b] || [dict get $mixtop $b] < $y} { dict set mixtop $b $y }
            cnt ms$b
        } else {
            cnt [expr {$kind eq "dac" ? "dac$bit" : ($kind eq "xmdp" ? "xmd" : $kind)}]
        }
    }
    # the dummy rows: a unit's poly alone, one row pitch beyond row 0 and row 15, so that the end
    # rows see the poly of the inner ones on both sides (no diffusion: no device). Each is tied to vdd:
    # a poly contact at the column's centre, 0.2 um from its edge on the well tie's side, and Metal1
    # down (up) to the tie. Left floating, the 98 poly pieces were 98 nets of coupling capacitance
    # alone in the extraction, and every VCO deck that holds the DAC ran about four times slower
    # (docs/failures/centre_dac-floating-dummy-poly.md)
    foreach {r t} [list -1 $yTs $NR $yTn] {
        set y [yrow $r]
        r poly [expr {$x - 4.0}] [expr {$y - 0.425}] [expr {$x + 4.0}] [expr {$y + 0.425}]
        set s [expr {$t < $y ? -1 : 1}]
        set yc [expr {$y + $s * 0.2}]
        sqcut pc $x $yc 0.16
        r m1 [expr {$x - 0.13}] [expr {min($t, $yc - 0.13)}] [expr {$x + 0.13}] [expr {max($t, $yc + 0.13)}]
    }
    # source line: from the south tie to the vdd bus, Via1 on both ties, Via2 on the bus
    r m2 [expr {$xs - 0.1}] [expr {$yTs - 0.2}] [expr {$xs + 0.1}] [expr {$yV + 0.15}]
    sqcut via1 $xs $yTs
    sqcut via1 $xs $yTn
    sqcut via2 $xs $yV
    if {$real eq ""} { continue }
    set rtop [yrow [tcl::mathfunc::max {*}$real]]
    set rbot [yrow [tcl::mathfunc::min {*}$real]]
    # drain line (not in the mixed columns) down to its bus; gate line (Metal3) on the gates
    switch $kind {
        xmd - xmdp { set dnet pg;  set yb $yIC }
        xmo        { set dnet icentre; set yb $yIC }
        dac        { set dnet ds$bit; set yb [expr {$bit eq "mixed" ? 0 : [ybus $bit]}] }
    }
    if {!($kind eq "dac" && $bit eq "mixed")} {
        r m2 [expr {$xd - 0.1}] [expr {$yb - 0.15}] [expr {$xd + 0.1}] [expr {$rtop + 0.05}]
        sqcut via2 $xd $yb
        dict lappend dlines $dnet $xd
    }
    if {$kind eq "xmd" || $kind eq "xmdp"} {
        # xmd: the diode's gates down to the pg bus with its drains
        r m3 [expr {$x - 0.15}] [expr {$yIC - 0.15}] [expr {$x + 0.15}] [expr {$rtop + 0.425}]
        dict lappend dlines pg $x
    } else {
        r m3 [expr {$x - 0.15}] [expr {$rbot + 0.125}] [expr {$x + 0.15}] [expr {$yG + 0.2}]
        sqcut via3 $x $yG
    }
}
# the array's well: one n-well over every column and both ties
r nwell [expr {$XD - 5.4}] [expr {$yTs - 0.6}] [expr {$XDE + 5.4}] [expr {$yTn + 0.6}]
tiestrip n [expr {$XD - 4.6}] [expr {$XDE + 4.6}] $yTs
tiestrip n [expr {$XD - 4.6}] [expr {$XDE + 4.6}] $yTn
# pgf bus (Metal4) over the gate lines' north ends; vdd bus (Metal3) over the source lines' ends
set xg0 [expr {$XDAC0 - 0.3}]
set xg1 [expr {$XMO0 + 6 * $PX + 0.3}]
r m4 $xg0 [expr {$yG - 0.2}] $xg1 [expr {$yG + 0.2}]

# ---- switch rows: for each bit, xsw (strips ds / icentre, gate cb) and xsd (strips ds / vss, gate c),
# each the kit's generator with nf = the bit's weight (conn_gates: its gates on one bar); between
# the two, three verticals: cb (0.7 um in), ds (1.5) and c (2.3).
set XV_VSSW 1.5
set XV_VDDW 3.0
set XV_NG 80.07
set XV_PG 82.0
set XV_IC 85.5
set XV_VDDE [expr {$XDE + 7.1}]
set XV_VSSE [expr {$XDE + 8.6}]
set XSW0 92.0
set sw {}         ;# {bit kind x0 n yrow}
set gaps {}       ;# {bit xgap yrow}
proc swrow {bits x0 yr} {
    set x $x0
    foreach k $bits {
        set n [expr {1 << $k}]
        set len [expr {$n * 0.51 + 0.92}]
        lappend ::sw [list $k sw $x $n $yr]
        set x [expr {$x + $len}]
        lappend ::gaps [list $k $x $yr]
        set x [expr {$x + 3.0}]
        lappend ::sw [list $k sd $x $n $yr]
        set x [expr {$x + $len + 1.5}]
    }
    return $x
}
set xendA [swrow {8} $XSW0 $yA]
set xendB [swrow {7 6 5 4 3 2 1 0} $XSW0 $yB]
set dsx [dict create]
foreach s $sw {
    lassign $s k kind xp np yr
    set xc [expr {$xp + $np * 0.255 + 0.46}]
    box [f $xp]um [f [expr {$yr - 0.77}]]um [f $xp]um [f [expr {$yr - 0.77}]]um
    set params [list w 0.5 l 0.13 nf $np m 1 topc 1 botc 0 gate_to_polycont 0.45]
    if {$np > 1} { lappend params conn_gates 1 }
    magic::gencell sg13g2::sg13_lv_pmos x${kind}$k {*}$params
    select clear
    # strips: even ones ds_k, odd ones icentre (xsw) or vss (xsd), each down to its track
    set other [expr {$kind eq "sw" ? "icentre" : "vss"}]
    set ty [dict create ds [expr {$yr - 1.1}] icentre [expr {$yr - 1.7}] vss [expr {$yr - 2.3}]]
    for {set i 0} {$i <= $np} {incr i} {
        set xs [expr {$xc + ($i - $np / 2.0) * 0.51}]
        set tyn [dict get $ty [expr {$i % 2 == 0 ? "ds" : $other}]]
        r m2 [expr {$xs - 0.1}] [expr {$tyn - 0.15}] [expr {$xs + 0.1}] [expr {$yr - 0.33}]
        sqcut via2 $xs $tyn
    }
    # gate: Via2 on the bar every 8 fingers (or on the single gate's pad, lengthened to Metal2's
    # least area)
    set yg [expr {$yr + 0.49}]
    if {$np == 1} {
        r m2 [expr {$xc - 0.1}] [expr {$yr + 0.345}] [expr {$xc + 0.1}] [expr {$yr + 1.07}]
        sqcut via2 $xc $yg
    } else {
        for {set j 0} {$j < $np} {incr j 8} {
            sqcut via2 [expr {$xc + ($j - $np / 2.0 + 0.5) * 0.51}] $yg
        }
    }
}
# the rows' tracks: per bit ds (over both cells and the gap), cb (xsw, to its vertical), c (xsd, to
# its vertical); icentre and vss along each row; the well tie and its vdd track under each row
foreach g $gaps {
    lassign $g k xg yr
    set n [expr {1 << $k}]
    set len [expr {$n * 0.51 + 0.92}]
    set xsw0 [expr {$xg - $len}]
    set xsd1 [expr {$xg + 3.0 + $len}]
    track ds$k [expr {$xsw0 + 0.2}] [expr {$xsd1 - 0.2}] [expr {$yr - 1.1}]
    track cb$k [expr {$xsw0 + 0.3}] [expr {$xg + 0.7 + 0.3}] [expr {$yr + 0.49}]
    track c$k [expr {$xg + 2.3 - 0.3}] [expr {$xsd1 - 0.3}] [expr {$yr + 0.49}]
    dict set dsx $k [expr {$xg + 1.5}]
}
foreach {yr xend} [list $yA $xendA $yB $xendB] {
    track icentre [expr {$XV_IC - 0.3}] $xend [expr {$yr - 1.7}]
    track vss [expr {$XSW0}] [expr {$XV_VSSE + 0.6}] [expr {$yr - 2.3}]
    set yt [expr {$yr - 3.0}]
    tiestrip n $XSW0 $xend $yt
    track vdd $XSW0 [expr {$XV_VDDE + 0.6}] $yt 0.4
    for {set x [expr {$XSW0 + 0.5}]} {$x < $xend - 0.3} {set x [expr {$x + 10.0}]} {
        r m2 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
        sqcut via1 $x $yt
        sqcut via2 $x $yt
    }
}

# ---- the inverters (xi1p over xi1n): bit k's at the x of its c vertical; drain (cb) west, source east
set yNtie [expr {$yNn - 2.2}]
set yPtie [expr {$yP - 2.3}]
set xinv0 1e9
set xinv1 0
foreach g $gaps {
    lassign $g k xg yr
    set xi [expr {$xg + 2.3}]
    set xcb [expr {$xg + 0.7}]
    set xinv0 [expr {min($xinv0, $xi)}]
    set xinv1 [expr {max($xinv1, $xi)}]
    # PMOS: drain track cb at yP - 1.0, source (vdd) strip down to the well tie, gate track c at yP + 1.0
    unitcell P $xi $yP
    r m2 [expr {$xi - 0.355}] [expr {$yP - 1.15}] [expr {$xi - 0.155}] [expr {$yP - 0.33}]
    sqcut via2 [expr {$xi - 0.255}] [expr {$yP - 1.0}]
    track cb$k [expr {$xcb - 0.3}] [expr {$xi - 0.005}] [expr {$yP - 1.0}]
    r m2 [expr {$xi + 0.155}] [expr {$yPtie - 0.15}] [expr {$xi + 0.355}] [expr {$yP - 0.33}]
    sqcut via2 [expr {$xi + 0.255}] [expr {$yP - 1.6}]
    sqcut via1 [expr {$xi + 0.255}] $yPtie
    r m2 [expr {$xi - 0.1}] [expr {$yP + 0.345}] [expr {$xi + 0.1}] [expr {$yP + 1.15}]
    sqcut via2 $xi [expr {$yP + 1.0}]
    track c$k [expr {$xi - 0.3}] [expr {$xi + 0.3}] [expr {$yP + 1.0}]
    # NMOS: drain track cb at yNn - 0.9, source (vss) strip down to the substrate tie, gate track c
    unitcell N $xi $yNn
    foreach sx {-1 1} {
        r m1 [expr {$xi + $sx * 0.405}] [expr {$yNn - 0.6}] [expr {$xi + $sx * 0.105}] [expr {$yNn - 0.105}]
    }
    r m2 [expr {$xi - 0.355}] [expr {$yNn - 1.05}] [expr {$xi - 0.155}] [expr {$yNn - 0.2}]
    sqcut via2 [expr {$xi - 0.255}] [expr {$yNn - 0.9}]
    track cb$k [expr {$xcb - 0.3}] [expr {$xi - 0.005}] [expr {$yNn - 0.9}]
    r m2 [expr {$xi + 0.155}] [expr {$yNtie - 0.15}] [expr {$xi + 0.355}] [expr {$yNn - 0.2}]
    sqcut via2 [expr {$xi + 0.255}] [expr {$yNn - 1.5}]
    sqcut via1 [expr {$xi + 0.255}] $yNtie
    r m2 [expr {$xi - 0.1}] [expr {$yNn + 0.245}] [expr {$xi + 0.1}] [expr {$yNn + 1.05}]
    sqcut via2 $xi [expr {$yNn + 0.9}]
    track c$k [expr {$xi - 0.3}] [expr {$xi + 0.3}] [expr {$yNn + 0.9}]
    # verticals: cb and c from the NMOS row up to the switch row's gate tracks
    vert cb$k $xcb [expr {$yNn - 0.9 - 0.2}] [expr {$yr + 0.49 + 0.2}]
    vert c$k $xi [expr {$yNn + 0.9 - 0.2}] [expr {$yr + 0.49 + 0.2}]
    lab code_$k m4 $xi [expr {$yNn + 2.5}]
}
track vdd [expr {$xinv0 - 1.0}] [expr {$XV_VDDE + 0.6}] [expr {$yP - 1.6}]
track vss [expr {$xinv0 - 1.0}] [expr {$XV_VSSE + 0.6}] [expr {$yNn - 1.5}]
tiestrip n [expr {$xinv0 - 1.0}] [expr {$xinv1 + 1.0}] $yPtie
tiestrip p [expr {$xinv0 - 1.0}] [expr {$xinv1 + 1.0}] $yNtie
# the substrate tie of the inverters' row to the vss vertical (its own Metal1 joins the sources)
r nwell [expr {$XSW0 - 1.5}] [expr {$yPtie - 0.6}] [expr {$xendB + 1.5}] [expr {$yA + 0.9}]

# ---- xmn and xmnm: 2 rows of 8 NMOS 4/8 units west, under the xmd block (ABBAABBA / BAABBAAB:
# A xmn, drain ng; B xmnm, drain pg; gates ng, sources vss); drain west, source east
set xk0 12.0
foreach {yk pat} [list $yK1 ABBAABBA $yK2 BAABBAAB] {
    set tng [expr {$yk - 2.7}]; set tpg [expr {$yk - 3.3}]; set tvss [expr {$yk - 3.9}]; set tie [expr {$yk - 4.5}]
    set i 0
    foreach q [split $pat ""] {
        set x [expr {$xk0 + $i * $PX}]
        unitcell K $x $yk
        cnt K$q
        set td [expr {$q eq "A" ? $tng : $tpg}]
        r m2 [expr {$x - 4.29}] [expr {$td - 0.15}] [expr {$x - 4.09}] [expr {$yk - 2.0}]
        sqcut via2 [expr {$x - 4.19}] $td
        r m2 [expr {$x + 4.09}] [expr {$tie - 0.15}] [expr {$x + 4.29}] [expr {$yk - 2.0}]
        sqcut via2 [expr {$x + 4.19}] $tvss
        sqcut via1 [expr {$x + 4.19}] $tie
        sqcut via2 $x [expr {$yk + 2.125}]
        incr i
    }
    set x1 [expr {$xk0 + 7 * $PX + 4.6}]
    track ng [expr {$xk0 - 4.5}] [expr {$XV_NG + 0.3}] $tng
    track pg [expr {$xk0 - 4.5}] [expr {$XV_PG + 0.3}] $tpg
    track vss [expr {$XV_VSSW - 0.6}] $x1 $tvss
    track ng [expr {$xk0 - 4.0}] [expr {$XV_NG + 0.3}] [expr {$yk + 2.125}]
    tiestrip p [expr {$XV_VSSW}] $x1 $tie
    stack13 vss $XV_VSSW $tie 0.6 0.4
}

# ---- xrr (vdd west, ng east) along the south edge, under the NMOS rows
lassign [rppdh xrr 6.0 0.5 1 73.4] rrW rrE rrY
foreach {net x} [list vdd $rrW ng $rrE] {
    r m2 [expr {$x - 0.25}] [expr {$rrY - 0.25}] [expr {$x + 0.25}] [expr {$rrY + 0.25}]
    sqcut via2 $x $rrY
}
track vdd [expr {$XV_VDDW - 0.6}] [expr {$rrW + 0.25}] $rrY 0.5
track ng [expr {$rrE - 0.25}] [expr {$XV_NG + 0.25}] $rrY 0.5
# the south vss track, from the west vss vertical to the east one
track vss [expr {$XV_VSSW - 0.5}] [expr {$XV_VSSE + 0.5}] -0.3 0.6

# ---- the buses under the array: icentre (xmo's drains, the rows' icentre vertical), pg (xmd's
# drains and gates), ds_k (its columns' drains, its mixed line, its rows' vertical)
proc span {xs} { return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]] }
lassign [span [concat [dict get $dlines icentre] $XV_IC]] a b
track icentre $a $b $yIC
lassign [span [concat [dict get $dlines pg] $XV_PG]] a b
track pg $a $b $yIC
for {set k 0} {$k <= 8} {incr k} {
    set xs [list [dict get $dsx $k]]
    if {[dict exists $dlines ds$k]} { set xs [concat $xs [dict get $dlines ds$k]] }
    if {[dict exists $mixx $k]} { lappend xs [dict get $mixx $k] }
    lassign [span $xs] a b
    track ds$k $a $b [ybus $k]
}

# ---- north: xrf (pg west, pgf east), the nine cap_cmim (top plates pgf, bottom plates vdd)
lassign [rppdh xrf [expr {$XV_PG - 0.19}] $yR 0.5 28.1] rfW rfE rfY
foreach x [list $rfW $rfE] {
    via via2 m2 m3 $x $rfY 1 2
    via via3 m3 m4 $x $rfY 1 2
}
set XV_PGF $rfE
set xc0 [expr {$rfE + 1.5}]
set cp 27.2
set cy [expr {$yC + 13.1}]
for {set i 0} {$i < 9} {incr i} {
    set x [expr {$xc0 + $i * $cp}]
    box [f $x]um [f $yC]um [f $x]um [f $yC]um
    if {$i == 0} {
        magic::gencell sg13g2::cap_cmim xcf0 w 25 l 25
        set capdef [instance list celldef xcf0]
    } else {
        getcell $capdef
    }
    select clear
    set xm [expr {$x + 13.1}]
    if {$i < 8} {
        r metal6 [expr {$xm + 12.3}] [expr {$cy - 1.5}] [expr {$xm + $cp - 12.3}] [expr {$cy + 1.5}]
        r metal5 [expr {$xm + 13.0}] [expr {$cy - 1.5}] [expr {$xm + $cp - 13.0}] [expr {$cy + 1.5}]
    }
    # the bottom plate down to the vdd bus: a Metal5 tab, Via4, Metal4, Via3
    r metal5 [expr {$xm - 0.5}] [expr {$yV - 0.4}] [expr {$xm + 0.5}] [expr {$yC + 0.3}]
    via via4 m4 m5 $xm $yV 2 1
    via via3 m3 m4 $xm $yV 2 1
}
# the top plates (pgf) west to a TopVia1 stack on the pgf vertical
r metal6 [expr {$XV_PGF - 1.0}] [expr {$cy - 1.0}] [expr {$xc0 + 0.8 + 1.5}] [expr {$cy + 1.0}]
r metal5 [expr {$XV_PGF - 0.7}] [expr {$cy - 0.7}] [expr {$XV_PGF + 0.7}] [expr {$cy + 0.7}]
r via5 [expr {$XV_PGF - 0.31}] [expr {$cy - 0.31}] [expr {$XV_PGF + 0.31}] [expr {$cy + 0.31}]
via via4 m4 m5 $XV_PGF $cy 1 2
# the vdd bus, from edge vertical to edge vertical
track vdd [expr {$XV_VDDW - 0.5}] [expr {$XV_VDDE + 0.5}] $yV 0.6

# ---- Metal4 verticals
vert vss $XV_VSSW -0.6 [expr {$yK2 - 3.9 + 0.3}] 1.0
vert vdd $XV_VDDW [expr {$rrY - 0.3}] [expr {$yV + 0.3}] 1.0
vert vss $XV_VSSE -0.6 [expr {$yA - 2.3 + 0.3}] 1.0
vert vdd $XV_VDDE [expr {$yP - 1.6 - 0.3}] [expr {$yV + 0.3}] 1.0
vert ng $XV_NG [expr {$rrY - 0.3}] [expr {$yK2 + 2.125 + 0.3}]
vert pg $XV_PG [expr {$yK1 - 3.3 - 0.3}] [expr {$rfY + 0.3}]
vert icentre $XV_IC [expr {$yB - 1.7 - 0.3}] [expr {$yIC + 0.3}]
vert pgf $XV_PGF [expr {$yG - 0.2}] [expr {$cy + 0.3}]
foreach g $gaps {
    lassign $g k xg yr
    vert ds$k [dict get $dsx $k] [expr {$yr - 1.1 - 0.3}] [expr {[ybus $k] + 0.3}]
}
dict for {b x} $mixx {
    vert ds$b $x [expr {[ybus $b] - 0.3}] [expr {[dict get $mixtop $b] + 0.3}]
}

# ---- the count against the schematic (m of each device)
set want [dict create xmd 102 xmo 112 KA 8 KB 8 dac8 256 dac7 128 dac6 64 dac5 32 ms4 16 ms3 8 ms2 4 ms1 2 ms0 1]
dict for {k v} $want {
    set got [expr {[dict exists $count $k] ? [dict get $count $k] : 0}]
    if {$got != $v} { fail "units $k: $got drawn, the schematic has $v" }
}
puts stdout "centre_dac.tcl: units [lsort -stride 2 -index 0 $count]"

# ---- ports
lab icentre m3 [expr {$XMO0 + 3 * $PX}] $yIC
lab vdd m3 $XA $yV
lab vss m3 $XA -0.3

done centre_dac
