# The whole lane has no DC operating point at slow and fast (open)

**Symptom.** In `signoff run signoff/lane.toml` the lane bench runs at tt (0 errors in 280 bits) but
stops at slow and at fast in its 3 ns open-loop run: "Transient op failed, timestep too small; the
operating point could not be simulated successfully". Dynamic gmin stepping, true gmin stepping and
source stepping all fail, every node of the last iteration is NaN (the bench transmitter's nodes too,
as a NaN spreads through the matrix), and the kit's HBT model reports "the temperature limiting
function received NaN" (its self-heating). At tt the same deck converges by dynamic gmin stepping in
40 s (1443 iterations). Every block deck, the term, pad and VCO benches and the VCO centring search
converge at all three corners, so it is the whole lane that has no operating point, not one block.

**Tried, op alone, each on a copy of the signoff run folder (one ngspice thread, 25 minute cap):**

| attempt | slow | fast |
|---|---|---|
| the kit's corner as signoff runs it (gmin, then source stepping) | fails, NaN | fails, NaN |
| `.option rshunt=1e12` (a conductance from every node to ground) | fails, NaN | not run |
| slow models at 27 C instead of 100 C | fails, NaN | not run |
| `.nodeset` of all 4925 node voltages from the tt operating point | no answer in 25 minutes (still in dynamic gmin stepping) | fails, NaN |
| `optran 0 0 0 10p 4n 2n` (transient operating point with a 2 ns supply ramp) | fails at 1061 s, NaN | fails at 917 s, NaN |

So the temperature (slow at 27 C also fails) and the starting guess (the tt solution) are not the
cause; the device or block that first returns NaN is not found yet.

**Cause.** Not found. Likely places, from the logs: a HICUM HBT whose self-heating node is driven to NaN
from an extreme bias while the solver steps (the message is printed at tt too, where it recovers); the
r3_cmc resistors of the CML-to-CMOS converters report voltages beyond their vmax during stepping.

**Fix.** Pending with the slow and fast lanes (signoff/pending, prbs_errors_corners and
corners-lane). Next steps: bisect the lane at slow (remove the CMOS side, then the dividers, then the
data path) to find the block whose evaluation turns NaN; start the lane from each block's own operating
point at that corner (the block decks converge) as `.nodeset`; a reset input on the dividers and the
demultiplexers, which the logic will drive anyway, that removes their bistable DC states.
