# logic: lock detect passes a loop that does not pull once the centring residual is small

What was seen: with the nine-bit centring DAC, the logic bench's no-lock test (tests/test_logic_bench.py,
the stated set tests/cases/logic_noloop.json: a loop too weak to pull, Kvco 1 and 5 MHz/V) no longer ended
in the lock time-out: acquisition left the VCO at code 242, 2.5 MHz above 5 GHz, lock detect passed its
two windows, the sequencer declared data, and the PRBS checker counted 14018 errors and 114 resyncs in
2164 words.

Cause: lock detect counts the PFD's slips against the reference (rtl/beryl_lockdet.sv: good with at most
1 slip in 2048 cycles, 0.1 %, 4.9 MHz). The six-bit DAC left the free-running VCO up to 30 MHz from 5 GHz,
so a loop that did not pull failed the windows (docs/failures/logic-lock-detect-window.md). The nine-bit
DAC's acquisition leaves it within 5 MHz, inside that tolerance, so by frequency against the reference a
free-running VCO near 5 GHz can't be told from one locked to data 300 ppm off (0.61 slips a window). A
narrower tolerance would fail locked loops at 300 ppm.

Fix: none in lock detect in this revision. The words' PRBS check still fails such a bring-up (the case
fails, as it must), and the test now expects that failure. A lock detect that also watches the phase
(the PRBS checker's sync, or the detector's pump balance) is open.
