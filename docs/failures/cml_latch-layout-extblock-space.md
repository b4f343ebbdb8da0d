# cml_latch layout: the loads' EXTBlock against the pairs' pSD (EXTB.c)

Seen: with the load resistors rl1 and rl2 moved up against their neighbours in row B (their pSD
touching the HBTs' pSD), to shorten the output wires by 0.4 um, the kit's KLayout deck gave 8 markers
"Min. EXTBlock space to pSD = 0.31" (EXTB.c) at the ends of both loads.

Cause: layout/extblock.py gives every rppd cell EXTBlock equal to its own pSD, so the resistor's pSD
edge is also its EXTBlock edge, and the deck wants 0.31 um from it to any other pSD.

Fix: 0.35 um from each resistor's pSD to its neighbour's (GAP in layout/cml_latch.tcl, also rref's to
row A's); the deck then gave no marker. The extraction was the same within 0.01 fF either way.
