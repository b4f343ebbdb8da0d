# CI at ca1594c: not finished within its 7200 s

What was seen: the landing CI of ca1594c (`.ci/run` on a clean clone) was stopped at its limit, 7200 s,
its signoff runs not ended (the printed tail: the pending list, then make's "Terminated").

What the time was: no whole run of that state ended, so its breakdown is pieced together from the
runs that did. The ngspice CPU by bench, from each bench's own account (beryl.kit.Context.times, the
process's user and system time) in CI's run at 48ade75 and the `signoff sim` runs of 2026-12-22: the lane
at tt 3448 s (its block simulations 1529 s, its six transistor runs 1919 s), at slow 3575 s, at fast
3921 s; each of its three mismatch samples about 2640 s; the model bench 3752 s at tt (the VCO's noise
1516 s of it, the detector in both modes 1339 s, the VCO's search, codes, curve and lock point 760 s);
the two-lane slice about 3500 s (its block simulations 1157 s); the idle bench about 1900 s; the
detector's and the clock's 31 runs each about 2000 s and 1400 s; the vco benches of both configurations
some 4500 s; some 47 000 s in all, 98 minutes of the 8 cores before set-up, pytest and the faults. A
check of the machine itself (the first 4 ns of the tt lane's closed-loop deck, 151 s of CPU alone): 8
copies at once 156 to 174 s each, 16 at once 173 to 181 s, so running more decks than cores costs about
a tenth, not the hour; the work itself did not fit.

Cause: the work. The lane bench repeated at every corner the block simulations that the model bench
runs there too (their parameter sets at tt, slow and fast were the same to every digit), the two-lane
bench did so at tt, and every VCO search ran its nine-trial successive approximation though the code it
ends on had not moved since the stated sets were written.

Fix (this revision): the lane and two-lane benches train on the corner's stated set
(tests/cases/lane_CORNER.json, the lane bench's own set of CI's run at 48ade75), which the model bench
holds to its own block simulations at that corner, failing when a figure moved by more than a millionth
(beryl.model.params.stated_differences); the lane's fail-fast start check runs only at half rate, where
block simulations follow it; the VCO search starts from the stated set's centring code and checks it by
its own trials, the code below and above (beryl.charac.vcosearch.bracket_from_guess: three trials where the
search ran eleven; the same code on a rising curve, and successive approximation where the guess is more
than three codes off). Saved, by the same accounts: some 4600 s of the lane's block simulations and
start checks, 1157 s of the two-lane slice's, and about 280 s in each of the nine VCO searches; added,
some 7 % on each full-rate closed loop (42.5 ns, docs/failures/lane-slow-start-bit.md).
