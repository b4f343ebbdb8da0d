# vco layout: large Via3 and Via4 arrays under the array spacing rule (V3.b1, V4.b1)

Seen: the first GDS of the redrawn cell (layout/vco.tcl, the ring at about 7.7 times its former
current) gave 297 V3.b1 and 297 V4.b1 markers in the kit's KLayout deck ("Min. Via3 space in an array
of more than 3 rows and more than 3 columns"), at cf's bottom-plate stack onto the vss strap and at
each output capacitor's bottom-plate stack onto the vcc strap; every other rule was clean.

Cause: those stacks were drawn as 6 x 6 and 8 x 8 cuts at the script's 0.41 um via pitch, which the
deck allows only for arrays of at most three rows or three columns.

Fix: the stacks are 6 x 3 (cf) and 8 x 3 (each output capacitor) cuts, still more than their current
needs; `signoff run signoff/vco.toml --only drc,lvs` then passed (DRC clean, 44 devices and 10 ports
matched).
