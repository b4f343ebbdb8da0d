# cp extracted in the lane: the detector's lock point moved and the model's timing margin fell below its row

Seen: the model bench with the five loop and termination cells given their layouts in signoff/lane.toml
(`signoff sim signoff/lane.toml model --corner C`, 2026-12-24; the figures from `python3 -m beryl.model` on
each run's params.json, the runs having stopped on their stated sets as they must after a change):
timing_margin 0.1724 / 0.1899 / 0.1899 UI at tt / slow / fast (row: at least 0.2; CI's run at 6113f50
gave 0.2023 / 0.2223 / 0.2062), jtf_bw_full at slow 12.31 MHz (row: 4 to 12; 11.41 before), wake_time at
the model's 20 us horizon at every corner (stretch, at most 2 us; 0.64 / 0.196 / 0.48 before). The lane's
own transistor runs on the same netlists were clean (0 errors in 263 bits at fast, 273 at slow).

Cause: the detector's lock point, which the pump's DN-to-UP weighting sets against the detector's
pulses, moved later by 0.032 / 0.035 / 0.021 UI (lock_ui 0.0133 -> 0.0452 at tt, 0.0240 -> 0.0595 slow, 0.0135 ->
0.0341 fast; the model's eye centre stays at 0.0625), and the detector's gain at lock rose 4 to 6 % (kpd
0.715 -> 0.742 at tt). The pump's DC currents did not move (cp.updn_mismatch_pct the same to 1e-4 on the
schematic and the extraction), so it is the pulses' charge: the drawn pump's switched nodes carry 25 to 60
fF of wire where the schematic estimated 1 to 4 fF (its tails' common nodes ta 27.3 and tb 25.3 fF against
1 each, pg 59.1, r 54.8, dum 46.4 against 3; signoff's extraction), and the UP and DN halves, of unequal
widths (pair A w = 2.3 um, pair B w = 1.5 um), charge them unequally in a 50 ps pulse. The loop node's
ripple capacitance also rose by 43 fF (631 -> 675 fF at tt), the drawn pump's own 40.7 fF on vctl. The
lpf, centre_dac, term and sa_comp extractions were in the same runs; the lock point's deck holds the pump,
not the termination.

The same model bench with cp, term and sa_comp as their schematics and lpf and centre_dac extracted
(`signoff sim signoff/lane.toml model`, each corner, 2026-12-24, the runs whose parameter sets are now the
stated sets): timing_margin 0.2081 / 0.2241 / 0.2060 UI, jtf_bw_full 9.83 / 11.45 / 11.11 MHz, wake_time
0.416 / 0.176 / 0.488 us. The pump, the only one of the three in the lock point's deck, is the cause.

Fix, for this revision: the lane (signoff/lane.toml and lanes2.toml) simulates the drawn lpf and centre_dac
as their extractions and the pump, the termination and the comparator as their schematics, which carry no
in-cell wire estimates now; signoff/loop.toml signs the five drawn cells off on their own rows on the
extraction. Open (signoff/pending): the pump redrawn so that ta and tb, and the replica's and the error
amplifiers' nodes, carry a few fF (the tail switches abutting their pairs' sources), or its DN weighting
trimmed for the extraction's charge ratio; then the pump, the termination and the comparator given their
layouts in the lane, and the model's rows held at every corner.

A second attempt considered and not made (2026-12-24): the DN weighting k trimmed so that the drawn pump's
lock point moves back. The pump's lock points on the extraction, 0.0452 / 0.0595 / 0.0341 UI at tt / slow
/ fast, would each have to fall in the window where the model's margin row holds (-0.0095 .. +0.0200,
-0.0355 .. +0.0460, +0.0075 .. +0.0225 UI: docs/failures/timing-margin-centring-residual.md), so a shift
common to the corners (a change of the weighting moves each corner's lock point by about the same, to first
order: an estimate, not simulated) would have to lie within 0.0252 .. 0.0266 UI: 1.4 mUI, less than the lock point's own change between corners. Trimmed
to that, the row would hold at the three simulated corners and at no part a little off them, so it is not
built; the drawn pump waits on the margin's room (the ring's random jitter, above) or on the pump redrawn
with its tails' common nodes small, which moves the lock point less at every corner.
