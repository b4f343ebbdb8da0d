# ckhalf: taking out the Q selection's output moved ckq's half-rate load and oi's edges

(Attempt 3 of issue 25's energy goal, on the branch i25-ckq: merged at bcb231c and reverted at 541ed40, so
main's ckhalf is the one before it; docs/failures/stated-sets-stale-after-ckhalf-q.md says why.)

Seen (benches/ckhalf.sp, schematic, 2026-12-23; run folder of issue 25's helper ckq): with the Q
selection's loads and output followers taken out, two first cuts failed the checks against the
circuit before (oi within 1 %, ckq's load unchanged):
- pair B of the Q selection, its tail and dvq's followers taken out as well: ckq's load over cki's
  (ckq_load_ratio_p_half) fell from 0.258 to 0.239 at tt at half rate (full rate unchanged, 0.444).
- the followers' reference left at rppd l=25.6 u: oi's delay 1.0 / 2.0 / 0.4 % shorter and its
  20-80 % edges 0.9 / 1.8 / 0.3 % faster at tt / slow / fast, oi_p's swing +1.3 % at slow.

Cause: at half rate pair A carries no current, so only pair B's tail keeps the Q cascode on; without
it the cascode's emitters (pair A's collectors) are no longer a low impedance and pair A's
base-collector capacitance loads ckq less. The follower sinks' reference fed four sinks' base
currents (a large share of its 0.1 mA at slow, where beta is lowest); with two, the same resistor
leaves more current in the reference diode and the two sinks carry 1.7 / 4.4 / 0.8 % more.

Fix: pair B, its tail and dvq's followers kept (they draw only at half rate, when vcl is on), the
Q cascode's collectors on vcc; the reference rppd lengthened to l=26.6 u. ckq_load_ratio within
0.1 % of before at every corner in both modes, every oi figure within 1 % (ckhalf's header,
Figures).
