# charac: half-speed detector run with a 10 ps time step

What was seen: to shorten the half-speed detector runs (2.5 GHz clocks, 5 Gb/s, 28 ns each), the largest
time step was raised from 5 ps to 10 ps; ngspice stopped at 0.9 ns with "Timestep too small ... trouble
with x1.xls.xs4.xqs" (an npn13G2 sink of hogge_pd's level shifter) at tt.

Cause: with a 10 ps limit the integrator takes steps across the level shifter's fast edges (the
follower's falling edge is slewed by its sink into about 25 fF) and fails to converge when it must cut
back; the 5 ps limit of benches/hogge_pd.sp avoids it.

Fix: both modes keep the 5 ps limit (tran 1p ... 0 5p); the half-speed mode costs about 2 minutes of CPU
per three phases at tt.
