# lane: no operating point under mismatch

What was seen: `signoff sim signoff/lane.toml lane --corner tt --samples 2` (review of the landed main):
both mismatch samples stopped before any bit with "Transient op failed, timestep too small" at the
operating point (sample 1 in its first open-loop run, sample 2 in its closed loop), at the CTLE's
cascode xlane.xctle.xqc1, after singular-matrix warnings in demux15, a railsw clamp and a detector
latch's reference resistor. CI's run of 2026-12-20 (three samples, the lock's prbs_errors_mismatch and
prbs_bits_mismatch rows) stopped the same way in lane_open1, each after its whole block
characterisation (about 20 minutes of two ngspice processes a sample under CI's load).

First cost cut (2026-12-21): the lane bench runs the whole lane's operating point first
(beryl.lane.lanebench.operating_point: the open-loop deck's start with mid-range codes, 20 ps of transient),
before the block simulations, so that a lane without one fails in a minute or two.

Second step (2026-12-21): the drawn blocks' parallel units are merged under mismatch too (beryl.kit's
note: one instance of m MOS units draws the mismatch of their sum, as the schematic's m does; the HBT's
area draw is then one for the group, more mismatch than the group's average). With it, seeds 1 and 2 of
the tt header (mos_tt_mismatch and the other _mismatch sections, `.option seed=N`) reach the whole lane's
operating point check in 81 s and 91 s; seed 3 does not (100 s, then "Transient op failed, timestep
too small" at xlane.xctle.xqc1).

What seed 3 does (scratch runs of the operating-point deck, 2026-12-21, /work/runs/mm3): as at the
nominal netlist, the direct Newton iteration meets a singular matrix (seed 3: the noise node of a demux15
output NMOS, n.xlane.xdm15.xo2n_5...#NOI; nominal: the centring DAC's gate node xdac.pg) and ngspice goes
to dynamic gmin stepping, which completes at the nominal netlist and seeds 1 and 2; at seed 3 it stops
with "The temperature limiting function received NaN" (an HBT's self-heating node), then true gmin
stepping, source stepping and the transient operating point fail. The HBTs' area draws at seed 3 lie
within 0.72 .. 1.29 (the kit's qarea, sigma 10 %), the MOS threshold draws within -52 .. +66 mV and the
mobility factors within 0.94 .. 1.06 (`show` of every instance): no parameter is out of the ordinary.

Attempts, none of which changes a circuit (each on seed 3's deck, the other options as the lane's):
1. The nominal operating point given back as a nodeset: the nominal netlist's operating point at the
   same corner and codes (every node of the whole lane, 5257 of them, from a run with `write all`) as
   .nodeset. Seed 3: still in dynamic gmin stepping after 20 minutes, stopped (no NaN met by then).
   Seeds 1 and 2, which converge without it in 81 and 91 s, had not converged after 6.5 minutes each,
   stopped: the nodeset makes the start slower, so it was taken out again.
2. Every node held by .ic at the nominal operating point: dynamic gmin stepping, not converged in 10
   minutes, stopped. With `uic` from those values: "Timestep too small" at the first time point (a VCO
   HBT).
3. Options: rshunt = 1e12 (with the nodeset; not converged in 10 minutes), gmin = 1e-9, gminsteps = 100
   (the NaN in spice3 gmin stepping, then source stepping failed), noopiter (the NaN in dynamic gmin
   stepping), itl1 = 1000 with the nodeset (with and without rshunt = 1e9: no result in 20 minutes),
   optran 1 1 1 10p 2n 0 and optran 0 0 0 5p 3n 1n (a supply ramp: the NaN at its first step).
4. The unmerged netlist (as signoff gives it): the NaN in dynamic gmin stepping as well.

What CI's run at e86d91c (2026-12-21, the three samples of the rows) then showed: each whole-lane deck
takes its own operating point, and under mismatch that search is a lottery in the pins' DC levels.
- seed 1: the check (mid-range codes) and both open-loop runs (the logic's codes: trim 15, centring code
  275, pump code 0) converge; the closed loop does not ("Transient op failed"). Its deck differs from the
  open-loop ones at DC only in the pump's code pins (the pull-in gear's code 3 from t = 0, the pump
  itself off, en = 0) and the coarse node's .ic. The same deck with the pump's code pins at the table's
  code 0 at DC, rising to the gear's code from 20 to 70 ps, converged (a scratch run of 20 ps, 113 s,
  /work/runs/s1cl); as it is, it failed again there.
- seed 2: the check converges; the first open-loop run, whose deck differs from the check's at DC only in
  the centring code (292 for the check's 256) and the coarse node's .ic by 0.2 mV, does not.
- seed 3: the check does not (above).
Seed 2's failing open-loop deck tried again (scratch runs of 20 ps, /work/runs/retry) with the Sparse
solver for KLU, the two start-up holds at 1.5 and 0.67 times their currents, rshunt = 1e9, gmin = 1e-11,
gminsteps = 20 and srcsteps = 20: "The temperature limiting function received NaN" in every one.

Cause: not found. The start (the holds of beryl/lane/lanedeck.py's items 1 to 9) leaves ngspice's operating
point search to gmin stepping at every netlist, and under mismatch one of its steps can go to NaN in an
HBT's thermal node; which pin levels that happens at follows no pattern seen here.

Taken after that run, as a second try for every netlist (beryl.lane.lanebench.closed_loop): when the closed
loop's operating point is not found, its deck again with the pump's code pins at DC at the open-loop runs'
level (the pump is off there, en = 0) and the gear's code from 20 ps, before en rises at 100 ps, which seed
1's scratch run above supports; a nominal lane, whose first try converges, is unchanged. It does not bring
seed 2: the centring code, the one difference of its failing deck, cannot be moved after the operating
point, since the VCO's centre filter (re 18.6 kohm, mce about 18 pF: 0.33 us) would take a microsecond to
follow it; nor seed 3, whose check fails.

What CI's run at a959e36 (2026-12-21) showed with the second try: seed 1's closed loop found its
operating point and ran its 39.5 ns, but did not lock. Its words, compared by hand afterwards with the
bench's own reader and comparison on that run's lane.raw: 51 errors in 280 bits; its data phase at the
detector ran through the whole period (0.27, 0.05, 0.85, 0.67, 0.50, 0.30, 0.13 UI after pdi's crossing
over successive 5 ns), a slip of about 18 MHz, vctl - vref between -13 and +31 mV. The bench printed no
figure for that sample: its reading of the settled phase (phase_error_ui) refused a data phase of
coherence 0.08 and failed it there, before the words' figures were printed. Mended after that run: a lane
that holds no one phase leaves out only sampling_phase_ui and phase_error_ui (a '#' line says why) and
prints prbs_errors and bits_compared (not yet run in a whole CI). Why the seed's loop does not
lock was not found (its detector's lock point is -0.022 UI from its eye centre, the nominal's +0.011; the
pump's UP / DN balance under the seed was not looked at).

State: prbs_errors_mismatch and prbs_bits_mismatch stay on signoff/pending; each seed is a failed sample
(never a skipped one): seed 3 at its check in about two minutes, seed 2 at its first open-loop run, seed 1
after its closed loop, which slips.

With the data path's cells drawn (CI at 86f4bc1, 2026-12-21: ctle, cml_latch, cml_xor and clkbuf as
their extraction, their parallel units merged, under mismatch too): seeds 1 and 2 fail the whole lane's
first operating-point check, and seed 3, which now passes it and its block simulations, fails its second
open-loop run's operating point; each in ngspice's gmin stepping as before. Nothing was tried on them in
this revision.

With the detector's samplers at 2.5 times cml_latch's tail and the detector decks at a 2 ps step (CI at
246773e, 2026-12-21): seed 1 fails the first check, seed 3 its first open-loop run's operating point,
and seed 2, which now passes its check and both open-loop runs, its closed loop's ("Transient op failed,
timestep too small" in each log). Nothing was tried on them in this revision either; the rows stay on
signoff/pending.

## Cause, found by bisection (2026-12-22)

What was done: seed 1's failing deck (the whole lane's first operating-point check, lane_op, as `signoff sim
signoff/lane.toml lane --corner tt --samples 3` wrote it at 5e5fb12: the drawn cells extracted, merged units)
made deterministic and then bisected, by scratch scripts whose steps beryl.mismatch.draws now holds (its listing
reader and alter writer, `python3 -m beryl.mismatch.draws bisect`; that committed command was not run again on
this deck for this note):
1. `listing e` of the deck under seed 1's header gives every instance's draw (1441 MOS: w, l, delvto,
   factuo; 511 npn13G2 after the merge: area; 349 resistors: nsmm_rsh, nsmm_w, nsmm_l; 69 cap_cmim:
   scale); written back as `alter` lines (7391 of them) before the analysis, the deck fails exactly as the
   seed's own (the NaN in dynamic gmin stepping, then "Transient op failed", trouble at xctle.x30), and the
   same with the header's seed changed to 7 (the two logs the same line for line): the sample no longer
   depends on the seed. With every draw at its nominal value it converges.
2. Each receiver block's draws alone (every other instance nominal), 34 runs: only the even demultiplexer,
   xdme, fails alone. Its fifteen latches alone: only xdme.xb1 (path B's first latch, the one sampling on
   ck's falling edge). Its eleven devices alone: none fails; all but one, ten runs: only leaving out
   xqx1 passes; xqx1 with each other device: only xqx1 with xqx2 fails.
So two draws take the lane's operating point away: the cross-coupled pair of xdme.xb1, areas 0.835 (xqx1)
and 1.191 (xqx2), about 9 mV of Vbe apart. At the solution that latch is transparent (ck25, from xd25 held in
reset, high: its clock pair steers the tail to the tracking pair) and its cross pair nearly off (ckn 0.30 V
under ckp); b1p - b1n = +0.306 V following ev, and every node of the latch, the demultiplexer and the
lane is within a fraction of a mV of the nominal solution with xqx1's draw alone (which converges). The
solution is there and unique; what breaks is ngspice's path to it: dynamic gmin stepping, which every
lane netlist needs (the direct Newton iteration meets a singular matrix at once), loads every node, so that
on its way the clocks lose their decisiveness and the lane's holding latches pass their folds; which
draws make a fold stop the continuation follows no circuit property here (a quarter of every draw of seed 1,
scaled from the nominal, failed as well; the nominal netlist and seeds 2 and 3 come through the check by the
same search). The NaN that every log shows (the temperature limiting function in an HBT's self-heating
node) is met in the nominal netlist's converging search too, and is not what decides.

Attempt 4 (circuit), not taken: the VCO's four tail cascodes have their bases on vdd, a stiff rail with
nothing that limits their current when an emitter is pulled down (as gmin stepping does): with a 500 ohm
rppd and a 150 fF cap_cmim from vdd in their place (a scratch copy of the merged netlist) seed 1 failed the
same way and the NaN was still there: not the cause.

## Fix: the start that silicon has (beryl/lane/lanestart.py)

No operating point of the whole lane is solved any more, for the nominal lane and every sample alike: the
supplies and the logic's pins ramp from zero over 1 ns (`tran ... uic`), the bias networks (bias, lpf, cp,
tune, centre_dac, the VCO's bias and filter nodes and the receiver's nets between them, whose time constants
of 60 ns to 2 us a power-up in silicon settles before the logic's first step) are held by bench presets at
the operating point of the same netlist with only those blocks in it (a circuit with one solution, at the
lane's own draws under a sample: beryl.mismatch.draws) and released by 2.2 ns, the ring and the data path are kicked
during the ramp, the dividers held in reset and the pump off, and every figure's time counts from 2.5 ns.
The bench transmitter is DC-coupled about the receiver's own common mode (the 10 nF of AC coupling would hold
a charge the start can't set). First checks on seed 1's frozen deck: the start ran through (97 s for 4 ns)
where the operating point had failed; with presets of 20 ohm the coarse node, whose 13 pF to vdd takes 16 mA
while vdd ramps, ended 52 mV off its preset (0.565 V for 0.513 V) and vref 8 mV: the presets are 1 ohm since,
held to 1.8 ns, and every preset node is then within 1 mV of its value at the release but the pump's
error-amplifier nodes, which follow their real inputs within a ns. The lane bench's first run is now this start with mid-range codes (start_check), about
100 s at tt under load.

Result (signoff sim signoff/lane.toml lane --corner tt --samples 3, 2026-12-22, at 56d252f: the drawn cells
extracted, MOS units merged and HBT units their own instances under a seed): the nominal lane and all three
seeds start, train and carry PRBS7 without error through their closed loops, 0 errors in 280 bits each
(seeds 1, 2, 3: the logic's codes trim 15 / 15 / 14, centre 293 / 296 / 285, pump 0; the lane's own VCO at
those codes 5.093 / 4.987 / 4.963 GHz in the first open-loop run, since the block decks draw another sample
of the seed than the lane's, so a second open-loop run set the coarse node's start, 5.001 / 4.999 / 5.000
GHz; energy 14.62 / 14.74 / 14.62 pJ/bit). prbs_errors_mismatch and prbs_bits_mismatch left
signoff/pending; CI's run is in the README.
