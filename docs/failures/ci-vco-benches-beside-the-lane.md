# CI: both vco benches past their 30 minutes with the two configurations at once

What was seen: the landing CI of 9b40661 (2026-12-21) failed after 6125 s. signoff/vco.toml's vco bench
"had not finished after 30 minutes" at tt (its spec check ERROR), and signoff/lane.toml's spec and goals
failed with it (its own vco bench, last in the list and at the lower CPU priority, with the same 30
minutes: kvco_fine_spread had no values). That commit had made `make signoff` run signoff/lane.toml and
signoff/vco.toml at once, and every core was taken by the lane configuration's benches (the lanes at
full priority, the rest at nice 5), so the two vco benches, about 11 and 20 minutes alone, ran far slower.

Cause: two more benches on already full cores, with time-outs set from their time alone.

Fix: the simulation cache (beryl/simcache.py): the vco benches' decks are the lane, model and logic
benches' own at each corner (signoff/vco.toml reads the lane configuration's header, with its ESD model
file, for it), so they are simulated once and both vco benches copy them; their time-outs are hang guards
of 100 minutes like the other long benches'. CI at e86d91c: 3607 s in all, both configurations green
(lane.toml OPEN with only its pending rows, vco.toml PASS), the lane configuration's vco bench at each
corner within the block simulations' time.

Since: the simulation cache was removed (benches share no results: each bench simulates its own decks, and
a planted fault's copy all of its decks again); the vco benches' time-outs stay hang guards of 100
minutes.
