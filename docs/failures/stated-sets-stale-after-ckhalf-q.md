# The stated sets stale after ckhalf's Q selection came out (CI's run at 6466a1e)

**Seen.** `.ci/run` on a clean clone at 6466a1e (2026-12-23, 3663 s): signoff/lane.toml's spec check failed
on the model bench at all three corners, and with it the rows it prints (jtf_bw_full, jtf_peak_full,
jtf_bw_half, jtf_peak_half, timing_margin, and the stretch rows of the model): "the stated set
tests/cases/lane_tt.json no longer matches the blocks at tt (3962 figures, first loop/full[phase_ui -0.5625]:
measured 0.19363990, stated 0.19364487)"; 4728 figures at slow, nearly all of them the pulse response's samples
and the rest the full-rate detector's characteristic (kpd 0.73027 against 0.73050 at slow, lock_ui 0.023987
against 0.024015). Every other check passed: the lane's rows at every corner (10.316 pJ/bit at tt), the logic
bench's 17 cases, the two-lane slice (SIGNOFF PASS), vco and datapath, pytest (837 passed).

**Cause.** Attempt 3 of the energy goal (branch i25-ckq, merged at bcb231c) took ckhalf's Q selection out and
with it hogge_pd's Q clock port and dummy; so the detector's and the pulse response's characterisation decks
(beryl/charac/detector.py, pulse.py) lost their Q clock sources. The I path is the same circuit, but the decks'
time steps moved with the sources taken out, and the figures by some 1e-5 to 1e-3 relative, over the model
bench's agreement of a millionth (beryl.model.params.STATED_REL). The stated sets (the lane bench trains on
them; the model bench holds them to its own block simulations, so that they can't go stale unseen) had not been
written again: the model bench had not been run at any corner after the change, only the lane bench (which
reads the sets and simulates no block) and the detector bench at tt.

**Fix.** The merge of i25-ckq was reverted (the lane as at bcb231c's first parent, whose decks the stated sets
were written from), so the sets agree again. The change stays on its branch; to land it, the model bench is run
at tt, slow and fast, each run's params.json written into the stated sets with `python3 benches/model.py
--state-from RUN/params.json`, and the lane bench run again on them. Before a change that touches a deck the
model bench simulates (beryl/charac/, hogge_pd, the pump, the loop node, tune, the VCO, the termination, the
CTLE's pulse), the model bench is run at one corner before CI.
