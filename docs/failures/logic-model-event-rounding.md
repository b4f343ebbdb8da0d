# logic bench: the analog model stalled

What was seen: two stops of the cocotb bench with "the analog model makes no progress": one in the
first cold start at 6.6 us, one at the start of the second case of a run.

Causes: (1) the glue rounded each event's time to whole picoseconds with ceil(t - 0.001 ps), so an
event due a fraction of a femtosecond after a whole picosecond was run just before its time: the
VCO's phase was short of the word clock's threshold by more than the model's tolerance (1e-6 of a
cycle), the event did not fire, and the next event was the same one. (2) Each case made a new model
whose time started at 0 while the simulator's clock was at the previous case's end: the model
processed the missed reference edges one per call, past the stall guard.

Fix (beryl/logic/logiccases.py): events are rounded up (ceil), never early; the model's time is counted from
the case's own clock start (t0_ps), which is also where the reference's edges are aligned.
