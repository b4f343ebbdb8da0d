# The whole lane had no DC operating point at slow, and stopped early at fast

**Symptom.** In `signoff run signoff/lane.toml` the lane bench ran at tt (0 errors in 280 bits) but
stopped at slow and fast in its 3 ns open-loop run: "Transient op failed, timestep too small; the
operating point could not be simulated successfully". At slow every method fails with every node of
the last iteration NaN (the last iteration had 6 kA in vcc); at fast KLU finds the operating point,
and the closed loop then stopped with "timestep too small". Every block deck converges at every
corner.

All runs below are of the schematic (transistors) in ngspice-45, one thread, on copies of the lane
deck written by beryl/lane/lanedeck.py with the landed codes (slow: trim 27, centre 51, coarse 0.5597 V;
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
| VCO 0.3 mA and data 0.15 mA (kept) | converges at slow (Sparse and KLU), tt (Sparse and KLU) and fast (KLU; under Sparse gmin and source stepping still fail at fast); the transients run |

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

**Fix.** beryl/lane/lanedeck.py: the operating point with the VCO ring and the data path held off
balance (the holds fall to zero over 10 to 20 ps), `.options klu method=gear`, steps of at most 3
ps; the dividers' start-up kicks are kept but nothing rests on them (their clocks are static at DC,
so each has its own DC state). The results at each corner are in the lane bench's summary
(build/bench/lane/CORNER/lane_summary.txt) and in the README.

## Results with the fix

`python3 benches/lane.py --corner CORNER` by hand (schematic, ngspice-45, one thread; not yet a
`signoff run`), 39.5 ns closed loop, words read from 10 ns: 7 words, 280 bits each, a short run that
proves no low error rate. tt ran its own term and VCO searches; slow and fast were given the landed
codes (`--trim 27 --code 51 --vlp 0.5597 --kc 1274` and `--trim 4 --code 17 --vlp 0.6365 --kc 1967`,
the coarse Kvco being M x the fine Kvco of the tune and vco benches).

| | slow | tt | fast |
|---|---|---|---|
| open-loop runs (f at the coarse voltage) | 5.0080 GHz at 0.5597 V | 5.0262 GHz at 0.6112 V, 4.9999 GHz at 0.5946 V | 5.0571 GHz at 0.6365 V, 5.0056 GHz at 0.6075 V |
| closed loop's coarse voltage, transmitter delay | 0.5535 V, 53.8 ps | 0.5947 V, 51.2 ps | 0.6046 V, 41.1 ps |
| prbs_errors, bits_compared | 0, 280 | 0, 280 | 0, 280 |
| energy_pj_bit | 8.850 | 11.020 | 13.885 |
| vctl - vref over each 5 ns from 0 (mV) | -0.5, -13.0, -13.5, -6.5, -8.1, -6.7, -6.4 | -0.9, -11.5, -10.6, -6.4, -9.3, -8.8, -10.1 | -0.3, -2.9, +1.8, +1.9, +2.7, +2.0, +3.1 |
| data phase at the detector over each 5 ns from 2.5 ns (UI) | 0.510, 0.508, 0.485, 0.475, 0.465, 0.448, 0.440 | 0.502, 0.489, 0.481, 0.483, 0.485, 0.484, 0.484 | 0.456, 0.399, 0.392, 0.390, 0.395, 0.393, 0.396 |
| wall time, whole bench | 21 min | 26 min (searches 2.5 min) | 28 min |

The landed tt run (50.5 ns, old start) had vctl - vref at -43, -28, -9 and -4 mV over 10 to 20, 20
to 30, 30 to 40 and 40 to 50 ns. Now vctl - vref sits within pattern-dependent swings of about 3 mV
of its settled value (about -9 mV at tt, -7 mV at slow, +2.5 mV at fast) from 5 to 10 ns on, and
the data's phase at tt and fast holds within 0.01 UI from 7.5 ns. The lock phase is not the eye
centre at every corner: about 0.48 UI at tt and 0.39 UI at fast (a static phase offset of the
detector and pump whose cause these runs do not show; open, a report item); at slow the phase still slides, by about 0.01 UI each
5 ns at the end of the run, towards about 0.42 UI (the slow corner's loop is the slowest, Icp R Kvco
being the lowest there), with the bits clean throughout.

## With the dividers' reset (after the merge)

The dividers now have a reset (rstdiv, held high through the operating point and released at 0.3 ns:
beryl/lane/lanedeck.py, item 8) and demux14 takes the one shared 1.25 GHz clock; the dividers' kicks are
gone. Runs of `python3 benches/lane.py --corner CORNER` with this start (the transistor term and VCO
searches for the codes; schematic, one thread each, three corners at once):

| | slow | tt | fast |
|---|---|---|---|
| open-loop runs | 5.0079 GHz at 0.5597 V | 5.0262 GHz at 0.6112 V, 5.0000 GHz at 0.5947 V | 5.0570 GHz at 0.6365 V, 5.0053 GHz at 0.6070 V |
| prbs_errors, bits_compared | 0, 280 | 0, 320 | 0, 320 |
| energy_pj_bit | 8.207 | 10.233 | 12.906 |
| vctl - vref over each 5 ns from 0 (mV) | -0.5, -12.9, -13.2, -6.2, -7.6, -6.1, -5.6 | -0.8, -11.4, -10.6, -6.4, -9.3, -8.8, -10.0 | -0.3, -2.4, +2.4, +2.5, +3.4, +2.5, +3.7 |
| wall time | 21 min | 23 min | 27 min |

One more attempt, on a copy: the slow corner with the dividers in reset but without the data-path hold
(HOLD_DATA = 0) failed its operating point again ("Transient op failed, timestep too small"). The
dividers' reset alone does not remove the balanced data latches' trouble, so the data-path hold stays:
a bench current between the CTLE's outputs, zero from 20 ps, standing in (as the VCO's hold does) for
the noise and first bits that resolve a real receiver's latches; it is not in the signal's path after
20 ps.
