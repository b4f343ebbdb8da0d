# charac: no operating point for hogge_pd and cp together

What was seen: the detector deck of beryl.charac (hogge_pd driven by bench PRBS7 data and clocks, its
up/dn into the real cp, the pump's output held at vdd/2 by a bench source) stopped before its first
transient at tt: "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed",
"Transient op failed, timestep too small", with the detector's latch nodes at NaN. The same deck without
the pump found its operating point (after true gmin stepping), and the pump alone found its own with its
inputs held at the detector's balanced output level (0.66 V); with en = 0 at the operating point, rshunt
= 1e12, more gmin and source steps, KLU, or a transient operating point (optran), the two together still
failed.

Cause: not found in full. At DC the pump's inputs are gates, so nothing flows between the two blocks;
the detector needs true gmin stepping to converge and the pump's error amplifiers do not converge under
it, so the combined stepping fails where each block alone succeeds.

Fix: beryl.charac.detector_nodesets runs the detector's operating point alone, then the pump's with its
inputs at the detector's up/dn levels, and gives the whole deck their node voltages as .nodeset (bench
aid only, no circuit change); the combined operating point then converges at once (tt, slow, fast).
