# The whole lane had no DC operating point at slow, and stopped early at fast

**Symptom.** In `signoff run signoff/lane.toml` the lane bench ran at tt (0 errors in 280 bits) but
stopped at slow and fast in its 3 ns open-loop run: "Transient op failed, timestep too small; the
operating point could not be simulated successfully". At slow every method fails with every node of
the last iteration NaN (the last iteration had 6 kA in vcc); at fast KLU finds the operating point,
and the closed loop then stopped with "timestep too small". Every block deck converges at every
corner.

All runs below are of the schematic (transistors) in ngspice-45, one thread, on copies of the lane
deck written by beryl/lanedeck.py with the landed codes (slow: trim 27, centre 51, coarse 0.5597 V;
fast: 4, 17, 0.6365 V; tt: 15, 30, 0.5947 V), in run folders under build/ of the `corners` worktree.

## Fast: what stopped the transient

| attempt | outcome |
|---|---|
| operating point with `.options klu` (open-loop deck) | converges, 12.7 s, 456 iterations (dynamic gmin stepping) |
| tt operating point, KLU against Sparse | the same to 1e-9 V on every node of the analog blocks (bias, term, CTLE, detector, pump, tune, VCO, clock buffers, dividers' analog nodes); only multistable states differ (demux14 latches, demux15, div40 and PFD logic), as two valid solutions may. The OSDI devices gave no wrong node voltage under KLU here |
| closed loop, trapezoidal rule (ngspice's default), KLU | stops at 0.3975 ns, "trouble with xctle.xqc1" |
| the same, Sparse from the KLU solution as `.nodeset` (4,927 nodes) | stops at 0.3975 ns, "trouble with xd40.xd2.xqref": the same instant under both solvers, with nothing out of the ordinary in the circuit (VCO swing normal, 50 mA from vcc, the data not yet at the pads) |
| `method=gear`, KLU | 8 ns run, no stop (232 s) |
| `method=gear`, Sparse from the KLU `.nodeset` | 1.5 ns run, no stop |

The device that ngspice names ("trouble with") follows the solver, not the circuit: under KLU it is
the CTLE's cascode in every stop met, under Sparse div40's reference npn. It names the first device
whose convergence test fails, and a NaN in the solution fails all. The stop is numerical: with the
trapezoidal rule the step control walks into a Newton iterate that no step size recovers. Gear's
damping removes it.

## Slow: why there is no operating point

| attempt (operating point of the whole lane) | outcome |
|---|---|
| KLU: dynamic and true gmin stepping, source stepping, transient op | fails, 51 s |
| HBT self-heating off (a copy of the kit's HBT library with selft=0), KLU | fails (so the VBIC "temperature limiting function received NaN" note is not the cause) |
| the same, Sparse | no answer in 7 minutes (stopped) |
| KLU with `.nodeset` of the whole tt, or the whole fast, solution | no answer in 10 minutes (stopped) |
| KLU, `gminsteps=50`; `gminsteps=0 srcsteps=100` | fail, 10 s |
| `optran 0 0 0 1n 500n 10n` and `5n 2u 50n` (gear, KLU) | fail in the supply ramp, singular at div2's reference node |
| `uic` power-up, supplies ramped over 20 ns, steps up to 2 ns (gear, KLU) | stops at 17 ns (vcc at 2.04 V) |

Bisection (KLU, `.options rshunt=1e12` only to tie the nets a cut leaves open):

| lane without | outcome |
|---|---|
| the CMOS back end (nine cml2cmos, demux15, div40, PFD) | fails |
| also the dividers, both demux14 and term_cal | converges, 2.5 s |
| ... with term_cal back | converges |
| ... with xd25 and xd125 back | converges |
| ... with xd25 and both demux14 back | fails |
| ... with xd25 and one demux14 back | fails; also with that demux14's own divider replaced by fixed levels (diagnostic sources) |
| both demux14 and their cml2cmos only (xcck, demux15, div40, PFD kept) | fails |
| demux14, cml2cmos, demux15, div40, PFD (the analog core and the two div2) | converges, 3.7 s; with div40 and the PFD back, 5.9 s |
| one demux14 alone at slow, inputs held by sources at the lane's DC values (balanced) | converges, 0.8 s |
| the back end alone (both demux14, cml2cmos, demux15, div40, PFD), its inputs held at the core's DC values | fails |

No single block is the cause. At DC every clock of the lane sits at its balanced point (the VCO's
ring has no DC swing), and so does the data (the bench AC-couples the pads): every CML latch is half
transparent, each divider is a ring of two half-transparent latches with no stable DC state, and the
CMOS stages of the cml2cmos and demux15 sit at their thresholds with every feedback loop at its gain
peak. That operating point exists, but from the slow corner's devices no continuation of ngspice's
reaches it once the demultiplexers are in; at tt and fast it was reached by chance of the path.

Operating point by parts: the core's operating point (above), the back end's state from a 3 ns
transient of the back end alone (inputs held at the core's values, supplies ramped over 1 ns, `uic`),
both given to the whole lane:

| how the parts were given | outcome |
|---|---|
| `.ic` of all 4,926 nodes with `uic` | stops at the first time point: `.ic` cannot set the devices' internal nodes ("IC on non-existent node" for an npn's internal collector), which then start at 0 V against their terminals |
| the core's nodes alone with `uic`, the back end from 0 V | stops at the first time point (singular at an rppd's internal node in div40) |
| `.ic` of all nodes without `uic` (ngspice holds them during the transient operating point) | the held operating point converged in about 10 minutes (most of it in a few hundred very slow KLU iterations) and the 3 ns closed loop ran: it works, but costs more than the bench's budget |
| `.nodeset` of all nodes | fails (gmin stepping) |

## The fix: the clocks and the data held off balance for the operating point

Two bench currents, on for the operating point and zero from 20 ps: 0.3 mA from the VCO's vin to
vip (stage A's loads are about 490 ohm, so about a swing), and 0.15 mA from the CTLE's ctn to ctp
(about 40 mV a side at the detector). Held off balance, each clock is static and each latch either
transparent or holding, so the operating point is a definite state of each block.

| hold | outcome |
|---|---|
| VCO 0.6 mA alone, slow | operating point fails |
| VCO 0.6 mA and data 0.3 mA, slow | operating point converges (33 s), but the first time step fails, also with the holds kept on and with gear or trap: vip sat 0.12 V above vcc, a state the transient does not leave |
| VCO 0.3 mA and data 0.15 mA (kept) | converges at slow (Sparse and KLU), tt and fast (KLU; Sparse still fails at fast); the transients run |

With these holds the fast lane still stopped early at the largest step of 5 ps:

| fast, held start, gear | outcome |
|---|---|
| KLU, steps up to 5 ps | stops at 0.467 ns |
| KLU, 4 ps | stops at 0.075 ns |
| Sparse from the KLU solution, 5 ps and 4 ps | both stop at 0.0748 ns, the instant KLU stopped at with 4 ps |
| KLU, 3 ps; KLU, 2 ps | 1 ns run, no stop |
| KLU, 5 ps, reltol 5e-4 (tighter) | stops at 0.264 ns |
| KLU, 5 ps, reltol 2e-3; reltol 4e-3 vntol 1e-5 abstol 1e-11 (the kit's issue threads) | stop at 0.072 and 0.071 ns: relaxing makes it worse |
| KLU, 5 ps, HBT self-heating off | 1 ns run (not usable: it changes the kit's model) |
| `rshunt=1e12` on the whole lane | the fast operating point then fails |

So the lane runs with steps of at most 3 ps, ngspice's default tolerances and gear.

**Cause.** Two: (1) at DC the lane's every clock and data node is balanced, which leaves the slow
corner's demultiplexers and dividers with an operating point that ngspice does not reach; (2) hard
switching HBT and MOS stages with the trapezoidal rule, or with steps of 4 ps and more, let the
Newton iteration of a step land where no step size recovers (a simulator trap, the kit's issue
thread on hard-switched HBT transients).

**Fix.** beryl/lanedeck.py: the operating point with the VCO ring and the data path held off
balance (the holds fall to zero over 10 to 20 ps), `.options klu method=gear`, steps of at most 3
ps; the dividers' start-up kicks are kept but nothing rests on them (their clocks are static at DC,
so each has its own DC state). The results at each corner are in the lane bench's summary
(build/bench/lane/CORNER/lane_summary.txt) and in the README.
