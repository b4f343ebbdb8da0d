# cml_latch layout: the bench's tail current reads 0 on the extracted cell

Seen: the cml_latch bench (benches/cml_latch.sp) run on the extracted cell (build/extracted/
cml_latch.spice in place of the schematic) printed latch_tail_ma = 0, with every other figure in
line with the schematic's (latch_i_ma 0.487 mA).

Cause: the deck reads the tail as @q.x1.xqtail.qnpn13g2[ic]. The schematic's qtail is one instance
with m=8; the drawn mirror is eight npn13G2 cells, which the extraction names X3 .. X10, so no
device xqtail exists there (ngspice gives an empty vector, not an error). The devices drawn one for
one (xqt1 .. xqc2, xqref) keep their names.

Fix: none in the layout (an Nx=1 m=8 device is eight kit cells). The deck would have to read the tail
another way on an extraction, for example as the sum of the clock pair's emitter currents, or the
supply current less the reference branch; benches/cml_latch.sp is not this cell's file.
