# model: timing margin below 0.2 UI at every corner, from the VCO's noise

What was seen: benches/model.py at tt, slow and fast (parameters from transistor block simulations,
run of 2026-12-19) gives margin_ui = -0.24 (tt), -0.17 (slow), -0.20 (fast) against the row's 0.2 UI;
the peak-distortion eye at the CTLE output is wide (edges -0.42 .. +0.43 UI at 20 mV about 0 V at tt),
the lock point sits within 0.04 UI of the detector's eye centre and the static error at 300 ppm is under
0.13 UI, but the random jitter at the sampler is 0.066 to 0.082 UI rms (7.03 x that is 0.47 to 0.58 UI).

Cause: the ring VCO's own noise and the noise of the currents into its pins, high-passed by 1 - H at a
7.8 to 10.5 MHz loop bandwidth. At tt: the ring's white noise (seeded transient, output-node shot and
load noise and tail shot noise) gives 0.88 ps rms period jitter (L(1 MHz) about -69 dBc/Hz), 0.072 UI at
the sampler; the pins' noise (.noise: tune's fine and coarse cores and mirrors, centre_dac, bias, the
idle pump and the lpf's resistor; the VCO turns pin current into 7.6 MHz/uA, 15 MHz/uA at the DAC's pin)
gives 0.038 UI; the stated 1 ps transmitter jitter 0.010 UI. Meeting 0.2 UI at tt needs rj near
0.018 UI, about 5 times less VCO jitter (14 dB less phase noise) at this bandwidth; the widest bandwidth
the limits allow (12 MHz) buys a factor of 1.2.

Fix: open. What would move it: a quieter oscillator (an LC VCO, or a ring with much more current and
swing and no regenerative latch in the delay stage), low-pass filtering of the coarse path's and the
DAC's output currents at the VCO's pins (tune's coarse core sits after its RC, so its own noise reaches
the pin unfiltered), and a wider loop within 12 MHz. The half-speed mode (5 Gb/s, a note) keeps +0.11 UI
at tt.
