# vco: pin-to-tail mirror ratio drifting over corners

Seen: with the VCO's mirrors drawn as single devices of different widths (a 4 um pin diode, 1 um
outputs, a 0.25 um sink), the fine pin's weight in the tails, relative to the centring pin's, was
0.464 of its design value at the slow corner and 0.516 at the fast one (ideal pin currents into
the VCO alone), adding about 10 % to the fine Kvco spread.

Cause: narrow-width and edge effects of the 0.25 to 1 um devices, which differ in threshold from the
wider diode, and differ again over process and temperature.

Fix: every mirror family is built of one unit device with m (fine: w = 0.5 um, l = 2 um; coarse and
centring: w = 1 um, l = 2 um; tails and references: w = 2 um, l = 1 um), so that each ratio is a
count of identical devices.
