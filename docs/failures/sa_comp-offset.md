# sa_comp: input offset near 10 mV with a wide clocked tail

**Seen.** With mismatch (the kit's mismatch sections, seeds 1 to 8) the first sizing (input pair
8/0.3 um, latch pairs 2/0.13 um, clocked tail 4/0.13 um) gave offsets of -24 to +14 mV, about 10 mV
rms, on a +-25 mV ramp at 250 MHz. In term_cal, where 0.28 V across the replica is the decision
threshold, 10 mV is 3.5% of resistance.

**Cause.** Two. The wide tail pulls the pair's sources down at once, so the pair integrates at a large
overdrive for a few tens of ps and gives little gain before the cross-coupled pair takes over; the
latch pair's own mismatch, which the kit's model gives as 3.9 mV um / sqrt(WL) in Vt plus 2 nm in L,
then reaches the input nearly undivided. The 2 um x 0.13 um latch devices carry about 7 mV of Vt
spread each.

**Fix.** Tail 1/0.13 um (current-limited, so the pair stays near 0.15 to 0.2 V of overdrive while it
integrates), input pair 32/1 um and latch NMOS 8/0.5 um. On the same eight seeds: tail 1 um alone
gave 4.7 mV rms; with the input pair 32/0.5 3.6 mV; with pair 32/1 and latch 8/0.5 2.4 mV (latch PMOS
4/0.3 against 8/0.5 made no difference). The clock-to-output time grew from about 0.4 to 1.2 ns at
+-5 mV, well inside the 4 ns evaluation phase at 125 MHz.
