# Lane mismatch samples: two of three stopped in their start once lpf and centre_dac were extracted

Seen: CI's run at c8ea5c8 (`.ci/run` on a clean clone, 2026-12-24), the lane bench's three fixed mismatch
samples at tt: samples 1 and 3 stopped in the first open-loop transient of the lane's start ("Timestep too
small" at 2.8 ns and at 1.0 ns, "trouble with xlane.xrx.xctle.x34", one of the CTLE's npn13G2 units), so the
rows prbs_errors_mismatch and prbs_bits_mismatch had no value from them. The same three seeds gave 0 errors
in 283 to 289 bits in CI's runs at 6113f50 and 8e92f2a.

Cause: the kit draws each instance's mismatch in the order the netlist expands (docs/failures/
lane-mismatch-samples-rerolled.md). c8ea5c8 gave lpf and centre_dac their layouts in the lane, and the drawn
DAC's extraction holds some 1800 MOS units where its schematic had 49 instances, so every draw after it moved:
the three seeds are three other samples than before. Two of them met the lane start's known numerical edge
in the CTLE (the same message as the fast corner's sample 3 in issue 25's runs, docs/failures/
lane-mismatch-samples-rerolled.md). Not looked at further in this session: whether those two samples'
CTLE is far off its operating point (a large offset that a start transient cannot cross) or the step
control alone.

Looked at (2026-12-24, scratch runs in /work/runs/i27s): each sample's first open-loop deck, as CI wrote
it, run alone. Sample 3 stops at 1.0 ns (the end of the supplies' and pins' ramp, a corner of every PWL
source at once), sample 1 at 2.8 ns (the dividers' reset falling, RSTDIV_NS after the start). The same
deck with ngspice's iteration limit per time point raised from 10 to 40 (itl4), or with rshunt = 1e12,
stops at the same times;
with the DAC's floating dummy poly tied to vdd (docs/failures/centre_dac-floating-dummy-poly.md) sample
3 stops at 1.0 ns still; with steps of up to 2 ps instead of 3 both run to the end (6.5 ns, 201 s and 200
s). So it is the step control at those two breakpoints, not an operating point that the start can't
reach: the CTLE's outputs and the ring at 2.8 ns were where sample 2's, which ran, had them.

Then the whole lane bench at both samples with that fallback (the samples' netlists and headers of CI's run,
the bench alone, scratch): both open-loop runs went to 2 ps and ran, and both closed loops at 2 ps stopped
at 16.60 ns, each at the same transmitter edge (bit 141's, a breakpoint of its PWL source), again "timestep
too small" (in the detector's and ckhalf's latches). The two open-loop starts at 2.5 ps both ran (167 s and
162 s), and so did both closed loops at 2.5 ps (1178 s and 1154 s, scratch decks).

Fix: a lane run that stops with "timestep too small" is run again at the next step of 3, 2.5 and 2 ps, and
the sample's later runs start from the step that ran (beryl.lane.lanedeck.run_stepped; the bench's summary
lists each run that stopped). No seed is changed, and the nominal lane at every corner runs at 3 ps as before.

Result: CI's run at 76f793d (`.ci/run` on a clean clone, 2026-12-24): samples 1 and 3 each stopped once at 3
ps in their first open-loop run and ran every later run at 2.5 ps; the three samples gave 0 errors in 289 /
283 / 277 bits, and the rows prbs_errors_mismatch and prbs_bits_mismatch are met (off signoff/pending).
