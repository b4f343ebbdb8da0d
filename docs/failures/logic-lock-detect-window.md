# logic: lock detect would pass a free-running VCO near 5 GHz

What was seen: the first lock detect (windows of 1024 reference cycles, good with at most 2 PFD
slips), reckoned on the stated tt set: a loop that does not pull (tests/cases/logic_noloop.json)
leaves the VCO at its centring residual, 9.1 MHz below 5 GHz at code 30, which is 1.9 slips per 1024
cycles: 'locked'.

Cause: the window's resolution, 3 slips in 1024 (0.29%, 14.6 MHz), was coarser than the centring
DAC's residual (up to half a step, 0.3 to 0.6%).

Fix (rtl/beryl_lockdet.sv): windows of 2048 cycles, good with at most 1 slip: a VCO more than about
0.1% (4.9 MHz) off fails; data 300 ppm off give 0.61 slips a window, 0 or 1 in every window. The
no-lock case now ends in the lock time-out (tests/test_logic_bench.py). Lock detect still says only
that the VCO runs at the data's rate near the reference's; the PRBS checker shows the bits.
