# cml2cmos: a current-mirror crossing into the vdd domain was too slow and too weak

Seen (scratch runs at tt, 1.25 GHz clock at level C): the first topology took the hv pair's outputs
through npn followers and rppd resistors into lv NMOS diodes, and formed the difference of the two
currents with an NMOS mirror and a PMOS mirror on one node. The difference node swung only 0.26 to
0.64 V (the first inverter never switched), and with larger currents and shorter mirrors 0.17 to
0.77 V with 18 % duty cycle and 350 ps of delay.

Cause: the resistors carried a common-mode current about three times the signal current (the
followers' emitters sit about 0.9 V above the diodes, the swing is +-0.2 V), so the difference
current was about 10 uA; short (0.18 um) mirrors lost part of it to channel-length modulation, and
the PMOS mirror's diode node was the slow pole.

Fix: a voltage level shift instead. The follower's resistor ends in a high-impedance NMOS sink, so the
shifted node carries the full swing; a replica branch (vcc, the first stage's mean load drop, one
Vbe, the shift resistor, an NMOS diode) mirrors the sinks and sets the shifted common mode at an NMOS
Vgs; an lv NMOS pair with a tail and a PMOS mirror then switches fully. Duty cycle 49.4 % at tt.
