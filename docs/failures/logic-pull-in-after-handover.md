# logic: cold start at tt ends in lock_timeout once the VCO is drawn and the coarse mirror is 1:6

What was seen: the logic bench (signoff sim of the logic bench, 2026-12-19; vco and tune extracted, the
coarse mirror 1:6) failed five of its 14 cases at tt, each with "bring-up ended in state 10, flags
lock_timeout": cold_start_tt, lock_loss, idle_wake, wake_fallback and prbs_inject (each starts with a
cold start at tt, data 300 ppm fast or slow by case, fixed seeds). The stated cases, slow, fast and the
5 Gb/s case passed; the lane bench's own training at tt (seed 1, data 300 ppm fast) reached data and
gave the codes the transistor lane uses.

Cause (analysis, not yet a fix): frequency acquisition leaves the VCO up to half a centring step from
the data (the step is 47 MHz at tt; code 34 is 21 MHz above 5 GHz, and the data 300 ppm fast leave
19.5 MHz to pull in). At the handover the loop has only its proportional path until the coarse low-pass
(1.07 us) follows, and at the table's pump code for tt (code 0, 26.8 uA up) the detector's largest mean
output, about 0.25 of Icp, holds about 6.6 uA x 3.3 kohm x 317 MHz/V = 7 MHz. The loop slips cycles,
the detector's mean output averages out, vctl stays near vref, the coarse path never follows, and lock
detect never sees a quiet window. The 1:6 mirror and the extraction moved tt's centring code from 30 to
34, where the residual happens to be near the whole half step.

Attempt 1 (not kept): a pull-in gear in rtl/beryl_logic.sv, the pump at its largest code (97 uA up,
about 26 MHz on the proportional path) while the sequencer is in LOCK, the table code in data. In a
logic bench run its tt cases gave: cold_start_tt, cold_start_tt_half, lock_loss, prbs_inject and
registers passed; idle_wake failed ("the PRBS checker counted 0 words in 13288 cycles, not 4596": in
2000 cycles of idle the model's coarse node relaxes to vref, the wake path's one 128-cycle window
passed on at most one PFD slip, and lock detect lost the lock in data), and wake_fallback failed ("0
words in 5096 cycles, not 500" right after its cold start reached data; cause not found). The slow and
fast cases of that run had not run when it was stopped. It was taken out again because its effect on
the lane bench's training at the three corners (other seeds) was not measured and the run that would
show it did not fit in the time left; the row logic_failures stays open with this version's figure.

What would move it: the gear in LOCK and WAKELOCK together, with the wake_fallback cold start
understood; or a finer centring step at the top of the loop's pull-in (a DAC LSB under twice the
proportional path's hold range at the lowest pump code); or a lowest pump code with more current and a
smaller R for the same bandwidth.
