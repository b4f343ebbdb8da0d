# logic: wake waited for lock detect's cold-start windows

What was seen: the logic bench's idle and wake case read WAKECYCLES = 6208 (49.7 us at 125 MHz) from
the end of idle to data on the stated tt set, against the specification's stretch row of 2 us from
idle to clean data (the model's figure).

Cause: after wake the sequencer waited in WAKELOCK for the ordinary lock detect (rtl/beryl_lockdet.sv):
two good windows of 2048 cycles, after a first window spoilt by the pull-in. Those windows are sized for
a cold start, where they must tell a VCO 0.1 % off (the centring residual) from one held at the data's
rate (docs/failures/logic-lock-detect-window.md). After idle every code is kept, so nothing needs that
resolution before data: a loop that failed to re-lock after wake is either far off (beyond its hold
range of about 60 MHz, 1.2 %) or is caught later by the ordinary windows.

Fix (rtl/beryl_seq.sv, beryl_logic.sv, beryl_lockdet.sv): WAKELOCK waits WAKE_PULL (32) cycles for the
loop to pull in, then a second beryl_lockdet (WIN 128, TOL 1, GOOD 1) confirms: its first good window
declares data and presets the ordinary lock detect to locked (a new input, preset), whose 2048-cycle
windows then keep or drop the lock as in any other lock. No good window within WAKE_TIMEOUT (1024
cycles): flag wake_timeout and fall back to acquisition (it was FAIL). Wake is 224 cycles (1.79 us) at
tt, slow and fast on the stated sets and on the block simulations' sets (benches/logic.py: idle_wake,
idle_wake_slow, idle_wake_fast; the wake_fallback case wakes into a step beyond the hold range and
falls back). The ordinary lock detect's window and thresholds are unchanged.
