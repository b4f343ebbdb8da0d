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

Fix: see below (the circuit's fine input), and the model now takes the measured paths in every figure that
uses the loop (beryl.model.loop, paths).
