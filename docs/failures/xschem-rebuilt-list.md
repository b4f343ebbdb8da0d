# signoff rebuilt: one path or glob per entry, no list

Seen: a [[rebuilt]] entry with committed = ["circuits/pad_esd.spice", "circuits/term.spice", ...] gave
`SIGNOFF ERROR: rebuilt[].committed must be a string` from `signoff validate`.

Cause: committed and built each take one path or glob. A glob over circuits/*.spice would also take
the hand-written parents (term_cal, hogge_pd, div2, div40, demux14, lane), which have no built copy.

Fix: signoff/lane.toml has sixteen [[rebuilt]] entries, one a leaf cell, committed =
"circuits/CELL.spice" against built = "build/xschem/CELL.spice" (written by `make xschem-build`, which
`make signoff` runs first). tests/test_xschem.py checks that the entries name exactly the leaf cells
in order. Checked: with lpf's resistor length changed by hand in circuits/lpf.spice, `signoff run
signoff/lane.toml --only rebuilt` failed on circuits/lpf.spice; restored, 16 of 16 passed.
