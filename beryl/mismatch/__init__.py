"""The mismatch work: the kit's per-instance draws in a deck, the short transistor runs that signoff repeats
on fixed mismatch seeds, and the offsets by cause.

    draws        each instance's mismatch draw read from ngspice's listing and written back as `alter`
                 lines (the lane bench's samples and the offsets by cause use them)
    matching     where matching sets the sampling phase: the detector's lock point and the clock's
                 quadrature (benches/detector.py, benches/clock.py)
    sensitivity  each instance's draw moved alone by one sigma on those benches' decks (make sensitivity)

matching covers two blocks (the detector with its pump; the VCO with clkbuf, for the clock's quadrature)
and serves only the mismatch benches, so it sits here rather than in beryl.charac, whose modules are the
nominal parameter set's, one a block.
"""
