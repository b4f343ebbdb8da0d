# lane: no operating point in idle with the switched rails left floating

What was seen: the first rail switch (railsw as a copy of div2's `half` switch: an rhigh pull-up
level shifter, the switch alone on the rail) gave the idle bench's idle run, idle = 1 from the
operating point, no operating point at tt on the extracted VCO: dynamic and true gmin stepping,
source stepping and the transient ramp all failed ("Timestep too small; initial timepoint: trouble
with xlane.xctle.xqc1", signoff sim of bench idle at tt, 2026-12-19). A clamp to vss on each rail
(a weak hv NMOS, w=1 u l=1 u, gate on idle) did not help in a by-hand run of the same deck: the
solver then stopped on singular nodes inside the off blocks (n.xlane.xpd.xl5.xrref.nr1). The
active run (idle = 0) converged as before and gave 101.7 mW.

Cause: with its rail off, each block's inner nodes (the CTLE's cascode emitters, the latches' tail
and pair nodes, the references' rppd) are defined only by reverse-biased junctions and leakage; the
lane's Newton iteration from the start procedure's operating point has no well-conditioned path to
them. The pull-up shifter could not have been run into idle from the active state instead: its
120 kohm into the 6.4 pF switch gate turns the rail off in about 1 us, far beyond a transistor run.

Fix: railsw redesigned: a cross-coupled level shifter and an hv buffer drive the switch's gate in
nanoseconds (no static current in either state), and a strong clamp (hv NMOS w=40 u, its gate on
the same node) holds the rail at vss while off. The idle bench starts from the operating point the
lane bench uses (idle = 0, the dividers held) and raises idle at 0.3 ns; the rails fall and the
power is measured once they are off and settled.
