# logic: cold start at tt ends in lock_timeout once the VCO is drawn and the coarse mirror is 1:6

What was seen: the logic bench (signoff sim of the logic bench, 2026-12-19; vco and tune extracted, the
coarse mirror 1:6) failed five of its 14 cases at tt, each with "bring-up ended in state 10, flags
lock_timeout": cold_start_tt, lock_loss, idle_wake, wake_fallback and prbs_inject (each starts with a
cold start at tt, data 300 ppm fast or slow by case, fixed seeds). The stated cases, slow, fast and the
5 Gb/s case passed; the lane bench's own training at tt (seed 1, data 300 ppm fast) reached data and
gave the codes the transistor lane uses.

Cause: frequency acquisition leaves the VCO up to half a centring step from the data (the step is
47.5 MHz at tt; code 34 is 21.0 MHz above 5 GHz, and the data 300 ppm fast leave 19.5 MHz to pull in).
At the handover the loop has only its proportional path until the coarse low-pass (tau 1.07 us)
follows, and at the table's pump code for tt (code 0, 26.8 uA up) the detector's largest mean output
holds 9.2 MHz down and 11.4 MHz up on that path (the link model on the logic bench's tt set of
2026-12-19, extracted VCO: R Icp Kpd (+-0.5 UI - lock point) Kvco_fine). The loop slips cycles, the
detector's mean output averages out, vctl stays near vref, the coarse path never follows, and lock
detect never sees a quiet window. The 1:6 mirror and the extraction moved tt's centring code from 30
to 34, where the residual happens to be near the whole half step.

Attempt 1 (not kept): a pull-in gear in rtl/beryl_logic.sv, the pump at its largest code (97 uA up)
while the sequencer is in LOCK, the table code in data. In a logic bench run its tt cases gave:
cold_start_tt, cold_start_tt_half, lock_loss, prbs_inject and registers passed; idle_wake failed ("the
PRBS checker counted 0 words in 13288 cycles, not 4596"), and wake_fallback failed ("0 words in 5096
cycles, not 500"). It was taken out again because its effect on the lane bench's training was not
measured in the time left.

Why attempt 1 failed (found in attempt 2, by a run of attempt 1's RTL on the logic bench's tt set with
the model's state traced every 20 ns): both failures are the wake path, not the cold start. In idle
(2000 cycles, 16 us, 15 coarse time constants) the pump is off and the coarse node relaxes to vref, so
a wake has the whole 19.5 MHz to pull in again, and WAKELOCK ran at the table code: the loop slipped
all the time (69 phase wraps in the 8 us after en rose; the coarse node stayed within 0.2 mV of vref).
The wake detector's one 128-cycle window with at most one slip still passed: 19.5 MHz at the VCO is
0.49 MHz at the PFD, half a slip a microsecond, at most one in a 1.02 us window. Data were declared
with lock detect preset to locked, and the PRBS checker never came into sync. In wake_fallback the
failing window was the 500-word window after the second wake (the cold start's 500-word window before
idle counted 526 words, and the fallback's re-acquisition 1045 words, both clean); the message is the
same as the window after the cold start would give, which the earlier reading took it for.

Attempt 2 (kept): the gear in LOCK and WAKELOCK. beryl_seq drives pull_in (registered from the next
state, with en) in LOCK and WAKELOCK, and beryl_icp gives the largest code, 3, while it is high, in
both modes; in DATA (and everywhere else) the mode's table code. At code 3 the proportional path holds
33.3 MHz down and 41.3 MHz up at tt, the loop locks without slipping, and the coarse node takes the
offset over in about tau / (1 + M) = 0.15 us (in the traced wake: vlp within 0.2 mV of its final
-8.7 mV 0.53 us after en; phase -0.19 UI in data at the table code, inside the eye of +-0.375 UI).
The wake time is unchanged (224 cycles). Lock detect and the time-outs are untouched: lock_loss (a step
of 3 times the hold range in data, at the table code) still loses lock, and the wake fallback still
times out. The fallback case's step had been sized from the hold range at the table code (242 MHz),
which lies inside the gear's hold range of both paths (292 MHz up at tt): the step is now 3 times the
gear's hold range (875 MHz), so that "a wake that can't lock" stays true of the code WAKELOCK runs at.
Tests: tests/test_rtl_gear.py (the sequencer and the pump-code block in Icarus through a bring-up,
idle and wake, a lost lock, a wake time-out and a lock time-out: code 3 in LOCK and WAKELOCK on every
cycle, the table code elsewhere, both modes) and tests/test_rtl_icp.py (every code and mode, gear on
and off).

Results with attempt 2 (the link model on parameter sets from transistor block simulations, vco and
tune extracted; bits are the model's, counted by the RTL's checker):
- The logic bench, benches/logic.py --jobs 2 --ngspice 2 in the environment `signoff sim` gives the
  logic bench (its netlist with the extracted vco and tune), 2026-12-19: failures = 0, cases = 14, in
  2233 s of wall time. cold_start_tt reached data in 166.6 us with trim 15, centring code 34, pump code
  0 in data, 2082 words (166,560 bits) without error at -0.19 UI; lock_loss lost the lock after both
  steps (241.7 and -194.9 MHz) and re-acquired; idle_wake at tt, slow and fast: 224 wake cycles, no bit
  made wrong after data; wake_fallback: the wake time-out after 1172 cycles (23 fast slips in the wake
  window), clean re-acquisition, and after the second wake 525 words without error.
- The lane bench's training (beryl.logic.logicsim.train on that run's three sets, seed 1, data 300 ppm fast):
  every run reached data; trim / centring / pump code in data: tt 15 / 34 / 0, slow 27 / 56 / 1, fast
  4 / 21 / 0, and tt at half speed 15 / 34 / 2: the pump code in data is the mode's table code.
- The planted logic fault (tests/faults/logic_prbs_count.patch, which still applies) on a copy: the
  prbs_inject case fails ("the checker counted 9 errors for 12 flipped bits"), on the tt set of that
  run and on the stated set (benches/logic.py --stated --only prbs_inject,cold_start_tt: failures = 1).

Left open by this fix: the wake detector's short window cannot tell a loop slipping at a residual of
about 20 MHz from a locked one (half a PFD slip a microsecond); with the gear it does not have to, but
a finer frequency check at wake (a longer window, which the 2 us wake bound leaves little room for) is
not built. The link model's wake estimate (beryl/model/wake.py) takes the pump at the data's code for
the whole wake, not the gear's.
