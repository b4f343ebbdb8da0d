# clkbuf layout: resistors too near the npn13G2 cells' TRANS layer (npnG2.d1)

Seen: the first GDS of layout/clkbuf.tcl gave 9 npnG2.d1 markers in the kit's deck ("Min. unrelated
GatPoly space to TRANS = 0.90") at (16.4, 6.647), (16.4, 35.987), (8.4, 15.577) and 6 more: the four
sink resistors, the four loads and rref.

Cause: the resistors in the tail rows and beside qref were placed by the spacings to the kit cell's
substrate ring (GatPoly to Activ 0.07 um, SalBlock to Activ 0.2 um, Metal1 0.18 to 0.22 um), but the
npn13G2 cell also carries TRANS (26/0) over x -2.45..2.45, y -2.43..2.88 of its own centre, and the deck
keeps any unrelated GatPoly 0.9 um from it. The loads' and the resi's poly ended 0.875 to 0.885 um from
the followers' and sinks' TRANS, rref's 0.86 um from qref's.

Fix: the loads and the resi 0.02 to 0.03 um further into the tail row (poly from 4.0 um below its
middle), qref 0.05 um east (x 17.2); the deck then gave no npnG2.d1. The rule bounds how near the tail
row a load's head can come, so each collector net keeps a 1.5 um riser from its line to the load.
