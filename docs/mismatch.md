# Mismatch

How signoff draws mismatch, the lane's and the benches' samples, and the offsets by cause. The whole CI run's
figures are the README's results table; each figure here names the run that made it.

![the detector's and the clock's 30 seeds at tt](mismatch-tt.png)

signoff runs the benches of the mismatch rows on its fixed seeds at tt: the header's kit sections in their
_mismatch variants with `.option seed=N`, so that each MOS, HBT, resistor and capacitor instance draws its
own mismatch. The kit's HBT mismatch is an area factor of sigma 10 % on every npn13G2 instance, whatever
its emitter size (sg13g2_hbt_mod_mismatch.lib: qarea), about 2.5 mV of Vbe a device, so only parallel
instances average it. Under a seed beryl.kit merges the drawn blocks' parallel MOS units (one instance of m
units draws the mismatch of their sum, as the schematic's m does) and leaves every npn13G2 unit an instance
of its own (a merged group of m units drew one area, sqrt(m) times the sigma of the m units' average that a
layout gives); the merged netlist's first line says so. A bench given a seed whose header loads no
_mismatch section fails. ngspice draws an instance's mismatch in the order of the deck, so a block deck at
seed N is another sample than the whole lane's at seed N: the lane's start presets take the lane's own
draws (beryl.mismatch.draws), and the lane's open-loop runs correct the coarse node's start for the lane's own
VCO.

**Why the lane did not start** (docs/failures/lane-mismatch-operating-point.md). Seed 1's failing deck,
made deterministic (every instance's draw written back as an `alter` line: 7391 of them; the deck then
fails alike under any seed's header), and bisected, the draws of half the instances at a time set back to
nominal: of the receiver's blocks only the even demultiplexer fails alone, of its fifteen latches only
xdme.xb1, and of its devices only the cross-coupled pair xqx1 with xqx2 (areas 0.835 and 1.191). The
operating point is there and unique; what broke was ngspice's path to it, the dynamic gmin stepping that
every whole-lane netlist needed: on its way a transparent latch's nearly-off cross pair passed a fold.
No circuit change removes that (a quarter of every draw failed too; the VCO's cascode bases behind a
resistor did not help).

**The start that silicon has** (beryl/lane/lanestart.py), for the nominal lane and every seed alike: no
whole-lane operating point is solved; the supplies and the logic's pins ramp from zero over 1 ns (`tran
... uic`), the bias networks (bias, cp, lpf, tune, centre_dac, the VCO's bias side and the receiver's nets
between them, whose time constants of 60 ns to 2 us a power-up settles long before the logic's first
step) are held at the operating point of a deck with only those blocks in it (one solution; under a seed
with the lane's own draws) and released by 2.2 ns, the ring and the data path are kicked during the ramp,
the dividers held in reset and the pump off, and every figure's time counts from 2.5 ns.

**The lane on three seeds** (prbs_errors_mismatch, prbs_bits_mismatch; binding, met): the lane bench on
each seed, the transistor lane from the power-up start through pads and channel.

| sample (tt) | codes the logic found: trim, centre, pump | the lane's VCO at that code (first open-loop run, then with the coarse start) | errors / bits | energy, pJ/bit | sampling phase, UI |
|---|---|---|---|---|---|
| nominal | 15, 289, 0 | 5.0037 GHz | 0 / 283 | 10.661 | +0.0702 |
| seed 1 | 15, 289, 0 | 5.0470, then 5.0000 GHz | 0 / 289 | 10.733 | +0.0676 |
| seed 2 | 15, 289, 0 | 4.9497, then 4.9994 GHz | 0 / 283 | 10.547 | +0.0821 |
| seed 3 | 15, 289, 0 | 4.9300, then 4.9991 GHz | 0 / 277 | 10.688 | +0.0995 |

Transistors with the drawn cells extracted (T, X: vco, tune, ctle, cml_latch, cml_xor, clkbuf, lpf and
centre_dac); CI's run at 76f793d (`.ci/run` on a clean clone, 2026-12-24). The drawn DAC's extraction moved
the kit's draws, so these are other samples of the three seeds than before it
(docs/failures/lane-mismatch-samples-rerolled-by-extraction.md); seeds 1 and 3 ran at steps of up to 2.5 ps
after their first open-loop run stopped at 3 ps (at 2.80 and 1.00 ns of the deck, beryl.lane.lanedeck's
run_stepped). Every sample trains on the stated tt set (docs/training.md, step 1), so its codes are the
nominal's, and its own open-loop runs set its start. The bits compared are those sent from the logic's DATA
state on (8 ns). Before the DAC and lpf were drawn, CI's run at 2af3e02 (2026-12-23) gave 0 errors in 279 /
275 / 283 / 277 bits on the nominal lane and the three seeds. At 56d252f (`signoff sim signoff/lane.toml lane --corner tt --samples 3`, 2026-12-22), where each seed's
codes still came from its own block simulations (another sample of the seed than the lane's, so the first
open-loop run was off by up to 93 MHz), seeds 1, 2 and 3 gave 0 errors in 280 bits each with the codes
(15, 293, 0), (15, 296, 0) and (14, 285, 0). Short runs that prove no low error rate.

**Ten more seeds** (`make lane-seeds`: `signoff sim signoff/lane.toml lane --corner tt --samples 10 --seed
2`, outside CI): its first run (2026-12-22, at 81180dc) was stopped before any sample ended,
to leave the machine to CI: no record yet.

**The offsets by cause** (beryl/mismatch/sensitivity.py, `make sensitivity`: each instance's draw moved alone by one
sigma on the detector bench's deck at tt, every other draw at the nominal value, on signoff's cells with
cml_latch and cml_xor extracted; 205 instances, at 397b853's design). The lock point's variance, ranked:

| rank | instance | draw (one sigma) | lock point moves, UI | share |
|---|---|---|---|---|
| 1 | x1.xls.xs1.xqs (level shifter sink) | area +10 % | +0.0362 | 30.4 % |
| 2 | x1.xls.xs2.xqs | area +10 % | -0.0349 | 28.2 % |
| 3 | x1.xls.xs4.xqs | area +10 % | +0.0194 | 8.7 % |
| 4 | x1.xls.xs3.xqs | area +10 % | -0.0163 | 6.1 % |
| 5 | xcp.xsa1 (pump's steering pair) | delvto 4.4 mV | -0.0116 | 3.1 % |
| 6 | xcp.xsa2 (pump's steering pair) | delvto 4.4 mV | +0.0100 | 2.3 % |
| 7 | xcp.xta0 (pump tail) | delvto 1.8 mV | -0.0090 | 1.9 % |
| 8 | x1.xls.xs1.xqd | area +10 % | -0.0079 | 1.4 % |
| 9 | x1.xls.xs2.xqd | area +10 % | +0.0077 | 1.4 % |
| 10 | x1.xls.xs1.xqf | area +10 % | -0.0073 | 1.2 % |

Their root-sum-square over all 205 instances is 0.0657 UI against the 30 seeds' sigma of 0.0537 UI at that
design (beryl.mismatch.sensitivity check on the same seeds: the linear prediction from each seed's own draws gives
0.0534 UI, correlation 0.91). The level shifters' four sinks, each one Nx=4 instance, held 73 % of the
variance: each is now four Nx=1 units in parallel, as a layout draws them (circuits/hogge_pd.spice; a leg
alone at tt, slow and fast: supply current within 0.2 %, rising edge within 0.4 ps). By block the rest
is the level shifters' other devices, the pump's steering pair and tail, the XORs and the latches. The
drawn cells' HBTs (cml_latch, cml_xor, clkbuf) are extracted as units already, each its own instance
under mismatch since be86499; their placement was not changed to common-centroid in this revision, and
the kit's mismatch model draws each instance at random with no gradient across a cell, so no figure here
would show a placement.

The clock's duty-cycle error by cause was run on 72 of its 195 instances (the resistors, capacitors and
the bias and tune MOS, before the run was stopped): none moves it by more than 0.0007 UI; its HBTs, the
ring's and clkbuf's, were not reached. What the HBT units did: the clock bench's 30 seeds at tt with each
drawn unit its own instance against the same seeds merged (be86499 against 8bc411e): I-to-Q 3 sigma
12.9 to 8.2 deg, cki's duty-cycle error 3 sigma 0.092 to 0.074 UI (sigma times three).

`signoff sim signoff/lane.toml detector` and `clock --corner tt --samples 30` at the commits named (the
runs beryl.mismatch.sensitivity's records name); CI's run of the final state gives the rows their figures.

| Figure (transistors, tt, 30 seeds) | mean | sigma | 3 sigma | limit (stretch) |
|---|---|---|---|---|
| detector: lock point (hogge_pd and cp, PRBS5 data), UI; 397b853, the sinks one Nx=4 instance each | -0.0023 | 0.0537 | 0.161 | 0.03: missed |
| the same, affbcc8, the sinks four Nx=1 units each (29 of 30 seeds: seed 9's zero lay below the bench's three phases, about -0.14 UI off; the bench now runs one more phase there) | +0.0031 | 0.0477 | 0.143 | 0.03: missed |
| the same, CI's run at 2af3e02 (30 of 30 seeds; each seed's lock point on the detector bench's axis, not less the nominal's +0.0758, so the mean is not near 0) | +0.0983 | 0.0351 | 0.105 | 0.03: missed |
| clock: I-to-Q phase error at clkbuf's outputs, deg; 8bc411e, the drawn units merged under mismatch | | 4.31 | 12.9 | 2: missed |
| the same, be86499, each HBT unit its own instance | -0.10 | 2.75 | 8.24 | 2: missed |
| the same, CI's run at 2af3e02 (each seed's error itself, not less the nominal's) | -3.26 | 2.75 | 8.24 | 2: missed |
| clock: cki's duty-cycle error, the odd bits' instant against the even ones', UI; 8bc411e | | 0.0307 | 0.092 | 0.03: missed |
| the same, be86499 | +0.0027 | 0.0245 | 0.074 | 0.03: missed |
| the same, CI's run at 2af3e02 | -0.0073 | 0.0245 | 0.0736 | 0.03: missed |

**Trims at bring-up, where sizing cannot reach the target.** Each remaining device's share is a few per
cent; halving the lock point's sigma again would take four times the units everywhere in the detector and
the pump. A designer gives the receiver two trims that the logic sets at bring-up (proposed, not built):
- the lock point: a signed current DAC on the pump's output (vctl), an LSB of about 1 % of the pump
  code's Icp, which moves the lock point by I / (Icp Kpd), about 0.013 UI an LSB at Kpd 0.78 Icp/UI,
  five bits for +-0.2 UI; calibrated from the data itself: with the loop locked on PRBS7 the logic steps
  the trim and counts the PRBS checker's errors at each step with the CTLE's gain stepped down until
  errors appear, finds the two codes at which the error count rises (the eye's two edges as the loop
  holds the clock) and sets the trim halfway;
- cki's duty cycle: a signed current into clkbuf's cki pair's emitters (the same DAC), calibrated from
  the clock itself: cki_p - cki_n through an RC low-pass to sa_comp (the StrongARM that the termination's
  calibration already has), whose sign steps a successive approximation of the trim code, as the
  termination's is stepped (rtl/beryl_termcal.sv), to the code at which the low-passed difference crosses
  zero (50 % duty).
The quadrature error needs none here: ckq clocks only div40 and a matched dummy inside hogge_pd, so it moves
no sampling instant.

**The budget at tt** (the datasheet's timing budget): the margin at tt, 0.2023 UI (model, on the transistor
block simulations with the drawn cells extracted, the ring's base noise in; CI's run at 2af3e02, the same
figure as 56d252f's), less the quadrature sum of the two mismatch terms that move a sampling instant, the
lock point's 0.105 UI and cki's duty-cycle error's 0.0736 UI at three sigma (the same run's 30 seeds),
leaves 0.2023 - 0.129 = 0.074 UI for a part at three sigma: short of the 0.1 UI aimed at (0.041 UI with
affbcc8's 29 seeds, 0.143 UI for the lock point). The trims above are what would close it.
