# Benches: a stand-in subcircuit with a block's name is silently ignored

Seen: a two-definition test deck (two .subckt foo with 1 kohm and 2 kohm) ran with no warning and
drew 1 mA: ngspice used the first definition and ignored the second.

Cause: ngspice keeps the first .subckt of a name. cells.spice, which a bench includes first,
holds every leaf in circuits/, so a bench's own stand-in copy of a block (for example a
cml_latch before the real one exists) is dropped without a word as soon as the real block lands,
and the bench then measures the real one.

Fix: the div2, div40 and clkbuf benches carry no stand-in: circuits/cml_latch.spice existed when
they were written, and they use it through cells.spice. A bench that does need a stand-in should
drop it as soon as the real block is in circuits/, since from then on the stand-in is dead text.
