# tune layout: the coarse sink net split in two by the interleave (LVS)

Seen: lvs matched no net for nb, vlp and vrf: the coarse input device (xc1) came out as two
classes of 16 units with different sources, and 8 coarse sinks had a net of their own.

Cause: a row's Metal3 track for a net runs from that net's first to its last unit in the row.
With the units interleaved 1221 in one row and 2112 in the next, cs1's first unit is one pitch
further east in the second row, so the track there ended east of the cs1 Metal4 vertical (placed
on the degeneration rppd's west pad), and no via joined it: the second row's cs1 sinks and inputs
were cut off from the first row's.

Fix: each row's tracks are extended to the x of every Metal4 vertical of their net (the unitrow
helper's ext list: cs1 and cs2 in the sink and coarse pair rows); the layout's nets then matched
the schematic's (20 devices and 6 ports).
