# centre_dac: a filtered reference whose own parts kept most of its noise

What was seen: scratch .noise decks of the nine-bit DAC (tt, code 272, the current into 0.42 V,
weighted by |1 - H|^2 / f^2 with a first-order H at 8 MHz, against the six-bit DAC at code 34, 2.30e-29
in those units, 63 % of it its reference diode):
  1. filter rhigh 65 kohm (w=0.5 u, l=20 u) with 7.5 pF of cap_cmim, the PMOS-diode reference: 4.8e-30,
     of which the filter's resistor 26 % (and 5.6e-30 without any filter).
  2. the NMOS-diode reference (w=4 u, l=2 u, m=4, 20 uA), rppd filter for tau 0.4 us with the sources'
     gates alone: 1.32e-29, 54 % of it the NMOS diode and its mirror, mostly below the filter's corner.
  3. the same with w=16 u, l=8 u and 40 uA into the PMOS diode: 8.4e-30; the filter's resistor 11 %.

Cause: the filter removes the reference's noise only above its corner (0.3 to 0.4 MHz); what lies below
it counts in full, since a type-1 loop passes a pin's frequency noise up to its bandwidth (8 MHz). So
(1) the filter resistor's own thermal noise, kT/C over the filter's band, needs a large C, and (2) the
reference's devices must be quiet at low frequency: long (flicker), at a larger current (shot noise
relative to the current), and away from deep weak inversion (gm/I). A longer time constant would lower
both, but the filter must not be slower than the VCO's own (0.4 to 0.55 us).

Fix: NMOS pair w=4 u, l=8 u, m=8 (40 uA each branch), rppd filter 14.5 kohm (w=0.5 u, l=28.1 u) with
9 x 25 um cap_cmim (8.4 pF) and the sources' gates (about 13 pF): tau 0.42 us at tt (0.50 slow, 0.37
fast), 6.07e-30 at code 272, 0.26 of the six-bit DAC's; the unit sources' own noise is 54 % of it.
