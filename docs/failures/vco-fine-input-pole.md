# The fine tuning path's pole inside the loop's band: the jitter transfer peaked 2.6 to 5.2 dB

Seen: the model bench with the loop taking the measured transfers from vctl into the VCO's own pins
(beryl.charac.tuning: AC on the drawn vco and tune as extracted, with the centring DAC at the corner's code
and clkbuf and the wire loads on the VCO's outputs; `signoff sim signoff/lane.toml model --corner C`,
2026-12-25, the figures from each run's params.json through beryl.model.evaluate): the fine path's -3 dB
frequency 8.25 / 6.08 / 9.78 MHz at tt / slow / fast, and

| | tt | slow | fast | row |
|---|---|---|---|---|
| jtf_bw_full (MHz) | 11.65 | 11.44 | 13.40 | 4 to 12 |
| jtf_peak_full (dB) | 2.95 | 5.16 | 2.93 | under 1 |
| jtf_bw_half (MHz) | 12.30 | 9.93 | 12.74 | 4 to 12 |
| jtf_peak_half (dB) | 3.29 | 3.91 | 2.67 | under 1 |
| timing_margin (UI) | 0.1256 | 0.1183 | 0.1232 | at least 0.2 |
| rj (UI rms) | 0.0407 | 0.0404 | 0.0415 | |

where the model with a constant fine Kvco had given 9.83 / 11.45 / 11.11 MHz, 0.52 / 0.36 / 0.63 dB and a
margin of 0.2081 / 0.2241 / 0.2060 UI (CI's run at 76f793d).

Cause: in vco, the fine input's diode mdf (w=2u l=2u, m=2), which carries tune's fine current (40 uA),
held the gates of 110 mirror units (mfa, mfb m=32, mfia, mfib m=23, each w=2u l=2u, some 440 um^2 of gate):
its 1/gm against that capacitance is a pole at 8 MHz, at or under the loop's crossover, where it takes
some 45 degrees from the proportional path. tune's fine PMOS mirror (fp, fo, 1:1, w=2u l=1u) adds a second
pole near 190 MHz. The benches passed because the tune bench holds tune's outputs at bench voltage sources
(no diode, no mirror gates), the VCO bench measures the fine Kvco at DC, and the model took that DC Kvco
as the fine path's gain at every frequency. Nothing measured the transfer from vctl through the VCO's own
fine pin.

A second property of the fine path shows in the same AC: its gain falls by 6 % between DC and 100 kHz
(a doublet near 35 kHz), where tune's sinks' common gate node nbf, filtered at 39 kHz for quiet bias,
follows the fine and coarse cores' vctl-side sources through the sinks' gate-drain capacitance (5 mV per
volt of vctl above the filter's corner), so that the fine core's current falls by that common part. The
model took the DC gain at the crossover too, 6 % high.

Fix, at the cause: the fine path's two poles moved well above the loop's band, and the loop's phase budget
around them given back.
- vco: the fine family's unit is w=0.7u l=0.7u (the same W/L, an eighth of the gate), the diode mdf m=16
  (was 2), the outputs' counts as before (mfa, mfb 32; mfia, mfib 23), so the tails see 2 and 1.44 times the
  pin current. layout/vco.tcl draws the 126 units in two rows of their own (63 at 2.35 um).
- tune: the fine PMOS mirror 1:8 (fp m=5, fo m=40, both w=0.7u l=0.35u), so tune sources 320 uA into the
  16-unit diode at the same current density as before; at l=0.25u the mirror's flicker doubled tune's noise
  at 1 MHz, at l=0.35u it is the earlier mirror's (the model bench's noise parts at tt on the schematic, in
  one loop: tune 0.00963 UI rms both ways). The fine degeneration rppd fr l=29u (was 36.5u): 3 % more fine
  gain than the 6 % fall above 40 kHz takes, so the fine Kvco at DC is 414.5 MHz/V at tt (361.6 before).
- lpf: the ripple capacitor cap_cmim 3 x 3 um (was 16 x 16): the loop node's capacitance is now mostly the
  pump's and tune's own, 0.226 pF at tt (0.630 before), the ripple pole near 210 MHz. Every degree of
  excess phase at the crossover raised the jitter transfer's bandwidth by about 1.7 %; with the fine path
  fixed, the fine Kvco 10 % up and the earlier capacitor, the slow corner's full-rate bandwidth stood at 12.5
  to 12.8 MHz (a scratch study: the candidates' fine paths, AC on the schematic, on the sets of the model
  bench's runs of step 1).

Tried before this one:
- the fine family at w=1u l=1u with tune's mirror 1:8 at w=0.5u l=0.25u (the schematic's AC and noise parts
  at tt): the fine pole near 175 MHz, and tune's noise twice the earlier at 1 MHz;
- this design with the 8 x 8 um ripple capacitor and fr l=30u (2026-12-25, extracted): margin 0.2024 /
  0.2285 / 0.1969 UI, the fast corner under the row (its centring residual -2.06 MHz puts the +300 ppm case
  0.0117 UI late on a lock point 0.0132 UI late), and slow's bandwidth 11.86 MHz;
- the earlier capacitor with the fine path fixed (the scratch study above): slow over 12 MHz.

Figures of this design (`signoff sim signoff/lane.toml model --corner C` and `... vco --corner C`, vco, tune,
lpf and centre_dac extracted, 2026-12-25), tt / slow / fast:

| | tt | slow | fast | row |
|---|---|---|---|---|
| fine path -3 dB (MHz) | 262.9 | 169.1 | 349.5 | at least 100 (the project's) |
| jtf_bw_full (MHz) | 10.33 | 11.96 | 11.74 | 4 to 12 |
| jtf_peak_full (dB) | 0.471 | 0.333 | 0.559 | under 1 |
| jtf_bw_half (MHz) | 11.19 | 9.38 | 10.94 | 4 to 12 |
| jtf_peak_half (dB) | 0.442 | 0.400 | 0.591 | under 1 |
| timing_margin (UI) | 0.2078 | 0.2188 | 0.2019 | at least 0.2 |
| rj (UI rms) | 0.0277 | 0.0246 | 0.0283 | |
| wake (us) | 0.592 | 0.476 | 0.640 | at most 2 (stretch) |
| fine Kvco (MHz/V) | 414.5 | 367.1 | 429.0 | max / min 1.169, at most 1.6 |
| fmin / fmax (GHz) | 4.172 / 6.126 | 4.378 / 5.879 | 3.954 / 6.321 | 4.6 / 5.4 |

The rows hold with little to spare: slow's full-rate bandwidth is 0.3 % under 12 MHz and fast's margin 0.0019
UI over 0.2. What sets them: slow's pump code 1 (3 half units against tt's 2) gives it 1.13 times tt's loop
gain, as fast's higher pump current at code 0 gives fast 1.13 times, while fast, the noisiest ring, needs the
most bandwidth for its margin; and the margin at each corner is worse on the late side, by the centring
residual's share of the static phase error (docs/failures/timing-margin-centring-residual.md).
