# Lane under mismatch: a new instance ahead of others made the fixed samples other samples

**Seen.** `signoff sim signoff/lane.toml lane --corner tt` (2026-12-23), with ckhalf's rail switch xsh put in
beside lanerx's other four switches: the nominal lane 0 errors in 283 bits, 10.661 pJ/bit, but mismatch
sample 1 stopped before its closed loop: the bias deck of the start's presets (beryl.lane.lanestart.
bias_deck, the operating point of bias, pump, loop filter, tune, DAC, VCO, clkbuf, term and CTLE under the
sample's draws) had no operating point ("Transient op failed, timestep too small", after gmin and source
stepping failed, singular matrices at xdac.pg and xvco.r). The same sample's open-loop runs, whose bias
decks differ only in the pump's code pins (0 there, the pull-in code 3 in the closed loop) and tune's coarse
node, had found theirs. In CI's run at 30de6da sample 1 ran (0 errors in 283 to 289 bits on the three).

**Cause.** The kit draws each instance's mismatch from one sequence in the order ngspice expands the deck
(beryl/mismatch/draws.py's header), so the 14 devices of xsh, expanded before the dividers, the
demultiplexers and everything after them in lanerx, moved the draws of every later device: sample 1 was a
different sample, and its bias deck fell where ngspice's search does not reach. Its listing of draws
(lane_draws.lst) against CI's at 30de6da, parameter by parameter: 2396 of 6604 devices differed, 2097 of
them in the receiver. The bias deck's
search failing for one draw is the start's own edge (its header says that deck has one solution, which
ngspice finds in seconds; for this draw it did not), and is not mended here.

**Fix.** xsh is lanerx's last instance (circuits/lanerx.spice says why), so every device of the receiver
keeps the draws it had: the same listing against CI's, parameter by parameter (w, l, delvto, factuo, area,
the resistors' and capacitors' draws), differs in 299 devices, all of them div40's, the PFD's and div40's
switch xsf's, which follow
the receiver in the lane and are held off in every lane run. Open: a bias deck that finds its operating
point for any draw (for instance its nodes set from the open-loop run's own bias deck).
