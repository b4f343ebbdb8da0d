# vco bench: the centring search fails when a trial lands within a few tens of kHz of 5 GHz

Seen: `signoff sim signoff/vco.toml vco --corner slow --schematic` (tune with its coarse low-pass
behind the V-to-I, 2026-12-20) stopped with "ngspice's search measures [...] disagree with
beryl.measure.freq's [...]": the last trial (code 43) read 4.99997 GHz by ngspice's steering measure and
5.00003 GHz by beryl.measure.freq. An earlier run of the same DC circuit (the coarse low-pass rppd 170 um
long instead of 160 um, which moves no operating point) read 5.00002 GHz by both, and passed.

Cause: beryl.charac.vcosearch steers each bit on ngspice's measure (six crossings) and checks it against
beryl.measure.freq's mean period over whole cycles by the side of 5 GHz that each puts the trial on; the two
agree to about 70 kHz (1.4e-5), so a trial inside that band of 5 GHz can fall on either side. It is
a property of the search, not of the circuit.

Fix: not made here (the centring search belongs to another piece of work in the same file). What it
needs: a check on the two measures' difference (a tolerance near 1 MHz) in place of their sides,
with the bit decided as the deck steered it. The slow corner's figures of the schematic quoted on
tune's sheet come from the earlier run (the same DC circuit).
