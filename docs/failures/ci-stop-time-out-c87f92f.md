# CI: the stop's run of c87f92f passed its 7200 s

What was seen: the CI run of the landing at c87f92f (2026-12-20, stop 11) was stopped at 7200 s in
signoff/lane.toml's faults check, after its spec check; the landing before it (00638e5) had passed in
5034 s. Nothing printed says which bench took the extra time, and it was not measured here.

What the time is spent on (measured 2026-12-20, `signoff sim` runs): the drawn vco and tune come back from
Magic as 440 MOS instances (each unit of a mirror of m = 24 a device of its own) where the schematics
hold 31, and every VCO characterisation simulates them: the lane, model and logic benches at three
corners, the faults' copies of the model and logic benches, the vco benches of both configurations. A
deck of three VCO transients took 194 s; the model bench alone at tt 34.8 min.

Fix: beryl.kit.merge_parallel in the block decks (exact; lane-fast-op-merged-netlist.md for why the whole
lane's decks keep the netlist as given): the same deck 50 s, the model bench at tt 14.5 min with the same
figures. `.ci/run` on a clean clone at 53d92d7 then passed in 5202 s with other runs beside it for most of
its first 70 minutes.
