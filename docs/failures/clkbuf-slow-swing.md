# clkbuf: swing at the lower limit at the slow corner

Seen: with 375 ohm loads and a 0.77 mA tail (0.30 V at tt), the slow corner gave a single-ended
swing of 0.253 V on cki_p, against the lower end of the specification's level-D/C range (0.25 V);
the fast corner gave 0.338 V.

Cause: the tail follows (vcc - Vbe - Vdegeneration) / Rref; at the slow corner vcc is 5 % low,
and the narrow reference resistor (w = 0.5 um) rose more than the wide loads (w = 2 um) at the
worst-case sheet resistance, since the loads' contact resistance (about 9 % of 375 ohm) does not
follow the sheet; together the tail fell 20 % while the loads rose 9 %.

Fix: loads raised to about 385 ohm (l = 2.7 um) and the tail to about 0.8 mA, so the swing is
0.32 V at tt, 0.27 V slow and 0.36 V fast (clkbuf bench, with hogge_pd and div2 loads), inside
the 0.25 to 0.4 V range.
