# The two-lane slice

One reference loop shared by two lanes, trained in turn by the two-lane logic (rtl/beryl_logic2.sv): what is
shared, the logic, the bench and its results. The whole CI run's figures are the README's results table; each
figure here names the run that made it.

![the two-lane slice at tt](lanes2-tt.png)

The specification's later work is a second lane sharing the reference loop: links between accelerators are
several lanes wide, and a lane with its own frequency-acquisition loop pays for it in power and area. The
slice (circuits/lanes2.spice) holds two receiver lanes, a and b, each everything of the single lane but its
reference loop (lanerx, circuits/lanerx.spice: pads, termination and its calibration, bias, CTLE, detector,
pump, loop node, tuning, centring DAC, VCO, clock buffers, ckhalf, dividers, demultiplexers, word clock),
and one reference loop shared between them: refsel, a CML 2:1 selection of the two lanes' Q clocks, one
div40 and one PFD against the 125 MHz reference. The single lane (circuits/lane.spice) is now lanerx and
its own div40 and PFD: the same circuit, one level deeper, with its ports, rows and verdicts unchanged.

```
 rxp_a/rxn_a - lanerx a -- q_a_0..39, clk250_a            rxp_b/rxn_b - lanerx b -- q_b_0..39, clk250_b
                  | ckq_a (Q clock)                                         | ckq_b
                  +------------------> refsel (sel) <-----------------------+
                                          | (the selected lane's Q clock, 5 GHz)
                                        div40 (refoff, rstref) - pfd <- refclk 125 MHz -> up, dn
 logic (rtl/beryl_logic2.sv, 125 MHz): two beryl_lanectl (each lane's codes, pump, lock detect on its own
 word clock, PRBS checker) and the arbiter: sel, refoff, rstref; each lane's trim, code, icp, en, rstdiv, half, idle
```

What is shared, and why (the header of circuits/lanes2.spice): the frequency acquisition, which a lane
needs only between its power-up and the handover and again after a lost lock, so one loop serves both in
turn; and the supplies (one vcc, one vdd). Not shared: each lane's bias (its vref is the return of its own
loop node: shared, one lane's pump current would move the other's VCO), its termination calibration (each
termination has its own mismatch) and its rail switches (each lane idles on its own). refsel keeps both
input pairs on and steers the deselected one into vcc, so a lane's clock buffer sees the same load
selected or not: the lane that carries data is not disturbed when the other is selected. A first cut in
ckhalf's way (the deselected tail off) halved the deselected input's 5 GHz current and let a deselected
lane's clock through at -37 dB (docs/failures/refsel-deselected-lane-load.md); the sheet's notes give the
sizes and their reasons.

| refsel (schematic, `make bench B=refsel`, 2026-12-21) | tt | slow | fast |
|---|---|---|---|
| yp swing, single-ended peak to peak, V (clkbuf's ckq: 0.31 / 0.27 / 0.36) | 0.32 | 0.28 | 0.36 |
| yp mean, V (level C) | 1.56 | 1.50 | 1.65 |
| delay, lane's input to output, ps | 14.3 | 19.2 | 11.0 |
| a deselected lane's clock at the output, dB under the selected swing | -61.1 | -56.5 | -62.8 |
| input's 5 GHz current, deselected over selected | 1.004 | 1.002 | 1.005 |
| vcc current, mA | 2.09 | 1.78 | 2.49 |
| largest Vce / Vbc, V (1.6 / +0.4) | 1.35 / 0.22 | 1.30 / 0.16 | 1.43 / 0.25 |

The logic (rtl/beryl_logic2.sv). Each lane is one beryl_lanectl, the single lane's logic (beryl_logic is
one of them with its own loop, grant its loop's power controller's ready) with the shared loop's request and
grant, so each lane's
registers, calibration, acquisition, pump code, lock detect and PRBS checker are its own. A lane asks for
the loop (beryl_seq's req) from
the end of its power-up wait through PFDWAIT, calibration and acquisition; it waits for the grant at the end of PWRUP
(its dividers held) and in ACQ (acquisition not run and ACQ's time-out not counting), so a lane under
acquisition always counts its own VCO. The arbiter gives the free loop to a lane that asks (both asking:
the one not served last, lane a first), sets sel, waits 8 cycles for refsel and div40 to settle, grants, and
frees the loop when the lane stops asking. Lock detect in LOCK, WAKELOCK and DATA counts the lane's own
word clock (beryl_wordmon: clk250 / 2 at full rate, clk250 at half rate, the VCO / 40 as fdiv is, in Gray
code into clk's domain) in place of the PFD's dn edges, so the lane not holding the loop keeps its lock
detect. The shared div40's CML sits on a rail switch of its own (refoff, circuits/lanes2.spice's header).
The shared loop's power (beryl_refpwr, as in the single lane, issue 25): refoff (div40's rail switch
open) and rstref (div40 held in reset) are high whenever neither lane asks; when either asks, refoff falls,
rstref 8 cycles later and the arbiter's grant is let through 8 cycles after that, so a lane asking while the
loop powers up is held until it is up and then served; once both lanes are handed over the loop is off
again (until issue 25 rstref fell with the first lane's release of its dividers and the loop ran
throughout). Bad input:
a code written for a lane (TRIM_OVR, CODE_OVR, ICP_OVR) while it holds the shared loop, and any access at
lane index 3, are refused with a flag (the slice's FLAGS2 register and the refused pins); a grant that
arrives while a lane is not asking is ignored and flagged (the lane's FLAGS[11]); two lanes asking at once
(both started on one edge by the slice's START2) are served in turn, never both. The register map is
beryl_logic2.sv's header.

The bench (signoff/lanes2.toml, bench lanes2, benches/lanes2.py): the corner's stated set (the lane
bench's, tests/cases/lane_CORNER.json, which the model bench holds to its block simulations; until this
revision the bench ran the term, vco and loop decks itself, the same figures to every digit), the
two-lane logic on the model (beryl.logic.analog2.Slice: two lanes'
models and the shared loop's; the RTL in Icarus under cocotb, lane a's data 300 ppm fast and lane b's 300
ppm slow), its four cases (beryl.logic.logiccases2: both cold starts; lane a's acquisition that can't succeed,
its VCO short of 5 GHz, while lane b comes up after it; lane a re-acquired after a lost lock while lane b
carries data; both lanes asking at once, twice), then the whole slice as transistors at tt with the codes of the cold starts: each lane
through its own channel, lane a's transmitter at +300 ppm, lane b's at -300 ppm and a quarter UI late,
both lanes' words compared, each lane started as the single lane is (beryl/lane/lanedeck.py's start
procedure, on its own receiver). Slow and fast are `make lanes2-corners`, outside CI, with their results in
sweeps/results/.

Results (`signoff sim signoff/lanes2.toml lanes2 --corner CORNER`, 2026-12-22, the circuits and benches as
committed with these figures; the drawn cells as extracted, the other blocks schematics; the
logic on the model of the same run's block simulations; slow and fast are `make lanes2-corners`, recorded
in sweeps/results/):

| lanes2 | tt | slow | fast | row (at tt) |
|---|---|---|---|---|
| logic cases, failures (L) | 3, 0 | 3, 0 | 3, 0 | lanes2_training (at most 0): met |
| PRBS7 errors, both lanes summed (T, X) | 0 | 0 | 0 | lanes2_prbs_errors (at most 0): met |
| bits compared, the lane with fewer (T, X; short runs, no error rate) | 320 | 280 | 320 | lanes2_prbs_bits (at least 254): met |
| energy of the slice over 2 x 10 Gb/s, pJ/bit (T, X) | 14.211 (284.2 mW) | 11.494 (229.9 mW) | 17.778 (355.6 mW) | lanes2_energy (at most 20): met |
| data phase at the detector, lane a / lane b, UI after pdi's crossing | 0.380 / 0.616 | 0.395 / 0.672 | 0.383 / 0.599 | |

At tt the logic brings both lanes up in 696 us, the loop serving lane a, then lane b (each lane trim 15,
centre 289, pump 0, the model's best; 1045 80-bit words each, 0 errors); with lane a's VCO short of
5 GHz, lane a times out to FAIL with its acquisition flags and never raises en, and lane b comes up after
it; with lane a re-acquired after a lost lock (seen in 3696 cycles, the loop granted 8 cycles later,
data again after 45 240 cycles, 0.36 ms), lane b stays in data, 49 357 words (3.9 Mbit) counted across it
with 0 errors and its model's phase in the eye; a code written for lane a while it held the loop and an
access at lane index 3 are refused and flagged, a code for lane b is taken. In the transistor slice each
lane's words were aligned and compared at once (8 words each at tt, from 11.2 ns); lane b, started a
quarter UI late, pulls in over the first 15 ns (docs/lanes2-tt.png), and the two lanes sit on either side
of the eye centre by their static phase error at +-300 ppm. A first run of the slice had no operating
point: the supplies were last in its long port list, past the 1008 characters of a .subckt line that
ngspice's parameter pass reads, and inside the slice vdd became a node named {vdd}
(docs/failures/lanes2-operating-point.md); the supplies now come first, and a test holds every circuit's
ports that share a parameter's name within 1000 characters.

What the sharing saves. Device area (`python3 -m beryl.views.devarea`: the devices' own area, MOS gates,
resistor and MIM bodies, summed through every level; a layout is several times it): one lane's reference
loop is div40 2562 um2 (70 HBT emitters), the PFD 7.5 um2 and div40's rail switch (railsw, refoff) 5003
um2 (3600 um2 of it the switch's MIM decoupling, as on the lane's other switched rails, which carry 8 mA to
div40's 4.2 mA); refsel is 423 um2 (35 emitters). Two single lanes hold 207 298 um2 of devices, the slice
200 148 um2 (2026-12-23, with ckhalf's rail switch in each lane): the shared loop saves 7150 um2 (3.4 %), one
div40, PFD and rail switch less and one refsel more (the count before it: 192 577 and 185 427 um2; 182 571
and 180 424 um2 before div40's rail switch). Power at tt, transistors: the slice 284.2 mW (14.211 pJ/bit over
20 Gb/s, above), two single lanes 289.4 mW (14.473 pJ/bit each at 10 Gb/s, the lane bench of the same
netlists): 5.2 mW (1.8 %) less, as the block decks predict (div40 10.79 mW and the PFD 0.05 mW less, refsel
5.2 mW more: 5.6 mW, docs/block-benches.md). Small, since a lane's reference loop is a small part of it;
the rest of each lane (its clock recovery, data path and demultiplexers) is what a lane needs of its own.
These power figures are from before the shared div40 got its rail switch; the slice's bench now runs with
the shared loop off (refoff = 1, both lanes handed over) and has not been run since.

What is not modelled: the supplies are the bench's ideal sources, one vcc and one vdd for both lanes and
the shared loop, so no supply or ground impedance, no package, no coupling through a shared rail or the
substrate between the two lanes' VCOs (which run 600 ppm apart in the bench: a coupling would pull them);
no wire between the lanes but the estimated ckq routes to refsel (20 fF a side) and refsel to div40
(15 fF a side).
