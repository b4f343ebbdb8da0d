# pfd bench: a 7 ns up pulse at -1 ns offset, and a time-step abort at 5 ps offsets

What was seen: (1) with fdiv 1 ns ahead of ref, the bench read up pulses about 7 ns wide
instead of 1 ns dn pulses; (2) the runs with offsets of +-5 ps stopped with 'Timestep too
small' at the edges with a 2 ps maximum step.

Cause: (1) the operating point left the ref flop set; at equal frequencies a tri-state
detector keeps whichever reading of the phase (fdiv 1 ns ahead, or ref 7 ns ahead) its start
state gives. The circuit behaves correctly; the bench's start was undefined. (2) The two
sources' breakpoints 5 ps apart with a 2 ps step limit.

Fix: (1) the bench clears both flops by initial condition (.ic on the internal up and dn
nodes); the logic must ignore the detector's first cycle after power-up. (2) 3 ps maximum step.
