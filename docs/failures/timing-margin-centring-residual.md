# The timing margin at tt and fast depends on where the centring DAC's grid falls against 5 GHz

Seen: the DAC with larger units (docs/failures/centre_dac-monotonic-mismatch.md, attempt 2) changed no
block of the loop, the detector or the eye, yet the model's timing margin fell from 0.2081 / 0.2241 /
0.2060 UI to 0.1975 / 0.2198 / 0.1873 at tt / slow / fast (the row: at least 0.2). Its currents moved the
VCO's frequency at each code by a fraction of a step, and the centring code that the acquisition chooses
(the nearest to 5 GHz) then left the VCO 1.71 / 0.44 / 3.19 MHz below 5 GHz instead of 1.00 / 0.93 / 3.58
MHz above it.

Cause: the loop is type 1 (its DC gain raised M + 1 times by the coarse path), so the residual r = f_code -
5 GHz of the chosen code adds a static phase error -r / g, g = Kf (M + 1) R Icp Kpd, to the 300 ppm's, on
top of the detector's lock point (+0.013 UI from the eye's centre at tt and fast). The residual is anything
within half a step of the DAC, and the margin row holds only for part of that range. On the stated sets of
the landed design (beryl.model: loop.static_error_ui and budget.margin_ui, the residual swept over +-half
a step; a scratch computation, 2026-12-24):

| corner | DAC step | g | margin >= 0.2 for r in | worst margin over +-half a step | r of the code chosen |
|---|---|---|---|---|---|
| tt | 5.67 MHz | 2.31e8 Hz/UI | -0.87 .. +2.84 MHz | 0.1915 UI | +1.00 MHz |
| slow | 3.38 MHz | 2.34e8 Hz/UI | -1.69 .. +1.69 MHz (all of it) | 0.2128 UI | +0.93 MHz |
| fast | 8.06 MHz | 2.99e8 Hz/UI | +0.66 .. +4.03 MHz | 0.1843 UI | +3.58 MHz |

So at tt and fast the row is met at the corner's simulated grid, not for every residual that silicon's
spread of the same corner would give: a part at tt with its grid half a step away would read 0.19 UI.

Fix: not made. The residual's window is narrower than the step at fast (3.4 MHz of 8.1), so no rule of
choosing the code holds it; what would: the detector's lock point at the eye's centre (the +0.013 UI is
a third of tt's window), a finer DAC step at fast (a tenth bit, or a smaller unit current with its range
kept by xmo), or a larger coarse-path gain M, which divides the residual's error without moving the
bandwidth (Rhee et al., Section III.3: M's bound from the loop's stability). Until then the margin row's
figure at each corner is the simulated grid's, and the DAC's attempt 2 waits for it.

What the margin's room is (the stated sets of the landed design, tests/cases/lane_CORNER.json, through
beryl.model.evaluate and budget.margin_ui with the detector's lock point swept and both signs of the 300 ppm
kept; a scratch computation, 2026-12-24): the eye's half width at the sampler is 0.425 / 0.426 / 0.422 UI at
tt / slow / fast, and Q(1e-12) times the random jitter takes 0.204 / 0.178 / 0.209 UI of it (rj 0.0290 /
0.0253 / 0.0297 UI rms, the ring's own noise through 1 - H against the transmitter's stated 1 ps). So the
row is met for lock points in -0.0095 .. +0.0200 UI at tt, -0.0355 .. +0.0460 at slow and only +0.0075 ..
+0.0225 at fast (best 0.2149 / 0.2410 / 0.2078 UI), against the lock points 0.0123 / 0.0224 / 0.0132 that
the schematic pump gives. The fast corner's window is 15 mUI wide; what takes the room is the random
jitter, and the row's margin is the ring's phase noise (vco_phase_noise_1mhz, -75 to -77 dBc/Hz against
the stretch row's -85) more than any one code or pump.
