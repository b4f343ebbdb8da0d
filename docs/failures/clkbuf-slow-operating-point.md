# clkbuf bench: no operating point at slow with the detector's unit sinks as its load

What was seen: `.ci/run` on a clean clone at e437c2b: signoff/datapath.toml's clkbuf bench at slow failed,
"Transient op failed, timestep too small" (the AC analysis's operating point first: "trouble with xc.xqti",
a tail transistor of the drawn clkbuf), after ngspice's dynamic and true gmin stepping. CI at 9c18eb8 had
met the row there (clkbuf_swing_extracted 0.5354 V). The bench's deck (benches/clkbuf.sp) loads clkbuf
with hogge_pd and two div2, and hogge_pd's four level-shifter sinks had become four Nx=1 npn13G2 units
each (affbcc8, so that under mismatch each unit draws its own area); nothing else in the deck changed.

Runs of the failing deck itself (scratch folders, the same header and cells, slow):
- as it was: fails; with `gminsteps=100`: fails;
- with `rshunt=1e12` (1 Tohm from every node to ground): cki_vppd 0.535408 V;
- with signoff's cells unmerged (the drawn clkbuf's parallel units as extracted): 0.535408 V;
- with hogge_pd's four sink units written back as one instance of m = 4 (the same circuit): 0.535408 V;
- with hogge_pd as it was before affbcc8 (one Nx=4 sink a leg): 0.535408 V.

Cause: not a circuit's: the same circuit written three other ways converges to the same swing to six
digits; ngspice's path to the operating point of this one netlist fails, as the whole lane's did under
mismatch (lane-mismatch-operating-point.md). Fix: the clkbuf bench's deck takes `rshunt=1e12`, which
moves no figure here (the swing above); the detector's units stay as they are.
