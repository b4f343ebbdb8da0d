# hogge_pd: sampling eye late against the detector with cml_latch as the samplers

What was seen: with L1 and L3 as cml_latch (0.43 mA tail), benches/hogge_pd.sp found the
samplers' error-free phases from -0.25 to +0.625 UI at tt and from -0.125 to +0.625 UI at slow
(0.125 UI grid), so the eye's centre sat 0.19 to 0.25 UI after the phase of clock edges on the
bit centres; the weighting k that zeroes the characteristic there moved from 0.74 (tt) to 0.88
(slow), and the slope there from 0.38 to 0.15 V per UI, since the centre fell where the Error
train saturates.

Cause: a CML latch takes a new bit only if it arrives a set-up time before the clock edge;
cml_latch needs 25 to 35 ps of it (its data-to-output time is 26 ps at tt, 31 ps at slow), a
quarter of the 100 ps UI. The detector's Error pulses do not see that set-up time, so the
sampling instant and the detector's balance point part by about that much, and by a different
amount at each corner.

Fix: L1 and L3 are hogge_pd_latch, cml_latch's topology at twice the tail (0.86 mA) with half
the load resistance (same swing). The eye now runs from -0.375 (tt, fast) or -0.25 (slow) to
+0.5 UI; its centre is 0.06 to 0.12 UI late, k is 0.60 to 0.68 and the slope 0.31 to 0.35 V per
UI. Cost: 0.9 mA, 2.2 mW at tt.
