# logic: cold start at tt ends in lock_timeout once the VCO is drawn and the coarse mirror is 1:6

What was seen: the logic bench (signoff sim of the logic bench, 2026-12-19; vco and tune extracted, the
coarse mirror 1:6) failed five cases at tt, each with "bring-up ended in state 10, flags lock_timeout":
cold_start_tt, lock_loss, idle_wake, wake_fallback and prbs_inject (all start with a cold start at
tt). Slow, fast and the 5 Gb/s case passed; the lane bench's own training at tt (another seed) had
passed.

Cause: frequency acquisition leaves the VCO up to half a centring step from the data (the step is
47 MHz at tt; code 34 is 21 MHz above 5 GHz, and the data 300 ppm fast leave 19.5 MHz to pull in). At
the handover the loop has only its proportional path until the coarse low-pass (1.07 us) follows, and
at the table's pump code for tt (code 0, 26.8 uA up) the detector's largest mean output, about 0.25 of
Icp, holds about 6.6 uA x 3.3 kohm x 317 MHz/V = 7 MHz. The loop slips cycles, the detector's mean
output averages out, vctl stays near vref, the coarse path never moves, and lock detect never sees a
quiet window. The 1:6 mirror and the extraction moved tt's centring code from 30 to 34, where the residual happens to
be near the whole half step.

Fix: a pull-in gear in the logic (rtl/beryl_logic.sv): while the sequencer is in LOCK, the pump runs at
its largest code (97 uA up, about 26 MHz on the proportional path); in data the mode's table code holds
the bandwidth that the jitter-transfer rows judge. The wake path keeps the table code (idle keeps the
coarse node, so little is left to pull in).
