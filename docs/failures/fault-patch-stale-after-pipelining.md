# The planted fault logic_prbs_count stopped applying when the PRBS checker was pipelined

What was seen: CI's run at 5ffff1a (`.ci/run` on a clean clone, 2026-12-23) passed every spec check of
every configuration, but signoff/lane.toml's faults check failed: "error logic_prbs_count: patch exited
with 1: 1 out of 1 hunk FAILED" on rtl/beryl_prbs7chk.sv.

Cause: the fault's hunk took the tenth bit of each group of ten out of the old checker's one-chain count
(`part[g]`, eight groups of ten). The checker's count, rewritten for timing room (stage 0 in fours, stage 1
in twenties, then the word's sum), no longer has those lines, so the patch no longer applied. The checker
was changed and its own tests run (tests/test_rtl_prbs_counts.py, the logic bench's 15 cases), but no check
applies the faults' patches before a whole signoff run. `git apply --check` was run on the faults only
before the RTL branch was merged.

Fix: the fault written again on the new checker: the fourth bit of each group of four left out of stage 0's
count (`pb` without `diff[4*i + 3]`). The prbs_inject case flips 12 bits, five of them on such bits. Run
on a patched copy, `make logic-prbs` counted 7, exited 1 and printed "logic cases failed: prbs_inject" (the
fault's `says`). On a clean copy it exited 0. The same day, the hand-applied fault idle_unwired was found
not to apply either (its hunk was on circuits/lane.spice, whose rail switches moved into
circuits/lanerx.spice with the two-lane slice). It now patches lanerx.spice, and the idle bench on a patched
copy (signoff sim, tt) exited 1 with every switched rail at 2.48 V and printed no figure.
Before a change to a file that a fault patches lands, run `git apply --check` on every
tests/faults/*.patch.
