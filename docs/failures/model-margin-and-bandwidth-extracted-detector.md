# model: the timing margin (tt, slow) and the slow corner's loop bandwidth lost with the data path drawn

What was seen: with ctle, cml_latch, cml_xor and clkbuf drawn and simulated as their extraction (the
lane configuration's model bench, `signoff sim signoff/lane.toml model --corner C`, 2026-12-21), the
model's timing margin is 0.1656 / 0.1881 / 0.2100 UI (tt / slow / fast) against 0.2076 / 0.2142 / 0.2076
with the schematics (CI at a959e36), and the full-rate jitter-transfer bandwidth at slow is 12.11 MHz
against the row's 12 (11.41 before); tt and fast stay inside (9.92, 11.53 MHz). The transistor lane is not
what moved: it carried PRBS7 without error at tt and fast on the extraction (0 errors in 320 bits each),
and its sampling phase on the detector bench's axis moved from +0.085 to +0.081 UI at tt.

Cause, the margin: the model places the sampling instant at the detector's lock point less the centre of
the detector's own samplers' eye (the widest run of clock phases at which the retimed bits are all right).
At tt the lock point stayed (the detector bench's three-phase balance: +0.0705 UI on its axis with the
schematics and their estimates, +0.0676 with cml_latch and cml_xor extracted), but the samplers' eye
edge moved by about +0.04 UI: at a clock phase of -0.375 UI the samplers get 0 of 126 bits wrong on the
schematics and 28 of 126 on the extraction (-0.4375 UI: 47 wrong in both). With only cml_xor extracted
17 are wrong there, with only cml_latch 0; the cells that the samplers (hogge_pd_latch, a schematic in
hogge_pd) drive, the error XOR's inputs and the next latches' data pairs, carry their drawn terminal and
wire capacitance now (the XOR's a input 3.61 fF on ap, 1.93 fF on an, which the schematic had as none),
and the samplers' outputs track the data more slowly before each hold. On the model's 0.125 UI grid the
eye's centre went from +0.0625 to +0.125 UI, so the model's lock point relative to it went from about
+0.01 to -0.055 UI (tt) and -0.062 UI (slow), and the sampling phase at -300 ppm to -0.066 / -0.072 UI
from the data eye's best phase (+0.047 UI). The scratch runs above were `benches/detector.py` and the
charac detector deck at the phases named, on netlists that take each cell either from the extraction
or from the schematic of e8e8cbd (with its estimates), at tt.

Cause, the bandwidth at slow: the detector's gain at the lock point grew with the extraction (Kpd
0.7675 Icp/UI at slow, the pump at the table's code 1, 33.5 uA), and the loop's bandwidth with it.

Attempts:
1. The error XOR's a input balanced (layout/cml_xor.tcl redrawn in a scratch copy: ap 2.94 fF, an 2.92
   fF, its outputs 0.2 fF lighter, DRC and LVS clean): at -0.375 UI the samplers still got 28 of 126 bits
   wrong (the same as before it). Not in main: the imbalance is not what moves the samplers; their load
   is.
2. Faster samplers: hogge_pd_latch's tail 1.25 times (Nx=16 to Nx=10 m=2, 1.08 mA) with its loads at
   w = 2.5 um (284 ohm, the same 0.30 V swing), in a scratch copy of hogge_pd. At tt the samplers' eye
   edge moved back past the schematics' (28 of 126 wrong at -0.4375 UI, 20 at -0.40625, 0 at -0.375;
   the schematics: 47 at -0.4375, 0 at -0.375), the lock point +0.0726 UI, and the model bench gave
   margin 0.2114 UI, bandwidth 9.30 MHz, wake 0.356 us at tt (`signoff sim ... model --corner tt` in the
   scratch copy, 2026-12-21). At fast its detector deck stopped ("Timestep too small" in a level
   shifter's sink, x1.xls.xs4.xqs, at 7.8 ns; with Nx=20 in place of Nx=10 m=2 the same at tt), and
   slow was stopped before it ended. Not in main.
3. Attempt 2 with the detector deck's tolerance tightened (reltol 4e-3 to 1e-3; the same scratch copy):
   the model bench gave margin 0.2114 / 0.2323 UI and full-rate bandwidth 9.30 / 11.46 MHz at tt / slow
   (both rows met there; lock +0.0135 / +0.0237 UI from the samplers' eye centre, wake 0.356 / 0.056 us),
   but at fast the detector's second chunk stopped at the same level shifter's time step (4.3 ns). On
   that chunk's deck alone, trtol = 1, reltol 3e-4 and xmu = 0.4 stopped the same way (at 2.1, 1.5 and
   0.3 ns) and a maximum step of 2 ps in place of 5 ps ran it through. The sink (hogge_pd_leg's xqs,
   Nx=4, its collector the level shifter's output into the pump's gates) is where ngspice's step
   collapses; the same stop ended one mismatch seed's detector deck in CI at 86f4bc1 (seed 29), with the
   samplers as in main. With both (reltol 1e-3 and a 2 ps maximum step in beryl.charac's detector deck,
   the samplers as in attempt 2), the model bench ran at every corner (`signoff sim signoff/lane.toml
   model --corner C` in the scratch copy, 2026-12-21): margin 0.2170 / 0.2334 / 0.2143 UI, full-rate
   bandwidth 9.79 / 11.43 / 11.08 MHz, peaking 0.53 / 0.36 / 0.63 dB, wake 0.30 / 0.10 / 0.38 us (tt /
   slow / fast): every model row met. Not in main: the whole transistor lane at every corner on it, the
   logic bench and a whole CI run were not made in the session that made it. The changes, for the next:
   hogge_pd_latch's xqtail Nx=16 to Nx=10 m=2 and its loads xrl1, xrl2 w=2e-6 to 2.5e-6 (circuits/
   hogge_pd.spice); beryl.charac.detector.detector_deck's `.options reltol=4e-3` to 1e-3 and its `tran 1p STOP 0
   5p` to `0 2p`.

Fix: attempt 3, in main (circuits/hogge_pd.spice's hogge_pd_latch, beryl.charac.detector.detector_deck). Its runs
there, 2026-12-21, on the drawn cells as extracted (`signoff sim signoff/lane.toml BENCH --corner C`, one
bench a corner): the model bench, margin 0.2169 / 0.2334 / 0.2143 UI, full-rate bandwidth 9.79 / 11.43 /
11.08 MHz, peaking 0.53 / 0.36 / 0.63 dB, wake 0.30 / 0.10 / 0.38 us (tt / slow / fast), the lock point
+0.012 / +0.023 / +0.013 UI from the samplers' eye centre; the lane bench, PRBS7 0 errors in 320 / 280 /
320 bits (transistors; a short run, no error rate), eye agreement 1.98 / 3.10 / 0.62 %, energy 14.47 /
11.70 / 18.11 pJ/bit (+0.10 pJ/bit at tt: the two samplers' extra 0.22 mA each from vcc); the logic bench
0 failures of 15 cases; the detector bench's 30 mismatch seeds all ran at every corner (the lock point's
3 sigma 0.161 / 0.181 / 0.153 UI; in CI at 86f4bc1 one seed's deck had stopped in the same level shifter). Both
rows left signoff/pending, and the loop-filter fault is held to the full-rate bandwidth row again.
