# cp: fast error amplifiers gave 4 to 7 % too much charge per pulse

What was seen: with error-amplifier tails of about 2 uA (gm near 30 uS each), the charge
ratios at tt came out at 1.04 (50 ps) to 1.07 (100 ps); the current into the lpf stayed near
+2 uA for 8 ns after a train of UP pulses.

Cause: vctl moves by 30 to 60 mV during a train and then settles with the lpf's 1.3 ns time
constant. EA1 answers with an output current gm x (r - vctl) that flows through the Miller
capacitor, so MPR must carry it while r slews; MP0 shares MPR's gate and carries half of it
into vctl.

Fix: slow error amplifiers (tails about 0.4 uA, unity gain near 5 MHz): they trim the sources
at DC and along the loop's slow drift and leave the pulse-scale response to the sources' own
output resistance (about 110 kohm, some 3 % of the lpf's R). Ratios at tt: 0.92 to 0.96.
