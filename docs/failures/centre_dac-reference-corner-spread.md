# centre_dac: a PMOS-diode reference of the low-gm/I unit widened the corner spread

What was seen: in scratch decks of the nine-bit DAC (its output into 0.45 V, schematic), with the
six-bit DAC's reference kept in form (rr from the PMOS diode's gate to vss, the diode the unit source
itself) and the unit at low gm/I (w=0.3 u, l=8 u, Vsg 0.79 V at 0.39 uA, tt), rr set for 44.2 uA at
code 0 at tt: the full scale was 183.0 uA at slow and 322.3 uA at fast, 0.745 and 1.312 of tt's
245.6 uA, against the six-bit DAC's 0.812 and 1.256. Slow would have needed its lock code near 496
of 511, with the VCO's range over the codes cut by about 8 %.

Cause: Iref = (vdd - Vsg) / R. With the diode at the unit's Vsg, 0.79 V where the six-bit DAC's wide
unit ran at 0.53 V, vdd - Vsg is 0.41 V in place of 0.67 V, so the supply's 5 % and Vsg's corner
shift move the current by a larger fraction. A wider unit (w=1 u, l=8 u) came closer (0.80 / 1.27)
but at gm/I 6.6, with the sources' own noise up in proportion.

Fix: the reference is an rppd from vdd into an NMOS diode (w=4 u, l=8 u, m=8, Vgs 0.43 V), mirrored
1:1 by an NMOS into a PMOS diode of the unit (102 units, 40 uA), whose gate biases the sources through
the filter. The current's spread then follows vdd - Vgs(NMOS): 197.1 / 245.7 / 304.7 uA at code 511
(slow / tt / fast, centre_dac bench), 0.802 and 1.240 of tt. The NMOS pair's geometry was chosen among
w/l 2/2, 2/1, 1/2, 4/2 and 16/8 um (their noise in the companion note) for the spread and their noise.
