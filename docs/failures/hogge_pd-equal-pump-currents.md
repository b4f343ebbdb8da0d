# hogge_pd: no lock point with equal UP and DN charge-pump currents

What was seen: in benches/hogge_pd.sp (tt, slow, fast), mean(up) - mean(dn) stays below zero
over the whole sampler eye and only comes within a few mV of zero near +0.5 UI on the bench's
phase axis, 0.38 to 0.44 UI after the eye centre, at the eye's late edge, where it is flat (no
restoring slope).

Cause: the half-rate linear detector's Error pulse runs from a data transition to the next cki
edge, half a UI at the eye centre, while every Reference pulse is one clock half period (1 UI)
long. So at the eye centre the Error train carries about half the Reference train's
voltage-time; equal currents balance only where the Error pulse grows to 1 UI, the detector's
wrap point. The samplers' set-up time moves the sampling eye's centre a little later than the
nominal phase (clock edges on the bit centres), so the weighting measured at the eye centre is
0.60 to 0.68 over the corners, not the ideal 0.5.

Fix: the charge pump weights DN by k (the bench's pd_k) against UP, or UP by 1/k against DN;
with that weighting the characteristic's zero sits at the eye centre. The detector itself is
unchanged; the lane's charge pump has to carry the weighting.

Applied: circuits/cp.spice now pumps DN at k times UP, k = 0.62 (pair B's tail units w=2.65u
against pair A's 4u, same length; benches/cp.sp at tt: UP 52.4 uA, DN 32.6 uA at code 1, within
2% of k = 0.625 over the codes, vctl 0.3 to 0.9 V and input common modes 0.6 and 0.8 V).
