# hogge_pd bench: idle level taken from the negative samples biased the characteristic

What was seen: with each output's idle level taken as the mean of its negative samples, the
bench's up/dn ratio came out S-shaped against phase (0.35 at the nominal phase, slope near 2 per
UI in the middle, flat above +0.25 UI) and the Reference mean was 0.23 V where 2 A x 0.5 should
give about 0.31 V.

Cause: the negative samples include the edges of every pulse, so the "idle" level came out less
negative than the real one, by an amount that depends on the duty; the error differs between the
Error train (duty 0 to 0.5) and the Reference train (duty 0.5). A run with the latches' outputs
saved showed that the ideal Error duty (the sign of Y1 x Y2) grows by 0.96 of the transition
density per UI, close to the ideal 1.

Fix: the idle level is the mean over 13.35 to 13.55 ns, inside the PRBS7's run of seven ones,
where no pulse falls at any phase of the sweep. The ratio is now 0.54 at the nominal phase and
rises 1.05 to 1.2 per UI from -0.375 to +0.375 UI at every corner.
