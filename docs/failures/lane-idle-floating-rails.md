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

A second floating node, on vdd: with their CML rail off, the nine cml2cmos lose the tail bias of
their CMOS stage (its reference hangs on the CML rail), whose load node then floats on leakage; in
the idle bench's runs at tt vdd's power rose by 0.02 to 0.03 mW a ns from 8 ns after idle on (3.19 to
3.27 mW over 8 to 12 ns, 0.15 % of the idle power a ns) as that node drifted towards the next
inverter's threshold; how far it goes in a long idle is not simulated. A fifth railsw
with its supply pin at vdd, feeding the nine cml2cmos' vdd, was tried (signoff sim of bench idle at
tt, 2026-12-19): driven from 1.2 V, its buffer moved the switch's 6.4 pF gate so slowly that the
rail was still at 1.2 V 10 ns after idle and at 0.8 V at 14 ns, while the vdd power climbed faster
as the inverters' supply sagged through their thresholds; the bench failed (the rail not off in its
window). It was taken out again. Open: a small lv switch of its own for that supply, or a weak
pull-up on the floating node in cml2cmos, so that the node is defined in idle.
