# CI: the model bench's ring-noise run and the idle bench's idle run timed out under load

What was seen: `.ci/run` on a clean clone of main at ade6597 (2026-12-19, started 23:02, nothing else on
the machine), `signoff run signoff/lane.toml`'s spec check: the model bench at tt and slow exited with
"ngspice charac_ring timed out after 20 minutes" (23:51 and 23:54, about 25 minutes into the bench), and the
idle bench with "ngspice idle_idle timed out after 14 minutes". The load average was 11 to 13 on the 8
cores for the first 50 minutes of the spec check: eight benches at once (signoff -j 8), most with two
ngspice.

Cause: each ngspice run's guard (`minutes` of beryl.kit.Context.run) was set at about twice the run's
time on an idle machine; the ring-noise transient on the extracted VCO takes about 10 minutes alone, and
under that load more than 20. The guard is a hang guard, not a limit of the design: a run's length is
its own deck's (its time steps).

Fix: beryl.kit.LOAD_FACTOR = 3 multiplies every run's guard; the benches' own `minutes` in
signoff/lane.toml (model 90, lane 90) bound the whole. Not yet run in CI with the fix.
