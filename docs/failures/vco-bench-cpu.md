# vco bench: run time of the code sweep

Seen: a first bench swept all 64 codes with a 3 ns transient each at a 1 ps maximum step; each
transient took about 9 s of CPU (the PSP MOS models of tune, centre_dac and the VCO's mirrors
dominate the load time), so the sweep alone needed about 10 minutes a corner, against a budget of
about 4 minutes.

Cause: 64 transients where 7 suffice, and a 1 ps step where the search needs no better than
0.2 % (a 2 ps step gave periods 0.15 % shorter than a 1 ps step, far inside one LSB).

Fix: successive approximation inside one ngspice process (six trials, most significant bit first,
ngspice's own measure steering only; beryl.measure.freq re-reads each trial and the bench fails if the two
disagree on a decision), then the one neighbour not yet tried; 2 ps steps for the search and the DC
tuning curve, 1 ps for the points that set vlp at lock and the Kvco differences. About 2 to 2.5
minutes a corner.
