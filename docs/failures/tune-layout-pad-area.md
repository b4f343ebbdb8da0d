# tune layout: vias on the generators' small pads (M2.d, M3.d, M3.c1, V1.c, V1.c1)

Seen: the first GDS of layout/tune.tcl gave 56 M2.d markers (Metal2 area under 0.144 um²) on
the gate pads of every w=5 l=0.5 um NMOS unit whose gate takes its track over the pad, on the
rppd terminals' Metal2 pads and on the tie strips' via stacks; M3.d and M3.c1 where a Via2 sat on
a strip's end pad with no Metal3 of its own; V1.c and V1.c1 where a Via1 sat at the very end of a
tie strip's Metal1.

Cause: the kit's generator draws the 0.5 um device's gate pad 0.28 x 0.29 um and the rppd's
terminal pad 0.37 x 0.36 um, both under Metal2's least area when no wire leaves them; a via's
cut box alone is not a landing, and a strip's Metal1 ends 0.05 um past its last contact.

Fix: a Metal2 patch of 0.28 x 0.55 um on each 0.5 um device's gate pad, a 0.5 x 0.5 um Metal2 and
Metal3 landing on every resistor pad that takes a via, and a Metal1 / Metal2 pad of 0.4 um at
each tie strip's stack. The kit's KLayout deck then gave no marker.
