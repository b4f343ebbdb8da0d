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

Attempt 1 (the steering-only fine path, extracted): 1.68.

What would move it: a fine gain that tracks the centring code (the fine core's gain set by a current
scaled with the DAC's, so that g_fine rises where the ring's current-to-frequency gain falls), or a
ring whose free-running frequency spreads less over the corners (its tails from a reference that
tracks the HBT and load corners), so that every corner locks near the same steering ratio.

Attempt 2 (fine current into both tails, drawn and extracted; the design kept). What was
changed: the VCO's fine pin family. A measurement first, at each corner's lock point of attempt 1
(extracted vco and tune, the vco bench's lock deck with bench current sinks of -+5 uA added on the
tails, one run a corner, by a throwaway script that was not committed): a microampere more in each
latch tail moves the ring by -18.2 / -17.2 / -15.3 MHz (fast / tt / slow), one more in each input
tail by +18.6 / +16.9 / +14.9 MHz. Both fall towards the slow corner's higher code, but their sum
(the effect of the stage's total current) goes from +0.4 to -0.4 MHz/uA, so a fine current that
goes into both tails, more into the latch than into the input, offsets part of the fall, where
attempt 1's pure steering (1/4 into each latch tail, 1/4 out of each input tail through the sink
at y) adds the two falls. The fine mirror is now diode m=8, m=14 into each latch tail and m=10
into each input tail (unit w=0.5 u l=2 u, no sink at y); the fixed tails are m=22 (x) and m=16
(y) with rx l=70.8 u and ry l=67.4 u, 60 uA a tail below attempt 1, which takes out the fine
path's added DC (70 and 50 uA a tail at tt) so that the stage's total and swing stay put.
Variants were screened first on attempt 1's extracted netlist with the mirror counts edited by hand
(not drawn; same bench): latch/input units 16/8 of a diode of 16, fixed tails as attempt 1: 1.52
(fast swing 0.41 V); 16/10 of 13: 1.46 (fast swing 0.42 V); with the fixed tails lowered too:
16/10 of 13 (latch/input ratio 1.6): 1.49; 10/6 of 8 (1.67): 1.54; 14/10 of 8 (1.4) with tails
22/18 and attempt 1's references: 1.44 (fast swing 0.41 V); this design: 1.465.
layout/vco.tcl draws it: the ifine family in three rows (diode with latch units, latch units,
input units, the gate tracks joined at the left edge as icoarse's and icentre's are), the x and y
rows with their new counts and the two strips' new lengths; the cell grows from 79.5 x 69.3 um to
79.5 x 77.7 um. `signoff run signoff/vco.toml --only drc,lvs`: DRC and LVS pass.

Figures, `signoff sim signoff/vco.toml vco --corner C` (vco and tune extracted, 2026-12-20):

| corner | fine Kvco MHz/V | code | fmin GHz | fmax GHz | swing V | vcc mA |
|---|---|---|---|---|---|---|
| tt | 335.9 | 33 | 4.400 | 5.626 | 0.314 | 1.990 |
| slow | 259.1 | 57 | 4.576 | 5.487 | 0.244 | 1.655 |
| fast | 381.5 | 20 | 4.231 | 5.759 | 0.389 | 2.434 |

max/min 1.47 (attempt 1, rerun the same way the same day: 316.7 / 236.7 / 398.0 MHz/V, codes
34 / 56 / 21, 1.68), under the goal's 1.6. vco_fmin (at most 4.6 GHz) and vco_fmax
(at least 5.4 GHz) are met at every corner, slow's fmin by 24 MHz (attempt 1: 64 MHz): the coarse
Kvco fell by about 10 % (1738 against 1922 MHz/V at tt), because the y mirror's ratio that the
coarse sink at y goes through is now 16/5 instead of 4. vcc current +0.9 to +1.4 %, vdd current
within 1.5 % of attempt 1's; the swing is attempt 1's to 0.006 V. The fine current now moves each
stage's total by 3 x its own change (about 4 % at the ends of the fine range) where attempt 1's
held it; the noise of the VCO's own fine-mirror devices was not simulated (the mirror carries
3 x ifine into the tails where attempt 1's carried 9/16 x).
The loop and noise as the model bench gives them (`signoff sim signoff/lane.toml model --corner C`,
vco and tune extracted, 2026-12-20, attempt 1 from a checkout of the design before attempt 2, the
same day): jitter-transfer bandwidth 8.07 -> 8.41 / 10.24 -> 11.12 / 11.23 -> 10.70 MHz and peaking
0.75 -> 0.62 / 0.54 -> 0.42 / 0.69 -> 0.67 dB (tt / slow / fast, attempt 1 -> attempt 2); the VCO's
free-running noise at tt -67.7 -> -67.9 dBc/Hz at 1 MHz, ring period jitter 960 -> 963 fs (the bench
takes the pins' current noise and the ring's tail and load noise; the VCO's own pin-mirror devices
are in neither, before or after); random jitter 0.0892 -> 0.0855 / 0.0673 -> 0.0642 / 0.0911 ->
0.0917 UI rms; timing margin (a row still open) -0.349 -> -0.337 / -0.113 -> -0.076 / -0.289 ->
-0.384 UI. The fast corner's loss is its static phase error, 0.075 -> 0.165 UI: its centring code
leaves the VCO 30 MHz below 5 GHz where attempt 1's left it 15 MHz (the DAC's step there is
63 MHz), and (M + 1) x Kvco_fine is 9 % lower with the weaker coarse path.
On the schematics (`signoff sim` of a copy of signoff/vco.toml without the layout keys, vco.spice
with wire capacitors on ip, in, qp and qn standing in for the extraction's): with 9 fF a side the
ring is too slow at slow for the DAC to reach 5 GHz (code 63 below it; the same for attempt 1),
tt 398.4 MHz/V at code 47, fast 400.6 at code 30; with 5 fF a side 376.2 / 327.5 / 392.2 MHz/V
tt / slow / fast (codes 37 / 59 / 23), max/min 1.20. The schematic with 9 fF is slower than the
extraction (tt locks at 47 where the extraction locks at 33), so the stand-in does
not reproduce where the extracted ring locks, and this design's gain, a difference of the two
tail terms, follows the lock point: the extraction is the figure that counts. Attempt 1 on the
same stand-in with 9 fF locks at 46 (tt) and 31 (fast) where its extraction locks at 34 and 21;
with 5 fF it gives 310.2 / 244.5 / 379.8 MHz/V (codes 37 / 58 / 23, max/min 1.55), so at the same
lock codes attempt 2's schematic is flatter (1.20) than its extraction (1.47), which suggests that
the sum of the two tail terms, which the design leans on, changes more over the corners on the
schematic's ring than on the extraction's (the tail sensitivities were not measured on the
schematic). Its fine Kvco at tt also differs, 376 on the schematic against 336 extracted.

Attempt 3 (the same split pushed further; simulated, not drawn, not kept). What was changed from
attempt 2: more of the fine current into the input tails, latch/input 20/16 of a diode of 8
(ratio 1.25 where attempt 2 has 1.4), so that the sum of the tail terms weighs more; the fixed
tails lowered by the larger DC (x tails m=20 with rx l=69.1 u, y tails m=16 with ry l=72.9 u).
Source: attempt 1's extracted netlist (vco and tune) with these counts and lengths edited by hand,
not a drawn layout, run through benches/vco.py with signoff's header and that netlist (the vco
bench's own decks; 2026-12-20); and the schematic with 5 fF a side as above.

| corner | fine Kvco MHz/V (extracted, edited) | code | fmin GHz | fmax GHz | swing V | fine Kvco, schematic 5 fF | code |
|---|---|---|---|---|---|---|---|
| tt | 343.0 | 34 | 4.409 | 5.631 | 0.318 | 406.0 | 38 |
| slow | 271.7 | 59 | 4.582 | 5.497 | 0.248 | 368.6 | 61 |
| fast | 368.8 | 21 | 4.288 | 5.799 | 0.395 | 394.4 | 23 |

max/min 1.36 on the edited extraction, 1.10 on the schematic. Why it is not the one kept: the
fine gain is now the difference of two tail terms of which the smaller is 0.8 of the larger, so it
moves more with the ring's model (406 against 343 MHz/V at tt between schematic and extraction,
18 %, where attempt 2 moves 12 %), the fine path puts 4.5 x ifine (180 uA a stage at tt) into the
tails, the mirror needs 80 units (attempt 2: 56; a fourth ifine row in the cell) and slow's fmin keeps
18 MHz. A fine gain set by the centring code itself (the fine core's tail from a copy of the
DAC's current) was not tried: it needs a port between centre_dac or vco and tune.

Fix: attempt 2 (xschem/vco.sch, circuits/vco.spice, layout/vco.tcl): 1.47 on the extracted VCO at
the three corners against the goal's 1.6.
