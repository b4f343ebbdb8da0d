# div2 reset: div40's converter after the release, and a time step failure at the run's end

1. What was seen: the div40 bench with the first version of the reset (rst falling at 1 ns) gave
   cycles_min = 39 and fdiv_mhz = 126.4 at tt in its old 6 to 36 ns window: the first fdiv period after the release held 39
   input cycles. Cause: while rst = 1, xd2's output sits static at op - on = +0.3 V (div2's reset
   state); once it toggles, its mean steps down by half the swing, and the converter's coupling
   capacitor carries that step onto the self-biased inverter gate (0.29 to 0.69 V against a 0.63 V trip
   point just after the release), whose bias recovers with a time constant near 10 ns; until then ck1
   misses or shortens pulses. Fix: none in the circuit (fdiv only feeds the PFD, whose frequency
   acquisition takes microseconds, so a start-up of about 13 ns costs nothing); the div40 bench counts
   from 18 ns (17 ns after the release) and prints rst_settle_ns and rst_bad_periods, the time from the
   release after which every fdiv period holds 40 cycles and the periods before it that did not (with
   that first reset version, tt: 13.1 ns, 1 period; slow 13.6 ns, 0; fast 9.4 ns, 0; with the reset as
   built, whose pins release faster, 9.7 / 11.6 / 5.5 ns and no bad period; `make benches`). The
   converter's tail still moves fdiv's edges: fdiv_mhz reads 125.07 MHz at tt in the 18 to 48 ns window
   (124.99 MHz before the reset), with 40 input cycles in every period.
2. What was seen: the div40 bench at the slow corner, lengthened to 48 ns, stopped with "Timestep too
   small; time = 4.8e-08, timestep = 5e-24" at the final time point (trouble in a latch of xd2); with a
   48.1 ns stop the same at 48.1 ns. Cause: not pinned down; the failure is at the very last step, where
   ngspice cuts its step to land on the stop time. Fix: a stop time off the run's 4 ps step grid,
   48.102 ns, which runs at all three corners.
