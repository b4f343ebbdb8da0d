# lane: no operating point under mismatch

What was seen: `signoff sim signoff/lane.toml lane --corner tt --samples 2` (review of the landed main):
both mismatch samples stopped before any bit with "Transient op failed, timestep too small" at the
operating point (sample 1 in its first open-loop run, sample 2 in its closed loop), at the CTLE's
cascode xlane.xctle.xqc1, after singular-matrix warnings in demux15, a railsw clamp and a detector
latch's reference resistor. CI's run of 2026-12-20 (three samples, the lock's prbs_errors_mismatch and
prbs_bits_mismatch rows) stopped the same way in lane_open1, each after its whole block
characterisation (about 20 minutes of two ngspice processes a sample under CI's load).

Cause: not found yet. The lane's start procedure (beryl/lanedeck.py, items 1 to 9) was made on the
nominal netlist; under mismatch its holds do not lead ngspice's operating-point search to a solution.

Not a fix, a cost cut: the lane bench now runs the whole lane's operating point first
(beryl.lanebench.operating_point: the open-loop deck's start with mid-range codes, 20 ps of transient),
before the block simulations, so that a lane without one fails in a minute or two. The start that holds
under mismatch is the mismatch issue's work; the two rows stay on signoff/pending.
