# tune: the VCO's tuning block (circuits/tune.spice), drawn for ihp-sg13g2 in Magic.
#
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       ../../layout/tune.tcl           (make build/layout/tune.gds; then layout/extblock.py)
#
# Floorplan (x east, y north, um; the VCO sits north of this block; 303 x 79.5 um):
#
#  y 81 +-------------------------------+        icoarse (x 200)          ifine (x 271), Metal4 to the edge
#       |  vlp array    |  vrf array    |  y 63-66  vdd strap (Metal3, 3 um)
#       |  cap_cmim     |  cap_cmim     |  y 47-62  PMOS band: coarse mirror 2 x 28 | fine mirror 2 x 8
#       |  3 x 3 of     |  3 x 3 of     |  y 27-46  pair band: coarse pair 2 x 32   | fine pair 2 x 8  vctl vref
#       |  22.3 um      |  22.3 um      |  y 25     rppd cs1-cs2 | rppd vdd-nb (ref) | rppd fs1-fs2   (east edge)
#       |  x 3-75       |  x 80-152     |  y 12-24  sinks 2 x 40: coarse sinks | ref diode | fine sinks
#  y 9  +-------------------------------+  y 9-11.5 vss strap (Metal3, 2.5 um), x 150-300
#  y 5-6   vrf and vlp buses (Metal3), from the strips' west ends and the arrays to the coarse pair's gates
#  y 3     rppd w=0.5 l=300 vref -> vrf, one straight strip, x 5-306 ----------------------- vref (east end)
#  y 1.5   rppd w=0.5 l=300 vctl -> vlp, one straight strip, x 3-304 ----------------------- vctl (east end)
#
# Why: the two 300 um low-pass strips are the longest devices, so they set the block's width; they
# lie straight and side by side along the south edge, their two 3 x 3 cmim arrays side by side in
# the west, so that the vctl and vref filters are twins (same devices, same orientation, same
# surroundings) and both sit away from the cores. The strips' east ends (vctl, vref) are beside
# the fine core, whose gates take vctl and vref directly, so vctl's wire is short (its capacitance
# is the loop filter's load); their west ends (vlp, vrf) are beside the cap arrays, and the coarse
# core, whose gates take vlp and vrf, sits next to the arrays. The cores run from vss (south) to
# vdd (north): the tail sinks and the reference diode share one array of 2 x 40 units of 2/2 um
# (the reference diode's 16 units in its middle, each core's two sinks interleaved 1221 / 2112 so
# that both sinks of a core share a centroid), then the three rppd in one row (each core's
# degeneration rppd over its own sinks, between the sinks and the pair; the reference rppd over the
# reference diode), then each core's pair (input and vref-side devices interleaved 1221 / 2112 over
# two rows), then the PMOS mirrors (diode units spread among the output units, same centroid), and
# the vdd strap, so that ifine and icoarse leave on the north edge that faces the VCO.
# Every m unit of the schematic is one device from the kit's generator (sg13g2:: gencells); the
# units of a row sit on one pitch, their source and drain strips (Metal2) drop to the row's
# Metal3 tracks, their gates take the tracks above; Metal4 verticals join a net's tracks across
# rows; pSD substrate ties run under every NMOS row (LU.b) and nSD well ties under every PMOS row;
# a dummy gate (poly alone) one pitch beyond each end of every row gives the end units the poly
# neighbours of the inner ones. The cmim arrays are 3 x 3 units because the kit's generator draws
# no cmim side over 30 um (the schematic's m=9 units of 22.3 um).

# ---- the kit: stop before anything is drawn if it is not there ----------------------------------
set kitdir ""
if {[info exists ::env(PDK_ROOT)]} { set kitdir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic] }
if {$kitdir eq "" || ![file isfile [file join $kitdir ihp-sg13g2.tech]] || [tech name] ne "ihp-sg13g2" \
        || [info commands sg13g2::mos_draw] eq ""} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "(unset)"}]
    puts stderr "tune.tcl: no ihp-sg13g2 kit for Magic at PDK_ROOT=$root, or Magic not started with its\
        magicrc (tech '[tech name]'): set PDK_ROOT to the folder that holds ihp-sg13g2; no GDS written"
    exit 1
}

drc off
load tune -silent
select top cell

# ---- small local helpers -----------------------------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# a square cut of side a (the cut and its layers' overlap), centred on x y
proc via {layer x y {a 0.2}} { set h [expr {$a / 2.0}]; rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# Metal3 tracks and Metal4 verticals, kept so that a Metal3/Metal4 via goes only where a net's
# vertical crosses a wire of that same net.
set ::tracks {}
proc track {net x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    lappend ::tracks [list $net $x1 $x2 [expr {$y - $h}] [expr {$y + $h}]]
}
proc vertical {net x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect metal4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    foreach t $::tracks {
        lassign $t tn tx1 tx2 ty1 ty2
        if {$tn ne $net || $x - $h < $tx1 || $x + $h > $tx2 || $ty1 < $y1 || $ty2 > $y2} { continue }
        set ax [expr {$w - 0.1}]
        set ay [expr {$ty2 - $ty1 - 0.1}]
        rect via3 [expr {$x - $ax / 2}] [expr {$ty1 + 0.05}] [expr {$x + $ax / 2}] [expr {$ty1 + 0.05 + $ay}]
    }
}

# The unit devices (one m unit each): generator parameters, the lower-left corner of the cell from
# its centre, the drain and source strips' x from the centre, the strips' bottom, the gate pad's y.
# Last: a dummy gate's poly (half length, bottom and top from the centre), drawn one pitch beyond
# each end of a row so that the end units see the same poly neighbours as the inner ones.
array set unit {
    A {sg13_lv_nmos {w 2 l 2 nf 1 m 1 topc 1 botc 0} -1.34 -1.275 1.19 -1.065 1.125 {1.0 -1.275 1.085}}
    B {sg13_lv_nmos {w 5 l 0.5 nf 1 m 1 topc 1 botc 0} -0.59 -2.775 0.44 -2.565 2.625 {0.25 -2.775 2.585}}
    C {sg13_lv_pmos {w 4 l 1 nf 1 m 1 topc 1 botc 0} -1.15 -2.405 0.69 -2.065 2.125 {0.5 -2.275 2.085}}
}
set ::unitdef {}
proc unitcell {kind x y} {
    lassign $::unit($kind) dev params llx lly
    box values [g [expr {$x + $llx}]]um [g [expr {$y + $lly}]]um [g [expr {$x + $llx}]]um [g [expr {$y + $lly}]]um
    if {![dict exists $::unitdef $kind]} {
        set name "u$kind"
        magic::gencell sg13g2::$dev $name {*}$params
        dict set ::unitdef $kind [instance list celldef $name]
    } else {
        getcell [dict get $::unitdef $kind]
    }
}

# A row of units on one pitch. devs: one {drain source gate} a unit, west to east. sd: net -> the
# y of its Metal3 track under the row; gt: net -> the y of its gate track (the pad's y, or higher).
# tie: the y of the row's substrate or well tie strip, and the net whose strips take a Via1 there.
# ext: net -> {x1 x2} that its track must also reach (a Metal4 vertical's x beyond the row).
proc unitrow {kind x0 pitch yc devs sd gt tie tienet ext} {
    lassign $::unit($kind) dev params llx lly dx sb gy dummy
    lassign $dummy dh dy1 dy2
    foreach xd [list [expr {$x0 - $pitch}] [expr {$x0 + [llength $devs] * $pitch}]] {
        rect poly [expr {$xd - $dh}] [expr {$yc + $dy1}] [expr {$xd + $dh}] [expr {$yc + $dy2}]
    }
    set span [dict create]
    set i 0
    foreach d $devs {
        lassign $d dn sn gn
        set xc [expr {$x0 + $i * $pitch}]
        unitcell $kind $xc $yc
        foreach net [list $dn $sn] x [list [expr {$xc - $dx}] [expr {$xc + $dx}]] {
            set ty [dict get $sd $net]
            set ybot [expr {$ty - 0.15}]
            if {$net eq $tienet} { set ybot [expr {min($ybot, $tie - 0.15)}] }
            rect metal2 [expr {$x - 0.1}] $ybot [expr {$x + 0.1}] [expr {$yc + $sb + 0.1}]
            via via2 $x $ty
            if {$net eq $tienet} { via via1 $x $tie }
            dict lappend span $net $x
        }
        set ty [dict get $gt $gn]
        set py [expr {$yc + $gy}]
        # the generator's gate pad on a 0.5 um device is under Metal2's least area (M2.d)
        if {$kind eq "B"} { rect metal2 [expr {$xc - 0.14}] [expr {$py - 0.145}] [expr {$xc + 0.14}] [expr {$py + 0.4}] }
        if {$ty > $py + 0.01} { rect metal2 [expr {$xc - 0.1}] $py [expr {$xc + 0.1}] [expr {$ty + 0.15}] }
        via via2 $xc $ty
        dict lappend span "g:$gn" $xc
        incr i
    }
    dict for {key xs} $span {
        if {[string match g:* $key]} { set net [string range $key 2 end]; set ty [dict get $gt $net]
        } else { set net $key; set ty [dict get $sd $net] }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[dict exists $ext $key]} {
            lassign [dict get $ext $key] e1 e2
            set x1 [expr {min($x1, $e1)}]; set x2 [expr {max($x2, $e2)}]
        }
        track $net $x1 $x2 $ty
    }
}

# A tie strip (contacts over pSD, or nSD in the well) with Metal1 over it, x1..x2 at y.
proc tiestrip {kind x1 x2 y} {
    if {$kind eq "p"} { set c psc; set d psd } else { set c nsc; set d nsd }
    rect $d [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $c $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.18}] [expr {$x2 + 0.05}] [expr {$y + 0.18}]
}
# Metal1 up to Metal3 at x y (a tie strip's end on a Metal4 vertical), the Metal3 kept as a track
proc stack13 {net x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    track $net [expr {$x - 0.6}] [expr {$x + 0.6}] $y 0.3
    via via1 $x $y
    via via2 $x $y
}

# rppd from the kit's generator, turned to run east-west: poly from x to x + l + 0.86 at y..y+0.5,
# its terminals' Metal2 pads centred 0.19 um in from each end (R1 east, R2 west).
proc rppd {name x y l} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0 guard 0
    select cell $name
    rotate 90
    select clear
    return [list [expr {$x + 0.19}] [expr {$x + $l + 0.86 - 0.19}] [expr {$y + 0.25}]]
}
# a resistor pad's Metal2 to Metal3 (a track of its net, for the vertical that lands on it)
proc rpad {net x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    track $net [expr {$x - 0.25}] [expr {$x + 0.25}] $y 0.5
    via via2 $x $y
}

# ---- the low-pass strips, south edge --------------------------------------------------------------
# vctl -> vlp from x 3, vref -> vrf from x 5: same length, the west ends apart so that each
# reaches its bus in Metal2 without crossing the other.
lassign [rppd xrlp 3.0 1.5 300] lpW lpE lpY
lassign [rppd xrlr 5.0 3.0 300] lrW lrE lrY
set xvlp 160.5 ;# the vlp and vrf verticals up to the coarse pair's gates
set xvrf 161.5
set yvrf 5.2
set yvlp 6.2
track vrf [expr {$lrW - 0.25}] [expr {$xvrf + 0.25}] $yvrf
track vlp [expr {$lpW - 0.25}] [expr {$xvlp + 0.25}] $yvlp
foreach {net x y0 y1} [list vlp $lpW $lpY $yvlp vrf $lrW $lrY $yvrf] {
    rpad $net $x $y0
    rect metal2 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    via via2 $x $y1
}

# ---- the two 3 x 3 cap_cmim arrays (vlp west, vrf east of it) -------------------------------------
# Units 23.5 um (Metal5 bottom plate), pitch 24.2: the top plates (TopMetal1) are joined by 3 um
# bars, the bottom plates (Metal5) too; each array's top plate comes down to its bus through a
# TopVia1 / Via4 / Via3 stack south of the array, clear of the MIM.
set cp 24.2
set cy0 9.0
set capdef ""
foreach {arr ax net ybus} [list V 3.0 vlp $yvlp R 80.0 vrf $yvrf] {
    for {set j 0} {$j < 3} {incr j} {
        for {set i 0} {$i < 3} {incr i} {
            set x [expr {$ax + $i * $cp}]
            set y [expr {$cy0 + $j * $cp}]
            box values [g $x]um [g $y]um [g $x]um [g $y]um
            if {$capdef eq ""} {
                magic::gencell sg13g2::cap_cmim c$arr$i$j w 22.3 l 22.3
                set capdef [instance list celldef c$arr$i$j]
            } else {
                getcell $capdef
            }
        }
    }
    for {set k 0} {$k < 3} {incr k} {
        set c [expr {$ax + 11.75 + $k * $cp}]   ;# a column's (or row's) centre
        set r [expr {$cy0 + 11.75 + $k * $cp}]
        for {set m 0} {$m < 2} {incr m} {
            set e [expr {$ax + 11.75 + $m * $cp}]
            set f [expr {$cy0 + 11.75 + $m * $cp}]
            # top plates (21.9 um) and bottom plates (23.5 um) joined across each gap
            rect metal6 [expr {$e + 9.95}] [expr {$r - 1.5}] [expr {$e + $cp - 9.95}] [expr {$r + 1.5}]
            rect metal6 [expr {$c - 1.5}] [expr {$f + 9.95}] [expr {$c + 1.5}] [expr {$f + $cp - 9.95}]
            rect metal5 [expr {$e + 11.0}] [expr {$r - 1.5}] [expr {$e + $cp - 11.0}] [expr {$r + 1.5}]
            rect metal5 [expr {$c - 1.5}] [expr {$f + 11.0}] [expr {$c + 1.5}] [expr {$f + $cp - 11.0}]
        }
    }
    # the top plate's way down: TopMetal1 from the middle unit of the south row, then the stack
    set xs [expr {$ax + 11.75 + $cp}]
    rect metal6 [expr {$xs - 1.0}] [expr {$ybus - 0.9}] [expr {$xs + 1.0}] [expr {$cy0 + 1.8}]
    rect metal5 [expr {$xs - 0.7}] [expr {$ybus - 0.7}] [expr {$xs + 0.7}] [expr {$ybus + 0.7}]
    via via5 $xs $ybus 0.62
    rect metal4 [expr {$xs - 0.3}] [expr {$ybus - 0.3}] [expr {$xs + 0.3}] [expr {$ybus + 0.3}]
    via via4 $xs $ybus
    via via3 $xs $ybus
}
# bottom plates: array to array, and the east array to the vss strap
set rmid [expr {$cy0 + 11.75}]
rect metal5 [expr {3.0 + 2 * $cp + 23.0}] [expr {$rmid - 1.5}] [expr {80.5}] [expr {$rmid + 1.5}]

# ---- the core: rows from vss (south) to vdd (north) ---------------------------------------------
set xw 163.5   ;# vss verticals at the core's west and east ends
set xe 296.5
set yss0 9.0   ;# vss strap
set yss1 11.5
track vss 150.0 300.0 [expr {($yss0 + $yss1) / 2}] [expr {$yss1 - $yss0}]
# the east cap array's bottom plate onto the vss strap (Via4 clear of the MIM by 5 um)
rect metal5 [expr {80.0 + 2 * $cp + 22.0}] [expr {$yss0 + 0.25}] 158.5 [expr {$yss1 - 0.25}]
rect metal4 156.4 [expr {$yss0 + 0.25}] 158.4 [expr {$yss1 - 0.25}]
rect via4 156.6 [expr {$yss0 + 0.45}] 158.2 [expr {$yss1 - 0.45}]
rect via3 156.6 [expr {$yss0 + 0.45}] 158.2 [expr {$yss1 - 0.45}]

# the resistor row's west ends (x of the poly) and, from them, the x of each pad's vertical
set rxc 168.5
set rxr 209.6
set rxf 255.2
set cs1x [expr {$rxc + 0.19}]; set cs2x [expr {$rxc + 36.5 + 0.86 - 0.19}]
set nbx [expr {$rxr + 0.19}];  set vddrx [expr {$rxr + 41 + 0.86 - 0.19}]
set fs1x [expr {$rxf + 0.19}]; set fs2x [expr {$rxf + 36.5 + 0.86 - 0.19}]

# -- sink band: 2 rows of 40 units (A, 2/2 um) at 3.1 um: coarse sinks, the reference diode, fine
# sinks. Tracks under each row: cs1|fs1, cs2|fs2, nb, vss; the gate track (nb) over the pads.
set sx0 169.34
set sp 3.1
proc sinkrow {pat} {
    set devs {}
    foreach q [split [string repeat $pat 4] ""] { lappend devs [list [expr {$q ? "cs2" : "cs1"}] vss nb] }
    for {set k 0} {$k < 8} {incr k} { lappend devs {nb vss nb} }
    foreach q [split [string repeat $pat 4] ""] { lappend devs [list [expr {$q ? "fs2" : "fs1"}] vss nb] }
    return $devs
}
set y [expr {$yss1 + 1.3}]
foreach pat {0110 1001} {
    set tie $y
    set t3 [expr {$tie + 0.6}]; set t2 [expr {$t3 + 0.6}]; set t1 [expr {$t2 + 0.6}]; set t0 [expr {$t1 + 0.6}]
    set yc [expr {$t0 + 0.45 + 1.065}]
    set sd [dict create cs1 $t0 fs1 $t0 cs2 $t1 fs2 $t1 nb $t2 vss $t3]
    set gt [dict create nb [expr {$yc + 1.125}]]
    unitrow A $sx0 $sp $yc [sinkrow $pat] $sd $gt $tie vss \
        [dict create vss [list [expr {$xw - 0.6}] [expr {$xe + 0.6}]] nb [list [expr {$nbx - 0.3}] 243] \
             cs1 [list [expr {$cs1x - 0.3}] 200] cs2 [list 180 [expr {$cs2x + 0.3}]] \
             fs1 [list 243 [expr {$fs2x + 0.3}]] fs2 [list 243 [expr {$fs2x + 0.3}]]]
    tiestrip p $xw $xe $tie
    stack13 vss $xw $tie
    stack13 vss $xe $tie
    set y [expr {$yc + 1.125 + 0.15 + 0.9}]
}
set ysinktop $y

# -- resistor row: coarse degeneration (cs1 - cs2), reference (nb - vdd), fine degeneration (fs1 - fs2)
set yr [expr {$y + 0.3}]
rppd xcr $rxc $yr 36.5
rppd xrr $rxr $yr 41
lassign [rppd xfr $rxf $yr 36.5] - - ry
foreach net {cs1 cs2 nb vdd fs1 fs2} x [list $cs1x $cs2x $nbx $vddrx $fs1x $fs2x] { rpad $net $x $ry }
set y [expr {$yr + 0.5 + 1.2}]

# -- pair band: 2 rows of units (B, 5/0.5 um) at 1.6 um: coarse pair (32 a row) and fine pair (8 a row)
# Tracks under each row: cs1|fs1, cs2|fs2, vdd, cd2|fd2; gates: vlp|vctl over the pads, vrf|vref above.
set px0 167.6
set fx0 261.6
set pp 1.6
proc pairrow {pat n a b} {
    set devs {}
    foreach q [split [string repeat $pat $n] ""] { lappend devs [expr {$q ? $b : $a}] }
    return $devs
}
set ypair0 $y
foreach pat {0110 1001} {
    set tie $y
    set t3 [expr {$tie + 0.6}]; set t2 [expr {$t3 + 0.6}]; set t1 [expr {$t2 + 0.6}]; set t0 [expr {$t1 + 0.6}]
    set yc [expr {$t0 + 0.45 + 2.565}]
    set g0 [expr {$yc + 2.625}]
    set g1 [expr {$g0 + 0.6}]
    set sd [dict create cs1 $t0 fs1 $t0 cs2 $t1 fs2 $t1 vdd $t2 cd2 $t3 fd2 $t3]
    set gt [dict create vlp $g0 vctl $g0 vrf $g1 vref $g1]
    unitrow B $px0 $pp $yc [pairrow $pat 8 {vdd cs1 vlp} {cd2 cs2 vrf}] $sd $gt $tie "" \
        [dict create g:vlp [list [expr {$xvlp - 0.25}] 170] g:vrf [list [expr {$xvrf - 0.25}] 170] \
             cs1 [list [expr {$cs1x - 0.3}] 200] cs2 [list 180 [expr {$cs2x + 0.3}]]]
    unitrow B $fx0 $pp $yc [pairrow $pat 2 {vdd fs1 vctl} {fd2 fs2 vref}] $sd $gt $tie "" \
        [dict create fs1 [list [expr {$fs1x - 0.25}] 270] fs2 [list 270 [expr {$fs2x + 0.25}]] \
             fd2 {262 276.5} g:vctl [list 262 [expr {$lpE + 0.25}]] g:vref [list 262 [expr {$lrE + 0.25}]]]
    tiestrip p $xw $xe $tie
    stack13 vss $xw $tie
    stack13 vss $xe $tie
    set y [expr {$g1 + 0.15 + 0.9}]
}
set ypairtop $y

# -- PMOS band, in one n-well: 2 rows of units (C, 4/1 um) at 2.6 um: the coarse mirror (28 a row,
# the diode's 4 units at 3, 10, 17, 24) and the fine mirror (8 a row, diode and output interleaved).
# Tracks under each row: cd2|fd2, icoarse|ifine, vdd (with the well tie); gate track cd2|fd2.
set qx0 169.3
set qf0 262.0
set qp 2.6
set y [expr {$y + 1.5}]
set ynw0 [expr {$y - 0.6}]
foreach fpat {01100110 10011001} {
    set tie $y
    set t2 [expr {$tie + 0.6}]; set t1 [expr {$t2 + 0.6}]; set t0 [expr {$t1 + 0.6}]
    set yc [expr {$t0 + 0.45 + 2.065}]
    set sd [dict create cd2 $t0 fd2 $t0 icoarse $t1 ifine $t1 vdd $t2]
    set gt [dict create cd2 [expr {$yc + 2.125}] fd2 [expr {$yc + 2.125}]]
    set devs {}
    for {set k 0} {$k < 28} {incr k} {
        lappend devs [expr {$k in {3 10 17 24} ? {cd2 vdd cd2} : {icoarse vdd cd2}}]
    }
    unitrow C $qx0 $qp $yc $devs $sd $gt $tie vdd {}
    set devs {}
    foreach q [split $fpat ""] { lappend devs [expr {$q ? {fd2 vdd fd2} : {ifine vdd fd2}}] }
    unitrow C $qf0 $qp $yc $devs $sd $gt $tie vdd {}
    tiestrip n 167.0 [expr {$qx0 + 27 * $qp + 1.5}] $tie
    tiestrip n [expr {$qf0 - 1.5}] [expr {$qf0 + 7 * $qp + 1.5}] $tie
    set y [expr {$yc + 2.125 + 0.15 + 0.9}]
}
set ynw1 [expr {$y - 0.5}]
rect nwell [expr {$qx0 - $qp - 1.5}] $ynw0 [expr {$qx0 + 28 * $qp + 1.5}] $ynw1
rect nwell [expr {$qf0 - $qp - 1.5}] $ynw0 [expr {$qf0 + 8 * $qp + 1.5}] $ynw1

# -- vdd strap, then the block's north edge
set yvdd0 [expr {$y + 0.3}]
set yvdd1 [expr {$yvdd0 + 3.0}]
track vdd 160.0 300.0 [expr {($yvdd0 + $yvdd1) / 2}] 3.0
# the north edge: the cap arrays' top (higher than the core's), where ifine and icoarse end
set ytop [expr {max($yvdd1 + 1.0, $cy0 + 2 * $cp + 23.5)}]

# ---- Metal4 verticals: each joins its net's tracks where it crosses them ---------------------------
set ysb [expr {$yss1 + 1.0}]
vertical vss $xw $yss0 $ypairtop 1.0
vertical vss $xe $yss0 $ypairtop 1.0
vertical cs1 $cs1x $ysb $ypairtop
vertical cs2 $cs2x $ysb $ypairtop
vertical nb $nbx $ysb [expr {$ry + 0.5}]
vertical fs1 $fs1x $ysb $ypairtop
vertical fs2 $fs2x $ysb $ypairtop
vertical vdd $vddrx [expr {$ry - 0.5}] $yvdd1 0.4
vertical vdd 185.0 $ypair0 $yvdd1 1.0
vertical vdd 266.0 $ypair0 $yvdd1 1.0
vertical vdd 230.0 $ypairtop $yvdd1 1.0
vertical cd2 214.0 $ypair0 $yvdd0
vertical fd2 276.0 $ypair0 $yvdd0
vertical vlp $xvlp [expr {$yvlp - 0.3}] $ypairtop
vertical vrf $xvrf [expr {$yvrf - 0.3}] $ypairtop
vertical icoarse 200.0 $ypairtop $ytop
vertical ifine 271.0 $ypairtop $ytop
# vctl and vref: from the strips' east pads (Metal2 -> Metal3 -> Metal4) up the east edge
rpad vctl $lpE $lpY
rpad vref $lrE $lrY
set yport [expr {$ypairtop + 0.5}]
vertical vctl $lpE [expr {$lpY - 0.3}] $yport
vertical vref $lrE [expr {$lrY - 0.3}] $yport

# ---- ports: labels on metal in this cell -----------------------------------------------------------
proc port {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
}
port icoarse metal4 199.85 [expr {$ytop - 0.6}] 200.15 $ytop
port ifine metal4 270.85 [expr {$ytop - 0.6}] 271.15 $ytop
port vctl metal4 [expr {$lpE - 0.15}] [expr {$yport - 0.6}] [expr {$lpE + 0.15}] $yport
port vref metal4 [expr {$lrE - 0.15}] [expr {$yport - 0.6}] [expr {$lrE + 0.15}] $yport
port vdd metal3 160.0 $yvdd0 162.0 $yvdd1
port vss metal3 150.0 $yss0 152.0 $yss1

select top cell
lassign [box values] bx1 by1 bx2 by2
gds write tune.gds
puts "tune.tcl: wrote tune.gds, [g [expr {$bx2 - $bx1}]] x [g [expr {$by2 - $by1}]] um from ($bx1, $by1)"

quit -noprompt
