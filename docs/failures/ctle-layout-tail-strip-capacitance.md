# ctle layout: the tails' source and drain strips put 9 fF on each emitter net

Seen: the first DRC and LVS clean GDS of layout/ctle.tcl extracted (signoff extract) to e1 24.1 fF and
e2 28.2 fF (e1 to vss 15.0 fF, e2 to vss 19.4 fF), against the 2 fF that the schematic had estimated
for each. An extraction of one tail alone (sg13_lv_nmos w=5 nf=10 from the kit's generator, defaults)
gave 11.0 fF on its joined drains, 0.91 fF between each pair of neighbouring strips.

Cause: by default the generator contacts each source and drain strip over its whole 4.9 um and puts a
Metal2 strip with Via1 over each Metal1 strip; every drain strip faces two source strips (vss), in
Metal1 at 0.38 um and in Metal2 at 0.48 um, ten such faces a tail. The four npn13G2 cells' own emitter
metal is 4.4 fF of each net as well (1.11 fF an HBT in an extraction of one hbt alone), which no
wiring changes.

Fix: the tails are generated with viasrc 0 viadrn 0 diffcov 20: no Metal2 on the strips and the
contacts on the middle 20 % of each strip (1 um); the drains run on up in Metal1 to a comb over the
fingers' north ends, the sources down to one Via1 each and Metal2 to the source bar, so a drain and a
source face each other over 1 um only (a tail's current is 1 mA, within 0.26 um of Metal1 a strip and
one Via1 for two fingers). With cb also moved 2 um further from cs (its top plate, vcb, faced cs's top
plate, e1, in TopMetal1 at 2.2 um: e1 to vcb 1.03 fF, now 0.59 fF), e1 is 15.1 fF and e2 18.0 fF; e2
carries cs's bottom plate too (about 3 fF more to vss than e1). The ctle bench on the extraction (the
extracted ctle with the schematic cml_latch load) gives 12.04 dB at 5 GHz at tt, 11.24 slow, 11.82
fast.
