# cml_latch layout: emitter wires routed round the outputs slowed the latch

Seen: a variant of layout/cml_latch.tcl took the turned devices' emitters (qx2, qt2) north to two
Metal3 tracks over row B and down past rl2 to the band, so that no emitter wire crossed the qp wire,
and set qc1 and qc2 side by side at the west end (ckp and ckn 6.7 um apart). qp and qn came out equal
(2.73 fF each, from 2.81 and 2.72), but et and ex grew to 14.5 and 12.0 fF, 6.4 fF of it between
them, and the cml_latch bench run on the extracted cell (build/extracted/cml_latch.spice in place of
the schematic) gave 45.2 ps from clock to output at the slow corner, against 43.3 ps without them.

Cause: et and ex each ran about 15 um further, side by side, and the two clock devices at one end
lengthened both band tracks. The emitter nodes are switched by the clock pair, so their
capacitance is in the clock-to-output path as much as the outputs' is; an emitter wire's crossing
of the qp wire costs qp only about 0.05 fF.

Fix: every emitter stub goes south to the band (two of them cross the qp wire), and the clock pair
sits one device at each end of row B, each beside the pair whose emitters it takes: et 6.6, ex 5.2
fF, clock to output 30.0 / 43.3 / 22.8 ps at tt / slow / fast (the limit is 50 ps).
