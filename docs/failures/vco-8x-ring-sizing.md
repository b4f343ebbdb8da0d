# vco: first sizing of the ring at eight times the current

What was seen (the vco bench's decks on scratch netlists, schematic with estimated wire loads,
2026-12-20): (1) the ring at eight times the current with every pin mirror's ratio at eight times the
previous one gave a fine Kvco of 270.1 MHz/V at tt (the previous ring 336 extracted), a coarse Kvco of
1374 MHz/V and a DAC step of 36.2 MHz at the lock code (previous 49 on the schematic), and at slow a
range of 4.655 to 5.434 GHz: fmin above the row's 4.6. (2) With the loads 4.6 % longer (l = 3.85 um) to
lift the slow corner's swing (0.251 V), the slow corner's centring search stopped: "the DAC does not
reach up to 5 GHz: code 63 is below it".

Cause: (1) the larger ring, whose delay is set mostly by linear capacitance rather than by its devices'
junctions, turns a microampere of tail current into about 25 % less frequency than an eighth of the
previous ring's; (2) the longer load slowed the ring by its RC, and the slow corner already locked near
the DAC's top (code 56).

Fix: (1) the pin ratios about 1.3 times eight times the previous, then (with the pairs at m=3, which
made the ring more sensitive again) 10 % less: fine 16 x and 11.5 x, coarse 4 x, centre 9 x; the fixed
tails lowered by the pins' added DC; gains at lock fine -9.0, coarse -7.1, centre +15.1 MHz/uA at tt.
(2) the loads back at l = 3.68 um, the slow swing lifted instead by m=3 pairs (a higher peak level:
0.260 V at slow), and the output capacitors set so that tt locks at code 32, slow at 52 and fast at 20.
