# The results table: notes

What the README's results table holds, row by row where it needs words: the run that made it, the stretch rows
missed, the rows measured outside CI and what the short PRBS runs prove. The table itself is the README's
(and the datasheet's), written by `make tables`.

That table is CI's run at a3205fa (`.ci/run` on a clean clone, 2026-12-25, 5765 s, alone on the machine but
for a run of `make benches` at a lower priority): lane.toml 25 of 25 (the project's rows fine_path_pole and
detector_gain_at_lock among them) and its three faults, vco.toml, datapath.toml and lanes2.toml SIGNOFF PASS;
loop.toml SIGNOFF OPEN, 5 of its 6 rows met and its two faults caught, dac_monotonic_mismatch (0.332 LSB at
worst of 30 seeds against 0.5) on signoff/pending. The model's loop is on the tuning paths as measured into
the VCO's pins, with the detector's gain its characteristic's slope at the lock point (over 1/32 UI, both
modes: detector_gain_at_lock 0.03125 UI). The fine path's -3 dB frequency 262.9 / 169.1 / 349.5 MHz at tt /
slow / fast (row: at least 100); jtf_bw_full 9.60 / 11.27 / 11.07 MHz, its peak 0.49 / 0.35 / 0.58 dB;
jtf_bw_half 9.38 / 8.05 / 9.35 MHz, its peak 0.50 / 0.45 / 0.66 dB; timing_margin 0.2180 / 0.2313 / 0.2131
UI; wake_time 0.460 / 0.392 / 0.408 us; the VCO's fine Kvco 414.5 / 367.1 / 429.0 MHz/V (spread 1.169), its
range 4.172 to 6.126 GHz at tt; lpf_pole_extracted 207.1 / 186.3 / 229.7 MHz; cp_ratio_extracted 0.41 /
0.72 / 1.88 %. The lane 0 errors in 283 / 273 / 263 bits at tt / slow / fast, 10.663 pJ/bit at tt (8.609 /
13.363 at slow / fast, not rows), the model's eye 1.74 / 2.54 / 0.55 % from the transistors'; the three
mismatch samples 0 errors in 289 / 283 / 277 bits; the two-lane slice 0 errors in 280 bits a lane, 10.92
pJ/bit. At slow the lane's start solved its bias deck's operating point under Sparse, where KLU found none.
The transistor lane's sampling phase against the model's: -0.034 / +0.003 / +0.015 UI (docs/training.md,
item 5). jtol_high_freq 0.413 / 0.432 / 0.404 UIpp and jtol_low_freq 4.23 / 4.83 / 5.38 UIpp (stretch,
met). The stretch rows missed: vco_phase_noise_1mhz (-76.0 / -77.1 / -75.2 dBc/Hz), idle_power 0.4736,
energy_goal 10.66 pJ/bit, lock_offset_mismatch 0.1035 UI, quadrature_error_mismatch 9.18 deg,
duty_skew_mismatch 0.0654 UI at three sigma.

Before it, CI's run at 6b32689 (`.ci/run` on a clean clone, 2026-12-25, 4008 s, alone on the machine): the
circuits before issue 42's loop and the detector's gain a fit over +-0.2 UI; lane.toml 24 of 24, jtf_bw_full
10.33 / 11.96 / 11.74 MHz, timing_margin 0.2078 / 0.2188 / 0.2019 UI, the lane's sampling phase -0.052 /
-0.007 / -0.005 UI from the model's; the rest as above but lpf_pole_extracted 178.5 / 160.8 / 197.8 MHz.

Before it, CI's run at 76f793d (`.ci/run` on a clean clone, 2026-12-24, 4168 s): lane.toml 23 of 23 and its
three faults, vco.toml, datapath.toml and lanes2.toml SIGNOFF PASS; loop.toml SIGNOFF OPEN, 5 of its 6 rows met
on the five drawn loop cells' extractions and its two faults caught, the sixth, dac_monotonic_mismatch (0.332
LSB at worst of 30 seeds against 0.5), on signoff/pending (attempt 2, larger units, met it on a branch but
moved the timing margin below its row: docs/failures/timing-margin-centring-residual.md). The lane 0 errors in
283 / 273 / 263 bits at tt / slow / fast, 10.661 pJ/bit at tt (8.615 / 13.345 at slow / fast, not rows); the
three mismatch samples 0 errors in 289 / 283 / 277 bits, samples 1 and 3 at steps of up to 2.5 ps after their
first open-loop run stopped at 3 ps (docs/failures/lane-mismatch-samples-rerolled-by-extraction.md); the
two-lane slice 0 errors in 280 bits a lane, 10.92 pJ/bit. The model's new rows jtol_high_freq and
jtol_low_freq (stretch) are met at every corner: 0.400 / 0.429 / 0.394 UIpp at 100 MHz and 4.05 / 4.66 /
5.15 UIpp at 1 MHz, estimates with the stated random jitter (the datasheet's section "Jitter tolerance and
spread-spectrum clocking"). The stretch rows missed: vco_phase_noise_1mhz, idle_power 0.4734, energy_goal
10.66 pJ/bit, and the three mismatch stretch rows (lock_offset_mismatch 0.104 UI, quadrature_error_mismatch
7.63 deg, duty_skew_mismatch 0.0722 UI at three sigma).

Before it, CI's run at 6113f50 (`.ci/run` on a clean clone, 2026-12-23, 4589 s, layout work beside it on the
machine): every configuration SIGNOFF PASS (lane.toml 23 of 23 and its three faults, vco.toml, datapath.toml,
lanes2.toml); the lane 0 errors in 283 / 273 / 263 bits at tt / slow / fast and 283 to 289 on the three
samples, 10.661 pJ/bit at tt (8.616 / 13.350 at slow / fast, not rows), the two-lane slice 0 errors in 280 bits
a lane, 10.919 pJ/bit; the model's rows as before (timing_margin 0.2023 / 0.2223 / 0.2062 UI). The stretch rows
missed: energy_goal 10.66 pJ/bit against 10 (the VCO holds it up: the datasheet's power by block; three
attempts recorded there), idle_power 0.4735 against 0.3 (and issue 25's 15 %): idle keeps the ring (35.5 mW)
and clkbuf (10.8 mW) on, 50.4 mW of 106.5; three attempts: the ring cut through its cascodes' bases (its
filtered bias wakes 100 mV high: docs/failures/vco-idle-cascode-cut.md, which also gives a scratch run of the
fix left open), ckhalf on the dividers' rail (the lane at fast did not start: docs/failures/
lane-fast-ckhalf-on-vsw-k.md), ckhalf on its own rail switch (0.5741 -> 0.4735, built); the mismatch rows as
before, jtol_high_freq and jtol_low_freq not measured (signoff/pending).

Before it, CI's run at 30de6da (`.ci/run` on a clean clone, 2026-12-23, 3354 s, nothing else on the machine):
every configuration SIGNOFF PASS, energy 10.668 pJ/bit at tt, idle_power 0.5741 (ckhalf on vcc).

Before it, CI's run at 5ffff1a (`.ci/run` on a clean clone, 2026-12-23, 6038 s, nothing else on the
machine): every spec check passed (lane.toml 23 of 23, vco.toml, datapath.toml, lanes2.toml), each of its
figures compared with CI's run at 2b796bc's spec/values.csv, configuration by configuration (lane 75, vco 3,
datapath 12, lanes2 4 figures): all the same but the flow's two (setup slack +0.8144 ns against +0.1140,
hold +0.0948 against +0.0987: the logic pipelined for timing room, docs/logic.md). Its lane faults check
failed on logic_prbs_count, whose hunk no longer applied to the pipelined checker; the fault was written
again on the new checker (tests/faults/logic_prbs_count.patch) and its command run on a patched and a clean
copy (`make logic-prbs`: 7 errors counted of 12 flipped, exit 1, "logic cases failed: prbs_inject"; clean:
exit 0); no whole CI run on that revision is on record yet. Before it, CI's run at 2b796bc (`.ci/run` on a clean clone, 2026-12-23, 5959 s, 99 min with the slice's
last deck raised in priority by hand, docs/ci-time-history.md; every configuration SIGNOFF PASS or OPEN): every binding row
met at every corner and sample, the lane at slow among them (0 errors in 273 bits; the one error of CI's run
at 48ade75 was a bit sent during the start, docs/failures/lane-slow-start-bit.md), the two-lane slice 0.0
errors in 280.0 bits a lane at least, 14.237 pJ/bit. The same code as CI's run at 2af3e02 (2b796bc changed
the CPU priorities and the docs after it), whose figures it repeats; that run failed only the logic bench's
two rows, which signoff voided (the bench listed the lane's cells while, on its stated sets, it reads no
netlist of signoff's; mended at 539ed28). The mismatch stretch rows, all missed: lock_offset_mismatch 0.105
UI at three sigma (each seed's lock point on the detector bench's axis, their mean +0.098 UI),
quadrature_error_mismatch 8.24 deg, duty_skew_mismatch 0.0736 UI; energy_goal 14.50 pJ/bit against 10,
missed; jtol_high_freq and jtol_low_freq not measured (the model has no jitter tolerance yet:
signoff/pending).
The half-speed rows (prbs_errors_half, prbs_bits_half) are not measured in CI: the 5 Gb/s transistor lane
is a long run outside it (sweeps/lane_half.toml, `make lane-half`). Its recorded result
(sweeps/results/lane_half_tt.txt, 2026-12-23, on the circuits of issue 25 with ckhalf on its own rail
switch): 0 errors in 296 bits at 5 Gb/s at tt (T, X), a short run that proves no low error rate; more in
docs/training.md.

"Bench" names the signoff bench that printed the figure in that run (benches/model.py is the model bench
and, with --lane, the lane bench; ctle, latch, xor and clkbuf are signoff/datapath.toml's, benches/datapath.py). The PRBS figures are short transistor runs: they show that the bits simulated came through
without error, and prove no low error rate. The model's margin and jitter are estimates at a bit-error
ratio of 1e-12 with the noise and jitter named in docs/link-model.md.

## Runs outside CI

Outside CI, `make lane-half` runs the 5 Gb/s transistor lane at tt (sweeps/lane_half.toml) and writes its
result, pass or fail, to sweeps/results/lane_half_tt.txt, `make lanes2-corners` runs the two-lane
slice's bench at slow and fast and writes sweeps/results/lanes2_slow.txt and lanes2_fast.txt, `make
lane-seeds` runs the lane bench on ten more mismatch samples at tt (sweeps/results/lane_seeds_tt.txt: its
first run was stopped unfinished, so no record is committed yet) and `make sensitivity` the offsets by
cause (sweeps/results/sensitivity_tt.txt, which gathers the detector's runs of its steps made outside it).
The other records are committed.
`make loop-check` (seconds: the pump, the loop node and tune at tt against the stated loop's jitter
transfer) and `make logic-prbs` are the short checks that two planted faults run. `make help` lists every target.
