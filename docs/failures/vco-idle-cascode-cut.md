# VCO: cutting the ring through its cascodes' bases in idle moves its filtered bias by 100 mV

**Seen.** Issue 25's idle part, first attempt (2026-12-23, tt, schematic VCO with tune, centre_dac, bias and
clkbuf as in the VCO bench, centring code 289, vctl = vref; a scratch deck, not committed). The VCO's vdd pin
feeds only its four npn13G2 cascodes' bases, so a switch on that pin would stop the ring's 14.2 mA and leave
its two filtered references (rf: rr and mr behind 310 kohm, about 5 us; ef: centre_dac's diode behind 18.6
kohm and 18 pF, about 0.45 us) powered. The pin was stepped from vdd to 0 and back (1 ns edges):

- Idle 30 ns, then wake: vcc fell to 0.16 mA. rf fell from 0.5728 to 0.4865 V and ef from 0.5709 to 0.5454 V
  while the ring was off, and both came back at wake. 60 to 300 ns after wake the ring ran 16 to 20 MHz
  above its 5.3505 GHz before idle (5.3705 at 100 to 150 ns, 5.3669 at 250 to 300 ns), after a start of
  about 40 ns from 4.67 GHz.
- Idle long enough for the filters to settle (the operating point taken with the pin at 0, wake at 5 ns):
  rf woke at 0.673 V and ef at 0.598 V, 100 and 27 mV above their values in a running ring. The ring drew
  21.5 mA at first (14.2 running) and ran at 4.23 GHz 2 ns after wake, 5.06 GHz at 50 to 80 ns and 4.999
  GHz at 200 to 250 ns, against 5.3505 GHz in the running ring, still moving with rf's 5 us.

**Cause.** With the cascodes off, the tails' drains fall to vss and the tails go from saturation to triode
at the same gate voltage; their channel charge rises by about a third of Cox W L Vov. The tails' gates
(some 1500 um^2 of thin oxide on rf) take that charge from rf's filter capacitor, and in an idle longer than
the filter's time constant the diode refills it. At wake the tails return to saturation and give the charge
back into the same filter, so rf and ef start high by 100 and 27 mV and relax with 5 us and 0.45 us: the
free-running frequency is hundreds of MHz off for some 15 us, far past the wake row's 2 us and past what the
loop pulls in from the kept codes.

**Fix.** Not built: the VCO keeps running in idle, and the idle row stays missed. A restart that fits the
wake model needs the filters' charge held through idle. Tried in a scratch copy of the schematic VCO (not
committed; the same deck): two switches, sg13_lv_nmos from r to rf and from icentre to ef,
gate on a new pin `hold` (vdd = held), so that the diodes mr and mde, at about 1 kohm, give and take the
tails' charge; the operating point taken in idle (cascodes' bases at 0, hold = 1), wake at 5 ns, hold
falling later:

- Switches w=4u l=0.13u, hold to 105 ns after wake: rf still 15 mV high when hold fell (0.590 V), the ring
  at 5.32 GHz and falling with rf's 5 us. Too weak.
- Switches w=40u l=0.13u, hold to 205 ns: rf equal to r (0.5747 V) from 100 ns; when hold fell, its charge
  took rf to 0.5725 V and ef 1.1 mV low, against 0.5728 and 0.5709 V in the running ring. The ring ran at
  5.342 GHz 1 to 45 ns after hold fell, 5.3480 at 195 to 295 ns and 5.3499 at 295 to 395 ns, against 5.3505
  GHz running: within 8 MHz at once and within 0.6 MHz 300 ns later, ef's 0.45 us relaxation.

So a ring stopped in idle can restart inside the logic's WAKE_SETTLE (512 ns) with a residual that the
loop's coarse path takes. What it needs, none of it built: the hold switches and the `hold` pin in the drawn
VCO (a port beyond the blocks-and-ports table's), a switch for the cascodes' bases (the vdd pin) driven by
idle, the logic's hold (idle and WAKE), the wake model with the restart's residual from a restart deck at
each corner, the VCO's extraction, noise and frequency benches run again, and the stated sets written again.
With the ring off, idle would be near 15 mW of 106 (about 0.14). ckhalf, which does no work in idle, has a
rail switch of its own instead (circuits/lanerx.spice).
