# sa_comp layout: a systematic input offset of about -3 mV on the extraction

Seen: signoff/loop.toml's sa bench (benches/sa_comp.sp through benches/datapath.py), nominal devices, on the
drawn cell's extraction: offset_mv -2.80 / -3.59 / -2.60 at tt / slow / fast (`signoff sim signoff/loop.toml
sa --corner tt,slow,fast --samples 0`, 2026-12-24), where the schematic gives 0.002 / 0.004 / 0.002 mV (the
same deck outside signoff on circuits/sa_comp.spice). The termination's calibration, which compares the
replica's node with the precision resistor's through this comparator, then lands one code higher at tt and
slow (16 against 15, 28 against 27) and the termination 1 ohm lower (98.47 against 99.46 ohm at tt).

Cause (read from the extraction, not isolated by a run): the comparator's halves are not exactly each
other's image in their wiring's capacitance. ln carries 10.24 fF and lp 10.44 fF, ln couples 0.29 fF to outn
where lp couples 0.02 fF to outp (layout/sa_comp.tcl's header: row 3's top gate track, lp, lies under row 4's
vdd tie and track; row 4's, ln, under the cross-coupling tracks). A regenerative latch resolves a few mV of
input against such an imbalance of its own nodes' charge.

Fix: not made. The rows are met on it: the termination row (95 to 105 ohm) by 3.5 ohm at its worst, and the
stretch row on the comparator's spread about its mean, sa_offset_mismatch, does not count a systematic
offset. A redraw would swap the two gate tracks' levels in row 4 as row 3 does, so that ln and lp each pass
under the cross-coupling tracks once, and rerun the sa bench at three corners.
