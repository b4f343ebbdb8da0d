# lane: no operating point under mismatch

What was seen: `signoff sim signoff/lane.toml lane --corner tt --samples 2` (review of the landed main):
both mismatch samples stopped before any bit with "Transient op failed, timestep too small" at the
operating point (sample 1 in its first open-loop run, sample 2 in its closed loop), at the CTLE's
cascode xlane.xctle.xqc1, after singular-matrix warnings in demux15, a railsw clamp and a detector
latch's reference resistor. CI's run of 2026-12-20 (three samples, the lock's prbs_errors_mismatch and
prbs_bits_mismatch rows) stopped the same way in lane_open1, each after its whole block
characterisation (about 20 minutes of two ngspice processes a sample under CI's load).

First cost cut (2026-12-21): the lane bench runs the whole lane's operating point first
(beryl.lanebench.operating_point: the open-loop deck's start with mid-range codes, 20 ps of transient),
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

Cause: not found. The start (the holds of beryl/lanedeck.py's items 1 to 9) leaves ngspice's operating
point search to gmin stepping at every netlist, and under mismatch one of its steps can go to NaN in an
HBT's thermal node; which pin levels that happens at follows no pattern seen here.

Taken after that run, as a second try for every netlist (beryl.lanebench.closed_loop): when the closed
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
