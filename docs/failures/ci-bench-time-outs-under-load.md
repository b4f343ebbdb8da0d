# CI: the model and vco benches timed out in a run that shared the machine with stopped runs

What was seen: the `.ci/run` on a clean clone of main at 1c321e7 (started 18:04, 2026-12-19) ended its
spec stage with the vco bench (limit 20 minutes) and the model bench at tt and slow (limit 40 minutes)
"not finished", so vco_fmin, vco_fmax, the jitter-transfer rows and the kvco goal gave no value. Until
18:34 the processes of three earlier, stopped CI runs were still running beside it (load about 30 on
8 cores). Unloaded, with the extracted vco and tune, the same benches took about 7.5 minutes (vco,
three corners in parallel) and 23 minutes (model at tt) in signoff sim runs.

Cause: the stray processes of the stopped runs (killed by folder name at 18:34; their ngspice children
had kept running), and the benches' time-outs set before the extraction made their decks larger.

Fix: the stopped runs' processes killed; the time-outs given headroom over the unloaded times (model 60
minutes, vco 30 minutes in signoff/lane.toml and signoff/vco.toml). No limit of the specification moves;
the time-outs only bound how long a run may take before it counts as failed.
