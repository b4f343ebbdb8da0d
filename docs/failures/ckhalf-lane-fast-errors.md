# lane with the half-speed clock path: 105 wrong bits at fast at full rate

What was seen: `.ci/run` on a clean clone of the branch half2 (main at fcf1e66 with the half-speed clock
path back in the lane alone: ckhalf between clkbuf and the detector and xd25, no rail switches),
2026-12-20. The lane bench at full rate: tt 0 errors in 320 bits (11.39 pJ/bit, eye_error_pct 1.56),
slow 0 in 280 (9.13 pJ/bit), fast 105 errors in 320 bits (14.35 pJ/bit, eye_error_pct 2.27). Every
operating point was found (both open-loop runs and the closed loop at fast). At fast the open-loop runs
put the VCO at 4.9998 GHz and the data at 0.868 UI after pdi's crossing, and the transmitter delay
(63.2 ps) was set to place it at the lock phase (0.5 UI); in the closed loop the data sat at 0.026 UI after
pdi's crossing over 2.5 to 7.5 ns, held no one phase against the clock from 7.5 to 22.5 ns (coherence 0.55
to 0.63) and came back at 0.08 to 0.60 UI later: the loop started half a UI from its lock point and
slipped. The CTLE's output eye was open (578 mV, 0.92 UI), so the data reached the detector; its clock or
the start's phase is what is wrong at fast. Before this run ckhalf's lane had been run at tt and slow only
(and at fast to 30 ps).

Cause: not found yet. The open-loop phase is measured against pdi (ckhalf's output) as the detector sees
it, so ckhalf's delay alone does not explain half a UI; candidates are the phase of ckhalf's selected
output against cki at fast (which edge of pdi the detector's latches take) and the start's lock phase
there.

ckhalf's own block bench (benches/ckhalf.sp on the half2 branch, `python3 -m beryl.bench` by hand with the
kit's corner header, schematic, 2026-12-20), tt / fast: full rate 4.99986 / 4.99983 GHz, the selections'
delay 12.3 / 8.9 ps, quadrature error -0.16 / +0.31 ps, swing 0.357 / 0.402 V at a common mode of 1.495 /
1.583 V, 4.61 / 5.54 mA; half rate 2.49986 / 2.49988 GHz, delay 36.5 / 28.2 ps. So the block alone
behaves at fast; what differs is in the lane (its loads, the start, or how the phase is read).

What was done: not landed; main keeps the lane without ckhalf (its last whole CI run passed at every
corner), and signoff/pending keeps half-speed-mode. The branch half2 holds the lane with ckhalf.
Next: the fast lane's open-loop and closed-loop runs read against both pdi and cki, ckhalf's block bench at
fast for the selections' delay and polarity, then the lane at fast again.
