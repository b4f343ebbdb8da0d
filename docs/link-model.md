# The link model

The Python model (beryl/model/): its equations, with the reference documents' sections that they follow
(listed at the end), and what it estimates. The whole CI run's figures are the README's results table; each
figure here names the run that made it.

![the jitter transfer, three corners, two modes](model-jtf.png)

beryl/model/ (numpy, scipy, control), on one corner's parameter set, every equation in its module's
docstring. Phase of the VCO in rad; at full rate one VCO period is 2 UI, at half speed 1 UI (a divide-by-2
feeds the detector); n = 2 or 1 UI per VCO period.

- Loop (Rhee et al., Section III.3, eq. 1 and 2): Gb(s) = n Icp R Kpd Kvco_fine / (s (1 + s R C)),
  G(s) = Gb(s) T(s), T = Hf + M Hc, jitter transfer H = G / (1 + G); its -3 dB bandwidth and peaking in
  both modes at the pump code the logic's rule gives for the corner's centring code. Hf and Hc are the
  measured transfers from vctl into the VCO's own fine and coarse pins, each 1 at DC (beryl/charac/tuning.py:
  AC on tune, centre_dac at the corner's code, the VCO and clkbuf, 10 Hz to 1 GHz at 20 points a decade;
  beryl/model/paths.py interpolates them); for ideal paths (Hf = 1, Hc = 1 / (1 + s tau)) T is the
  specification's (M + 1 + s tau) / (1 + s tau). The fine path's -3 dB frequency is the model bench's
  fine_path_mhz. The time-stepped uses (wake, the spread-spectrum analysis) take the fine path as one pole
  at that frequency and the coarse path as tau (beryl.model.loop.reduced).
- Detector gain: Kpd is the slope of the detector bench's characteristic (mean pump current per UP
  current against phase, hogge_pd with cp on PRBS7 at the mode's clock) at its lock point, between the two
  phases 1/32 UI apart that bracket it (beryl/charac/detector.py: the 0.125 UI grid for the eye and the
  whole characteristic, then every 1/32 UI within 0.1 UI of the lock point). A jitter transfer is a
  small-signal figure, and the characteristic is not straight over +-0.2 UI: a fit over that span read
  7 to 9 % under the slope at slow and fast (docs/failures/loop-bandwidth-detector-gain-fit.md). The
  model bench prints kpd_span_ui, the bracket's width in the wider mode (the project's row
  detector_gain_at_lock, at most 0.05 UI).
- Static phase error (Lee, Chapter 4, Section 4.2: a first-order loop holds a frequency offset with a
  constant phase error): e = df / (Kvco_fine (M + 1) R Icp Kpd) UI, df = 5 GHz (1 +- 300 ppm) - f_code
  at the code found, the worse sign taken.
- Peak-distortion eye (beryl/model/pda.py) from the pulse response at the CTLE's output: the cursors on
  the UI grid, the worst-case inner eye against the sampling phase.
- Random jitter (beryl/model/budget.py): the VCO's frequency noise, S_f = S_f,pins + S_f,tails +
  2 f0^3 sigma_T,out^2 (beryl/charac/vconoise.py): the pins' noise from a .noise run of tune, centre_dac, bias,
  the idle pump and the loop resistor into the VCO's pins, each pin weighted by its measured frequency
  gain; the ring's four tail currents from a .noise run of the VCO alone (its references, tail mirrors,
  pin mirrors and cascodes, white and flicker, through a probe in each cascode's collector lead) in two
  parts, S_f,tails = S_f,qs + S_f,2f0: their noise at f weighted by each tail's frequency gain
  (quasi-static FM), and their noise near 2 f0, which the ring's switching turns into frequency
  deviation at the offset from 2 f0, weighted by each tail's complex conversion gain and folded from
  both sidebands, S_f,2f0(f) = S_w2,upper(2 f0 + f) + S_w2,lower(2 f0 - f), both gains measured at the
  lock point by short transients (a current step, a tone at 2 f0 -+ 400 MHz); the ring's output nodes'
  white noise (load thermal and collector shot noise, estimates) and the ring pairs' base noise (each of
  the eight ring transistors' base resistance, 4kT rb, and its base shot noise, 2q Ib) as a period
  jitter sigma_T,out from a seeded transient (beryl/charac/vconoise.py). rb is computed from the kit's VBIC
  parameters of one npn13G2 unit (sg13g2_hbt_mod.lib: rbx + rbi at zero bias and the corner's
  temperature, 108.0 ohm a unit at tt) for the ring pair's three Nx=1 units in parallel, 36.0 ohm a
  transistor at tt; the base resistance's voltage goes in as a current in its Norton form beside a
  0.1 ohm closing each base lead, since ngspice leaves a trrandom current source's noise wrong when
  trrandom voltage sources share its deck (a trap found at review: 2 to 12 % of its sigma), so every
  trrandom source in the deck is a current (tests/test_ring_noise_sigma.py: sources of each kind alone
  and both as currents give their stated sigma). At tt the output nodes and bases give 252.7 fs of
  period jitter over 109 periods (the review measured 222 fs for the output nodes alone and 97 fs for
  the bases alone on the same deck; model bench, signoff sim at tt, 2026-12-22). High-passed by 1 - H; a stated 1 ps rms transmitter jitter (not a measurement), also
  through 1 - H. The model bench prints each part's jitter at the sampler, the tails' two parts each by
  device group and the pins by block, and the free-running L(1 MHz) (vco_pn_1mhz_dbc). Left out:
  vertical noise, the tails' conversion near f0 and near 4 f0 and above, the cyclostationary nature of
  the tails' and output nodes' noise, clkbuf, supply noise.
- Timing margin at 1e-12 (Q = 7.03, dual-Dirac): the distance from the recovered sampling phase (the
  detector's lock point plus the static error) to the nearer eye edge less Q rj; margin_ui at 10 Gb/s,
  margin_half_ui in the 5 Gb/s mode (the 10 Gb/s pulse response widened to two UI, the half-speed loop).
- Wake (beryl/model/wake.py): from idle as the lane holds it (every code kept, the pump off, the data
  path's rails off, the VCO running, the coarse node relaxing towards vref) to a sampling phase inside
  the margin window; wake_us is printed as its 20 us horizon when some
  start never enters the window, as it never does while the margin is negative.
- Jitter tolerance (beryl/model/jtol.py; Lee, Chapter 4, Section 4.3.2: jitter tolerance as the
  timing-margin metric): sinusoidal jitter of A UIpp at f on the data leaves the sampling instant
  (A / 2) |1 - H(j 2 pi f)| from the data at its peak, on each side of the static sampling phase in turn, so
  the lane holds it while that stays within the timing margin M0 (the margin above, at the worse 300 ppm
  sign, with the same random jitter and Q): JTOL(f) = 2 M0 / |1 - H(j 2 pi f)|, from 100 kHz to 200 MHz at
  25 points a decade, in both modes. Where the linear loop stops holding the curve is capped, and says by
  what: the detector (the describing-function gain of its measured characteristic over the error's swing,
  about the static error, against Kpd, within 25 %, and the swing within the phases the detector bench
  measured), the pump (its current Icp Kpd |e| within its full Icp) and the loop node (vctl - vref within
  +-100 mV, the window of the pump's UP-to-DN row, through Kvco(s) = Kf T(s), the measured paths). The
  model bench prints jtol_100mhz_uipp and jtol_1mhz_uipp (full rate); docs/model-jtol.png has both modes at
  the three corners.
- Spread-spectrum clocking, analysed (beryl/model/ssc.py; Lee, Chapter 6, Sections 6.1 and 6.2): the
  transmitter down-spread by a triangle of 5000 ppm at 33 kHz on top of +-300 ppm; the phase error the
  loop leaves is the time response of 1 - H to the data's phase (control.forced_response over three
  periods, the last read), and the margin under the spread is the timing margin with the sampling phase
  swept over its swing. The centring code stays where the training set it. What a frequency-tracking path
  would need (the logic stepping the centring code from the loop's own frequency estimate, Lee's Sections
  6.3.2 and 6.3.3) is given as the DAC's step in frequency, the codes the spread spans and the step rate;
  not built. The datasheet's section "Jitter tolerance and spread-spectrum clocking" has the figures.

![the jitter tolerance, three corners, two modes](model-jtol.png)

## Reference documents

- W. Rhee et al., "A Continuously Tunable LC-VCO PLL with Bandwidth Linearization Techniques for PCI
  Express Gen2 Applications": single-input dual-path control (Section III.2), uniform bandwidth control
  (Section III.1), the open-loop gain with the coarse path (Section III.3, eq. 1 and 2).
- H.-C. Lee, "An Estimation Approach to Clock and Data Recovery" (Stanford University, 2006): the linear
  (Hogge) detector and the CDR loop and its noise transfer (Chapter 2), frequency offset and timing margin,
  and jitter tolerance as its metric (Chapter 4), spread-spectrum clocking and its tracking (Chapter 6).
