# charac: the ring's tails, 2qI in a transient against their measured noise as quasi-static FM

What was seen: the model bench's ring transient used to inject a white 2qI current into each of the
VCO's four tail nets (a shot-noise guess for the cascoded mirrors) and read the ring's period jitter.
beryl/charac/vconoise.py now measures each tail's frequency gain at the lock point and the tails' own noise
(.noise of the VCO with its pins fed by ideal currents, a probe in each cascode's collector lead). At tt
(`signoff sim signoff/lane.toml model --corner tt`, vco and tune extracted, 2026-12-20):

- each tail moves the ring by about 8.6 MHz/uA (tia +8.65, tla -8.72, tib +8.47, tlb -8.63 MHz/uA from
  -+5 uA): the input and latch tails pull opposite ways, as the fine and coarse currents' split
  between them is what tunes the ring (the fine pin's gain from these and the fine mirror's 14/8 and
  10/8 ratios is -8.97 MHz/uA, against -8.31 measured at the pin);
- the tails' noise as quasi-static FM is 9.1e4 Hz^2/Hz at 10 MHz (9.5e7 at 1 kHz, flicker), 2.2 times
  what 2qI in each tail would give through the same gains (4.2e4): the references x and y (rppd into
  diodes, mirrored up to 22:6 into the tails) give 72 % of it at 10 MHz, the VCO's own pin mirrors 15 %,
  the tail mirrors 12 %, the cascodes under 1 % (a cascode fed by a current source passes its emitter
  current: its own collector shot noise is not in the tail current);
- the tails' jitter at the sampler is 0.0499 UI (references 0.0425, pin mirrors 0.0190, tail mirrors
  0.0177, cascodes 0.0015), the output nodes' 0.0577 and the pins' 0.0387: rj 0.0861 UI against 0.0855
  with the 2qI transient, margin -0.342 against -0.337 UI, L(1 MHz) -66.9 against -67.9 dBc/Hz.

That the two readings land close is partly chance, and partly a second effect the quasi-static reading
leaves out. Scratch runs at tt with the same decks (beryl.charac.vcosearch's lock deck, extracted VCO):

1. A 5 uA sinusoid into tia at 100, 400 and 1000 MHz: FM of 8.55, 8.55 and 8.01 MHz/uA. The gain is
   quasi-static over the span the budget integrates.
2. The old transient with the four 2qI tail sources alone (x5, 109 periods): 608 fs rms period jitter,
   where the same white currents through the quasi-static gains give 410 fs. The ring turns tail noise
   near 2 f0 into phase noise as well: a 5 uA tone at 2 f0 + 400 MHz into tia gave 7.8 MHz/uA of FM at
   about 400 MHz (near the quasi-static 8.55), one at f0 + 400 MHz 0.83 MHz/uA. So white tail noise
   counts about 1.2 to 1.6 times more than its quasi-static part, from the sidebands of 2 f0.
3. The tails' .noise at the DC operating point run on to 30 GHz: their current noise weighted by the
   gains is 2.9e4 Hz^2/Hz at 10 GHz, 0.31 of the level at 10 MHz (the references' noise is filtered by
   their gate capacitance; the cascodes' share rises to 64 % at 12.6 GHz). The model bench's log gives
   this reading at every corner: 0.31 / 0.45 / 0.25 of the 10 MHz level at tt / slow / fast.

Cause: the 2qI guess put the wrong noise in (too little at low frequency, where the references
dominate, and a white level that also converted near 2 f0); the quasi-static reading takes the right
noise but not its conversion near 2 f0.

First fix (the revision before this one): the budget took the tails' measured spectrum as
quasi-static FM (every tail's gain and the split by device group printed), the transient kept the
output nodes alone, and the part near 2 f0 was left out and stated, with the log's reading of the tails'
weighted noise near 2 f0 (2 x 0.8 x 2.9e4 = 4.7e4 Hz^2/Hz of white FM estimated at tt from items 2 and 3).

Fix: beryl/charac/vconoise.py measures the conversion and the budget takes it (its module docstring has the
decks; beryl/model/budget.py the formula and its assumptions):

- each tail's conversion gain K2_t, complex, from four short transients of the lock deck (5 ns, a
  2.5 uA bench tone at 2 f0 + 400 MHz or 2 f0 - 400 MHz into tia or tla alone), read from the ring's
  crossings by a fit in the tone's phase less twice the ring's, so that every tail's gain has the ring's
  own phase as its reference. Stage b's tails take stage a's negated: scratch runs of all four at tt,
  slow and fast (the same deck, 2026-12-20) gave stage b within 2.3 % in magnitude and 180 -+ 6 degrees in
  phase. At tt the input tails convert 8.02 / 8.42 MHz/uA (upper / lower sideband) against their
  quasi-static 8.65, the latch tails 4.74 / 5.33 against 8.71 (model bench run below);
- the tails' .noise runs on over 2 f0 -+ 1 GHz (81 points) with each sideband's complex-weighted sum of
  the tails' currents, so the correlated parts keep their signs and phases (stage b's tails switch half
  a period of 2 f0 after stage a's, so a noise current common to both stages' tails cancels in this
  part), and the budget folds both sidebands onto the offset: S_f,tails = S_f,qs + S_w2,upper(2 f0 + f)
  + S_w2,lower(2 f0 - f). At tt S_w2 at 2 f0 is 3.25e4 (upper) and 3.75e4 (lower) Hz^2/Hz, so the
  conversion adds 7.0e4 Hz^2/Hz of white FM at low offsets, 0.77 of the quasi-static level at 10 MHz
  (the first fix's estimate: 4.7e4).

Two traps met on the way. A 5 uA tone pulled the ring by about 4 MHz towards half the tone's frequency
(super-harmonic injection; 20 MHz at 10 uA), left a fit residual forty times that at 2.5 uA (114 against
2.6 fs) and read up to 1 % lower: the bench uses 2.5 uA (modulation index 0.03 to 0.06), and a reading
whose index is above 0.15 or whose residual is above a tenth of its modulation fails. The weighted
outputs at 1 V a Hz left the .noise deck with no operating point
(docs/failures/charac-noise-weighted-outputs-operating-point.md).

Checks (scratch runs, tt, 2026-12-20): the gain moves smoothly with the tone's frequency (tla 6.2, 5.7,
5.3, 5.1 MHz/uA at 8, 9, 9.6, 9.8 GHz and 4.9, 4.7, 4.3, 3.6 at 10.2, 10.4, 11, 12 GHz; tia 8.5, 8.5, 8.4
and 8.0, 7.6, 6.7 at 8, 9, 9.6 and 10.4, 11, 12 GHz), so the sum of the sidebands' squares at -+ 400 MHz
stands for the small offsets to second order. The old transient with white 2qI sources in the four tails
alone, run twice more for 61 ns with seeds of their own (x5 and x2.5: 603.7 and 622.0 fs over 298 and 299
periods) and with item 2's run, 612 +- 16 fs rms period jitter over 706 periods; quasi-static plus
conversion with the measured gains predicts 610 fs (4.19e4 + 5.10e4 Hz^2/Hz), the quasi-static part alone
409 fs. The long runs' frequency noise between 30 and 300 MHz, where the budget's weight lies, is 1.1e5
and 0.84e5 Hz^2/Hz (16 bins each) against the predicted 9.3e4. So the formula holds the white-source
transient within its statistics, and what it leaves out (the conversion near f0 and near 4 f0 and above,
the gains' change over the offsets) is within them too.

Model bench, vco and tune extracted, 2026-12-20 (`signoff sim signoff/lane.toml model --corner C --out
/work/runs/noise2/model_C`), against the quasi-static-only figures of the revision before
(docs/failures/model-timing-margin-vco-noise.md):

| corner | tails, UI (quasi-static / near 2 f0) | rj_rms_ui | margin_ui | L(1 MHz) dBc/Hz | margin_half_ui |
|---|---|---|---|---|---|
| tt | 0.0499 -> 0.0649 (0.0499 / 0.0415) | 0.0861 -> 0.0956 | -0.342 -> -0.408 | -66.9 -> -66.2 | +0.068 -> +0.036 |
| slow | 0.0354 -> 0.0497 (0.0354 / 0.0348) | 0.0662 -> 0.0748 | -0.090 -> -0.151 | -68.2 -> -67.4 | +0.174 -> +0.141 |
| fast | 0.0504 -> 0.0635 (0.0504 / 0.0386) | 0.0873 -> 0.0954 | -0.353 -> -0.410 | -65.7 -> -65.1 | -0.037 -> -0.069 |

Near 2 f0 the tails' jitter comes from the cascodes (tt / slow / fast: 0.0338 / 0.0307 / 0.0292 UI),
the tail mirrors (0.0197 / 0.0135 / 0.0206) and the VCO's pin mirrors (0.0138 / 0.0093 / 0.0145); the
references' share, 0.0425 of the quasi-static part at tt, is 0.0002 there (their gates' capacitance
filters them). A redesign that filters the references leaves the near-2 f0 part as the tails' floor:
0.042 UI at tt, more than the filtered references' quasi-static remainder.
