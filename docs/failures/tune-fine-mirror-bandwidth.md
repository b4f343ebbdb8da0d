# tune: a long-channel fine mirror put a pole inside the loop's band

Seen: with the fine PMOS mirror at w=4 u l=4 u, 10 units a side (W/L 10, chosen for low flicker and
low gm/I), the fine current lagged its low-frequency value by 84 deg at 34 MHz and fell to 0.49 of it
there (scratch AC run of the fine path at tt, schematic): a pole near 4 MHz, under the 8 MHz loop
bandwidth, in the path that carries the loop's signal to the ripple pole and beyond. Its noise
figure looked better than at l=1 u only because that pole filtered the fine path's own noise.

Cause: the mirror's node fd2 holds both gates (2 x 160 um^2 at l=4 u, about 3.3 pF) behind 1/gm of
a diode run at low gm/I (about 3 kohm at 40 uA): the mirror's bandwidth goes as Vov / L^2.

Fix: l=1 u, w=2 u, 5 units a side (W/L 10, the same vgt near 0.31 V): the fine current is 9.9 deg
behind at 30 MHz at tt (12.9 slow, 8.3 fast; tune bench, schematic). In the scratch AC run this
mirror gave 11.5 deg at 34 MHz, and the earlier mirror's size (4/1 u x 8, weak inversion) 18.6 deg.
Its flicker is about 17 % of its noise in the model's weighting.
