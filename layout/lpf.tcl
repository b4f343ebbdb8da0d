# lpf: the loop filter's resistive node (circuits/lpf.spice), drawn for ihp-sg13g2 in Magic.
#
#   make -o build/venv/done build/layout/lpf.gds    (runs this script in build/layout, then layout/extblock.py)
#
# The schematic's two elements: XR, rppd w=1 l=11 from vctl to vref (its body on vss); XC, one
# cap_cmim of 3 x 3 um from vctl (top plate) to vss (bottom plate). Its third, CW, 2 fF of estimated
# wire load on vctl, was never drawn and left the schematic on 2026-12-24: the layout's own wire is
# what extraction gives.
# Floorplan (x east, y north, um; the cell is 12.54 x 8.2 um, x 0.5 - 13.04, y 0.3 - 8.5):
#   y 0.5 - 1.5    XR, one straight east-west strip (x 1.0 - 12.9): vctl at its west end, vref at
#                  its east end
#   y 2.1 - 3.5    west: the top plate's way down (a TopVia1 stack at x 3.0, Metal2 west to XR's
#                  vctl pad); 4 um east of it the bottom plate's stack (Via1 to Via4, x 7.0) in the
#                  substrate tie (pSD contacts, Metal1, x 3.8 - 8.3), its Metal5 tab running north
#                  and then west onto the plate's south-east corner
#   y 4.3 - 8.5    XC, Metal5 bottom plate 4.2 um square (x 0.5 - 4.7), MIM 3 um, TopMetal1 top
#                  plate, its TopMetal1 bar down to the stack at x 3.0
# Why: one resistor and one capacitor, nothing to match; the shortest vctl between them is the
# resistor's west pad under the cap's south-west corner. The ports for the lane's floorplan
# (circuits/lanerx.spice, its wire-load notes: charge pump to vctl and tune 60 um): vctl at the west
# end, where the pump and tune take it; vref at the east end (bias's vref); vss on the tie's Metal1.
# The substrate tie gives XR's body its vss (the schematic's third terminal) and takes the bottom
# plate.
#
# Results: signoff run signoff/loop.toml --only drc,lvs (2026-12-25, this script's GDS from `make layout`):
# lpf drc "no violation" (the kit's KLayout deck; antenna rules not run), lvs "2 devices and 3 ports match",
# port order as the configuration's; cell area 102.83 um2.

source [file join [file dirname [info script]] prims.tcl]
kit lpf

set W 3.0                  ;# XC's side
set RL 11.0                ;# XR's length (w = 1)
set XR0 1.0                ;# XR's west end (poly)
set YR0 0.5                ;# XR's south edge
set XC0 0.5                ;# XC's Metal5 lower-left corner
set YC0 4.3
set HM [expr {$W / 2.0 + 0.6}]   ;# the generator's Metal5 half side
set XCC [expr {$XC0 + $HM}]
set YCC [expr {$YC0 + $HM}]

# ---- XR: vctl west, vref east
lassign [rppdh xr $XR0 $YR0 1 $RL] rW rE rY

# ---- XC
box [f $XC0]um [f $YC0]um [f $XC0]um [f $YC0]um
magic::gencell sg13g2::cap_cmim xc w $W l $W
select clear

# ---- the top plate (vctl) down to XR's west pad: TopMetal1 bar, TopVia1 stack, Metal2
set xs 3.0
set ys 2.8
r metal6 [expr {$xs - 1.0}] [expr {$ys - 0.7}] [expr {$xs + 1.0}] [expr {$YCC - $W / 2.0 + 1.2}]
r metal5 [expr {$xs - 0.7}] [expr {$ys - 0.7}] [expr {$xs + 0.7}] [expr {$ys + 0.7}]
r via5 [expr {$xs - 0.31}] [expr {$ys - 0.31}] [expr {$xs + 0.31}] [expr {$ys + 0.31}]
via via4 m4 m5 $xs $ys 2 1
via via3 m3 m4 $xs $ys 2 1
via via2 m2 m3 $xs $ys 2 1
r m2 [expr {$rW - 0.25}] [expr {$rY - 0.25}] [expr {$rW + 0.25}] [expr {$ys + 0.25}]
r m2 [expr {$rW - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$ys + 0.25}]

# ---- substrate tie (vss) and the bottom plate's stack onto a Metal5 tab
set yt 2.9
# the bottom plate's stack 4 um east of the top plate's (or under the plate's east side, if wider), the tie about it
set xb [expr {max($XC0 + 2 * $HM - 1.5, $xs + 4.0)}]
set xt0 [expr {$xb - 3.2}]
set xt1 [expr {$xb + 1.3}]
r psd [expr {$xt0 - 0.07}] [expr {$yt - 0.15}] [expr {$xt1 + 0.07}] [expr {$yt + 0.15}]
r psc $xt0 [expr {$yt - 0.08}] $xt1 [expr {$yt + 0.08}]
r m1 [expr {$xt0 - 0.05}] [expr {$yt - 0.18}] [expr {$xt1 + 0.05}] [expr {$yt + 0.18}]
r m5 [expr {$xb - 0.7}] [expr {$yt - 0.4}] [expr {$xb + 0.7}] [expr {$YC0 + 1.3}]
r m5 [expr {min($xb - 0.7, $XC0 + 2 * $HM - 1.0)}] [expr {$YC0 + 0.3}] [expr {$xb + 0.7}] [expr {$YC0 + 1.3}]
via via1 m1 m2 $xb $yt 2 1
via via2 m2 m3 $xb $yt 2 1
via via3 m3 m4 $xb $yt 2 1
via via4 m4 m5 $xb $yt 2 1

# ---- ports (vref on a Metal2 pad of this cell over XR's east pad)
r m2 [expr {$rE - 0.25}] [expr {$rY - 0.25}] [expr {$rE + 0.25}] [expr {$rY + 0.25}]
lab vctl m2 [expr {$rW + 0.8}] $ys
lab vref m2 $rE $rY
lab vss m1 [expr {$xt0 + 0.5}] [expr {$yt + 0.14}]

done lpf
