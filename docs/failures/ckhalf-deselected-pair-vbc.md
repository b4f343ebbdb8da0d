# ckhalf: the deselected pair's Vbc at 0.44 V in half mode

Seen: benches/ckhalf.sp at tt with the cascodes' bases at vcas = 0.86 vcc (2.15 V): vbc_max_half_v
0.438 V, over the project's +0.4 V (vbc_max_full_v 0.348 V).

Cause: in half mode pair A (the full-rate clock's pair) has no tail current, but its bases still
swing with cki up to about 1.7 V, while the shared collector nodes xi1/xi2 sit one Vbe under vcas
(about 1.27 V on the side that carries pair B's current). The deselected pair's base-collector
junction is then forward-biased by up to 0.44 V every clock period.

Fix: vcas raised to 0.9 vcc (2.25 V at tt: rppd 9.6 um over 86 um, 50 uA), which lifts xi1/xi2 by
0.1 V. vbc_max at tt went to 0.24 V (full rate) and 0.33 V (half rate); the cascodes' own Vbc (vcas
against the loads' low level, about 2.14 V) stays near +0.1 V and their Vce at most 1.33 V. The
figures at the three corners are in the block-bench record.
