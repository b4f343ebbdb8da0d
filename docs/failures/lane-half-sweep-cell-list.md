# make lane-half: the sweep's bench lacked the new leaf cell cml_latch_lp

**Seen.** `make lane-half` (2026-12-23), the first run of the half-speed lane since issue 25's demux14 and
xd125 moved onto cml_latch_lp: the lane's start deck stopped at once, "unknown subckt ... cml_latch_lp"
(exit 1; sweeps/results/lane_half_tt.txt was written with that failure).

**Cause.** sweeps/lane_half.toml names its bench's cells itself, as a copy of signoff/lane.toml's lane bench
list. The new leaf cell was added to signoff/lane.toml's lists and not to the sweep's, and no CI run reads
the sweep (it is the long run outside CI).

**Fix.** cml_latch_lp added to the sweep's list, and the run made again; its result, pass or fail, is the
committed record.
