# hogge_pd bench: the raw differential mean of the Reference train is zero

What was seen: the first cut of benches/hogge_pd.sp took mean(dnp - dnn) as the Reference
output. Its value was near 0 V at every phase, so the weighting k that zeroes mean(up) - k
mean(dn) at the eye centre came out as a ratio to a near-zero number.

Cause: a differential pulse train that swings +-A has a mean of A (2 duty - 1); the Reference
train's duty is 0.50 (one 1 UI pulse per transition, PRBS7's transition density 64/127), so its
mean is zero whatever its pulses carry.

Fix: the bench takes each output above its idle level (its mean in a window where no pulse falls,
see the note on the idle level), which is 2 A x duty for clean pulses, the voltage-time that a charge pump steered by the pair
integrates; it also prints each output's duty, which is what a pump switched fully by the pair
sees, and the raw means for reference.
