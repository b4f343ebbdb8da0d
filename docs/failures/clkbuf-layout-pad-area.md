# clkbuf layout: rer's vss head under Metal2's least area (M2.d)

Seen: one M2.d marker ("Min. Metal2 area = 0.144 um2") at (9.99, 25.86) in the first GDS.

Cause: rer's west head (vss) is taken on Metal1 up to a substrate ring, so nothing in Metal2 met the
rppd generator's 0.37 x 0.36 um pad there (0.133 um2); every other resistor head had a wire or a landing
on it. The trap is the one of tune-layout-pad-area.md.

Fix: a 0.5 x 0.5 um Metal2 landing on that head too.
