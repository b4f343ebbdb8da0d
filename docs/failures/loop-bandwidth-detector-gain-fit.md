# The jitter transfer's bandwidth over 12 MHz at slow and fast once Kpd is the slope at the lock point

Seen: the model's full-rate jitter-transfer bandwidth was 10.33 / 11.96 / 11.74 MHz at tt / slow / fast
(CI's run at 9b7f255), slow 0.3 % under the row's 12 MHz. A phase scan of the detector about its lock
point read a steeper characteristic there than the gain the model took.

Cause: the model bench took Kpd as the least-squares slope of the detector bench's characteristic (mean
pump current per UP current against phase) over the grid points within 0.2 UI of the lock point, on a
0.125 UI grid. A jitter transfer is a small-signal figure: jitter of small amplitude moves the detector
about its lock point, where the loop sees the characteristic's slope. The characteristic is not straight
over +-0.2 UI (at slow 0.80 per UI on the two segments below +0.0625 UI, 0.66 above), and with the lock
points at +0.022 / +0.013 UI from the eye centre the window left out the grid point below the lock point
at slow and fast (by 0.010 and 0.0007 UI) and took the two above it: the fit read the bent side alone,
0.730 against 0.798 at slow, 0.719 against 0.771 at fast.

Step 1, the bench (beryl/charac/detector.py, beryl/charac/corner.py): the detector runs its 0.125 UI grid
(the eye and the whole characteristic), then every multiple of 1/32 UI within 0.1 UI of the lock point
that grid gives, again until every fine phase about the lock point found is run; Kpd is the slope between
the two fine phases that bracket the lock point, and the lock point is interpolated between them. The
model bench prints kpd_span_ui, the bracket's width (the project's row detector_gain_at_lock in
signoff/lane.toml, at most 0.05 UI). On the same circuits (`signoff sim signoff/lane.toml model --corner
C`, 2026-12-25, vco, tune, lpf, centre_dac and the data path's cells extracted):

| | tt | slow | fast |
|---|---|---|---|
| Kpd full rate, fit over +-0.2 UI (Icp/UI) | 0.751 | 0.730 | 0.719 |
| Kpd full rate, slope at the lock point | 0.782 | 0.795 | 0.770 |
| lock point, full rate (UI from the eye centre) | +0.0107 | +0.0212 | +0.0124 |
| jtf_bw_full (MHz, row 4 to 12) | 10.76 | 13.14 | 12.57 |
| jtf_bw_half (MHz) | 10.98 | 9.39 | 10.69 |
| timing_margin (UI, row at least 0.2) | 0.2131 | 0.2267 | 0.2090 |

so jtf_bw_full fails at slow and fast as the circuits stood.

Step 2, the fix at the cause, the loop's gain at its crossover. A scratch study on step 1's parameter
sets (beryl.model.evaluate with one parameter scaled at a time, 2026-12-25) weighed the three gains the
bandwidth is made of against the timing margin, which the ring's phase noise already holds near its row
(Q(1e-12) times the random jitter takes 0.17 to 0.19 UI of an eye half 0.42 UI wide), since a lower
bandwidth tracks less of the VCO's noise:
- the fine path's gain alone (the coarse path kept, so the DC gain and the static error barely move):
  at 0.85 of it the fast corner's bandwidth 10.84 MHz, its peaking 0.70 dB (0.53), margin 0.1951 UI;
  the proportional path falls against the coarse one and the peaking rises with it;
- the pump's current or the loop resistor (both paths, the static error up as 1 / R): at 0.85 the fast
  corner 10.6 to 10.7 MHz, 0.60 dB, margin 0.193 to 0.194 UI; at tt 0.876 of R gave 0.2007 UI.
Each cut that puts slow and fast under 12 MHz with the drawn pump's 3 to 6.5 % of room takes the fast
corner's margin under 0.2 UI. The room is in where the loop samples: the full-rate lock point sat
+0.0107 / +0.0212 / +0.0124 UI late of the detector's eye centre and the +300 ppm case's static error
adds +0.010 to +0.012 UI, so the sampling phase was 0.02 to 0.03 UI late of the eye's middle at every
corner (the eye from the pulse response is centred within 0.004 UI of the recovered phase's zero).
The pump's DN weighting sets the lock point: a smaller k puts it earlier.

The fix:
- lpf: the loop resistor rppd l=11u (was 12.6u): 2.90 / 3.22 / 2.60 kohm at tt / slow / fast, 0.876 of
  before; the ripple pole with the pump and tune on the node 207 / 186 / 230 MHz (the drawn cell as
  extracted, signoff/loop.toml's lpf bench).
- cp: pair B's tail units and their series switches, and the bleed's units, w=1.45u (was 1.5u): k = 0.60
  (the cp bench at code 1: 0.602 / 0.596 / 0.610), which moved the full-rate lock point 0.015 UI earlier
  and the half-rate one 0.022 UI (the detector and pump deck, schematic, at slow and fast). benches/cp.sp
  holds the mismatch row to k = 0.60: 0.41 / 0.72 / 1.88 % on the drawn pump as extracted (at most 3).
- layout/lpf.tcl and layout/cp.tcl redrawn: DRC no violation and LVS matched in signoff/loop.toml
  (lpf 102.83 um2).

On the fix (`signoff sim signoff/lane.toml model --corner C`, 2026-12-25, the model's figures):

| | tt | slow | fast | row |
|---|---|---|---|---|
| lock point, full rate (UI from the eye centre) | -0.0039 | +0.0064 | -0.0026 | |
| Kpd full rate (Icp/UI) | 0.802 | 0.795 | 0.779 | |
| jtf_bw_full (MHz) | 9.60 | 11.27 | 11.07 | 4 to 12 |
| jtf_peak_full (dB) | 0.49 | 0.35 | 0.58 | under 1 |
| jtf_bw_half (MHz) | 9.38 | 8.05 | 9.35 | 4 to 12 |
| jtf_peak_half (dB) | 0.50 | 0.45 | 0.66 | under 1 |
| timing_margin (UI) | 0.2180 | 0.2313 | 0.2131 | at least 0.2 |
| rj (UI rms) | 0.0285 | 0.0250 | 0.0289 | |
| margin_half (UI) | 0.340 | 0.342 | 0.315 | |
| wake (us) | 0.46 | 0.39 | 0.41 | |

With the drawn pump's currents (2.8 % more at code 0, 3.6 % at code 1, 5.3 % at code 2, its tt figures) and
the bandwidth scaled with the current, the full-rate bandwidth would stand near 11.7 MHz at slow and 11.4 at
fast, and the half-rate one at fast near 9.9 MHz.

The transistor lane on the fix, trained on the stated sets written from those runs (`signoff sim
signoff/lane.toml lane --corner C`, 2026-12-25; a short run that proves no low error rate): 0 errors in
283 / 273 / 263 bits at tt / slow / fast, and in 277 to 289 bits on each of the three mismatch seeds at tt;
its sampling phase -0.034 / +0.003 / +0.015 UI from the model's; 10.663 pJ/bit at tt.

CI's run at a3205fa (`.ci/run` on a clean clone, 2026-12-25) gave the same model figures and the same
transistor lanes (its spec tables: the README's).
