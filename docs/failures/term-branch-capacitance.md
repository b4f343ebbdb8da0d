# term: rppd trim branches cost 1.6 dB of return loss

**Seen.** With every trim branch in rppd at its minimum width (0.5 um; the LSB branch 73 um long in
each of the leg's eight slices) and the MSB switches at a tenth of their branch, the pad bench gave a
worst return loss of 12.8 dB at 5 GHz at tt (12.7 slow, 12.6 fast). The block alone, driven
differentially at 5 GHz, showed 104 fF a side at code 15 and 143 fF at code 0; with the switches
removed it still showed 90 fF at code 0.

**Cause.** A branch resistor of tens of kohm at minimum width is long, and its capacitance to
substrate (about 0.1 fF/um2) hangs on the pad through its own distributed resistance, which at 5 GHz
does not isolate it (omega R C near 4 for the LSB). The off MSB switches' drain capacitance sits
behind only 260 to 520 ohm.

**Fix.** Bits 0 to 2 in rhigh (a fifth of the area at 0.5 um), bits 3 and 4 in rppd with switches of
half the width (a fifth of their branch). rhigh's corners differ from rppd's, but bits 0 to 2 together
stay below bit 3 at every corner (7.84 LSB at fast at most), so the code stays monotonic, and the
replica in term_cal uses the same materials. The block now shows 48 fF a side at code 15 (78 fF at
code 0), and the pad bench gives 14.4 dB at tt, 14.0 slow, 14.4 fast.
