# hogge_pd: level shifters too slow for the 50 ps Error pulses at 0.11 mA

What was seen: at tt and 0.125 UI of clock lag, the fraction of time up was positive at the level
shifters' outputs was 0.366, against 0.333 at the Error XOR's output and 0.330 for the ideal
sign of Y1 x Y2 (a run with those nodes saved).

Cause: an emitter follower's falling edge is slewed by its sink: 0.11 mA into about 25 fF (the
charge pump's input pairs and wire) is 4.3 mV/ps, 70 ps for a 0.3 V edge, longer than the Error
pulses (about 50 ps at lock).

Fix: the sinks went to Nx=4 on the shared reference (0.22 mA a leg, 35 ps for the edge), and the
rppd drop was halved (l=1.6 u to 0.8 u) to keep level L's common mode at 0.67 V (tt).
