# div40_wake: "timestep too small" at source edges, and the PFD left out of the bench

What was seen: the first versions of the div40_wake bench (railsw xsf feeding div40's CML, div40 on the
div40 bench's 5 GHz level-C clock, the PFD on fdiv with a 125 MHz refclk, steps of at most 4 ps, the div40
bench's) stopped at tt with "Timestep too small; timestep = 5e-24":
1. at 14.0 ns, refclk's first falling edge (trouble in xd.xd2.xl1.xqt2, a latch of div40's second div2),
   with the kit's default integration; the same at 14.0 ns with `method=gear`, and at 14.03 ns with
   refclk moved by 30 ps (trouble on vfa#branch, the 0 V source in the rail);
2. with the PFD replaced by the div40 bench's 10 fF load and gear: at 50.0 ns, where refoff and rstref
   rise (trouble in xd.xd2.xl2.xqx1).

Cause: not pinned down. Each stop is at a source's breakpoint, where ngspice cuts its step to land on it,
while xd2's latches switch hard; 14 ns and 50 ns lie on the 4 ps step grid, as the div40 bench's stop
time did when it failed at slow (docs/failures/div2-reset-start-transients.md, item 2).

Fix: the bench runs with steps of at most 3 ps (off the grid of its source edges), the kit's default
integration, refoff's edges 0.1 ns long (the railsw bench's) and no PFD: div40's load is the div40
bench's 10 fF and 5 fF of wire. It then ran at tt to its end (264.1 ns). The PFD's power with fdiv static
is measured in the pfd bench instead (pfd_static_uw, a last run with fdiv held at 0).
