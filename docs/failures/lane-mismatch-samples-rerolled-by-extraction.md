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

Fix: not made (signoff/pending). The samples are the lane's own three; no seed is changed to pass. The
next step is the first of the two samples' start deck alone at tt with the CTLE's operating point printed,
and then either the start's transient options or the CTLE's bias.
