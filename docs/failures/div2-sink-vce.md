# div2: follower sinks near the Vce limit at the fast corner

Seen: with 0.24 V of degeneration under the output followers' sinks (0.33 mA each), the sinks'
Vce reached 1.52 V at the fast corner (vcc 2.625 V, 0 C), close to the model's 1.6 V, because
the latch's output overshoots and the follower's output rises to about 1.79 V.

Cause: the sink's collector follows the output (level C, up to vcc - Vbe plus overshoot) and its
emitter sits only one degeneration drop above vss.

Fix: the reference's degeneration raised to about 0.5 V (xrer rppd l = 9.5 um) and the sinks'
to about 0.44 V (rppd w = 1 um l = 3.1 um), which also raised the follower current to 0.5 mA for
the next stage's load: the largest sink Vce is now 1.21 V at tt and 1.29 V at the fast corner.
