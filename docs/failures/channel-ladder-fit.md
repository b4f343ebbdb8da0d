# channel: first ladder fit missed the RLGC line by several dB at 15 GHz

**Seen.** The first ladder (4 skin R-L branches with corners to 20 GHz, 2 to 3 dielectric R-C
branches, a constant-tan-delta and constant-C dielectric target, 0.014 ohm/mm DC) was 8.8 dB, then
3.7 dB, away from the distributed RLGC line at 15 GHz, and the non-negative fit dropped branches.

**Cause.** Two: the targets were not causal (constant loss tangent with constant capacitance, and
Rdc + K sqrt(jw) with skin loss well below the skin onset), so no sum of R-L or R-C branches could
follow both the real and imaginary parts; and the top skin corner sat inside the band, so the skin
resistance flattened above 10 GHz while the fit pushed the others up to compensate.

**Fix.** Causal targets: internal impedance Rdc sqrt(1 + jw (K/Rdc)^2), skin onset near 50 MHz
(0.14 ohm/mm), and a wideband Debye (Djordjevic-Sarkar) dielectric over 50 MHz to 50 GHz; skin
corners 0.03, 0.25, 2, 15, 100 GHz and dielectric corners 0.1, 0.8, 6, 40 GHz, fitted from 10 MHz to
25 GHz. The fit now holds within 0.15 dB of the exact-impedance ladder, and the ladder within
0.77 dB of the distributed line to 15 GHz (0.17 dB to 10 GHz), which tests/test_channel.py checks.
The trace was also shortened to 80 mm in 104 sections (4.8 ps each) to lower the discretisation
error at 15 GHz.
