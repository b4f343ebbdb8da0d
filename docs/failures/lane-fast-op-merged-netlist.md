# lane: no operating point at fast once the extracted netlist's parallel units are merged

What was seen: with beryl.kit.merge_parallel in every bench (signoff's netlist with the drawn vco's and
tune's parallel identical MOS units written as one instance with m), `signoff sim signoff/lane.toml lane
--corner fast` (2026-12-20) stopped in its first open-loop run: "Transient op failed, timestep too
small", trouble at xlane.xctle.xqc1, after gmin and source stepping failed. The block simulations before
it (term, vco, the loop with the full-rate detector, the pulse response) ran at fast as before, and the
model bench at tt gave the same figures merged and as extracted (jtf_bw_full 8.0727 MHz, margin -0.34856
UI, rj 0.089202 UI), in 14.5 min in place of 34.8 min. The same lane at fast reached its operating point
on the netlist as extracted in every CI run before.

Cause: the merged netlist is the same circuit (the same currents, charges and noise at every point), but
not the same problem for ngspice's operating-point search: gmin stepping adds its conductance at each
device's junctions, so 24 units get 24 of them where one instance of m = 24 gets one, and the homotopy
takes another path. The lane at fast has no operating point that the solver reaches easily (the rail
switches' runs of the same day, ci-merged-lane-fast-and-time.md, fell either way with the form of the
netlist too).

Fix: the whole lane's decks (beryl.lane.lanedeck: the open-loop runs and the closed loop) include signoff's
netlist as it is given (kit.Context.includes(as_given=True)); the block decks keep the merged copy, where
the time goes (the VCO's characterisation, its noise, the ring). tests/test_kit_merge.py holds the
lane's deck to the netlist as given. The lane at tt, slow and fast run again with this.

Revisited (2026-12-20 and 21): with the redesigned VCO (its pairs, loads and cascodes as fewer, larger
parallel units, one filtered reference), the whole lane on the merged netlist reached its operating
point and ran at tt, slow and fast (`signoff sim signoff/lane.toml lane --corner C --samples 0`, vco and
tune extracted, every open-loop run and the closed loop), while the netlist as extracted cost CI's lane
benches most of its time (the spec check 6647 s in the run of 2026-12-20, whose total passed 7200 s). The
lane's decks take the merged netlist again (beryl.lane.lanedeck.deck); tests/test_kit_merge.py holds them to it.
