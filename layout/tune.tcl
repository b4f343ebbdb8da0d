# tune: the VCO's tuning block (circuits/tune.spice), drawn for ihp-sg13g2 in Magic.
#
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       ../../layout/tune.tcl           (make build/layout/tune.gds; then layout/extblock.py)
#
# Floorplan (x east, y north, um; the VCO sits north of this block; 392 x 97.5 um):
#
#  y 99 +-------------------------------+     icoarse (x 300)          ifine (x 350.5), Metal4 to the edge
#       |                               |  y 95-98  vdd strap (Metal3, 3 um), x 152-395
#       |  vcg arrays: 2 x (3 x 3)      |  y 78-94  PMOS band: coarse mirror 2 x 31 (4/4 um) | fine mirror 3 x 15 (0.7/0.35 um)
#       |  cap_cmim of 22.3 um, top     |  y 58-77  pair band: coarse pair 2 x 12 | fine pair 2 x 8 (5/0.5 um), vctl vref
#       |  plates vcg, bottom plates    |  y 56     rppd cs1-cs2 (x 240) | rppd nb-vdd (x 278) | rppd fs1-fs2 (x 330)
#       |  vdd; x 3-152, y 9-82         |  y 12-56  sinks and reference diode, 4 rows of 24 (6/8 um):
#       |                               |           coarse sinks x 168-268 | reference diode 277-305 | fine sinks 314-377
#  y 9  +-------------------------------+  y 9-11.5 vss strap (Metal3, 2.5 um), x 150-395
#  y 5-6   nb bus (y 5.2) from rb's west end to x 278; vcg bus (y 6.2) from the arrays and cf's west end to x 160.5
#  y 3     rppd w=0.5 l=160 cf, cd2 (east end, x 250.7) -> vcg (west end, x 90.2), one straight strip
#  y 1.5   rppd w=0.5 l=300 rb, nb (west end, x 3.2) -> nbf (east end, x 303.7), one straight strip
#
# Why: the coarse low-pass sits behind the coarse V-to-I, on the output mirror's gate vcg, so the 18
# cap_cmim units (two 3 x 3 arrays, one net) take the west side, their top plates (vcg) coming down
# to a bus on the south edge, their bottom plates to vdd (the cap is from vcg to vdd). The two long
# rppd lie straight along the south edge: cf from the coarse diode's gate (cd2, its east end under
# the coarse pair) to vcg at the arrays, and the reference filter rb (nb to the sinks' gates nbf).
# The cores run from vss (south) to vdd (north): the four tail sinks and the reference diode share
# one array of 4 rows of 24 units of 6/8 um (each row: 12 coarse sinks, 4 reference units, 8 fine
# sinks; each core's two sinks interleaved 0110 / 1001 so that both sinks of a core share a
# centroid), then the three rppd in one row (each core's degeneration rppd over its own sinks, the
# reference rppd over the reference diode), then the pairs (input and vref-side devices
# interleaved over two rows; both cores' gates on one vctl and one vref track, the coarse pair at
# the east end of the coarse sinks and the fine pair at the west end of the fine sinks, so that the
# gate tracks are short), then the PMOS mirrors (diode units spread among the output units, same
# centroid), and the vdd strap, so that ifine and icoarse leave on the north edge that faces the VCO.
# Every m unit of the schematic is one device from the kit's generator (sg13g2:: gencells); the
# units of a row sit on one pitch, their source and drain strips (Metal2) drop to the row's
# Metal3 tracks, their gates take the tracks above (two gate tracks where a row holds two gate
# nets: the sinks' nbf and the reference diode's nb, the outputs' vcg and the coarse diode's cd2);
# Metal4 verticals join a net's tracks across rows; pSD substrate ties run under every NMOS row
# (LU.b) and nSD well ties under every PMOS row; a dummy gate (poly alone) one pitch beyond each end
# of every row gives the end units the poly neighbours of the inner ones. The cmim arrays are 3 x 3
# units because the kit's generator draws no cmim side over 30 um (the schematic's m=18 units of
# 22.3 um).

# ---- the kit (stop before anything is drawn if it is not there: prims.tcl's kit) and the shared
# primitives: f, r, sqcut (a bare square cut), track, vertical, rppdh, unitrow, rpad and done
# (layout/prims.tcl)
source [file join [file dirname [info script]] prims.tcl]
kit tune

# Metal3 tracks and Metal4 verticals (prims.tcl's track and vertical), so that a Metal3/Metal4 via goes
# only where a net's vertical crosses a wire of that same net; a vertical here is 0.3 um wide unless
# given its width
vwidth 0.3

# The unit devices (one m unit each): generator parameters, the lower-left corner of the cell from
# its centre, the drain and source strips' x from the centre, the strips' bottom, the gate pad's y.
# Then a dummy gate's poly (half length, bottom and top from the centre), drawn one pitch beyond
# each end of a row so that the end units see the same poly neighbours as the inner ones; last, for B
# and F, a Metal2 patch on its gate pad (the generator's pad on a 0.5 or 0.35 um device is under
# Metal2's least area, M2.d). The rows: prims.tcl's unitrow, with bare Via2s.
array set unit {
    S {sg13_lv_nmos {w 6 l 8 nf 1 m 1 topc 1 botc 0} -4.34 -3.275 4.19 -3.065 3.125 {4.0 -3.275 3.085}}
    B {sg13_lv_nmos {w 5 l 0.5 nf 1 m 1 topc 1 botc 0} -0.59 -2.775 0.44 -2.565 2.625 {0.25 -2.775 2.585} {0.14 -0.145 0.4}}
    M {sg13_lv_pmos {w 4 l 4 nf 1 m 1 topc 1 botc 0} -2.65 -2.405 2.19 -2.065 2.125 {2.0 -2.275 2.085}}
    F {sg13_lv_pmos {w 0.7 l 0.35 nf 1 m 1 topc 1 botc 0} -0.825 -0.755 0.365 -0.31 0.475 {0.175 -0.625 0.435} {0.14 -0.145 0.4}}
}

# ---- the low-pass strips, south edge --------------------------------------------------------------
# rb (reference filter): nb at its west end, nbf at its east end; cf (coarse low-pass): vcg at its
# west end, cd2 at its east end.
lassign [rppdh xrb 3.0 1.5 0.5 300] rbW rbE rbY
lassign [rppdh xcf 90.0 3.0 0.5 160] cfW cfE cfY
set xvcg 160.5 ;# the vcg vertical up to the output mirror's gates
set ynb 5.2
set yvcg 6.2
set xnb [expr {278.0 + 0.19}]   ;# the reference rppd rr's west pad (nb)
track nb [expr {$rbW - 0.25}] [expr {$xnb + 0.25}] $ynb
track vcg 5.0 [expr {$xvcg + 0.25}] $yvcg
foreach {net x y0 y1} [list nb $rbW $rbY $ynb vcg $cfW $cfY $yvcg] {
    rpad $net $x $y0
    r metal2 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    sqcut via2 $x $y1
}
rpad nbf $rbE $rbY
rpad cd2 $cfE $cfY

# ---- the two 3 x 3 cap_cmim arrays (vcg: top plates; vdd: bottom plates) -------------------------
# Units 23.5 um (Metal5 bottom plate), pitch 24.2: the top plates (TopMetal1) are joined by 3 um
# bars, the bottom plates (Metal5) too; each array's top plate comes down to the vcg bus through a
# TopVia1 / Via4 / Via3 stack south of the array, clear of the MIM.
set cp 24.2
set cy0 9.0
set capdef ""
foreach {arr ax} [list V 3.0 R 80.0] {
    for {set j 0} {$j < 3} {incr j} {
        for {set i 0} {$i < 3} {incr i} {
            set x [expr {$ax + $i * $cp}]
            set y [expr {$cy0 + $j * $cp}]
            box values [f $x]um [f $y]um [f $x]um [f $y]um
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
            r metal6 [expr {$e + 9.95}] [expr {$r - 1.5}] [expr {$e + $cp - 9.95}] [expr {$r + 1.5}]
            r metal6 [expr {$c - 1.5}] [expr {$f + 9.95}] [expr {$c + 1.5}] [expr {$f + $cp - 9.95}]
            r metal5 [expr {$e + 11.0}] [expr {$r - 1.5}] [expr {$e + $cp - 11.0}] [expr {$r + 1.5}]
            r metal5 [expr {$c - 1.5}] [expr {$f + 11.0}] [expr {$c + 1.5}] [expr {$f + $cp - 11.0}]
        }
    }
    # the top plate's way down: TopMetal1 from the middle unit of the south row, then the stack
    set xs [expr {$ax + 11.75 + $cp}]
    r metal6 [expr {$xs - 1.0}] [expr {$yvcg - 0.9}] [expr {$xs + 1.0}] [expr {$cy0 + 1.8}]
    r metal5 [expr {$xs - 0.7}] [expr {$yvcg - 0.7}] [expr {$xs + 0.7}] [expr {$yvcg + 0.7}]
    sqcut via5 $xs $yvcg 0.62
    r metal4 [expr {$xs - 0.3}] [expr {$yvcg - 0.3}] [expr {$xs + 0.3}] [expr {$yvcg + 0.3}]
    sqcut via4 $xs $yvcg
    sqcut via3 $xs $yvcg
}
# bottom plates: array to array, and the east array's to a Metal4 vertical that goes up to the vdd
# strap (Via4 clear of the MIM by 5 um)
set rmid [expr {$cy0 + 11.75}]
r metal5 [expr {3.0 + 2 * $cp + 23.0}] [expr {$rmid - 1.5}] [expr {80.5}] [expr {$rmid + 1.5}]
r metal5 [expr {80.0 + 2 * $cp + 22.0}] [expr {$rmid - 1.25}] 158.5 [expr {$rmid + 1.25}]
set xcapvdd 157.4
r via4 156.6 [expr {$rmid - 1.05}] 158.2 [expr {$rmid + 1.05}]

# ---- the core: rows from vss (south) to vdd (north) ---------------------------------------------
set xw 163.5   ;# vss verticals at the core's west and east ends
set xe 391.0
set yss0 9.0   ;# vss strap
set yss1 11.5
track vss 150.0 395.0 [expr {($yss0 + $yss1) / 2}] [expr {$yss1 - $yss0}]

# the resistor row's west ends (x of the poly) and, from them, the x of each pad's vertical
set rxc 240.0
set rxr 278.0
set rxf 330.0
set cs1x [expr {$rxc + 0.19}]; set cs2x [expr {$rxc + 13.5 + 0.86 - 0.19}]
set nbx [expr {$rxr + 0.19}];  set vddrx [expr {$rxr + 41 + 0.86 - 0.19}]
set fs1x [expr {$rxf + 0.19}]; set fs2x [expr {$rxf + 29 + 0.86 - 0.19}]
set cd2x $cfE
set nbfx $rbE

# -- sink band: 4 rows of 24 units (S, 6/8 um) at 9.1 um: 12 coarse sinks, 4 reference units, 8
# fine sinks. Tracks under each row: cs1|fs1, cs2|fs2, nb, vss; gate tracks: nbf over the pads, nb
# (the reference diode's gates) 0.6 um above.
set sx0 168.0
set sp 9.1
proc sinkrow {cpat fpat} {
    set devs {}
    foreach q [split [string repeat $cpat 3] ""] { lappend devs [list [expr {$q ? "cs2" : "cs1"}] vss nbf] }
    for {set k 0} {$k < 4} {incr k} { lappend devs {nb vss nb} }
    foreach q [split [string repeat $fpat 2] ""] { lappend devs [list [expr {$q ? "fs2" : "fs1"}] vss nbf] }
    return $devs
}
set y [expr {$yss1 + 1.3}]
set ysink0 $y
foreach pat {0110 1001 0110 1001} {
    set tie $y
    set t3 [expr {$tie + 0.6}]; set t2 [expr {$t3 + 0.6}]; set t1 [expr {$t2 + 0.6}]; set t0 [expr {$t1 + 0.6}]
    set yc [expr {$t0 + 0.45 + 3.065}]
    set sd [dict create cs1 $t0 fs1 $t0 cs2 $t1 fs2 $t1 nb $t2 vss $t3]
    set gt [dict create nbf [expr {$yc + 3.125}] nb [expr {$yc + 3.725}]]
    unitrow S $sx0 $sp $yc [sinkrow $pat $pat] $sd $gt $tie vss \
        [dict create vss [list [expr {$xw - 0.6}] [expr {$xe + 0.6}]] \
             cs1 [list [expr {$cs1x - 0.25}] [expr {$cs1x + 0.25}]] cs2 [list [expr {$cs2x - 0.25}] [expr {$cs2x + 0.25}]] \
             fs1 [list [expr {$fs1x - 0.25}] [expr {$fs1x + 0.25}]] fs2 [list [expr {$fs2x - 0.25}] [expr {$fs2x + 0.25}]]]
    tiestrip p $xw $xe $tie
    stack13 vss $xw $tie
    stack13 vss $xe $tie
    set ynbftop [expr {$yc + 3.125}]
    set y [expr {$yc + 3.725 + 0.15 + 0.9}]
}
set ysinktop $y

# -- resistor row: coarse degeneration (cs1 - cs2), reference (nb - vdd), fine degeneration (fs1 - fs2)
set yr [expr {$y + 0.3}]
rppdh xcr $rxc $yr 0.5 13.5
rppdh xrr $rxr $yr 0.5 41
lassign [rppdh xfr $rxf $yr 0.5 29] - - ry
foreach net {cs1 cs2 nb vdd fs1 fs2} x [list $cs1x $cs2x $nbx $vddrx $fs1x $fs2x] { rpad $net $x $ry }
set y [expr {$yr + 0.5 + 1.2}]

# -- pair band: 2 rows of units (B, 5/0.5 um) at 1.6 um: coarse pair (12 a row) and fine pair (8 a
# row). Tracks under each row: cs1|fs1, cs2|fs2, vdd, cd2|fd2; gates: vctl over the pads, vref above.
set px0 244.0
set fx0 316.0
set pp 1.6
set xvctl 290.0
set xvref 292.0
set xfd2 344.0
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
    set gt [dict create vctl $g0 vref $g1]
    unitrow B $px0 $pp $yc [pairrow $pat 3 {vdd cs1 vctl} {cd2 cs2 vref}] $sd $gt $tie "" \
        [dict create cs1 [list [expr {$cs1x - 0.25}] 250] g:vctl [list 244 [expr {$fx0 + 2 * $pp}]] \
             g:vref [list 244 [expr {$fx0 + 2 * $pp}]]]
    unitrow B $fx0 $pp $yc [pairrow $pat 2 {vdd fs1 vctl} {fd2 fs2 vref}] $sd $gt $tie "" \
        [dict create fs1 [list 316 [expr {$fs1x + 0.25}]] fs2 [list 316 [expr {$fs2x + 0.25}]] \
             fd2 [list 316 [expr {$xfd2 + 0.25}]]]
    tiestrip p $xw $xe $tie
    stack13 vss $xw $tie
    stack13 vss $xe $tie
    set y [expr {$g1 + 0.15 + 0.9}]
}
set ypairtop $y

# -- PMOS band, in one n-well: 2 rows of units at 5.6 um (M, 4/4 um: the coarse mirror, 31 a row,
# the diode's 6 units at 2, 7, 12, 18, 23, 28) and, east of them from the same bottom tie, 3 rows
# of units at 1.6 um (F, 0.7/0.35 um: the fine mirror, 1:8, 15 a row, the diode's 5 units at 3 and
# 11 of the outer rows and 7 of the middle one, about the array's centre). Tracks under each row:
# cd2|fd2, icoarse|ifine, vdd (with the well tie); gate tracks: vcg (the outputs) and fd2 over the
# pads, cd2 (the coarse diode) 0.6 um above.
set qx0 168.0
set qf0 346.0
set qp 5.6
set qpf 1.6
set xicoarse 300.0
set xifine 350.5
set y [expr {$y + 1.5}]
set ynw0 [expr {$y - 0.6}]
set yf $y
foreach row {0 1} {
    set tie $y
    set t2 [expr {$tie + 0.6}]; set t1 [expr {$t2 + 0.6}]; set t0 [expr {$t1 + 0.6}]
    set yc [expr {$t0 + 0.45 + 2.065}]
    set sd [dict create cd2 $t0 icoarse $t1 vdd $t2]
    set devs {}
    for {set k 0} {$k < 31} {incr k} {
        lappend devs [expr {$k in {2 7 12 18 23 28} ? {cd2 vdd cd2} : {icoarse vdd vcg}}]
    }
    unitrow M $qx0 $qp $yc $devs $sd [dict create vcg [expr {$yc + 2.125}] cd2 [expr {$yc + 2.725}]] $tie vdd \
        [dict create g:vcg [list [expr {$xvcg - 0.25}] 170]]
    tiestrip n [expr {$qx0 - 2.6}] [expr {$qx0 + 30 * $qp + 2.6}] $tie
    set y [expr {$yc + 2.725 + 0.15 + 0.9}]
}
foreach fd {{3 11} {7} {3 11}} {
    set tie $yf
    set t2 [expr {$tie + 0.6}]; set t1 [expr {$t2 + 0.6}]; set t0 [expr {$t1 + 0.6}]
    set yc [expr {$t0 + 0.45 + 0.31}]
    set devs {}
    for {set k 0} {$k < 15} {incr k} { lappend devs [expr {$k in $fd ? {fd2 vdd fd2} : {ifine vdd fd2}}] }
    unitrow F $qf0 $qpf $yc $devs [dict create fd2 $t0 ifine $t1 vdd $t2] [dict create fd2 [expr {$yc + 0.475}]] \
        $tie vdd [dict create fd2 [list [expr {$xfd2 - 0.25}] 347] g:fd2 [list [expr {$xfd2 - 0.25}] 347]]
    tiestrip n [expr {$qf0 - 1.0}] [expr {$qf0 + 14 * $qpf + 1.0}] $tie
    set yf [expr {$yc + 0.475 + 0.15 + 0.9}]
}
set y [expr {max($y, $yf)}]
set ynw1 [expr {$y - 0.5}]
r nwell [expr {$qx0 - $qp - 1.5}] $ynw0 [expr {$qx0 + 31 * $qp + 1.5}] $ynw1
r nwell [expr {$qf0 - $qpf - 1.5}] $ynw0 [expr {$qf0 + 15 * $qpf + 1.5}] $ynw1

# -- vdd strap, then the block's north edge
set yvdd0 [expr {$y + 0.3}]
set yvdd1 [expr {$yvdd0 + 3.0}]
track vdd 152.0 395.0 [expr {($yvdd0 + $yvdd1) / 2}] 3.0
# the north edge: above the vdd strap (the arrays' top is lower), where ifine and icoarse end
set ytop [expr {max($yvdd1 + 1.0, $cy0 + 2 * $cp + 23.5)}]

# ---- Metal4 verticals: each joins its net's tracks where it crosses them ---------------------------
set ysb [expr {$yss1 + 1.0}]
vertical vss $xw $yss0 $ypairtop 1.0
vertical vss $xe $yss0 $ypairtop 1.0
vertical cs1 $cs1x $ysb $ypairtop
vertical cs2 $cs2x $ysb $ypairtop
vertical nb $nbx [expr {$ynb - 0.3}] [expr {$ry + 0.5}]
vertical nbf $nbfx [expr {$rbY - 0.3}] [expr {$ynbftop + 0.3}]
vertical fs1 $fs1x $ysb $ypairtop
vertical fs2 $fs2x $ysb $ypairtop
vertical cd2 $cd2x [expr {$cfY - 0.3}] $yvdd0
vertical vcg $xvcg [expr {$yvcg - 0.3}] $yvdd0
vertical vdd $xcapvdd [expr {$rmid - 1.25}] $yvdd1 2.0
vertical vdd $vddrx [expr {$ry - 0.5}] $yvdd1 0.4
vertical vdd 246.5 $ypair0 $yvdd1 1.0
vertical vdd 200.0 $ypairtop $yvdd1 1.0
vertical vdd 356.8 $ypairtop $yvdd1 0.4
vertical fd2 $xfd2 $ypair0 $yvdd0
vertical vctl $xvctl $ypair0 $ypairtop
vertical vref $xvref $ypair0 $ypairtop
vertical icoarse $xicoarse $ypairtop $ytop
vertical ifine $xifine $ypairtop $ytop

# ---- ports: labels on metal in this cell -----------------------------------------------------------
# rlab: a label over a rectangle, not made a Magic port (prims.tcl's lab is a point label made a port)
proc rlab {name layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
}
rlab icoarse metal4 [expr {$xicoarse - 0.15}] [expr {$ytop - 0.6}] [expr {$xicoarse + 0.15}] $ytop
rlab ifine metal4 [expr {$xifine - 0.15}] [expr {$ytop - 0.6}] [expr {$xifine + 0.15}] $ytop
rlab vctl metal4 [expr {$xvctl - 0.15}] [expr {$ypairtop - 0.6}] [expr {$xvctl + 0.15}] $ypairtop
rlab vref metal4 [expr {$xvref - 0.15}] [expr {$ypairtop - 0.6}] [expr {$xvref + 0.15}] $ypairtop
rlab vdd metal3 380.0 $yvdd0 382.0 $yvdd1
rlab vss metal3 380.0 $yss0 382.0 $yss1

done tune
