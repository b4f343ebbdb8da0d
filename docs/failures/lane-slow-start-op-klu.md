# The slow lane's start: KLU found no operating point for the bias deck

Seen: CI's run of 5102680 (2026-12-25, `.ci/run` on a clean clone): signoff/lane.toml's lane bench at slow
stopped at its first ngspice run, `lane_start_op`, the bias deck of beryl.lane.lanestart (the receiver's bias
blocks, the ring at its balanced point, the termination; `op` under `.options klu method=gear`): dynamic gmin
stepping, true gmin stepping and source stepping each failed ("singular matrix: check node xlane.xrx.xdac.ng",
xlane.xrx.ctp, xlane.xrx.xctle.ng and a PSP NOI node of the pump's kpb), then "Transient op failed, timestep too
small". prbs_errors_corners, prbs_bits_corners and model_eye_agreement had no value at slow; the lane at tt,
fast and its three seeds ran (0 errors). The same deck had run at slow before issue 38's second step; that step
changed the vco's fine family, tune's fine mirror and the loop filter's ripple capacitor, all in the bias deck.

Cause: the operating-point search under KLU, not the circuit: the same deck with `klu` taken out of its
`.options` (ngspice's Sparse 1.3) converges in its first dynamic gmin stepping (run by hand in a scratch
folder, and again in the bench, below). Why KLU's search fails there and Sparse's does not was not taken apart (the nodes its warnings
name are listed above). The lane's transient runs keep KLU and start from the presets this deck gives.

Fix: beryl.lane.lanestart.targets runs the bias deck again under Sparse 1.3 where KLU's run fails in its
operating point (`op_failed`: "Transient op failed", "operating point could not be simulated", "gmin
stepping failed"; any other failure is raised as before), in a run of its own named `NAME_sparse`
(`sparse_fallback` takes `klu` out of the deck's `.options` and fails on a deck with none), and the lane
bench's summary carries a line that says so. The transient runs keep KLU. tests/test_lanestart.py holds a
run that fails as this one did, a failure that is not an operating point's (raised, not retried) and a deck
with no KLU option. `signoff sim signoff/lane.toml lane --corner slow --samples 0` with the fix (2026-12-25):
lane_start_op failed under KLU as in CI, lane_start_op_sparse converged, and the lane ran on to 0 errors in
273 bits, the model's eye 2.546 % from the transistor lane's, 8.609 pJ/bit (bench run folder /work/runs/s4,
outside CI).
