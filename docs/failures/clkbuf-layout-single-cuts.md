# clkbuf layout: single vias drawn at the cut size wrote no cut (LVS)

Seen: the first `signoff run build/dp/clkbuf.toml --only drc,lvs,pex` failed lvs with "39 nets in the
layout, 24 in the schematic; in the layout, port vcc lacks 1 rppd end; unmatched nets of the layout:
net@(2.425,11.87) (1 npn13g2 collector), well@(2.335,8.42) (1 npn13g2 base) ...": the tail's collector,
every sink's and tail's base and rref's vcc head were nets of their own.

Cause: layout/clkbuf.tcl drew each lone Via2 and Via3 of its stacks as a 0.19 x 0.19 um square, the kit's
cut size. Magic's GDS output writes a cut only where a whole cut with its border fits in the contact
area: a test cell with one Via2 drawn 0.19 um and one drawn 0.2 um over Metal2 and Metal3 came out with
one 0.19 um cut (29/0), from the 0.2 um square only. hbt and the via helper of layout/prims.tcl draw
their cuts 0.2 um, which is why their vias were there.

Fix: the script's `cut` draws 0.2 um squares (as hbt does); lvs then matched 27 devices and 10 ports.
