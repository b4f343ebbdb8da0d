# Leaf notes that disagreed with their netlists (moved to the sheets)

Seen while moving the hand-written circuits/CELL.spice headers to the xschem sheets, read against
their own netlists (every device line, which netgen matched to the sheets):
- pfd: the header gave the reset delay as a NAND and four inverters, each on 1 fF; the netlist has
  the NAND (NAP, NBP, NAN, NBN) and two inverters (D1: rst, D2: rstb), 1 fF on n0 only and 2 fF each
  on rst and rstb. Its "about 130 ps at tt" minimum time had no bench figure behind it; the pfd bench
  at tt prints pfd_reset_ps = 175 ps and 205 ps up and dn pulses at zero offset.
- demux15: the header named the clock, ld and clk250 buffers xcka, xckb, xlda, xldb, xcoa, xcob;
  the netlist has one instance a transistor (ckan/ckap, ckbn/ckbp, ldan/ldap, ldbn/ldbp, coan/coap,
  cobn/cobp).
- cp: the header gave every tail unit a 4u series NMOS; the netlist's pair B has 2.65u series
  devices (its body comment says so) and the bleed's tail units have none (its switch SBL, gate enb,
  does the switching). The header also put the error amplifiers' unity gain near 1 MHz, where cp_ea's
  own note says near 5 MHz (gm / (2 pi C) with its 10 uS and 0.3 pF gives 5.3 MHz); no bench
  measures it, and the sheet says both.
- Names: the headers mixed netlist names (xq1, xn1, xrr) with sheet names (qt1, m1); the sheets use
  the sheet's names throughout and say once that the netlist adds the prefix x.

Cause: the headers were edited by hand apart from their netlists, and nothing compared the two.

Fix: the sheets' text follows the netlists and says where the hand-written header differed; the
netlists are now generated from the sheets, so the notes sit beside the devices they describe.
