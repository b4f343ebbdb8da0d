# cml_xor layout: Via2 cuts missing from the GDS on the tail collectors (LVS)

Seen: the first `signoff run build/dp/cml_xor.toml --only drc,lvs,pex` failed lvs with "npn13g2: 19
in the layout, 12 in the schematic ... unmatched nets of the layout: net@(44.125,4.88) (1 npn13g2
collector) ..."; each of qtail's 8 collectors was a net of its own. The GDS (read with KLayout) held
no Via2 (29/0) on those collector pads, though layout/cml_xor.tcl drew there two 0.2 um via2 squares
0.41 um apart, centred 1.3175 um above each HBT's centre, under the Metal3 tail bar. The same via on
qb1's collector pad (row 2, same offset) came out whole.

Cause: not wholly isolated. In Magic test scripts the via came out with no cut when it sat beside one
npn13G2 at y = 3.9 um with its edges at 5.115 / 5.315 um (the script's 5 nm rounding of 3.9 +
1.3175), and with both cuts when its edges were at 5.12 / 5.32 um, or at 5.115 / 5.315 um with no HBT
near. In the failing case each cut lay 5 nm beside a Via1 cut of the same pad (prims.tcl's hbt puts
three on it) and overlapped it in y; Magic's GDS writer then dropped the Via2.

Fix: the script's cpad puts a collector pad's two Via2 cuts in the pad's upper part, 0.11 um above
the HBT's Via1; on a base strip each Via2 cut sits right over a Via1 (stacked, as the tech file
allows). The built GDS's top cell holds 174 Via1 and 181 Via2 cuts, as many as the script draws
(counted with KLayout), and lvs matched 17 devices and 8 ports.
