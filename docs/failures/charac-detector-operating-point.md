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

Fix: beryl.charac.detector.detector_nodesets runs the detector's operating point alone, then the pump's with its
inputs at the detector's up/dn levels, and gives the whole deck their node voltages as .nodeset (bench
aid only, no circuit change); the combined operating point then converges at once (tt, slow, fast).

Seen again (2026-12-21, with the data path's cells drawn: cml_latch and cml_xor inside hogge_pd as their
extraction): at slow the lane and model benches stopped at the detector's first chunk
(charac_pd_full_0): with the two blocks' operating points as .nodeset, dynamic and true gmin stepping
and source stepping failed ("The temperature limiting function received NaN": an HBT's self-heating node
in x1.xl1.xqt1) and the transient operating point too; tt and fast converged. In scratch copies of that
deck's operating point, more gmin steps, srcsteps, itl1, rshunt and noopiter all failed the same way;
the same nodes held by .ic instead of .nodeset converged at once.

Fix: beryl.charac.detector.run_detector_deck, used by the characterisation's chunks and the detector bench: where
the first try fails at its operating point, a second try holds every node of the two blocks' operating
points by .ic while the operating point is found (the transient then starts there, each node released);
a deck whose first try converges is unchanged (tests/test_model_charac.py).
