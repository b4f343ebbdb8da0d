# CI: the lane with both the half-speed clock path and the idle rail switches failed at fast, and ran long

What was seen: `.ci/run` on a clean clone of main at ade6597 (2026-12-19, 23:02, nothing else running),
with the half-speed clock path (ckhalf between clkbuf and the detector and xd25) and the idle state
(four railsw rail switches for the CTLE and detector, the demultiplexers with their cml2cmos, and the CML
dividers) merged into the lane. The lane bench at fast stopped in its first open-loop run: "Transient op
failed, timestep too small ... trouble with xlane.xctle.xqc1" after gmin and source stepping failed,
with singular-matrix warnings at xlane.xcck.t3 (ck1g25's cml2cmos) and in the detector's latch reference
(xlane.xpd.xl5). Neither branch had been run at fast before the merge (each ran tt and slow). At slow
the merged lane gave 0 errors in 280 bits (9.04 pJ/bit). The run also went slowly: the spec check's
lanes took about 70 minutes (block simulations 29 min, closed loop 40 min at slow) at a load of 11 to 13
on 8 cores, and the model bench at tt and slow timed out (ci-charac-ring-time-out.md), so the whole run
would have passed 120 minutes; it was stopped at 00:20.

Which part: that run's fast open-loop deck, rerun by hand on its own header and cells with the lane
netlist swapped: the lane with ckhalf and no rail switches found its operating point and ran (tran to
30 ps); the lane with the rail switches and no ckhalf failed as the merged lane did. So the rail switches leave
the fast lane with no operating point that ngspice reaches. Narrowed further on the same deck (each a run
to 30 ps, 2026-12-20): with railsw's body replaced by a 2 ohm resistor (a diagnostic only) the operating
point is found; with its switch device alone (the 3000 um sg13_hv_pmos written as one device of ng=150,
gate tied to vss, shifter and clamp removed) it is not; with the same switch written as m=150 devices of
20 um (ng=1) it is. So the cause is the switch's device form in the kit's model at fast, not the shifter
or the clamp. Fix to try first: the switch as m parallel devices in the sheet (the same width), then
the lane at all three corners.

What was done: both parts were taken out of main again before landing (they stand in its history, the
merges of the half-speed clock path and of the idle state), so that the landing's CI runs the lane that
passed at every corner before; signoff/pending holds half-speed-mode and idle-mode again. Next: the rail
switches' operating point at fast (railsw alone in its block bench was fine at fast; the lane's start
with the switches on needs its own look), then the lane at all three corners with each part before any
merge, and CI's time: the half-speed lane (75 min) is a long run outside CI, and the spec check needs to
fit with the idle bench in it.

Attempt 2 (2026-12-20), the fix above: both parts back on a branch (the take-out reverted) with the
switch in the sheet as 150 units of w=20 u (m=150), and the benches on signoff's netlist with its
parallel units merged (beryl.kit.merge_parallel, in main since). `signoff sim signoff/lane.toml lane
--corner fast`: the first open-loop run again had no operating point ("Transient op failed, timestep too
small", trouble at xlane.xctle.xqc1, singular matrices at xlane.xcck.ep and the detector's latch). That
run's deck, cut to 30 ps, each variant one run: merged netlist: fails as it is, with .nodeset on the
shifter, the switch's gate and the rails (their active levels), with itl1 1000 and 50 gmin and source
steps, and with gmin 1e-11; the switch alone (gate at vss, no shifter or clamp) fails too. Netlist as
extracted (no merge): the lane fails as it is and passes with the nodesets; the switch alone passes.
So the switch's form was not the cause: the lane with its four rail switches at fast sits at the edge of
what ngspice's operating point reaches, and which way a run falls changes with the netlist's form (the
merge is exact, but gmin stepping adds its conductances a device). The idle bench on that branch at tt:
power_ratio 0.280 (ckhalf stays on vcc in idle), under 0.3. Not landed: a lane whose start hangs on the
form of its netlist is no lane to sign. Next: a start for the switched rails that does not rest on the
operating point (the rails ramped from vss with their switches on, the rest of the lane from its own
operating point with the rails held, then released), or rails that stay up through the operating point
and are switched only in idle by the same devices.

Attempt 3 (2026-12-20, same branch): the whole lane's decks on the netlist as given (as in main) and
.nodeset guesses for every rail switch's shifter nodes, gate, idlen and rail at the starting state's
levels (beryl.lane.lanedeck.rail_nodesets on that branch, with a test). `signoff sim signoff/lane.toml lane
--corner fast`: the first open-loop run found its operating point and ran its 3 ns; the second, the same
deck with the coarse node's .ic moved by the first run's frequency error, had none ("Transient op
failed", gmin and source stepping failed). So the nodesets move the edge and do not remove it. Not
landed. What stays open is the start itself: the lane's start takes the whole lane's DC operating point
with the rails up, and with four 3000 um switches between vcc and the CML blocks that search fails at
fast. The next step is a start that does not ask for it (see attempt 2's last lines).

Attempt 4 (2026-12-20), the start that does not rest on the operating point's search for the switched
rails: the lane's decks hold the four switched rails at vcc less the switch's drop at that corner
(RAIL_DROP_V, from railsw's block bench) and the switches' gates at 0 V through the operating point (.ic,
released at t = 0; beryl/lane/lanedeck.py, the start procedure's item 9), with the switch as 150 units. The
first open-loop deck at fast that had failed in attempts 2 and 3, cut to 30 ps: without the hold no
operating point, with it found (29 s), the rails then at 2.609 to 2.607 V against the hold's 2.611 V; the
3 ns open-loop deck with the hold at two coarse-node starts (0.6348 V and 0.6075 V): both ran. The lane
bench at fast (`signoff sim signoff/lane.toml lane --corner fast`, ckhalf and the rail switches in, the
pump on from the operating point as the start had it then): every operating point found, 0 errors in 320
bits, 14.26 pJ/bit. The idle bench at tt: power_ratio 0.280 (112.8 mW active, 31.6 mW idle, the rails
at 0.000 to 0.104 V in idle). Fixed: the idle state is in the lane again, with the lane bench at tt,
slow and fast and the idle bench in CI.
