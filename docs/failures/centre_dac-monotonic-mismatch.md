# centre_dac: 0.5 LSB steps under mismatch not held on every seed (dac_monotonic_mismatch)

Seen: signoff/loop.toml's dac bench at tt on 30 mismatch seeds, the drawn DAC's extraction with each unit
its own instance (`signoff sim signoff/loop.toml dac --corner tt --samples 30`, 2026-12-24): smallest step
0.332 to 0.969 LSB, mean 0.715, sigma 0.184. Every seed is monotonic (every step above 0), but five (1, 6, 8,
19, 22: 0.464, 0.332, 0.387, 0.464, 0.381) are below the locked row's 0.5 LSB. The worst steps are at the
carries into bits 7 and 8 (seed 1: 0.464 and 0.467 LSB, the lower bits' carries 0.83 to 1.09).

Cause: a binary-weighted DAC's carry into bit k compares 2^k units with the 2^k - 1 below it, so its error
grows as the square root of the units switched: with a unit's current sigma s, about sqrt(2^(k+1)) s, some
22.6 s at the carry into bit 8. The units are w = 0.3 um, l = 8 um (2.4 um^2, gm/I about 4.3 /V, chosen for
noise and compliance: xschem/centre_dac.sch), so s is about 1.3 % from the width draw alone (4 nm on 0.3
um) and near 2 % with the threshold's. At 2 % the carry into bit 8 has a step sigma of about 0.45 LSB and
the carry into bit 7 about 0.32, so a seed falls below 0.5 LSB at one of them with a chance of about 0.13 +
0.06: some 6 of 30 seeds, where the run gave 5 (an estimate of s, not a separate measurement).

Attempt 1 was this measurement. What would hold the row: the four MSBs thermometer-coded (15 segments of
32 units, decoded in the cell), which leaves binary carries of at most 32 units (sqrt(64) s, about 0.16 LSB
at 2 %), or units four times the area (w 0.6 l 16, half the sigma, the array four times larger, the same
current density).

Attempt 2 (2026-12-24, branch i26-dac4, not landed): the units four times the area, w 0.6 um l 16 um at the
same W/L, current and gm/I (the sheet, circuits/centre_dac.spice, layout/centre_dac.tcl at a column pitch of
17.4 um and a row pitch of 1.5 um: the cell 854.7 x 85.8 um, 73 333 um^2; DRC and LVS passed, 52 devices and
12 ports). Nominal: 43.9 / 0.392 / 244.1 uA at code 0 / a step / code 511 at tt (schematic; 44.2 / 0.394 /
245.7 before). Under mismatch, the same 30 seeds at tt on its extraction (`signoff sim signoff/loop.toml dac
--corner tt`): the smallest step 0.676 to 0.983 LSB, mean 0.883, sigma 0.083 (seeds 1, 6, 8, 19 and 22 now
0.867, 0.967, 0.896, 0.979, 0.899): the row met. But its currents moved the VCO's code grid against 5 GHz:
the model bench on it (`signoff sim signoff/lane.toml model` at each corner) chose centring codes 291 / 481 /
182 with the VCO 1.71 / 0.44 / 3.19 MHz below 5 GHz (against 289 / 479 / 180 at 1.00 / 0.93 / 3.58 MHz above
it), and the timing margin fell to 0.1975 / 0.2198 / 0.1873 UI at tt / slow / fast against the row's 0.2
(the wake then never entered its window at tt and fast). Not landed: it trades one binding row for
another. What the margin's own sensitivity to the centring code's residual is, and why it is the thing to
mend first: docs/failures/timing-margin-centring-residual.md.
