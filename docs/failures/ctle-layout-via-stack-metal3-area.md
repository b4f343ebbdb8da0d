# ctle layout: a TopVia1 stack's Metal3 under the least area (M3.d)

Seen: the first DRC of layout/ctle.tcl gave one M3.d marker ("Min. Metal3 area 0.144 um²") at
(5.69, 12.2), the stack that takes cng's top plate (ng) down to Metal2.

Cause: there the Via3 under the stack's Metal4 pad and the Via2 onto the Metal2 below sat on one spot,
and the only Metal3 was the Via2's own pad of 0.31 x 0.31 um (0.096 um²); the other stacks land on a
Metal3 wire, which gives the area.

Fix: the stack primitive (tv1stack in layout/ctle.tcl) paints a 0.6 x 0.6 um Metal3 pad with every
Via3; the deck then gave no M3.d.
