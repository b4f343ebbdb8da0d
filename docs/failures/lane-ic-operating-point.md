# lane: an initial condition on a ring node left the whole lane with no operating point

What was seen: benches/lane.py first set the starting state with `.ic` on the VCO's stage-A outputs
and on the dividers' latch outputs. With any one of those, ngspice's transient operating point
failed for the whole lane at tt: dynamic and true gmin stepping, source stepping and the transient
ramp all failed ("Timestep too small; initial timepoint: trouble with xlane.xctle.xqc1"), also with
the kick set only 0.05 V off the balanced point, with `.option rshunt=1e12`, and with more gmin
steps. Without those `.ic` lines the operating point converges (dynamic gmin stepping, about 40 s),
and an `.ic` on tune's low-pass node alone is also fine.

Cause: not found in full. The failure follows any `.ic` on a node inside a regenerative ring (the VCO
or a latch pair); forcing it leaves the Newton iteration of the rest of the lane (about 15,000
equations) without a path to a solution in every continuation method ngspice has.

Fix: no `.ic` on the rings. The operating point is found at the rings' balanced (metastable) state,
and the bench kicks each ring off it with a 30 ps current pulse at t = 0 between its two sides (a
bench source, zero after 40 ps), in the direction that gives the dividers one consistent start state.
In a 2 ns run the VCO reached full swing within its first period and both demux14 dividers started
in the same phase.
