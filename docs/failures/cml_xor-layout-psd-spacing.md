# cml_xor layout: the resistors' pSD too near the HBTs' (pSD.b, EXTB.c)

Seen: drc of the first GDS gave 8 pSD.b ("Min. pSD space or notch ... = 0.31") at (18.335, 21.97),
(46.885, 14.91), (16.415, 14.91) and 5 more, and 2 EXTB.c ("Min. EXTBlock space to pSD = 0.31") at
(18.473, 21.97) and (44.826, 21.97): the loads above the quad and rfs1, rfs2 above row 2.

Cause: the kit's rppd generator draws pSD 0.18 um beyond the poly, and layout/extblock.py gives each
rppd an EXTBlock equal to that pSD; the npn13G2 cell's pSD reaches 3.78 um above its centre. With the
rfs poly 0.42 um and the loads' 0.32 um above that edge, 0.24 and 0.14 um of pSD spacing were left.

Fix: the rfs strips' and the loads' poly start 4.3 um above their rows' centres (0.52 um above the
HBTs' pSD, a spacing of 0.34 um); the kit's deck then gave no violation.
