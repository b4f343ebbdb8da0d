# ctle: the receiver's continuous-time linear equaliser (circuits/ctle.spice), drawn for ihp-sg13g2 in Magic.
#
#   make build/layout/ctle.gds    (runs this script in build/layout, then layout/extblock.py)
#
# Floorplan (x east, y north, um; the axis of symmetry is x = XC = 29; 60.8 x 43.4 um, x 0.6-61.4, y 0-43.4):
#   y 41.4-43.4  vcc strap (Metal2 and Metal3) along the north edge.
#   y 36.4-41.9  loads: rl1 (outn) at x 15.6 and rl2 (outp) at x 42.4, rppd w=5 l=4.67 standing
#                north-south, each over the middle of its own side's four cascodes, top head on the
#                vcc strap, bottom head on a 0.6 um Metal2 stub down to its side's collector bar.
#   y 31.9       cascode row: 8 npn13G2 at 6.7 um, qc1 x4 (x 5.55-25.65) | qc2 x4 (32.35-52.45);
#                collector bars (Metal2, 0.3 um) outn and outp, one per side, along the collector
#                pads; emitter bars c1, c2 (Metal3, 0.3 um) through the emitter pads; one base bar vcb
#                (Metal2) under both sides, east to the vcb vertical.
#   y 24.8       pair row: q1 x4 under qc1, q2 x4 under qc2 (7.11 um below: the substrate implants
#                abut); each pair collector goes straight up on a 0.3 um Metal3 stub to the emitter of
#                the cascode above it; base bars inp, inn (Metal2); emitter bars e1, e2 (Metal3,
#                0.4 um) through the emitter pads, e1 to x 26.6 and e2 from x 31.4 on the axis.
#   y 17.5-20.5  rs (rppd w=3 l=4.87) east-west on the axis, its ends right under the inner ends of
#                e1 and e2 (Metal3 drops at x 26.3 and 31.7).
#   y 13-19.9    tails: mt1 (x 14.4, under q1) and mt2 (x 43.6, under q2), 10 fingers each (kit
#                generator w=5 nf=10, contacts on the middle 20 % of each strip), drains up in Metal1
#                to a comb and a Metal3 drop to e1 / e2, sources down to a Metal2 bar and a Metal3 drop
#                to the vss strap; gates on one Metal1 line ng (y 12.8-13.1) with the reference diode
#                mr (x 8.0) west of mt1.
#   y 8.9-10.9   bias strips east-west: rr (ng west at x 5.7, vcc east), rb2 (vss west, vcb east)
#                and rb1 (vcb west, vcc east), under the capacitors.
#   y 0-21.2     capacitors (Metal5 / TopMetal1, over the tails and strips): cng 10x10 (x 2.6-13.8,
#                top plate ng up to a TopVia1 stack north of it), cs 16x16 (x 15.4-32.6, y 4-21.2;
#                top plate e1 through a TopVia1 stack on e1's tail drop at x 14.4, bottom plate e2
#                through Via4/Via3 onto e2's drop at x 31.7), cb 20x20 (x 35.2-56.4, top plate vcb
#                through a TopVia1 stack east of it on the vcb vertical).
#   y 0-1.5      vss strap (Metal1, Metal2, Metal3) along the south edge; cng's and cb's bottom
#                plates come down onto it through Via4 / Via3 arrays.
#   east edge    vcb vertical (Metal4, x 57.4) from the base bar down to the divider and cb; vcc
#                vertical (Metal3, x 59.0) from the vcc strap down to rr and rb1; vss (Metal1, x 60.4-61.4).
#   west edge    vss (Metal1, x 0.6-2.9) from the south strap up both HBT rows.
#   ports        on metal in this cell: inp and outn on their bars between the two westmost units
#                (x 8.9), inn and outp on theirs between the two eastmost (x 49.1), vcc on the north
#                strap, vss on the south strap (no top level is drawn yet; the pins sit on the nets'
#                own bars so that they add no wire).
# Reasons: each differential pair (q1/q2, qc1/qc2) and the loads and tails are mirror images about
# x = 29, each device's four units side by side, so both sides see the same wiring; each output net
# is its collector bar plus one stub to its load, the same length on both sides (printed below);
# each pair collector is one 6 um stub from its cascode's emitter, and e1 / e2 are the emitter bars
# with two short drops (tail, rs), so the fast nets stay short; the capacitors sit over the tails and
# bias strips, out of the way of the signal wiring, cs 2.6 um (TopMetal1 4.2 um) from cb, whose top plate
# (vcb) faced cs's top plate (e1) at 2.2 um first (1 fF). cs's bottom plate (its parasitic to substrate) is on
# e2, as the schematic orders it (e1 is the top plate, first); it lies over e2's own drop and rs and
# over mt1's drain wiring (e1: in parallel with cs itself), not over other signal wires. Every HBT's
# substrate ring is contacted and tied in Metal1 (the hbt primitive), the rings of each row joined and
# run to the vss verticals at both edges. No clock. Metal for the currents (kit LEF: Metal1 1 mA/um,
# Metal2-5 2 mA/um, 0.4 mA a via): the tails (1 mA each) on 0.6 um Metal3 drops with three Via2 at each
# end and a 0.6 um Metal1 drain comb (0.5 mA each half), output stubs 0.6 um, collector bars 0.3 um
# (0.5 mA each half), pair collector stubs 0.3 um (0.24 mA), straps 1.5 to 2 um.
# Magic writes rppd without EXTBlock (layout/extblock.py adds it) and warns that parent and child
# disagree on CIF for pSD where the contacts drawn here sit on the kit cell's substrate ring.

source [file join [file dirname [info script]] prims.tcl]
kit ctle

# ---- floorplan constants (um)
set XC 29.0            ;# axis
set P 6.7              ;# npn13G2 pitch along a row
set YP 24.8            ;# pair row (npn centre)
set YC [expr {$YP + 7.11}]   ;# cascode row
set YT [expr {$YP - 8.4}]    ;# tails (device centre)
set XT1 14.4           ;# mt1, and e1's drop; mt2 mirrored
set XT2 [expr {2 * $XC - $XT1}]
set XM 8.0             ;# mr
set XL1 [expr {$XC - 2 * $P}]  ;# rl1 centre; rl2 mirrored
set XL2 [expr {$XC + 2 * $P}]
set XCB 35.2           ;# cb (Metal5 west edge), 2.6 um east of cs
set XVCB [expr {$XCB + 22.2}]  ;# vcb vertical (Metal4)
set XVCC [expr {$XVCB + 1.6}]  ;# vcc vertical (Metal3)
set XE [expr {$XVCC + 2.4}]    ;# east edge
for {set i 0} {$i < 8} {incr i} { set X($i) [expr {$XC + ($i - 3.5) * $P}] }

# wiring of the output nets is painted through ow, which keeps each net's length
foreach n {outn outp} { set olen($n) 0.0 }
proc ow {net layer x1 y1 x2 y2} {
    global olen
    r $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set olen($net) [expr {$olen($net) + ($dx > $dy ? $dx : $dy)}]
}
# a TopVia1 stack: Metal5 island, TopVia1, Metal4 pad with Via4 (and Via3 down to Metal3 if m3)
proc tv1stack {x y {m3 1}} {
    r metal5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    r via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    r m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$m3} {
        r via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}
# a cap_cmim from the kit's generator with its Metal5 lower-left corner at (x, y)
proc cmim {name x y w} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    select clear
}

# ---- HBT rows: cascodes (YC) over the pair (YP)
foreach Y [list $YP $YC] {
    for {set i 0} {$i < 8} {incr i} { hbt $X($i) $Y }
    # rings joined between neighbours
    for {set i 0} {$i < 7} {incr i} {
        r m1 [expr {$X($i) + 2.65}] [expr {$Y - 3.13}] [expr {$X([expr {$i + 1}]) - 2.65}] [expr {$Y + 3.58}]
    }
    # to the east vss vertical
    r m1 [expr {$X(7) + 2.65}] [expr {$Y - 3.13}] $XE [expr {$Y - 2.63}]
    r m1 [expr {$X(7) + 2.65}] [expr {$Y + 3.08}] $XE [expr {$Y + 3.58}]
}
# the two rows' rings joined at both ends
r m1 0.6 [expr {$YP - 3.13}] [expr {$X(0) - 2.65}] [expr {$YC + 3.58}]
r m1 [expr {$X(7) + 2.65}] [expr {$YP + 3.08}] [expr {$X(7) + 3.15}] [expr {$YC - 2.63}]

# pair: base bars, emitter bars, collector stubs up to the cascode emitters
foreach {side i0 net en} {0 0 inp e1 1 4 inn e2} {
    set xa [expr {$X($i0) - 0.56}]
    set xb [expr {$X([expr {$i0 + 3}]) + 0.56}]
    r m2 $xa [expr {$YP - 1.335}] $xb [expr {$YP - 1.025}]
    set BAR($net) [list $xa $xb]
}
r m3 [expr {$X(0) - 0.6}] [expr {$YP - 0.2}] [expr {$XC - 2.675 + 0.3}] [expr {$YP + 0.2}]
r m3 [expr {$XC + 2.675 - 0.3}] [expr {$YP - 0.2}] [expr {$X(7) + 0.6}] [expr {$YP + 0.2}]
for {set i 0} {$i < 8} {incr i} {
    set x $X($i)
    via via2 m2 m3 $x [expr {$YP + 1.32}] 2 1
    r m3 [expr {$x - 0.15}] [expr {$YP + 1.1}] [expr {$x + 0.15}] $YC
}
set cstub [expr {$YC - ($YP + 1.1)}]

# cascodes: collector bars (outn west, outp east), emitter bars (c1, c2), one base bar (vcb)
foreach {net i0} {outn 0 outp 4} {
    set xa [expr {$X($i0) - 0.56}]
    set xb [expr {$X([expr {$i0 + 3}]) + 0.56}]
    ow $net m2 $xa [expr {$YC + 1.3}] $xb [expr {$YC + 1.6}]
    r m3 [expr {$X($i0) - 0.6}] [expr {$YC - 0.15}] [expr {$X([expr {$i0 + 3}]) + 0.6}] [expr {$YC + 0.15}]
    set BAR($net) [list $xa $xb]
}
r m2 [expr {$X(0) - 0.56}] [expr {$YC - 1.335}] [expr {$XVCB + 0.3}] [expr {$YC - 1.025}]
via via2 m2 m3 $XVCB [expr {$YC - 1.18}] 1 1
r m3 [expr {$XVCB - 0.3}] [expr {$YC - 1.48}] [expr {$XVCB + 0.3}] [expr {$YC - 0.88}]
r via3 [expr {$XVCB - 0.1}] [expr {$YC - 1.28}] [expr {$XVCB + 0.1}] [expr {$YC - 1.08}]

# ---- loads: rppd w=5 l=4.67 standing north-south, bottom head on the output stub, top on vcc
set YR0 [expr {$YC + 3.78 + 0.68}]   ;# poly's south edge (the pSD 0.5 um from the cascodes')
foreach {net xl} [list outn $XL1 outp $XL2] {
    box [f [expr {$xl - 2.5}]]um [f $YR0]um [f [expr {$xl - 2.5}]]um [f $YR0]um
    magic::gencell sg13g2::rppd rl_$net w 5 l 4.67 bar 0 guard 0
    select clear
    ow $net m2 [expr {$xl - 0.3}] [expr {$YC + 1.6}] [expr {$xl + 0.3}] [expr {$YR0 + 0.375}]
}
set YV0 [expr {$YR0 + 5.53 - 0.5}]
set YV1 [expr {$YV0 + 2.0}]
r m2 0.6 $YV0 $XE $YV1
r m3 0.6 $YV0 $XE $YV1
for {set x 3.0} {$x < $XE - 1.0} {set x [expr {$x + 4.0}]} {
    via via2 m2 m3 $x [expr {($YV0 + $YV1) / 2.0}] 3 3
}

# ---- rs: rppd w=3 l=4.87 east-west on the axis under the inner ends of e1 and e2
set YRS [expr {$YP - 7.3}]
lassign [rppdh rs [expr {$XC - 2.865}] $YRS 3 4.87] rsW rsE rsY
foreach x [list $rsW $rsE] {
    r m3 [expr {$x - 0.3}] [expr {$rsY - 0.6}] [expr {$x + 0.3}] $YP
    via via2 m2 m3 $x $rsY 1 3
}

# ---- tails mt1, mt2 (w=5 nf=10 l=0.3, gates at the south) and the reference diode mr
proc tail {name xt yt} {
    box [f [expr {$xt - 3.55}]]um [f [expr {$yt - 2.775}]]um [f [expr {$xt - 3.55}]]um [f [expr {$yt - 2.775}]]um
    magic::gencell sg13g2::sg13_lv_nmos $name w 5 l 0.3 nf 10 m 1 topc 0 botc 1 conn_gates 1 viagate 0 \
        viasrc 0 viadrn 0 diffcov 20
    select clear
    # contacts on the middle 20 % of each strip only: drains (odd strips) run up in Metal1 to a comb
    # over the fingers' north ends, sources (even) down to a Via1 each and Metal2 to the source bar,
    # so that a drain strip and its source neighbours face each other over 1 um, not 4.9 um
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$xt - 3.4 + 0.68 * $k}]
        if {$k % 2} {
            r m1 [expr {$x - 0.13}] [expr {$yt + 0.5}] [expr {$x + 0.13}] [expr {$yt + 3.0}]
        } else {
            r m1 [expr {$x - 0.13}] [expr {$yt - 2.335}] [expr {$x + 0.13}] [expr {$yt - 0.3}]
            via via1 m1 m2 $x [expr {$yt - 2.1}]
            r m2 [expr {$x - 0.1}] [expr {$yt - 3.4}] [expr {$x + 0.1}] [expr {$yt - 2.1}]
        }
    }
    # drain comb (Metal1, 0.6 um: 0.5 mA each half), Via1 and Via2 at its middle to the Metal3 drop
    r m1 [expr {$xt - 2.85}] [expr {$yt + 2.9}] [expr {$xt + 2.85}] [expr {$yt + 3.5}]
    via via1 m1 m2 $xt [expr {$yt + 3.2}] 3 1
    via via2 m2 m3 $xt [expr {$yt + 3.2}] 3 1
    # source bar, down on a Metal3 drop to the vss strap
    r m2 [expr {$xt - 3.5}] [expr {$yt - 3.4}] [expr {$xt + 3.5}] [expr {$yt - 3.0}]
    via via2 m2 m3 $xt [expr {$yt - 3.2}] 3 1
    r m3 [expr {$xt - 0.4}] 0.0 [expr {$xt + 0.4}] [expr {$yt - 3.045}]
    # gate slab (Metal1) on the gate contacts, part of the ng line
    r m1 [expr {$xt - 3.4}] [expr {$yt - 3.6}] [expr {$xt + 3.4}] [expr {$yt - 2.545}]
}
tail mt1 $XT1 $YT
tail mt2 $XT2 $YT
foreach xt [list $XT1 $XT2] {
    r m3 [expr {$xt - 0.3}] [expr {$YT + 3.045}] [expr {$xt + 0.3}] $YP
}
box [f [expr {$XM - 0.49}]]um [f [expr {$YT - 2.775}]]um [f [expr {$XM - 0.49}]]um [f [expr {$YT - 2.775}]]um
magic::gencell sg13g2::sg13_lv_nmos mr w 5 l 0.3 nf 1 m 1 topc 0 botc 1 viagate 0
select clear
r m2 [expr {$XM - 0.44}] [expr {$YT - 3.4}] [expr {$XM - 0.24}] [expr {$YT - 2.3}]
r m1 [expr {$XM - 0.49}] [expr {$YT - 3.6}] [expr {$XM + 0.49}] [expr {$YT - 2.545}]
r m1 [expr {$XM + 0.19}] [expr {$YT - 2.6}] [expr {$XM + 0.49}] [expr {$YT - 2.3}]
r m2 [expr {$XM - 0.6}] [expr {$YT - 3.4}] [expr {$XT1 - 3.5}] [expr {$YT - 3.0}]
# ng: one Metal1 line under mr, mt1 and mt2
set XNG 5.69
r m1 [expr {$XNG - 0.3}] [expr {$YT - 3.6}] [expr {$XT2 + 3.4}] [expr {$YT - 3.3}]

# ---- bias strips: rr (ng - vcc), rb2 (vss - vcb), rb1 (vcb - vcc)
set YA 10.35
set YB 8.85
lassign [rppdh rr [expr {$XNG - 0.19}] $YA 0.5 36.5] rrW rrE rrY
lassign [rppdh rb2 [expr {$XT1 - 0.1}] $YB 0.5 30] rb2W rb2E rbY
lassign [rppdh rb1 [expr {$rb2E + 0.19 + 1.0}] $YB 0.5 7.5] rb1W rb1E -
# rr's west end up to the ng line (Metal2, Via1)
r m2 [expr {$rrW - 0.2}] [expr {$rrY - 0.25}] [expr {$rrW + 0.2}] [expr {$YT - 3.3}]
via via1 m1 m2 $rrW [expr {$YT - 3.45}]
# rr's and rb1's east ends to the vcc vertical (Metal2 jogs, Via2 on it)
foreach {x y} [list $rrE $rrY $rb1E $rbY] {
    r m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$XVCC + 0.3}] [expr {$y + 0.25}]
    via via2 m2 m3 $XVCC $y 1 1
}
# rb2's west end onto mt1's vss drop
r m2 [expr {$rb2W - 0.25}] [expr {$rbY - 0.25}] [expr {$rb2W + 0.25}] [expr {$rbY + 0.25}]
via via2 m2 m3 $rb2W $rbY
# the divider's middle: rb2 east - rb1 west, then Metal3 east to the vcb vertical
r m2 [expr {$rb2E - 0.25}] [expr {$rbY - 0.25}] [expr {$rb1W + 0.25}] [expr {$rbY + 0.25}]
set xj [expr {($rb2E + $rb1W) / 2.0}]
via via2 m2 m3 $xj $rbY
r m3 [expr {$xj - 0.25}] [expr {$rbY - 0.15}] [expr {$XVCB + 0.3}] [expr {$rbY + 0.15}]
r via3 [expr {$XVCB - 0.1}] [expr {$rbY - 0.1}] [expr {$XVCB + 0.1}] [expr {$rbY + 0.1}]
r m4 [expr {$XVCB - 0.3}] [expr {$rbY - 0.3}] [expr {$XVCB + 0.3}] [expr {$YC - 0.83}]
# vcc vertical (Metal3) from the vcc strap down to the strips
r m3 [expr {$XVCC - 0.4}] [expr {$rbY - 0.3}] [expr {$XVCC + 0.4}] $YV1

# ---- capacitors
# cng: bottom plate vss (Via4/Via3 onto the strap), top plate ng up to a TopVia1 stack north of it
cmim cng 2.6 0.0 10
via via4 m4 m5 8.2 0.75 8 2
via via3 m3 m4 8.2 0.75 8 2
set yng 12.2
r metal6 [expr {$XNG - 1.0}] 9.8 [expr {$XNG + 1.0}] [expr {$yng + 1.0}]
tv1stack $XNG $yng
via via2 m2 m3 $XNG $yng
# cs: top plate e1 (TopVia1 stack on e1's tail drop west of it), bottom plate e2 (on e2's rs drop)
cmim cs 15.4 [expr {$YP - 3.6 - 17.2}] 16
set ye1 [expr {$YP - 4.78}]
r metal6 [expr {$XT1 - 1.0}] [expr {$ye1 - 1.0}] 18.0 [expr {$ye1 + 1.0}]
tv1stack $XT1 $ye1
r m4 [expr {$rsE - 0.3}] [expr {$rsY + 0.3}] [expr {$rsE + 0.3}] [expr {$rsY + 0.9}]
r via3 [expr {$rsE - 0.1}] [expr {$rsY + 0.5}] [expr {$rsE + 0.1}] [expr {$rsY + 0.7}]
r via4 [expr {$rsE - 0.1}] [expr {$rsY + 0.5}] [expr {$rsE + 0.1}] [expr {$rsY + 0.7}]
# cb: bottom plate vss onto the strap, top plate vcb east to a TopVia1 stack on the vcb vertical
cmim cb $XCB 0.0 20
via via4 m4 m5 [expr {$XCB + 10.6}] 0.75 8 2
via via3 m3 m4 [expr {$XCB + 10.6}] 0.75 8 2
set ycb 12.0
r metal6 [expr {$XCB + 19.8}] [expr {$ycb - 1.0}] [expr {$XVCB + 1.0}] [expr {$ycb + 1.0}]
tv1stack $XVCB $ycb 0

# ---- vss: south strap (Metal1, Metal2, Metal3), edge verticals (Metal1)
r m1 0.6 0.0 $XE 1.5
r m2 0.6 0.0 $XE 1.5
r m3 0.6 0.0 $XE 1.5
foreach x [list 2.5 20.0 30.0 [expr {$XCB + 4.0}] [expr {$XCB + 17.0}] [expr {$XE - 1.9}]] {
    via via1 m1 m2 $x 0.75 6 3
    via via2 m2 m3 $x 0.75 6 3
}
r m1 0.6 0.0 1.6 [expr {$YP - 2.63}]
r m1 [expr {$XE - 1.0}] 0.0 $XE [expr {$YC + 3.58}]

# ---- ports
set xw [expr {($X(0) + $X(1)) / 2.0}]
set xe [expr {($X(6) + $X(7)) / 2.0}]
lab inp m2 $xw [expr {$YP - 1.18}]
lab inn m2 $xe [expr {$YP - 1.18}]
lab outn m2 $xw [expr {$YC + 1.3}]
lab outp m2 $xe [expr {$YC + 1.3}]
lab vcc m3 $XC [expr {($YV0 + $YV1) / 2.0}]
lab vss m3 25.0 0.75

foreach n {outn outp} { puts stdout [format "ctle.tcl: output %s routed %.2f um (Metal2: collector bar and load stub)" $n $olen($n)] }
puts stdout [format "ctle.tcl: each pair collector to its cascode emitter %.2f um (Metal3)" $cstub]
done ctle
