# Model bench at slow: no operating point for the VCO noise deck once the pump was extracted

Seen: `signoff sim signoff/lane.toml model --corner slow` (2026-12-24, cp, lpf, centre_dac, term and sa_comp
given their layouts in signoff/lane.toml) failed in its VCO noise deck, charac_noise: "Transient op failed,
timestep too small", after ngspice's dynamic gmin, true gmin and source stepping had each failed ("singular
matrix: check node xv.net_7_5_2_5" first). The same deck with the schematic pump in place of the extracted
one (a scratch copy) converged. The bench's other decks at slow ran.

Cause: the deck holds the idle pump, the loop node, tune, the centring DAC and the VCO together, with vctl
free (its DC set by the pump's idle current through lpf's resistor to vref). From ngspice's own start
(every node at 0 V) its stepping methods did not reach the pump's regulated state (the error amplifiers'
nets pg, gd, r, dum) with the ring on the same matrix; the extracted pump's units and junction areas moved
that path enough. Scratch runs of the deck at slow, all failed: `.options` rshunt = 1e12 and 1e9, gminsteps
and srcsteps 200, itl1 1000, gmin 1e-11 and 1e-10, abstol 1e-10 with vntol 1e-5; a nodeset on vctl alone; a
1 MH bench inductor from vctl to vref; the whole circuit's nodes set from its own operating point with the
pump disabled (en = 0, which converges). KLU refuses .noise. It converged with the VCO taken out (source
stepping), and with .nodeset on the pump's own nets, either from the schematic pump's operating point or
from the extracted pump's own, alone with bias and lpf (which converges by source stepping): true gmin
stepping then completed.

Fix: beryl.charac.vconoise runs the loop node alone first (pump_op_deck: bias, the idle pump, lpf and the
wire, the noise deck's own lines up to tune), reads its operating point, and starts the noise deck from vctl
and every net of the pump (pump_nodeset: .nodeset lines). A .nodeset moves only where ngspice starts, not
the solution it converges to. On the slow corner's netlist of that run the noise deck then ran (scratch
run of the two decks, 2026-12-24). tests/test_vconoise.py holds the two decks' lines and the reader.
