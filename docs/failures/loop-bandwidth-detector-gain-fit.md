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
