# sa_comp: the StrongARM comparator of the termination's calibration (circuits/sa_comp.spice), drawn for
# ihp-sg13g2 in Magic.
#
#   make build/layout/sa_comp.gds     (runs this script in build/layout; no rppd here, so no EXTBlock step)
#
# Floorplan (x east, y north, um; the cell is 32.0 x 37.43 um, x 0.5 - 32.5, y 0 - 37.43, 1197.8 um^2 as
# signoff gives sa_comp.area_um2; XC = 16.5 is its axis; each row's Metal3 tracks lie under it, its gate
# tracks over it, its tie strip under its tracks):
#   y  0.5 -  6.4  row 1, the input pair's first row: 8 units A B B A A B B A (A: m1, on inp; B: m2, on inn)
#   y  7.2 - 13.1  row 2, the second row: B A A B B A A B
#                  each unit w=2 nf=2 l=1 (8 units a device: w = 32 um, ng = 16 as drawn in the
#                  schematic), its middle strip the drain (dip or din), its outer strips the tail; unit
#                  pitch 3.5; a dummy poly finger beyond each end of both rows, where a ninth unit's
#                  finger would lie
#   y 13.9 - 23.4  row 3, NMOS: sa4 sa3 bi1 m3 | mt | m4 bi3 sb3 sb4 (mt, the clocked tail, on the axis)
#   y 24.4 - 34.0  row 4, PMOS in one n-well: sa2 sa1 bi2 m9 m7 m5 | m6 m8 m10 bi4 sb1 sb2
#   y 35.6, 36.8   the SR latch's cross-coupling: outn's track (from its drains, west, to its gates,
#                  east) and outp's, its image
# Why, the pair: m1 and m2 interdigitated over two rows, each row's pattern its own mirror image and the
# second row the first's complement, so that both devices share one centroid (on the axis, between the
# rows) and see the same neighbours and gradients; the end units see dummy poly as the inner ones see
# their neighbours. dip and din take the row's first and third source/drain tracks in turn (row 1 dip
# nearest the tie, row 2 din), with the tail's track between them so that the two drains' wires never
# run side by side; inp and inn take the two gate tracks in turn; so their wires match.
# Why, the rest: rows 3 and 4 are mirror images about x = XC, device for device and strip for strip:
# the west half holds ln's side (m3, m5, m7, m9 on dip, the set inverter bi1/bi2, the outn half of the
# SR latch sa1..sa4), the east half lp's (m4, m6, m8, m10 on din, bi3/bi4, sb1..sb4), so the cross-
# coupled pairs m3/m4 and m5/m6 are each other's images about the axis, as are every track pair
# (outn|outp, set|rst, dip|din, ln|lp, sa1|sb1) and every Metal4 vertical pair (at XC -/+ 2.0 ln and
# lp, 4.4 dip and din, 6.8 set and rst, 8.6 the outputs' drains, 10.4 the outputs' gates, 14.4 inp and
# inn, 15.4 vss). The gate tracks that cross the axis (ln to m4 and m6, lp to m3 and m5) take levels
# in turn (row 3: ln under lp, row 4: lp under ln) with the set/rst level between them, and clk takes
# each row's lowest gate level, away from ln, lp and the cross-coupling tracks; the two cross-coupling
# tracks are 1.2 um apart and 1.8 um over row 4's top gate track. The tail vertical (row 1 to row 3)
# and the clk vertical (row 3 to the north edge) are both on the axis, one above the other.
# Extracted (signoff's pex, Magic, C only; run on the scratch configuration below less the wire loads):
# 115.3 fF of wiring; each net in all: ln 10.24 fF and lp 10.44 fF (2.03 fF of it between the two),
# outn 9.73 fF and outp 9.88 fF (2.16 fF between them), dip 17.40 fF and din 17.46 fF (0.31 fF between
# them), inp 22.65 fF and inn 22.46 fF, tail 25.7 fF, clk 4.1 fF. The schematic's estimates (2 fF on ln
# and lp, 5 fF on the outputs) are low for this layout, and dip, din and the inputs carry none there
# (docs/failures/sa_comp-layout-drain-coupling.md). What is left unequal: ln and lp differ by 0.2 fF
# (row 3's top gate track, lp, lies under row 4's vdd tie and track; row 4's, ln, under the cross-
# coupling tracks: ln to outn 0.29 fF, lp to outp 0.02 fF). No simulation was run on this extraction.
# Ports, for the lane's floorplan (term_cal beside the termination and the pads on the west edge):
# inp (term_cal's rext, from its pad) on the pair rows' west end and inn (the replica's rep) on their
# east end, on Metal4 verticals; clk on the axis at the north edge (Metal4); outn and outp at the north
# edge, west and east of the axis (Metal4, the drains' verticals), towards term_cal's output inverters;
# vdd on row 4's vdd track (Metal3, across the cell), vss on the Metal4 verticals at both edges
# (labelled on the west one), which take every NMOS row's tie and row 3's vss track.
# Devices: every device of the schematic is drawn once, from the kit's generator (sg13g2:: gencells):
# m1 and m2 as 8 units each (LVS merges parallel units; netgen drops ng), every other device as one
# cell with the schematic's w, l and ng. The schematic has no subcircuit: the devices sit flat in this
# one cell. Source and drain strips drop on Metal2 to their row's Metal3
# tracks under it, gates rise on Metal2 to the tracks over it, Metal4 verticals join a net's tracks
# (prims.tcl's track and vertical: a Via3 only where a vertical crosses a track of its own net); a pSD
# tie under every NMOS row, an nSD tie under the PMOS row, the vss and vdd strips' Metal2 down onto them.
# The script stops if two tracks at one y come closer than Metal3's spacing.
# Checks (signoff 1.4; a scratch configuration of kind analog with this cell alone, not committed, run
# as nice -n 19 signoff run SCRATCH.toml --only drc (lvs) -j 1 -v, after make layout):
#   --only drc    PASS  drc  1 of 1 items passed; "pass sa_comp: no violation" (the kit's KLayout deck)
#   --only lvs    FAIL  lvs  1 of 2 items passed; "sa_comp: the schematic holds
#                       ideal elements, which can't be drawn: Ccw1, Ccw2, Ccw3, Ccw4"
#                       (the schematic's wire loads; sa_comp/port_order passes)
#   the same with the schematic a copy of circuits/sa_comp.spice less its four Ccw lines (a diagnostic,
#   not the sign-off): PASS lvs 2 of 2 items passed; "sa_comp: 23 devices and 7 ports match" (netgen:
#   circuits match uniquely); on a copy of this script with the outp label moved onto outn's vertical,
#   the same run fails: "the ports outp and outn are shorted". LVS against circuits/sa_comp.spice itself
#   waits on the schematic losing its wire loads, which this script does not do (the schematic is the
#   reference and is left as it is).
#   Since then (2026-12-24) the four wire loads are out of xschem/sa_comp.sch, and signoff/loop.toml
#   holds this cell: signoff run signoff/loop.toml --only drc,lvs gave drc PASS (no violation) and lvs
#   PASS, "23 devices and 7 ports match", port order as the configuration's.

source [file join [file dirname [info script]] prims.tcl]
kit sa_comp

vwidth 0.3

# ---- the unit devices (one per schematic device or per m1/m2 unit), from the kit's generator.
# kind: device, generator parameters, the bbox's lower-left corner from the centre (prims.tcl's
# unitcell), the strips' x from the centre (west to east), the strips' Metal2 bottom (nf = 1: the
# generator's Metal2) or "via" (nf > 1: the strips are Metal1 only, a Via1 is drawn 0.825 um below the
# centre), the gate's way up: "pad" (the generator's Metal2 gate pad or bar at y, a Metal2 drop from
# it) or "stub" (w = 0.5: no gate via from the generator, whose gate Metal2 would lie 0.12 um from the
# strips' Metal2; a Metal1 stub from the gate contact up to a Via1 0.8 um above the centre instead);
# last, the drop's half width (nf > 1: the generator's gate bar's, so that the drop and the fingers'
# pads leave no Metal2 notch).
array set unit {
    P {sg13_lv_nmos {w 2 l 1 nf 2 m 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0} -1.53 -1.275 {-1.38 0 1.38} via {pad 1.125 0.3}}
    X {sg13_lv_nmos {w 2 l 0.5 nf 4 m 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0} -1.91 -1.275 {-1.76 -0.88 0 0.88 1.76} via {pad 1.125 0.3}}
    T {sg13_lv_nmos {w 1 l 0.13 nf 1 m 1 topc 1 botc 0} -0.405 -0.775 {-0.255 0.255} -0.46 {pad 0.625 0.1}}
    N {sg13_lv_nmos {w 0.5 l 0.13 nf 1 m 1 topc 1 botc 0 viagate 0} -0.405 -0.525 {-0.255 0.255} -0.315 {stub 0.8 0.1}}
    Q {sg13_lv_pmos {w 2 l 0.3 nf 2 m 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0} -1.14 -1.405 {-0.68 0 0.68} via {pad 1.125 0.24}}
    R {sg13_lv_pmos {w 1 l 0.13 nf 1 m 1 topc 1 botc 0} -0.715 -0.905 {-0.255 0.255} -0.46 {pad 0.625 0.1}}
    S {sg13_lv_pmos {w 2 l 0.13 nf 1 m 1 topc 1 botc 0} -0.715 -1.405 {-0.255 0.255} -0.96 {pad 1.125 0.1}}
}
# spans: "net y" -> the x of every strip, gate or vertical that a Metal3 track of net at y must reach
set ::spans [dict create]
proc reach {net y x} { dict lappend ::spans "$net $y" $x }

# A row of devices centred on yc. devs: {kind x {strip nets, west to east} gate}. sd: net -> its track's
# y under the row; gt: net -> its gate track's y above the row; tie, tienet: the substrate or well tie's
# y and the net whose strips also take a Via1 onto the tie's Metal1.
proc devrow {yc devs sd gt tie tienet} {
    foreach d $devs {
        lassign $d kind xc nets gate
        lassign $::unit($kind) dev params llx lly strips sb g
        lassign $g gstyle gy gh
        unitcell $kind $xc $yc
        foreach dx $strips net $nets {
            set x [expr {$xc + $dx}]
            set ty [dict get $sd $net]
            set ybot [expr {$ty - 0.15}]
            if {$net eq $tienet} { set ybot [expr {min($ybot, $tie - 0.15)}] }
            if {$sb eq "via"} {
                set yv [expr {$yc - 0.825}]
                sqcut via1 $x $yv
                set ytop [expr {$yv + 0.15}]
            } else {
                set ytop [expr {$yc + $sb + 0.1}]
            }
            r m2 [expr {$x - 0.1}] $ybot [expr {$x + 0.1}] $ytop
            sqcut via2 $x $ty
            if {$net eq $tienet} { sqcut via1 $x $tie }
            reach $net $ty $x
        }
        set ty [dict get $gt $gate]
        set py [expr {$yc + $gy}]
        if {$gstyle eq "stub"} {
            r m1 [expr {$xc - 0.15}] [expr {$yc + 0.3}] [expr {$xc + 0.15}] [expr {$py + 0.15}]
            sqcut via1 $xc $py
            set py [expr {$py - 0.15}]
        }
        r m2 [expr {$xc - $gh}] $py [expr {$xc + $gh}] [expr {$ty + 0.15}]
        sqcut via2 $xc $ty
        reach $gate $ty $xc
    }
}

# A tie strip (contacts over pSD, or nSD in the well) with Metal1 over it, x1..x2 at y.
# Metal1 up to Metal3 at x y (a tie strip's end under a Metal4 vertical), the Metal3 kept as a track

# ---- floorplan constants (um)
set XC 16.5           ;# the cell's axis
set PP 3.5            ;# input pair unit pitch
set GAP 0.6           ;# between two devices' boxes in rows 3 and 4
set TP 0.6            ;# track pitch
set XV 15.4           ;# vss verticals at XC -/+ XV, the NMOS rows' ties from one to the other

# the mirror image of a west device about the axis: x and its strips' nets reversed
proc mirror {d} {
    global XC
    lassign $d kind x nets gate
    return [list $kind [expr {2 * $XC - $x}] [lreverse $nets] $gate]
}
# a row's track levels: net (or nets, one each side of the axis) -> y, from the tie up
proc levels {y0 names} {
    global TP
    set d [dict create]
    set i 1
    foreach n $names {
        foreach net $n { dict set d $net [expr {$y0 + $i * $TP}] }
        incr i
    }
    return $d
}

# ---- rows 1 and 2: the input pair, 8 units each (w=2 nf=2 l=1: m1 and m2 are 8 units each, 32 um),
# row 1 A B B A A B B A, row 2 B A A B B A A B (A = m1, B = m2). Each unit's middle strip is the drain
# (dip or din), its outer strips the tail.
set A {P 0 {tail dip tail} inp}
set B {P 0 {tail din tail} inn}
set y 0.5
set rowpat {ABBAABBA BAABBAAB}
set sdorder {{dip tail din} {din tail dip}}
set gorder {{inp inn} {inn inp}}
set pairys {}
set ties {}
foreach pat $rowpat so $sdorder go $gorder {
    set tie $y
    lappend ties $tie
    set sd [levels $tie $so]
    set yc [expr {$tie + 3 * $TP + 0.3 + 1.275}]
    set g0 [expr {$yc + 1.125 + 0.6}]
    set gt [dict create [lindex $go 0] $g0 [lindex $go 1] [expr {$g0 + $TP}]]
    set devs {}
    set i 0
    foreach c [split $pat ""] {
        set d [set $c]
        lset d 1 [expr {$XC + ($i - 3.5) * $PP}]
        lappend devs $d
        incr i
    }
    devrow $yc $devs $sd $gt $tie ""
    # dummy gates: poly one finger beyond each end, where the next unit's finger would be
    foreach xd [list [expr {$XC - 4.5 * $PP + 0.69}] [expr {$XC + 4.5 * $PP - 0.69}]] {
        r poly [expr {$xd - 0.5}] [expr {$yc - 1.275}] [expr {$xd + 0.5}] [expr {$yc + 0.905}]
    }
    tiestrip p [expr {$XC - $XV}] [expr {$XC + $XV}] $tie
    stack13 vss [expr {$XC - $XV}] $tie
    stack13 vss [expr {$XC + $XV}] $tie
    lappend pairys [list $sd $gt]
    set y [expr {$g0 + $TP + 1.0}]
}

# ---- row 3 (NMOS): the SR latch's pull-downs, the set/rst inverters' NMOS, the cross-coupled pair
# m3/m4 and the clocked tail mt on the axis; west half (ln, set, outn) and its mirror image east
set tie3 $y
set sd3 [levels $tie3 {vss {outn outp} {set rst} tail {dip din} {ln lp}}]
set yc3 [expr {$tie3 + 6 * $TP + 0.3 + 1.275}]
set g3 [expr {$yc3 + 1.125 + 0.6}]
set gt3 [levels [expr {$g3 - $TP}] {clk {outp outn} ln {set rst} lp}]
set xm3 [expr {$XC - (0.405 + $GAP + 1.91)}]
set xbi1 [expr {$xm3 - (1.91 + $GAP + 0.405)}]
set xsa3 [expr {$xbi1 - (0.81 + $GAP)}]
set xsa4 [expr {$xsa3 - (0.81 + $GAP)}]
set west3 [list [list N $xsa4 {vss outn} outp] [list N $xsa3 {outn vss} set] \
               [list N $xbi1 {set vss} ln] [list X $xm3 {dip ln dip ln dip} lp]]
set east3 [list [list X [expr {2 * $XC - $xm3}] {din lp din lp din} ln] [list N [expr {2 * $XC - $xbi1}] {vss rst} lp] \
               [list N [expr {2 * $XC - $xsa3}] {vss outp} rst] [list N [expr {2 * $XC - $xsa4}] {outp vss} outn]]
devrow $yc3 [concat $west3 [list [list T $XC {tail vss} clk]] $east3] $sd3 $gt3 $tie3 vss
tiestrip p [expr {$XC - $XV}] [expr {$XC + $XV}] $tie3
stack13 vss [expr {$XC - $XV}] $tie3
stack13 vss [expr {$XC + $XV}] $tie3
set y [expr {[dict get $gt3 lp] + 1.2}]

# ---- row 4 (PMOS, one n-well): the SR latch's pull-ups, the inverters' PMOS, the reset PMOS m9 m7 and
# the cross-coupled m5; mirror images east
set tie4 $y
set sd4 [levels $tie4 {vdd {outn outp} {sa1 sb1} {set rst} {dip din} {ln lp}}]
set yc4 [expr {$tie4 + 6 * $TP + 0.3 + 1.405}]
set g4 [expr {$yc4 + 1.125 + 0.6}]
set gt4 [levels [expr {$g4 - $TP}] {clk {outp outn} lp {set rst} ln}]
set xm5 [expr {$XC - ($GAP / 2 + 1.14)}]
set xm7 [expr {$xm5 - (1.14 + $GAP + 0.715)}]
set xm9 [expr {$xm7 - (1.43 + $GAP)}]
set xbi2 [expr {$xm9 - (1.43 + $GAP)}]
set xsa1 [expr {$xbi2 - (1.43 + $GAP)}]
set xsa2 [expr {$xsa1 - (1.43 + $GAP)}]
set west4 [list [list S $xsa2 {outn sa1} outp] [list S $xsa1 {sa1 vdd} set] [list R $xbi2 {vdd set} ln] \
               [list R $xm9 {dip vdd} clk] [list R $xm7 {vdd ln} clk] [list Q $xm5 {vdd ln vdd} lp]]
set east4 [list [list Q [expr {2 * $XC - $xm5}] {vdd lp vdd} ln] [list R [expr {2 * $XC - $xm7}] {lp vdd} clk] \
               [list R [expr {2 * $XC - $xm9}] {vdd din} clk] [list R [expr {2 * $XC - $xbi2}] {rst vdd} lp] \
               [list S [expr {2 * $XC - $xsa1}] {vdd sb1} rst] [list S [expr {2 * $XC - $xsa2}] {sb1 outp} outn]]
devrow $yc4 [concat $west4 $east4] $sd4 $gt4 $tie4 vdd
set xn0 [expr {$xsa2 - 0.715 - 0.6}]
set xn1 [expr {2 * $XC - $xn0}]
tiestrip n $xn0 $xn1 $tie4
set ytop4 [expr {$yc4 + 1.275}]
r nwell [expr {$xn0 - 0.6}] [expr {$tie4 - 0.6}] [expr {$xn1 + 0.6}] [expr {$ytop4 + 0.6}]

# ---- the cross-coupling of the SR latch: outn from its drains (west) to its gates (east), outp the image
set gtop [dict get $gt4 ln]
set yx0 [expr {$gtop + 3 * $TP}]
set yx1 [expr {$gtop + 5 * $TP}]
set ytop [expr {$yx1 + 0.6}]

# ---- Metal4 verticals: net, x (from the axis), y1, y2
set ra [lindex $pairys 0]
set rb [lindex $pairys 1]
proc lo {r key net} { return [expr {[dict get [lindex $r [expr {$key eq "g" ? 1 : 0}]] $net] - 0.3}] }
proc hi {r key net} { return [expr {[dict get [lindex $r [expr {$key eq "g" ? 1 : 0}]] $net] + 0.3}] }
set r3 [list $sd3 $gt3]
set r4 [list $sd4 $gt4]
set verts [list \
    inp  -14.4 [lo $ra g inp] [hi $rb g inp] \
    inn   14.4 [lo $ra g inn] [hi $rb g inn] \
    tail  0.0  [lo $ra s tail] [hi $r3 s tail] \
    dip  -4.4  [lo $ra s dip] [hi $r4 s dip] \
    din   4.4  [lo $ra s din] [hi $r4 s din] \
    ln   -2.0  [lo $r3 s ln] [hi $r4 g ln] \
    lp    2.0  [lo $r3 s lp] [hi $r4 g lp] \
    set  -6.8  [lo $r3 s set] [hi $r4 g set] \
    rst   6.8  [lo $r3 s rst] [hi $r4 g rst] \
    outn -8.6  [lo $r3 s outn] [expr {$yx0 + 0.3}] \
    outp  8.6  [lo $r3 s outp] [expr {$yx1 + 0.3}] \
    outp -10.4 [lo $r3 g outp] [expr {$yx1 + 0.3}] \
    outn  10.4 [lo $r3 g outn] [expr {$yx0 + 0.3}] \
    clk   0.0  [lo $r3 g clk] $ytop \
    vss  [expr {-$XV}] 0.0 [hi $r3 s vss] \
    vss  $XV   0.0 [hi $r3 s vss]]
reach outn $yx0 [expr {$XC - 8.6}]
reach outn $yx0 [expr {$XC + 10.4}]
reach outp $yx1 [expr {$XC + 8.6}]
reach outp $yx1 [expr {$XC - 10.4}]
# every track of a vertical's net within its y range reaches it, if the track lies on the vertical's
# side of the axis, or crosses it, or the vertical is on the axis (outp's and outn's gate tracks are
# not drawn over to their drains' verticals: the cross-coupling tracks at the top join the two)
proc side {x} { global XC; return [expr {$x < $XC - 0.01 ? -1 : ($x > $XC + 0.01 ? 1 : 0)}] }
foreach {net dx y1 y2} $verts {
    set x [expr {$XC + $dx}]
    dict for {key xs} $::spans {
        lassign $key n ty
        if {$n ne $net || $ty < $y1 || $ty > $y2} { continue }
        set sides [lsort -unique [lmap v $xs {side $v}]]
        if {[side $x] == 0 || [llength $sides] > 1 || [lindex $sides 0] == [side $x]} { reach $n $ty $x }
    }
}
# the tracks, then a check that no two tracks at one y overlap or come closer than Metal3's spacing
set drawn {}
dict for {key xs} $::spans {
    lassign $key net ty
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    foreach t $drawn {
        lassign $t n2 a b y2
        if {abs($y2 - $ty) < 0.5 && $x1 < $b + 0.21 && $x2 > $a - 0.21} {
            fail "tracks $net and $n2 at y $ty overlap ($x1..$x2, $a..$b)"
        }
    }
    lappend drawn [list $net $x1 $x2 $ty]
    track $net $x1 $x2 $ty
}
foreach {net dx y1 y2} $verts {
    vertical $net [expr {$XC + $dx}] $y1 $y2
}
puts stdout [format "sa_comp.tcl: %d tracks, %d verticals" [llength $drawn] [expr {[llength $verts] / 4}]]
puts stdout [format "sa_comp.tcl: ties (rows 1 to 4) at y %.3f %.3f %.3f %.3f; rows 3 and 4 centred on y %.3f %.3f; cross tracks at y %.3f %.3f" \
    {*}$ties $tie3 $tie4 $yc3 $yc4 $yx0 $yx1]

# ---- ports: labels on metal in this cell
lab inp m4 [expr {$XC - 14.4}] [expr {[lo $ra g inp] + 0.3}]
lab inn m4 [expr {$XC + 14.4}] [expr {[lo $ra g inn] + 0.3}]
lab clk m4 $XC [expr {$ytop - 0.2}]
lab outn m4 [expr {$XC - 8.6}] $yx0
lab outp m4 [expr {$XC + 8.6}] $yx1
lab vdd m3 $XC [dict get $sd4 vdd]
lab vss m4 [expr {$XC - $XV}] [dict get $sd3 vss]

done sa_comp
