# vco: the fine Kvco's spread over the corners above the goal on the extracted VCO

What was seen: the vco bench (benches/vco.py, signoff sim of signoff/vco.toml, vco and tune extracted,
runs of 2026-12-19) gives the fine Kvco at the 5 GHz lock point 316.7 (tt), 236.7 (slow) and 398.0
(fast) MHz/V: max/min 1.68 against the goal's 1.6. On the schematics (tune's 1:6 coarse mirror, the
VCO's estimated 5 fF a side of wire) the same bench gave 310.2 / 244.5 / 379.8 MHz/V, 1.55.

Cause: the fine Kvco is the tuning core's V-to-I gain (-35 / -41 / -47 uA/V slow / tt / fast, a 1.34
spread, mostly the rppd degeneration's sheet corners) times the ring's current-to-frequency gain at the
lock point, and the latter falls with the centring code: the more of each stage's current the DAC puts
in the input pair, the less a microampere more in the latch tails slows the ring. The extracted ring
runs faster at a given code than the schematic with its estimate (about 9 fF a side extracted against
the 5 fF estimate; what else in the extraction makes it faster was not isolated): at fast it locks at
code 21 where the schematic locked at 23, and its Kvco rises to 398 MHz/V. A check: the schematic with 9 fF a side at fast locks at code 31 and gives 349.5
MHz/V. So the spread follows where each corner's free-running frequency puts the lock in the DAC's
range (codes 21 / 34 / 56 fast / tt / slow), not the wire load as such.

Attempt 1 (this design, extracted): 1.68. The goal stays open in signoff/pending with this figure.

What would move it: a fine gain that tracks the centring code (the fine core's gain set by a current
scaled with the DAC's, so that g_fine rises where the ring's current-to-frequency gain falls), or a
ring whose free-running frequency spreads less over the corners (its tails from a reference that
tracks the HBT and load corners), so that every corner locks near the same steering ratio.
