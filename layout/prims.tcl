# prims.tcl: the kit check and the few drawing primitives that the drawn cells' scripts share
# (layout/vco.tcl, tune.tcl, ctle.tcl, cml_latch.tcl, cml_xor.tcl, clkbuf.tcl, cp.tcl, lpf.tcl,
# centre_dac.tcl, term.tcl and sa_comp.tcl source it). It draws nothing by itself.
#
#   kit CELL         stop (exit 1, no GDS) unless PDK_ROOT holds ihp-sg13g2, Magic runs on the kit's
#                    technology, the kit's MOS, rppd and cap_cmim generators are loaded and the kit's
#                    npn13G2 is read (gds readonly true) from sg13g2_pr.gds; then opens CELL
#   f V              a coordinate on the 5 nm grid
#   r LAYER X1 Y1 X2 Y2            a rectangle (um)
#   via CUT LO HI X Y [NX NY]      NX by NY cuts at 0.41 um pitch centred on (X, Y), LO and HI pads
#   sqcut CUT X Y [A]              one square cut of side A (0.2 um) centred on (X, Y), no pads
#   lab NAME LAYER X Y             a port label on metal in the top cell
#   hbt X Y [PAD]    the kit's npn13G2 (Nx = 1) centred at (X, Y), its substrate ring contacted and
#                    tied in Metal1 (the ring's Metal1 is vss); collector strip up on Metal2 above
#                    the device (pad X-0.56..X+0.56, Y+1.035..Y+1.6), base strip down on Metal2 below it
#                    (Y-1.235..Y-1.025), emitter on a 1.2 um Metal3 pad at its centre (PAD 0: no
#                    pad and no Via2, for an emitter wired in Metal2). Pitch 6.7 um (the substrate
#                    implants abut).
#   rppdh NAME X Y W L             the kit's rppd turned east-west from (X, Y), bar 0, no guard;
#                    returns {west pad x, east pad x, pad y} (its terminals' Metal2 pads)
#   track NET X1 X2 Y [W]          a Metal3 track of NET, W (0.3 um) wide, kept in the list ::tracks
#   vwidth W         the width of a Metal4 vertical drawn without one, from here on (0.4 um until set;
#                    vco.tcl sets 0.4, tune.tcl 0.3)
#   vertical NET X Y1 Y2 [W]       a Metal4 vertical of NET (W: vwidth's), and a Via3 (W - 0.1 wide,
#                    the track's width less 0.1 tall) on every track of NET drawn before it that lies
#                    under its whole width and within Y1..Y2: a Via3 goes only where a net's vertical
#                    crosses a track of that same net
#   unitat KIND DEV PARAMS X Y     one unit device of the kit's generator DEV (sg13_lv_nmos ...) with
#                    PARAMS, its cell's lower-left corner at (X, Y); the first unit of a KIND makes the
#                    cell uKIND, the later ones place it again
#   unitcell KIND X Y              unitat of the calling script's ::unit(KIND) {DEV PARAMS LLX LLY ...},
#                    its cell's lower-left corner at (X + LLX, Y + LLY) from the unit's centre (X, Y)
#   unitrow KIND X0 PITCH YC DEVS SD GT TIE TIENET EXT    a row of units on one pitch with their
#                    Metal2 strips, Via2s and Metal3 tracks (below: vco.tcl's and tune.tcl's rows)
#   rowvias pad|bare the Via2s (and the tie's Via1s) of the rows drawn from here on: pad, prims' via
#                    with its Metal2 and Metal3 landings (vco.tcl); bare, a square cut (bare until set)
#   rpad NET X Y     a resistor pad's 0.5 um Metal2 square, a Metal3 track of NET over it and a Via2
#   tiestrip KIND X1 X2 Y          a tie strip at Y from X1 to X2: contacts over pSD (KIND p) or nSD
#                    in the well (KIND n), Metal1 over it
#   stack13 NET X Y [HW TW]        Metal1 up to Metal3 at (X, Y) on a tie strip, the Metal3 a track of
#                    NET from X-HW to X+HW (default 0.6) of width TW (default 0.3)
#   done CELL        writes CELL.gds from the top cell and quits

proc fail {msg} {
    puts stderr "[file tail [info script]]: $msg"
    exit 1
}

proc kit {cell} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
        fail "PDK_ROOT does not hold ihp-sg13g2 (PDK_ROOT=[expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {unset}}])"
    }
    set prgds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    if {![file isfile $prgds]} { fail "no kit cell library $prgds" }
    if {[tech name] ne "ihp-sg13g2"} {
        fail "Magic's technology is [tech name], not ihp-sg13g2 (run with the kit's magicrc)"
    }
    foreach p {sg13g2::sg13_lv_nmos_draw sg13g2::rppd_draw sg13g2::cap_cmim_draw} {
        if {[info procs $p] eq ""} { fail "the kit's device generator $p is not loaded" }
    }
    gds readonly true
    gds rescale false
    if {[catch {gds read $prgds} err]} { fail "could not read $prgds: $err" }
    if {[lsearch -exact [cellname list allcells] npn13G2] < 0} {
        fail "the kit's npn13G2 cell is not in $prgds"
    }
    drc off
    load $cell -silent
    box 0 0 0 0
}

proc f {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc via {cut lo hi x y {nx 1} {ny 1}} {
    set hx [expr {0.095 + 0.205 * ($nx - 1) + 0.06}]
    set hy [expr {0.095 + 0.205 * ($ny - 1) + 0.06}]
    r $lo [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    r $hi [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x + 0.41 * $i - 0.205 * ($nx - 1)}]
            set cy [expr {$y + 0.41 * $j - 0.205 * ($ny - 1)}]
            r $cut [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
        }
    }
}

proc sqcut {cut x y {a 0.2}} {
    set h [expr {$a / 2.0}]
    r $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set ::tracks {}
set ::vwidth 0.4

proc track {net x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    r m3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    lappend ::tracks [list $net $x1 $x2 [expr {$y - $h}] [expr {$y + $h}]]
}

proc vwidth {w} { set ::vwidth $w }

proc vertical {net x y1 y2 {w ""}} {
    if {$w eq ""} { set w $::vwidth }
    set h [expr {$w / 2.0}]
    r m4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    foreach t $::tracks {
        lassign $t tn tx1 tx2 ty1 ty2
        if {$tn ne $net || $x - $h < $tx1 || $x + $h > $tx2 || $ty1 < $y1 || $ty2 > $y2} { continue }
        set ax [expr {$w - 0.1}]
        set ay [expr {$ty2 - $ty1 - 0.1}]
        r via3 [expr {$x - $ax / 2}] [expr {$ty1 + 0.05}] [expr {$x + $ax / 2}] [expr {$ty1 + 0.05 + $ay}]
    }
}

proc lab {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make
}

proc hbt {x y {pad 1}} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [f $x]um [f $y]um
    select clear
    r m1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y - 2.63}]
    r m1 [expr {$x - 3.15}] [expr {$y + 3.08}] [expr {$x + 3.15}] [expr {$y + 3.58}]
    r m1 [expr {$x - 3.15}] [expr {$y - 3.13}] [expr {$x - 2.65}] [expr {$y + 3.58}]
    r m1 [expr {$x + 2.65}] [expr {$y - 3.13}] [expr {$x + 3.15}] [expr {$y + 3.58}]
    r psc [expr {$x - 3.0}] [expr {$y - 2.96}] [expr {$x + 3.0}] [expr {$y - 2.8}]
    r psc [expr {$x - 3.0}] [expr {$y + 3.25}] [expr {$x + 3.0}] [expr {$y + 3.41}]
    r psc [expr {$x - 2.98}] [expr {$y - 2.5}] [expr {$x - 2.82}] [expr {$y + 2.9}]
    r psc [expr {$x + 2.82}] [expr {$y - 2.5}] [expr {$x + 2.98}] [expr {$y + 2.9}]
    foreach dx {-0.41 0 0.41} {
        r via1 [expr {$x + $dx - 0.1}] [expr {$y + 1.04}] [expr {$x + $dx + 0.1}] [expr {$y + 1.24}]
        r via1 [expr {$x + $dx - 0.1}] [expr {$y - 1.23}] [expr {$x + $dx + 0.1}] [expr {$y - 1.03}]
    }
    r m2 [expr {$x - 0.56}] [expr {$y + 1.035}] [expr {$x + 0.56}] [expr {$y + 1.6}]
    r m2 [expr {$x - 0.56}] [expr {$y - 1.235}] [expr {$x + 0.56}] [expr {$y - 1.025}]
    if {!$pad} { return }
    r m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    foreach dx {-0.41 0 0.41} {
        foreach dy {-0.41 0 0.41} {
            set cy [expr {$y - 0.005 + $dy}]
            r via2 [expr {$x + $dx - 0.1}] [expr {$cy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$cy + 0.1}]
        }
    }
}

proc rppdh {name x y w l} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    rotate 90
    select clear
    return [list [expr {$x + 0.19}] [expr {$x + $l + 0.86 - 0.19}] [expr {$y + $w / 2.0}]]
}

set ::unitdef {}
proc unitat {kind dev params x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    if {![dict exists $::unitdef $kind]} {
        magic::gencell sg13g2::$dev u$kind {*}$params
        dict set ::unitdef $kind [instance list celldef u$kind]
    } else {
        getcell [dict get $::unitdef $kind]
    }
    select clear
}

proc unitcell {kind x y} {
    lassign $::unit($kind) dev params llx lly
    unitat $kind $dev $params [expr {$x + $llx}] [expr {$y + $lly}]
}

set ::rowvias bare
proc rowvias {kind} {
    if {$kind ni {pad bare}} { fail "rowvias: pad or bare, not $kind" }
    set ::rowvias $kind
}
proc rowcut {cut lo hi x y} {
    if {$::rowvias eq "pad"} { via $cut $lo $hi $x $y } else { sqcut $cut $x $y }
}

# A row of units on one pitch. ::unit(KIND) is {DEV PARAMS LLX LLY DX SB GY DUMMY GPAD}: the unit's
# lower-left corner from its centre, the drain and source strips' x from the centre (-DX, +DX), the
# strips' bottom and the gate pad's y from the centre; DUMMY {half length, bottom, top} a dummy gate's
# poly drawn one pitch beyond each end of the row (so the end units see the inner ones' poly
# neighbours), or empty; GPAD {half width, bottom, top from the pad's y} a Metal2 patch on each gate
# pad (a pad under Metal2's least area, M2.d), or empty. DEVS: one {drain source gate} a unit, west to
# east. SD: net -> the y of its Metal3 track under the row; GT: net -> the y of its gate track (the
# pad's y, or higher). TIE: the y of the row's tie strip, and TIENET the net whose strips also take a
# Via1 there. EXT: net (or g:net) -> {x1 x2} that its track must also span (a vertical beyond the row).
proc unitrow {kind x0 pitch yc devs sd gt tie tienet ext} {
    lassign $::unit($kind) dev params llx lly dx sb gy dummy gpad
    if {$dummy ne ""} {
        lassign $dummy dh dy1 dy2
        foreach xd [list [expr {$x0 - $pitch}] [expr {$x0 + [llength $devs] * $pitch}]] {
            r poly [expr {$xd - $dh}] [expr {$yc + $dy1}] [expr {$xd + $dh}] [expr {$yc + $dy2}]
        }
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
            r m2 [expr {$x - 0.1}] $ybot [expr {$x + 0.1}] [expr {$yc + $sb + 0.1}]
            rowcut via2 m2 m3 $x $ty
            if {$net eq $tienet} { rowcut via1 m1 m2 $x $tie }
            dict lappend span $net $x
        }
        set ty [dict get $gt $gn]
        set py [expr {$yc + $gy}]
        if {$gpad ne ""} {
            lassign $gpad gh g1 g2
            r m2 [expr {$xc - $gh}] [expr {$py + $g1}] [expr {$xc + $gh}] [expr {$py + $g2}]
        }
        if {$ty > $py + 0.01} { r m2 [expr {$xc - 0.1}] $py [expr {$xc + 0.1}] [expr {$ty + 0.15}] }
        rowcut via2 m2 m3 $xc $ty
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

proc rpad {net x y} {
    r m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    track $net [expr {$x - 0.25}] [expr {$x + 0.25}] $y 0.5
    sqcut via2 $x $y
}

proc tiestrip {kind x1 x2 y} {
    if {$kind eq "p"} { set c psc; set d psd } else { set c nsc; set d nsd }
    r $d [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    r $c $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    r m1 [expr {$x1 - 0.05}] [expr {$y - 0.18}] [expr {$x2 + 0.05}] [expr {$y + 0.18}]
}

proc stack13 {net x y {hw 0.6} {tw 0.3}} {
    r m1 [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    track $net [expr {$x - $hw}] [expr {$x + $hw}] $y $tw
    sqcut via1 $x $y
    sqcut via2 $x $y
}

proc done {cell} {
    select top cell
    puts stdout "[file tail [info script]]: cell $cell [box values] um"
    gds write $cell.gds
    quit -noprompt
}
