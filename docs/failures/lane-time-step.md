# lane: "timestep too small" with a 10 ps largest step

What was seen: to shorten the lane run (about 32 s of CPU a simulated ns at tt with a 5 ps largest
step, 140 ms a time point, about 15,000 equations), benches/lane.py was tried with a 10 ps largest step
(a 0.6 ns trial had shown 15% less time). The 30 ns run at tt stopped at 116 ps: "Timestep too small
... trouble with xlane.xd40.xd1.xl1.xqt1", a latch of div40's first divide-by-2, which had no start-up
kick and was resolving out of its balanced state while the VCO's clock was still growing.

Cause: a latch leaving its metastable point with the HBTs' steep exponential, and a step control that
had taken long steps just before; the known trap of hard-switched HBT transients in this kit.

Fix: the largest step stays 5 ps, and div40's two divide-by-2 stages get start-up kicks like the other
dividers, so no ring starts from its balanced state. Where the run's time goes, from 0.6 ns trials at
tt: demux15's 797 MOS transistors about 40%, the rest (about 495 npn13G2, 450 other MOS, 277 rppd)
60%; the channel's 4,500 linear nodes cost nothing measurable.

Later: with the start procedure that holds the VCO ring and the data path off balance for the
operating point (beryl/lane/lanedeck.py), the fast lane stopped within its first 0.5 ns with 5 ps and
4 ps steps (gear, KLU or Sparse alike) and ran with 3 ps and 2 ps; the lane now runs with steps of at
most 3 ps (docs/failures/lane-corner-operating-point.md).
