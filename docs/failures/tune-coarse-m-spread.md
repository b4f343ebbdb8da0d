# tune: M over 10 at the fast corner

Seen: with the coarse degeneration rppd at l=13 u (tune's own current ratio 10.6 at every corner),
the VCO bench on the schematics gave M = Kvco coarse / fine at lock of 8.53 at slow, 9.20 at tt and
10.49 at fast: over the 8 to 10 meant at every corner.

Cause: tune's ratio is flat over the corners (10.50 to 10.66), but the VCO's own pin gains are not:
its coarse over fine frequency gain per uA rises by about 21 % from slow to fast, and M follows it.

Fix: the rppd at l=13.5 u (tune's ratio 10.19 to 10.33): M 8.29 at slow, 8.93 at tt and 10.17 at fast
(VCO bench, schematic), which spans the 8 to 10 window as closely as the VCO's spread allows; a
longer rppd (l=14 u) would have put slow under 8.
