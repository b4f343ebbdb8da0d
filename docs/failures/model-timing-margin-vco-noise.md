# model: timing margin below 0.2 UI at every corner, from the VCO's noise

What was seen: benches/model.py at tt, slow and fast (parameters from transistor block simulations,
run of 2026-12-19) gives margin_ui = -0.24 (tt), -0.17 (slow), -0.20 (fast) against the row's 0.2 UI;
the peak-distortion eye at the CTLE output is wide (edges -0.42 .. +0.43 UI at 20 mV about 0 V at tt),
the lock point sits within 0.04 UI of the detector's eye centre and the static error at 300 ppm is under
0.13 UI, but the random jitter at the sampler is 0.066 to 0.082 UI rms (7.03 x that is 0.47 to 0.58 UI).

Cause: the ring VCO's own noise and the noise of the currents into its pins, high-passed by 1 - H at a
7.8 to 10.5 MHz loop bandwidth. At tt: the ring's white noise (seeded transient, output-node shot and
load noise and tail shot noise) gives 0.88 ps rms period jitter (L(1 MHz) about -69 dBc/Hz), 0.072 UI at
the sampler; the pins' noise (.noise: tune's fine and coarse cores and mirrors, centre_dac, bias, the
idle pump and the lpf's resistor; the VCO turns pin current into 7.6 MHz/uA, 15 MHz/uA at the DAC's pin)
gives 0.038 UI; the stated 1 ps transmitter jitter 0.010 UI. Meeting 0.2 UI at tt needs rj near
0.018 UI, about 5 times less VCO jitter (14 dB less phase noise) at this bandwidth; the widest bandwidth
the limits allow (12 MHz) buys a factor of 1.2.

Fix: open. What would move it: a quieter oscillator (an LC VCO, or a ring with much more current and
swing and no regenerative latch in the delay stage), low-pass filtering of the coarse path's and the
DAC's output currents at the VCO's pins (tune's coarse core sits after its RC, so its own noise reaches
the pin unfiltered), and a wider loop within 12 MHz. The half-speed mode (5 Gb/s, a note) keeps +0.11 UI
at tt.

## Where attempts 2 and 3 stand

Attempts 2 and 3 were made on the revision before the VCO's fine current went into both tails
(vco-kvco-spread-extracted.md, attempt 2), and they are not in this revision: the lag branch changes the
lpf, the model, charac, the wake model, the logic bench's analog side and the lane deck, and the whole
run that would land them (with the half-speed path, the idle switches and the new fine current) was not
made in the session that made them. They are kept outside main for the next. This revision's figures are
those of signoff/pending's timing_margin row.

## Attempt 2: the static phase error (lpf lag branch)

Breakdown first (model bench at tt, `signoff sim signoff/lane.toml model --corner tt`, vco and tune
extracted, at 139b638, 2026-12-20): margin -0.349 UI; eye -0.424 .. +0.428 UI; sampling phase -0.146 UI
(lock +0.009, static error -0.155 UI at -300 ppm: the centring code leaves the VCO 21 MHz above 5 GHz); Q rj
= 7.03 x 0.0892 = 0.627 UI, whose variance is the ring's white noise 75 % (0.0774 UI), the pins 24 % (0.0433
UI), the transmitter 1 % (0.0100 UI). The pins per device (the model bench's noise deck run again with
ngspice's per-device output noise, each weighted by |1 - H|^2 / f^2 at full rate): tune 66 % (the coarse
PMOS mirror's diode 25 %, tune's reference diode 16 %, the coarse core's vref-side tail sink 15 %, the
coarse mirror's output 5 %), centre_dac 34 % (its reference diode 21 %, bit 5's sources 7 %, the always-on
sources 3 %, its reference resistor 2 %); pump, lpf resistor, bias and the VCO's pin mirrors under 0.1 %
each. Slow and fast: -0.113 and -0.289 UI, rj 0.067 and 0.091 UI, static -0.023 and +0.075 UI.

Why a static error: the loop is type 1 (vctl - vref = R i), so holding the VCO df off its free-running
frequency takes a mean pump current, hence a phase error df / (Kvco_fine (M+1) R Icp Kpd); the DAC's step
(33 to 63 MHz) leaves up to half a step. Change: the lpf's resistor reaches vref through a lag branch, rppd
64 kohm parallel cap_cmim 455 pF (336 units of 30 x 30 um, about 0.3 mm^2): DC resistance about 20 R, so the
static error falls about 20 times, while the node is R again above the zero 1 / (2 pi R C2) (88 to 132 kHz
over the corners). The capacitor is set by the peaking: the coarse path's doublet already gives 0.54 to 0.83
dB, and the model alone (the branch's nominal values put into the breakdown runs' parameter sets) gives, for
the half-speed mode at fast (the binding case), 1.12 dB with 200 pF, 1.03 with 300, 0.98 with 400. The
model, charac (a four-element fit of the node's measured Z), the wake loop and the logic bench's analog side
take the branch; the lane deck's closed-loop run starts it at vref. lpf has no layout.

Model bench, vco and tune extracted, 2026-12-20 (`signoff sim signoff/lane.toml model --corner C`):

| corner | margin_ui | rj_rms_ui (ring / pins) | static UI | jtf_bw full / half MHz | peak full / half dB |
|---|---|---|---|---|---|
| tt | -0.349 -> -0.211 | 0.0892 -> 0.0906 (0.0786 / 0.0439) | -0.155 -> -0.008 | 8.07 / 9.01 -> 7.90 / 8.79 | 0.75 / 0.69 -> 0.89 / 0.82 |
| slow | -0.113 -> -0.097 | 0.0673 -> 0.0682 (0.0582 / 0.0342) | -0.023 -> -0.001 | 10.24 / 7.91 -> 9.89 / 7.69 | 0.54 / 0.65 -> 0.63 / 0.77 |
| fast | -0.289 -> -0.228 | 0.0911 -> 0.0923 (0.0825 / 0.0400) | +0.075 -> +0.004 | 11.23 / 8.74 -> 10.96 / 8.58 | 0.69 / 0.83 -> 0.81 / 0.99 |

Part of the bandwidths' fall is the measurement: the fit's R (3216 ohm at tt) is the node's resistance above
150 kHz, where tune's low-pass resistor loads it; the old |Z(1 kHz)| read 3308 ohm. rj rises by about 1 %
with the peaking. The half-speed mode's margin (a note) falls (tt +0.154 -> +0.125 UI): its detector's lock
point (+0.049 UI at tt) had been offset by the static error. The signoff logic and fault benches were not
run on it (the logic bench on stated sets and the lane bench: attempt 3 (a)). Not in this revision (above): it
removes the static term at every corner.

## Attempt 3: less ring and pin noise

(a) centre_dac: its reference diode reaches the sources' gates through 100 kohm rppd with 21.7 pF of
cap_cmim to vdd (73 kHz). In this type-1 loop a pin's white frequency noise counts up to the loop bandwidth,
so the corner must sit far below it. Model bench, vco and tune extracted, with attempt 2, 2026-12-20:

| corner | margin_ui | rj_rms_ui (ring / pins) | jtf_bw full / half MHz | peak full / half dB |
|---|---|---|---|---|
| tt | -0.211 -> -0.195 | 0.0906 -> 0.0881 (0.0786 / 0.0385) | 7.90 / 8.79 | 0.89 / 0.82 |
| slow | -0.097 -> -0.076 | 0.0682 -> 0.0654 (0.0582 / 0.0280) | 9.89 / 7.69 | 0.63 / 0.77 |
| fast | -0.228 -> -0.220 | 0.0923 -> 0.0912 (0.0827 / 0.0373) | 10.96 / 8.58 | 0.81 / 0.99 |

Not drawn; not in this revision. The logic bench (`python3 benches/logic.py --stated`, its stated sets given
the lag branch the model bench fitted at each corner, in a copy of that revision) ran its 14 cases with 0
failures on the model. The lane bench at tt with attempts 2 and 3 (a) (`signoff sim signoff/lane.toml lane --corner tt`,
vco and tune extracted, 2026-12-20): prbs_errors 0 in 320 bits, model_eye_agreement 0.26 %, energy 10.23
pJ/bit (the README's whole CI run at 53d92d7: 0, 320, 0.31 %, 10.23). Its first run stopped at the second
open-loop run, whose operating point was not found with the lag branch's .ic in the deck; the same deck
without it passed, so the .ic now stands in the closed-loop run alone (there it starts vctl - vref at -0.3
mV, where the operating point alone put it at -4.9 mV). At fast and slow (the same command, --corner fast,
slow): 0 in 320 bits, 0.74 %, 12.90 pJ/bit, and 0 in 280 bits, 3.09 %, 8.21 pJ/bit (the CI run: 0 and 1.15
%, 0 and 2.92 %). The signoff logic bench and the fault check were not run.

(b) The ring at twice the current and the same swing (schematic only; not kept): every ring device
doubled (pairs and cascodes Nx=2, loads m=2 at half the resistance, references, tails and the pin mirrors'
outputs m doubled, so the pins' frequency gains stay), plus 30 fF of cap_cmim (4.45 um square) on each of
ip, in, qp, qn, the fixed load the doubled devices no longer carry (without it the ring ran at 5.66 GHz at
code 0). charac's ring noise sizing took the m=2 load. vcc current at lock 1.97 -> 3.94 mA at tt: +4.9 mW,
+0.49 pJ/bit. Swing 0.336 V at tt, 0.264 slow, 0.410 fast (0.339 and 0.413 on the unchanged schematic at tt
and fast, the extracted cell 0.310 and 0.383: the doubled ring keeps the swing). Ring period jitter at tt
(the charac ring deck on the schematics): 990 -> 668 fs. Model bench with --schematic (vco and tune as
schematics), with attempt 2 and (a), 2026-12-20 (`signoff sim signoff/lane.toml model --corner C
--schematic`, in a copy of that revision whose circuits/vco.spice was edited directly, not through the sheet):

| corner | margin_ui | rj_rms_ui (ring / pins) | jtf_bw full / half MHz | peak full / half dB |
|---|---|---|---|---|
| tt | -0.047 | 0.0670 (0.0536 / 0.0390) | 8.22 / 9.15 | 0.87 / 0.79 |
| slow | +0.028 | 0.0508 (0.0406 / 0.0288) | 10.75 / 8.33 | 0.59 / 0.73 |
| fast | -0.052 | 0.0660 (0.0533 / 0.0376) | 11.26 / 8.81 | 0.80 / 0.98 |

For comparison at tt, attempt 2 on the unchanged schematic ring (its vco and noise parts measured on the
schematics, the rest from the attempt-2 run): -0.208 UI, rj 0.0902. The vco and tune are drawn, so (b) would
need layout/vco.tcl redrawn; it was not kept.

## What the row needs

With attempts 2 and 3 (a) (vco and tune extracted) the row read -0.195 / -0.076 / -0.220 UI (tt /
slow / fast), rj 0.088 / 0.065 / 0.091 UI. At tt, with the static error gone (sampling phase +0.005 UI) and
the eye at -0.424 .. +0.428 UI, 0.2 UI needs Q rj <= 0.224 UI, rj <= 0.032 UI rms: the best figure (attempt
3, -0.047 UI at tt, -0.052 at fast) has 0.067, about twice that. The transmitter's stated 1 ps takes 0.010,
so the VCO may give about 0.030 UI, against 0.054 (ring) and 0.039 (pins) in attempt 3: the ring's noise
power must fall about 5 times more (a ring of about ten times today's current, some 44 mW more, +4.4 pJ/bit,
if the swing can't grow; or an LC VCO), and the pins' about 4 times: the tune's coarse core and mirror
(their noise reaches the pin unfiltered behind the low-pass) and its reference, which needs tune's low-pass
moved behind its coarse V-to-I, and its redraw. One more point, on the model: the ring at four times the
current (as (b), loads m=4, 90 fF a node; vcc 7.88 mA at tt, +14.8 mW, +1.5 pJ/bit; ring period jitter 462
fs, the charac ring deck on the schematics), its vco and noise parts put into attempt 3's tt parameter set,
gives +0.040 UI, rj 0.055 (ring 0.037, pins 0.039): the pins then lead, and with no ring noise at all they
alone would hold the margin near +0.14 UI.

## The VCO's noise measured again (the tails as quasi-static FM)

Not an attempt at the row: the measurement changed. beryl/charac/vconoise.py now takes the ring's four tail
currents from a .noise of the VCO's own references, mirrors and cascodes, each weighted by its measured
frequency gain, in place of the transient's 2qI guess, and splits the jitter by part, device group and
block (docs/failures/charac-noise-tails-near-2f0.md: what it leaves out near 2 f0). Model bench, vco and
tune extracted, 2026-12-20 (`signoff sim signoff/lane.toml model --corner C`, the circuits of this
revision; "before" is the README's whole run at 6f0412c and, for the split at tt, the model bench run of
the revision before this change):

| corner | margin_ui | rj_rms_ui | VCO: ring's output nodes / tails / pins, UI | L(1 MHz) dBc/Hz | margin_half_ui |
|---|---|---|---|---|---|
| tt | -0.337 -> -0.342 | 0.0855 -> 0.0861 | 0.0577 / 0.0499 / 0.0387 (ring 0.0755 with 2qI tails, pins 0.0387) | -67.9 -> -66.9 | +0.069 -> +0.068 |
| slow | -0.076 -> -0.090 | 0.0642 -> 0.0662 | 0.0461 / 0.0354 / 0.0300 | -68.2 | +0.174 |
| fast | -0.384 -> -0.353 | 0.0917 -> 0.0873 | 0.0601 / 0.0504 / 0.0369 | -65.7 | -0.037 |

The tails by device group (tt / slow / fast, UI): references 0.0425 / 0.0297 / 0.0433, the VCO's pin
mirrors 0.0190 / 0.0145 / 0.0186, tail mirrors 0.0177 / 0.0127 / 0.0179, cascodes 0.0015 / 0.0018 /
0.0011. The pins by block: tune 0.0313 / 0.0216 / 0.0322, centre_dac 0.0228 / 0.0207 / 0.0180, the pump,
the lpf, bias and the VCO's own devices under 0.001 each. So the ring's tails come mostly from its two
references (rppd into diodes, unfiltered, mirrored up to 22:6): a filter on the references' gates (as
attempt 3 (a) did for centre_dac) is the next cheap step on the tails' part, which is 34 % of the VCO's
jitter power at tt.

## The tails' conversion near 2 f0 (measured)

Not an attempt at the row: the measurement grew. beryl/charac/vconoise.py now also measures each tail's
conversion gain for a tone near 2 f0 and the tails' noise there, and the budget takes S_f,tails =
quasi-static + near 2 f0 (docs/failures/charac-noise-tails-near-2f0.md: the method, its check against the
white-source transient, and the table by corner). Model bench, vco and tune extracted, 2026-12-20
(`signoff sim signoff/lane.toml model --corner C`): margin_ui -0.408 / -0.151 / -0.410 UI (tt / slow /
fast), rj 0.0956 / 0.0748 / 0.0954 UI, the tails 0.0649 / 0.0497 / 0.0635 UI (near 2 f0 0.0415 / 0.0348 /
0.0386, mostly the cascodes and tail mirrors), L(1 MHz) -66.2 / -67.4 / -65.1 dBc/Hz, margin_half_ui
+0.036 / +0.141 / -0.069 UI. The ring's share of the VCO's jitter power at tt is now 83 %; filtering the
references' gates leaves the tails near 2 f0 (0.042 UI at tt) as their floor, so the tails' part can't
fall below about 0.05 UI at tt (with the tail mirrors' and pin mirrors' quasi-static part) without
cascodes and tail mirrors that are quieter near 10 GHz.


## Attempt 4: the VCO, its tuning and the centring step redesigned for noise (this revision)

What changed (each block's sheet and layout script give its reasons): the ring at about 7.7 times its
stage current at the same swing (loads of about 64 ohm, pairs as m=3 units, cascodes m=6, vcc 14.2 mA at
tt, +30 mW, +3.0 pJ/bit), one filtered reference for its fixed tails and an RC-filtered gate on its
centre pin's mirror; tune's coarse RC moved behind its coarse V-to-I (onto the output mirror's gate vcg,
tau 1.83 us), so the coarse core's and mirror's noise is filtered too, and its sink bias filtered;
centre_dac at nine bits with its reference filtered (tau 0.42 us), the logic's acquisition over nine
bits; vco and tune redrawn (DRC 0, LVS match). The model's noise as measured by beryl/charac/vconoise.py (the
tails as quasi-static FM and near 2 f0, the pins by block). The output-node period jitter fell from 734
to 223 fs at tt (extracted).

Model bench, vco and tune extracted, 2026-12-20/21 (`signoff sim signoff/lane.toml model --corner C
--samples 0`, runs /work/runs/m2 with the earlier pump codes and /work/runs/m3 with the half-unit pump):

| corner | margin_ui (m2) | rj (m2) | jtf_bw_full (m2) | margin_ui (m3) | rj (m3) | jtf_bw_full (m3) | L(1 MHz) |
|---|---|---|---|---|---|---|---|
| tt | +0.2020 | 0.0287 | 9.03 MHz, code 0 | +0.1951 | 0.0284 | 9.21 MHz, code 0 | -76.4 dBc/Hz |
| slow | +0.2276 | 0.0222 | 14.40 MHz, code 1 | +0.2079 | 0.0241 | 11.33 MHz, code 1 | -77.7 dBc/Hz |
| fast | +0.2029 | 0.0294 | 10.37 MHz, code 0 | +0.1995 | 0.0284 | 11.26 MHz, code 0 | -75.6 dBc/Hz |

The ring's part of the jitter at tt (m3): output nodes 0.0169 UI, tails 0.0157 (quasi-static 0.0082, near
2 f0 0.0133, mostly the cascodes), pins 0.0133 (centre_dac and tune about 0.010 each), transmitter 0.010
(stated). So the noise now meets the row with little to spare at every corner, and two things decide
it at the edge:

- The loop's bandwidth at slow: with the earlier pump codes (1, 2, 3, 4 units) slow's code 1 gave 14.4
  MHz (above the 12 MHz row) and code 0 7.1 MHz (margin 0.180, no wake within 2 us). The pump's codes are
  now 2, 3, 5, 6 half units (cp's sheet), code 1 at 1.47 times code 0, and slow's code 1 gives 11.3 MHz.
- The detector's lock point: the first half units (2.3u, pair B 1.525u) moved the DN/UP ratio at the
  detector bench's code 1 from 0.638 to 0.649 at tt (the narrow units' current per um differs), and the
  full-rate lock point by +0.009 UI at tt and +0.012 UI at fast, which the right eye edge took from the
  margin (m3's 0.195 and 0.1995). Pair B's half units at 1.5u put the ratio back at 0.636 to 0.647 (cp's
  operating point at code 1, tt / slow / fast); the whole run's figures are those under Results.

What the row's remaining spread is: the lock point sits -0.047 UI (slow) to +0.018 UI (tt) from the
detector bench's eye centre and the static error at +300 ppm adds +0.013 to +0.015 UI; with the sampling
phase at the eye's centre every corner would keep about 0.02 UI more.
