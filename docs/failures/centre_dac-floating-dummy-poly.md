# centre_dac: the dummy poly rows left floating made every VCO deck about four times slower

Seen: CI's run at c8ea5c8 (`.ci/run` on a clean clone, 2026-12-24) took 106 min, against 67 at 8e92f2a. The
model bench's own ngspice CPU time (its summary's `# cpu` lines) at tt rose from 2 803 s to 6 137 s wall and
every deck that holds the VCO, tune and the DAC ran some four to five times longer in CPU: charac_ring 462 s
against 2 292 s, charac_tail_conversion 182 against 855, vco_curve 114 against 421, vco_lock 90 against 404.
The detector's decks, which hold no DAC, took the same time in both.

Cause: centre_dac.tcl draws a dummy row of poly alone beyond row 0 and row 15 of each of the array's 49
columns, and left it unconnected. Each of the 98 pieces is a net of coupling capacitance alone in the
extraction (about 1.2 fF to vdd, 0.5 fF to pgf and a few aF to its neighbours), which the extraction ties to
ground through 1e15 ohm. With those 98 nodes the matrix is near singular, and each Newton step costs more: a
1 ns piece of vco_lock at tt (the same 1 008 time points and 4 535 iterations in each case) took 67.6 s with
the extraction as it was, 17.2 s with the DAC's schematic, 16.6 s with the DAC's wiring left out, and 13.5 s
with the 98 nets taken as vdd (scratch runs, /work/runs/i27s/vx, 2026-12-24).

Fix: each dummy poly piece gets a poly contact at its column's centre and Metal1 to the n-well tie beside
it, so it is tied to vdd, as a PMOS dummy gate is (layout/centre_dac.tcl). The extraction then has two
floating nets left (the two rppd resistors' bodies) instead of 100; DRC and LVS pass as before (52 devices,
12 ports), and the DAC's extracted wiring is 2 535 fF in all, against 2 660 with the floating pieces.

Not changed: the vco (72 floating nets) and tune (27) extractions, which hold such nets too and are the
landed cells; they ran so before this branch.
