# clkbuf layout: the first clean cell carried 2.8 fF on each collector net and 14.9 fF on nb

Seen: the first DRC- and LVS-clean layout/clkbuf.tcl gave, in `signoff extract` (each net in all),
ci_n, ci_p, cq_n, cq_p 2.79 fF against the former 1 fF estimate (10 um of wire), nb 14.9 fF against
10 fF, the outputs 3.3 fF, although each collector net was only 8.4 um of Metal2. Of ci_n's 2.79 fF,
0.43 fF went to cki_n, 0.43 fF to ti and 0.21 fF to vcc; of nb's, 1.07 fF to er, 0.82 fF to each eti and
0.65 fF to each sink's emitter.

Cause: three things drawn, beside the devices' own terminals.
- hbt's collector and base strips (Metal2, 1.12 um long) lie 0.24 to 0.265 um from the emitter's Metal2
  in the kit cell: about 0.2 fF each of sidewall coupling, collector to emitter on the pair (ci-ti),
  base to emitter on the follower (ci-cki) and on every mirror device (nb to its emitter).
- the vcc spine (Metal5, 2.4 um) ran down the loads' column, so over every collector riser and load head.
- the tail row's nb bar (Metal3) lay right over the tail's emitter bar (Metal2) for 6 um.

Fix: collector and base are taken off the kit cell on Metal1 risers, each to its own Via1 away from the
emitter (the npn procedure of the script), the collector line 0.6 um further out, which also shortened
the riser to the load; the vcc spine moved to the west edge (Metal4 and Metal5, x 0-1.6) with Metal3
bars to the followers and Metal5 bars from the loads' heads; the nb bar in the tail row on Metal4; the
sinks' and qref's emitter pads only as wide as their Via2 columns need and the nb trunk 0.3 um east,
clear of the emitters' Metal2. Extraction then: ci_n, ci_p, cq_n, cq_p 2.34 fF, cki_n and ckq_n 2.41,
cki_p and ckq_p 2.38, nb 11.6 fF (10.9 before the trunk was run back to both edges, see
clkbuf-layout-nb-crossing.md).

What remains is mostly the devices themselves: an extraction of the same cell with ci_n's line and riser
left out gave 0.57 fF on the pair's collector terminal, 0.41 fF on the follower's base terminal and
0.94 fF on the load's head (the rppd generator's 2 um head: poly, contacts, Metal1, Metal2, Via1), 1.92 fF
together; the drawn wire (6.8 um of Metal2) adds 0.42 fF, under the former estimate. The clkbuf bench at
tt on the extracted cell (other blocks schematic): vppd 0.634 / 0.632 V, I delay 12.4 ps (11.4 with no wire,
11.7 with the former estimates), rise 24.3 ps, I/Q skew 0.21 ps, cin 14.8 fF.
