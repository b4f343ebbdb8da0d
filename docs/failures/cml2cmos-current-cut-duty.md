# cml2cmos: its CML stage's current cut breaks the recovered clock's duty at slow

**Seen.** benches/cml2cmos.sp at slow, schematic (2026-12-23; issue 25's second attempt at the energy goal):
with the S1 stage at a third of its current and loads three times as long, the clock path's delay rose from
420 / 401 ps (rise / fall) to 620 / 528 ps, its duty fell from 47.7 % to 38.5 %, and the data outputs spread
over 122 ps (34 before); at half the current, 45.9 % and 59 ps; at two thirds of the tail on the same loads,
46.4 % and 46 ps, for 7 uA saved from vcc.

**Cause.** S1's node RC is already about a quarter of the 1.25 GHz clock's half period; a lower current on
a larger load slows its rising and falling edges by different amounts (the following inverter's threshold is
not at the swing's middle), which moves ck1g25's duty and demux15's sampling.

**Fix.** None taken: cml2cmos is left as it was (0.52 mW each at tt). The trials are on its sheet
(xschem/cml2cmos.sch); a cut would save about 0.9 mW for the lane's nine.
