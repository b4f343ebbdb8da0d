# sa_comp layout: the first clean cell coupled its two drain nodes and its two latch nodes

Seen: the first DRC-clean layout/sa_comp.tcl whose devices matched the schematic (LVS against
circuits/sa_comp.spice less its four wire-load capacitors; signoff's pex on the same scratch
configuration, C only, each net in all) gave ln 11.67 fF and lp 11.05 fF with 3.03 fF between them, and
dip 19.35 fF and din 19.33 fF. With the ln and lp gate tracks one level further apart, ln and lp came to
10.79 and 9.91 fF (2.04 fF between them), but ln had 1.86 fF to clk against lp's 0.84 fF and outn 1.84 fF
to clk against outp's 0.05 fF; and the drains' figures, unchanged, held 5.53 fF between dip and din.
dip and din are the pair's integrating nodes and ln and lp the latch's: a capacitor between the two
nodes of a pair counts twice in their difference.

Cause: in both input pair rows the dip and din tracks (Metal3) were adjacent levels, 0.3 um apart over
the whole 28 um row. In rows 3 and 4 the ln and lp gate tracks, which both cross the axis, were
adjacent levels too, and clk took the top gate level of row 4, right under ln's track and the outn
cross-coupling track.

Fix: the tail's track between dip's and din's in both rows (dip nearest the tie in row 1, din in row 2);
in rows 3 and 4 clk on the lowest gate level and the set/rst level between ln and lp (row 3: ln under
lp, row 4: lp under ln); the two cross-coupling tracks 1.2 um apart and 1.8 um over row 4's top gate
track. The extraction then gives dip 17.40 and din 17.46 fF (0.31 fF between them), ln 10.24 and lp
10.44 fF (2.03 fF between them), outn 9.73 and outp 9.88 fF (2.16 fF between them), clk 4.1 fF; the
cell grew from 35.63 to 37.43 um in height. What stays above the schematic's estimates (2 fF on ln and
lp, 5 fF on the outputs) is the routing of a mirror-image layout: each latch node's gate tracks run
across the axis to the other half's cross-coupled device in both rows. No simulation was run on the
extraction (the comparator bench takes the schematic; its wire loads are still in it).
