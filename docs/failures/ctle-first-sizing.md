# ctle: first sizing peaked at 15 GHz with 8 dB of boost

**Seen.** The first CTLE sizing (tails 2 mA a side, 118 ohm loads, Rs 165 ohm, Cs 600 fF, Nx = 4
pair) gave 8.1 dB of boost from DC to 5 GHz with its peak at 15 GHz, short of the 10 to 12 dB the
channel needs, for 10 mW.

**Cause.** The high-frequency gain RL / (1/gm + re) is V_drop / (Vt + I re): at a fixed common-mode
drop, more current buys less gain because re (7 ohm at Nx = 4) takes a larger share; and the
degeneration pole sat far above 5 GHz for that Cs.

**Fix.** Half the current and twice the load (0.95 mA, 250 ohm, the same 0.24 V drop), Rs 433 ohm for
a DC gain near 0 dB, and Cs 386 fF: 10.8 to 11.3 dB of boost at 5 GHz over the corners, for 5.5 mW
at tt. A 38 fF output capacitor tried to pull the peak from 9 GHz to 6.7 GHz cost 16 mV of eye
(561 against 577 mV at tt) and was left out.
