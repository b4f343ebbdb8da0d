# CI's wall time: the last run and the history of earlier runs

## The last run

Moved here from the README, which keeps the last run's time in one line.

CI's run at 7ac67b0 (2026-12-25, `.ci/run` on a clean clone, alone on the machine; a3205fa's circuits and
benches with its documents): 6362 s (106 min) in all, 49 423 s of CPU (777 %); lane.toml's spec check 6266 s,
lanes2.toml's 6202 s, loop.toml's 6115 s, vco.toml's 5940 s, datapath.toml's 1780 s; pytest 1690 s beside
them (919 passed, 1 xfailed). Every configuration SIGNOFF PASS but loop.toml, SIGNOFF OPEN on its DAC row;
every figure the same as a3205fa's (`beryl.views.tables --against README.md` at each corner, and the other
configurations' values.csv identical). The same work took 16 % more CPU than in a3205fa's run two hours
before on this machine: its speed per CPU second varies, and the run is CPU-bound. With 14 minutes under
CI's 120, a shorter run needs fewer or shorter transistor runs.

Before it, CI's run at a3205fa (2026-12-25, `.ci/run` on a clean clone, on another machine of the same kind, 8 cores;
issue 42's detector bench and loop): 5765 s (96 min) in all, 42 430 s of CPU (740 %); lane.toml's spec check
5675 s, lanes2.toml's 5605 s, loop.toml's 5515 s, vco.toml's 5354 s, datapath.toml's 1506 s; pytest 1483 s
beside them (919 passed, 1 xfailed). Every configuration SIGNOFF PASS but loop.toml, SIGNOFF OPEN on its DAC
row. `make benches` (two ngspice at a time, nice 10, then 19 from 60 min on) ran beside it. Where the time
went: this machine is slower per CPU second than the one of the runs below. The VCO's ring transient noise
deck (charac_ring, not changed since) took 897 s of CPU in a model bench at tt alone on it
(`signoff sim`, 2026-12-25) and 1000 s in this run, where a sampler had read 619 s in CI's run at 5102680;
the model bench's ngspice runs at tt 3302 s alone (2108 s in 6b32689's run). Issue 42's fine detector
phases add 4 full-rate and 5 half-rate runs a corner, about 1400 s of CPU over the three corners at the
46 to 55 s a run of this CI run's own detector chunks (the model bench's log totals its CPU before them).
The eight cores were busy to about 90 min; the last to end were the short benches at nice 19.

Before it, CI's run at 9b7f255 (2026-12-25, `.ci/run` on a clean clone, alone on the machine; 6b32689's circuits and
benches, the loop check's code moved into the package): 3676 s (61 min) in all, 28 003 s of CPU (761 %);
lane.toml's spec check 3608 s, lanes2.toml's 3471 s, loop.toml's 3450 s, vco.toml's 3392 s, datapath.toml's
1068 s; pytest 869 s beside them (914 passed, 1 xfailed). Every configuration SIGNOFF PASS but loop.toml,
SIGNOFF OPEN on its DAC row; every figure the same as 6b32689's. No sampler ran beside it.

Before it, CI's run at 6b32689 (2026-12-25, `.ci/run` on a clean clone, alone on the machine; the circuits of issue 38
and the CI-time work below): 4008 s (67 min) in all, 30 266 s of CPU (user and system, 754 % of one core);
lane.toml's spec check 3935 s, lanes2.toml's 3800 s, loop.toml's 3777 s, vco.toml's 3670 s, datapath.toml's
1047 s; pytest 949 s beside them (914 passed, 1 xfailed). Every configuration SIGNOFF PASS but loop.toml,
SIGNOFF OPEN on its DAC row. From a 30 s sampler of its processes (CPU by bench): the lane bench's six
transistor lanes 8634 s (1144 to 1757 s each), the model bench 6537 s (1903 / 2108 / 2526 s at fast / tt /
slow; at tt in CI's run at 5102680, from the same sampler: the ring's transient noise 619 s, the detector's
six runs some 500, the tails' gains and conversion 452), the two-lane slice 2908 s (from 96 s to 3830 s: its closed loop began at about 9 min),
the comparator's 30 seeds 2512 s, the flow's OpenROAD 1327 s, the detector's 31 runs 1291 s, the lane
configuration's vco bench 1172 s, the clock's 31 runs 897 s, the DAC's 30 seeds 600 s, idle 539 s, the logic
450 s. The eight cores were busy from start to end: 30 266 s over 8 cores is 3783 s, 225 s under the run's
wall time; the last to end was the lane configuration's vco bench at nice 19 (3980 s). So the run is at its
CPU's floor: a shorter one needs fewer or shorter transistor runs, and the counts are the rows' (bits
compared 263 to 289 against the rows' 254; 30 seeds where the lock asks for them).

What was changed for the time, against the landed main's run below (8940918, 4387 s): beryl.kit's CPU
priorities by chain length, nice 0 for the two-lane slice (the longest single ngspice run, whose closed loop
had begun at 24 min and run at about half a core), 2 for the lane's transistor runs, 4 for the model's and
the idle bench's block simulations and the flow, 19 for every short bench (term, pad, detector, clock, vco, the
loop's and the data path's blocks; a weight of 15 against the slice's 1024), the two-lane slice's logic cases
beside its transistor run at nice 19; the short benches' `minutes` in the configurations at 90 (their runs
wait longer at nice 19; an ngspice run's hang guard at 8 times its minutes). A 100 ps clock step for the
comparator's deck, tried, moved the offset by 0.4 to 0.8 mV on 3 of 7 seeds and was not kept. The closed loop
of the slice now begins at about 9 min and takes 0.8 of a core; the run's CPU rose by 1272 s (issue 38's
tuning-path AC and the slow lane's complete run; 5102680's had stopped early).

Before it, CI's run at 5102680 (2026-12-25, `.ci/run` on a clean clone, alone on the machine): 3836 s (64 min),
and it failed: the lane bench at slow stopped at its first run, the bias deck's operating point under KLU
(docs/failures/lane-slow-start-op-klu.md); the rest as in 6b32689's, lanes2.toml's spec check 3648 s, pytest
936 s (906 passed, 1 xfailed).

Before it, CI's run at 8940918 (2026-12-24, `.ci/run` on a clean clone of the landed main, alone on the
machine): 4387 s (73 min), 28 994 s of CPU (660 %); the two-lane slice's closed loop began at 24 min and
ended the run at about half a core; pytest 1036 s beside the benches.

Before it, CI's run at 10d1fbd (2026-12-24, `.ci/run` on a clean clone, alone on the machine; 1cb865e with the README's
and this page's CI times): 4297 s (72 min) in all; lane.toml's spec check 3853 s, lanes2.toml's 4237 s (the last
to end), loop.toml's 2055 s, vco.toml's 1787 s, datapath.toml's 149 s; pytest 1111 s beside them (883 passed, 1
xfailed). Every configuration SIGNOFF PASS but loop.toml, SIGNOFF OPEN on its DAC row.

Before it, CI's run at 1cb865e (2026-12-24, `.ci/run` on a clean clone, alone on the machine; the circuits and benches of
76f793d, the layout scripts' shared rows, the GDS the same): 4446 s (74 min) in all; lane.toml's spec check 4001
s, lanes2.toml's 4388 s (the last to end), loop.toml's 2026 s, vco.toml's 1741 s, datapath.toml's 156 s;
pytest 1114 s beside them (883 passed, 1 xfailed). Every configuration SIGNOFF PASS but loop.toml, SIGNOFF OPEN
on its DAC row (signoff/pending).

Before it, CI's run at c80f89a (2026-12-24, `.ci/run` on a clean clone, the circuits and benches of 76f793d): 4761 s (79
min) in all; lane.toml's spec check 4301 s, lanes2.toml's 4701 s (the last to end), loop.toml's 2081 s,
vco.toml's 1763 s, datapath.toml's 154 s; pytest 1032 s beside them (883 passed, 1 xfailed). Not alone on the
machine: Magic built the eleven drawn cells' GDS twice (the layout scripts' XOR check) and tests/test_layout.py
ran (330 s) in its first 30 minutes; that load is the likely share of its 10 minutes over the run before it
(not taken apart).

Before it, CI's run at 76f793d (2026-12-24, `.ci/run` on a clean clone; the lane's sinusoidal-jitter run, `make lane-sj`,
beside it for its first 20 minutes): 4168 s (69 min) in all; lane.toml's spec check 3830 s, lanes2.toml's
4114 s (the last to end), loop.toml's 2078 s, vco.toml's 1803 s, datapath.toml's 190 s; pytest 1158 s beside
them (883 passed, 1 xfailed). Before it, CI's run at c8ea5c8 (the same loop cells with the DAC's dummy poly
floating) took 6384 s (106 min) and failed on the lane's mismatch samples: the model bench's ngspice CPU at tt
was 5968 s there against 2060 s in this run, with the dummy poly tied to vdd: every VCO deck that holds the DAC some four
times slower with the 98 floating nets (docs/failures/centre_dac-floating-dummy-poly.md).

CI's run at 8e92f2a (2026-12-23, `.ci/run` on a clean clone, alone on the machine): 4026 s (67 min) in all, every
configuration SIGNOFF PASS; lane.toml's spec check 3334 s; pytest 846 passed, 1 xfailed. The spec table is
from the run before it, at 6113f50 (the same circuits and benches; 8e92f2a adds docs and layout scripts that
no configuration reads yet).

Before it, CI's run at 6113f50 (2026-12-23, `.ci/run` on a clean clone): 4589 s (76 min) in all, every configuration
SIGNOFF PASS; signoff/lane.toml's spec check 3691 s, signoff/lanes2.toml's 4534 s (the last to end),
vco.toml's 1551 s, datapath.toml's 145 s; pytest 979 s beside them (835 passed, 1 xfailed). Not alone on the
machine: four layout helpers (Magic, KLayout, netgen under nice 19) ran for its first 30 min and a build of
eleven cells' GDS under nice 19 for 32 min; its circuits differ from 30de6da's by one rail switch (ckhalf's), so
the 20 minutes over that run are the machine's load, not the benches.

Before it, CI's run at 30de6da (2026-12-23, `.ci/run` on a clean clone, nothing else on the machine): 3354 s (56 min) in
all, every configuration SIGNOFF PASS; signoff/lane.toml's spec check 2748 s, signoff/lanes2.toml's 3321 s (the
last to end), vco.toml's 1181 s, datapath.toml's 97 s; pytest 630 s beside them (835 passed, 1 xfailed); 356 min
of user CPU (676 at 5ffff1a). What took the time down was not taken apart bench by bench; the circuits' changes
(demux14's fifteen latches and xd125 at a third of their current, div40 held off in every transistor run) and
the flow's shorter run (its logic, 631 to 892 s by hand) are in it. Before it, CI's run at 6466a1e (the same
work with ckhalf's Q change, reverted since): 3663 s, its model benches failed on stale stated sets
(docs/failures/stated-sets-stale-after-ckhalf-q.md).

The landing run of 246d065 (2026-12-23, CI's own run on a clean clone of that revision, the same circuits,
benches and RTL as 5ffff1a's with the planted fault mended): passed, 6298 s (105 min); CI kept no output of
it (it keeps a run's output only when it fails), so its breakdown is not known. The run at 5ffff1a below is
the last with one.

CI's run at 5ffff1a (2026-12-23, `.ci/run` on a clean clone, nothing else on the machine until its last ten minutes, no priority
changed by hand): 6038 s (101 min) in all; signoff/lane.toml's spec check 5235 s (its faults check failed
in 26 s on the stale hunk of logic_prbs_count), signoff/lanes2.toml's 5966 s (the last to end: its cold
start's logic case 490 s, the transistor slice 5433 s, the three other logic cases, slice_both_ask new
among them, now run beside the slice rather than before it; before, the four cases would have taken the
slice's start to the longest case's end), vco.toml's 2309 s, datapath.toml's 216 s; the flow bench 3553 s
(7,248 cells against 6,413), pytest 1241 s beside them (801 tests); 676 min of user CPU.

Before it, CI's run at 2b796bc (2026-12-23, `.ci/run` on a clean clone, nothing else on the machine): 5959 s (99 min) in all, the benches' CPU priority by their chains' length (beryl.kit); the two-lane slice's closed loop began at 30 min (38 in the run before), and from 51 min its ngspice was given nice -10 by hand so that the run would end inside the session that ran it, which shortens that run's time by up to some ten minutes against CI's own. Before it, CI's run at 2af3e02 (the same work, every bench but the last at one priority; nothing else on the machine until its last
minutes): signoff/lane.toml's spec check 5592 s and its faults check 31 s (that configuration ended at
about 98 min), signoff/vco.toml's spec check 2992 s, signoff/datapath.toml's 249 s; signoff/lanes2.toml's
slice, whose closed loop began at 38 min, was still in it at 110 min (some 2800 s of its CPU done, near its
end), when it was stopped by hand to leave the machine to the next run: so about 6600 s in all, inside
the limit with too little room. ngspice CPU by bench, from
each bench's own account (the process's user and system time): the lane 2098 / 1989 / 2657 s at tt / slow
/ fast and 2713 / 2704 / 2761 s on its three seeds (no block simulation: the stated sets); the model 3629 /
4257 / 3749 s (its VCO's noise about 1520 s a corner, the detector in both modes about 1400 s, the VCO's
search, codes, curve and lock point about 600 s); the two-lane slice's transistor runs some 3300 s; the
idle bench's two whole-lane runs, the detector's and the clock's 31 runs each, the vco benches of two
configurations and the rest, not each accounted in this run, some 9000 s by earlier runs' accounts; about
39 000 s in all, 81 minutes of the 8 cores. Every core was busy for its first 75 minutes (a load of 31 to
43); the lanes' closed loops, begun at 30 to 38 minutes, ended at 80 to 95, and the two-lane slice's last. Cut before it (docs/failures/ci-stop-time-out-
ca1594c.md): the lane's and the two-lane slice's block simulations (stated sets held by the model bench),
the lane's start check at full rate and eight of the eleven trials of each VCO search; the first whole
run since the landing run of 397b853 (5320 s, with the simulation cache still in). After it (539ed28) the
benches' CPU priority follows their chains' length (beryl.kit: the two-lane slice first, then the lane,
then the model and idle benches, then the rest), so that the slice, the longest chain, ends sooner. The history of earlier runs, the stopped ones of this issue among them, follows.

## Earlier runs

Moved here from the README, which kept the last run's time and its breakdown. Each entry is `.ci/run` on a clean
clone of main on this machine's 8 cores, as the README of its time recorded it (the commit named in it); the
simulation cache it mentions (beryl/simcache.py) was removed after the last of them: benches share no results.

CI's wall time: `.ci/run` on a clean clone of main, on this machine's 8 cores: 3013 s (50 min) at commit
28b3dc4 (before the drawn VCO, the flow and the xschem views), 5034 s (84 min) at commit 00638e5 (the
drawn VCO extracted in every bench that holds it, the flow bench, the rebuilt check, signoff/vco.toml),
5202 s (87 min) at commit 53d92d7 (2026-12-20; set-up, pytest and layout about 4 min, the spec check
of signoff/lane.toml 3425 s, its faults check 1399 s, signoff/vco.toml about 6 min; 386 min of CPU),
with other runs beside it for most of its first 70 minutes (three lane benches, then four more at lower
priority), and 2714 s (45 min) at commit 6f0412c (2026-12-20, with the half-speed clock path, the idle
switches and the idle bench; the spec check 2032 s, its faults check 510 s, signoff/vco.toml about 2
min; 184 min of CPU), with the long lane_half run beside it throughout and two more lane benches for
part of it; and 2519 s (42 min) at commit fb8b768 (2026-12-20, the same circuits and benches, nothing
beside it; the spec check 1692 s, its faults check 634 s; every figure of spec/values.csv the same as
6f0412c's); and, the last, 2976 s (50 min) at commit 7d3cef4 (2026-12-20, after a no-op refactor of the
idle bench's rail names; the spec check 2123 s, its faults check 678 s; the same verdicts and figures).
At bfab982 (2026-12-21: the redesigned VCO, tune and centring DAC, the pump's half units, the lane on the
merged netlist with its drift-corrected start and pull-in gear; `.ci/run` on a clean clone, nothing else
on the machine but two short operating-point checks): set-up and pytest 6 min; the spec check of
signoff/lane.toml 5866 s (98 min), every core busy for its first 81 min, when the last nominal bench
(the lane at fast, 4764 s) ended, and then the three mismatch samples' block simulations alone until
they were stopped by hand (as extracted, under mismatch nothing is merged; they would have failed at the
lane's operating point); its faults check 2824 s, the loop-filter fault's model bench at tt and slow
together and then at fast (signoff shares its -j slots among the faults); signoff/vco.toml 641 s for its
spec check; 9623 s in all, so CI's limit of 7200 s was not met. Cut after it: the lane bench checks the
whole lane's operating point first (a mismatch sample fails in a minute or two), the benches are listed
longest first and all but the lane and the flow yield CPU to it (os.nice; the long benches' time-outs
raised to 100 minutes as hang guards, the vco benches' too, the stock flow's to 80), pytest runs beside
signoff, the lane, model and logic benches leave out the VCO's range points, signoff's -j is 1.5 times
the cores (each fault gets its -j over the number of faults), signoff/lane.toml and signoff/vco.toml run
at once, and, the largest cut, the simulation cache (beryl/simcache.py): under signoff a deck whose
inputs (the deck, its included files, the subcircuits it reaches, the header's kit sections, seed and
parameters) another bench has simulated is not simulated again, so the lane, model, logic and both
configurations' vco benches, which measure the same blocks at each corner, share one run of each deck,
and a planted fault's copy simulates only the decks that reach its patched cell. At e86d91c (2026-12-21,
`.ci/run` on a clean clone, nothing else on the machine): 3607 s (60 min) in all; the spec check of
signoff/lane.toml 3359 s, its longest bench the nominal lanes (the one at tt 3111 s: block simulations
765 s, the logic 44 s, the transistor lane 2303 s) beside the three mismatch samples (each failing at a
whole-lane operating point) and the detector and clock benches' 60 seeded runs; its faults check 192 s;
signoff/vco.toml beside it; every figure the same as bfab982's but the new mismatch rows. At a959e36
(the closed loop's second try, with which seed 1's lane runs its whole closed loop): 4886 s (81 min), the
spec check 4622 s, its longest bench that sample's lane, the faults check 200 s; the same figures. At
86f4bc1 (2026-12-21, the data path's four cells drawn and extracted in every bench that holds them, and
signoff/datapath.toml beside the other two; `.ci/run` on a clean clone, nothing else on the machine but a
docs run of the block decks at low priority in its first minutes): 4480 s (75 min) in all; the spec check
of signoff/lane.toml 4175 s, its faults check 227 s; signoff/vco.toml's spec check 2315 s and
signoff/datapath.toml's 129 s beside it. The drawn cells made no bench slower: the lane at tt took 2786 s
(block simulations 868 s, the transistor lane 1867 s) where it took 3111 s at e86d91c, the extracted cells
adding capacitors and no nodes ("c" extraction), their parallel units merged as the VCO's are; all three
mismatch seeds now stop at an operating point, so no seed's closed loop runs.
At 246773e (2026-12-21, the detector's samplers at 2.5 times cml_latch's tail and its decks at a 2 ps
step; `.ci/run` on a clean clone, nothing else on the machine): 2249 s (37 min) in all; the spec check of
signoff/lane.toml 2124 s, its faults check 76 s; signoff/vco.toml's spec check 1208 s and
signoff/datapath.toml's 78 s beside it; the lane at tt 1947 s (block simulations 778 s, the transistor
lane 1141 s). Every part ran faster than at 86f4bc1, pytest too (144 s), though the decks are no
smaller and one seed's closed loop ran; the machine's own speed, not measured here, is the likeliest
cause, so the earlier times are the ones to plan on.
At 118dd53 (the same circuits in the lane, refsel and its deck added beside them; `.ci/run` on a clean
clone): 2135 s (36 min) in all; the spec check of signoff/lane.toml 2002 s, its faults check 97 s;
signoff/vco.toml's spec check 1009 s, signoff/datapath.toml's 56 s.
At 3e74d20 (review mends of a test and a deck's header after it): 2317 s (39 min) in all, the spec check of
signoff/lane.toml 2208 s, every figure the same.
At b05f903 (2026-12-22, the two-lane slice's configuration signoff/lanes2.toml beside the others;
`.ci/run` on a clean clone): 3275 s (55 min) in all; signoff/lanes2.toml's spec check 3239 s (its bench:
block simulations 396 s, the three logic cases 218 s, the transistor slice 2610 s), signoff/lane.toml's
2378 s and its faults check 96 s, every figure of lane's spec/values.csv the same as at 9adf3a0; pytest
670 passed, 1 xfailed.
(The landing
CI of 9b40661, before the cache, failed: with signoff/vco.toml beside signoff/lane.toml both vco benches
passed their 30 minutes.)
After 00638e5 the logic bench began to run every cold start to data, and the stop's CI run of that
state (c87f92f) did not finish within its 7200 s; what made it slower than 00638e5's was not measured.
Most of the simulation time went to the drawn VCO's 440 extracted MOS instances in every VCO
characterisation (the lane, model and logic benches at three corners, and the faults' copies), which
the merge of parallel units (under "The drawn VCO") cut by about four: the model bench at tt alone took
34.8 min as extracted and 14.5 min merged (`signoff sim`, 2026-12-20, the same figures). The spec
check's longest bench is now the lane (block simulations, then the whole lane's closed loop; on the
merged netlist again since the VCO's redesign, docs/failures/lane-fast-op-merged-netlist.md).
At 397b853 (2026-12-22, the landing CI of that stop, on a clean clone: the draws tool beside the same circuits
and benches, the simulation cache still in): 5320 s (89 min) in all; no breakdown was kept. The three
mismatch seeds' lane benches still failed at their first whole-lane operating point in a minute or two.

Moved from the README at 2af3e02 (the paragraph it had before that run):

The last whole CI run that ended was the landing run of 397b853 (2026-12-22): 5320 s, no breakdown kept,
with the simulation cache still in and the mismatch seeds failing in minutes. CI's run at e437c2b
(2026-12-22, `.ci/run` on a clean clone, signoff -j 12 a configuration) was stopped
at 76 min on two failures, the lane at slow and the clkbuf bench at slow, both mended at 48ade75. It
showed every core busy from the start (a load of 22 to 31 on the 8 cores), the lane's three mismatch
samples, the longest runs, starting only 35, 40 and 48 minutes in, behind every other bench's corners,
and the model benches half through their block simulations at 74 min at their lower priority. The
ngspice CPU by bench in this revision's `signoff sim` runs: the lane at tt 3282 s (block simulations
1418 s, the transistor lane 1864 s); a mismatch sample 4235 s (1774 s + 2461 s, before 48ade75); the model
3610 to 3750 s a corner; idle about 1900 s; the two-lane slice about 3500 s; the logic bench's block
simulations about 4200 s and its cases 624 s; the detector's and the clock's 30 seeds about 2000 s and
1400 s; some 52 000 s in all, more than 108 minutes of the 8 cores. Cut at 48ade75: the logic bench on
its stated sets (about 4200 s), a sample's lane bench with no block simulation (about 1200 s each), and
signoff's -j three times the cores, so that every lane sample starts in the first wave; the long
benches' hang guards are 150 minutes. The run at 48ade75 (-j 24, a clean
clone): the lane's samples started in its first minute and were in their closed loops by about 35
minutes, but at 79 minutes, with every lane in its closed loop, the model benches, yielding to the lanes,
were only at their detector decks (the third and fourth of their chains' steps), which would have ended
it past its limit; since 308aa99 the model and idle benches keep their priority. Its end was not reached
in this session, so CI's time for this revision is not known.
That state's landing CI (ca1594c) was stopped at its 7200 s (docs/failures/ci-stop-time-out-ca1594c.md).
