# Lane at fast: ckhalf on the dividers' switched rail left the first open-loop run with no transient

**Seen.** Issue 25's idle part (2026-12-23). ckhalf, which feeds only the detector and xd25, was moved from
vcc onto vsw_k, the dividers' switched rail, so that idle turns it off. The idle bench at tt gave
power_ratio 0.474 (106.3 mW active, 50.4 mW idle; 0.574 before). `signoff sim signoff/lane.toml lane --corner
fast` then stopped in its first open-loop run: "Timestep too small; time = 2.4415e-09, timestep = 3.75e-24:
trouble with xlane.xrx.xctle.x34", inside the power-up start (beryl.lane.lanestart: the start ends at 2.5 ns).

**Which part.** That run's deck, rerun by hand from its own header, cells and presets with the receiver
swapped (each one run of the deck's 6.5 ns): ckhalf on vsw_k failed at the same time step; ckhalf on vcc ran;
ckhalf on a railsw of its own (vsw_h) ran. Cut to 2.8 ns, the vsw_k deck ran too, so the failure hangs on
the step sequence and not on a state the circuit cannot reach: the fast lane's start sits near an edge of
what ngspice's steps get through (docs/failures/ci-merged-lane-fast-and-time.md tells the same of the rail
switches' first form). With ckhalf there, vsw_k carried about 9 mA at tt and 10 mA at fast (13 mA in the
half mode at fast), beyond railsw's 8 mA.

**Fix.** ckhalf on a fifth railsw of its own, xsh, feeding vsw_h (circuits/lanerx.spice). Its 4.1 mA at tt
(6.5 mA in the half mode, 7.8 at fast) stay within the switch's size, and the lane bench at fast, the idle
bench, the half-speed lane and the two-lane slice were run on it. It adds one railsw (about 5000 um^2 of
hv PMOS header and its decoupling).
