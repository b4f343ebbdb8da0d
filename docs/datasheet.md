# beryl-lock receiver slice: datasheet

beryl-lock is a 10 Gb/s NRZ receiver slice with its own clock and data recovery, in IHP SG13G2 (the open
kit ihp-sg13g2), for short links between accelerators over a board trace or a short twinax cable. It is a
design on transistors at schematic level, with eleven leaf cells drawn (the VCO ring, its tuning block, the
CTLE, the CML latch, the XOR, the clock buffer, the charge pump, the loop-filter node, the centring DAC, the
termination and the StrongARM comparator), the lane simulating all but the last three as their extraction; it
is not fabricated, and every figure below is from simulation: transistors in ngspice, the link model in
Python, or the logic in Icarus Verilog. No compliance with any standard is claimed; the channel is the
project's own model (docs/channel-loss.png).

## What it is

Differential input pads with ESD, a 100 ohm termination trimmed against an external precision resistor,
one HBT CTLE stage, a half-rate linear (Hogge) phase detector on CML latches that also retimes the even
and odd bits, a charge pump into a resistive loop node, single-input dual-path tuning (a fine V-to-I from
the loop node and a coarse one of gain M behind an RC low-pass) of a two-stage CML ring VCO at 5 GHz with
quadrature outputs, centred by a 9-bit current DAC; two CML 1:4 demultiplexers, CML-to-CMOS converters
and a CMOS 1:5 deliver 40-bit words at 250 MHz. The SystemVerilog logic (125 MHz) makes 80-bit words at
125 MHz, calibrates the termination, acquires the frequency from a PFD against the 125 MHz reference,
hands the loop over to the phase detector, sets the pump current per mode, checks PRBS7 and holds idle
and wake. The block diagram is in the README, the design's equations in docs/link-model.md.

## Pins and levels

| Pin | Direction | Level | Function |
|---|---|---|---|
| rxp, rxn | in | AC-coupled differential, on vcc's ESD rail | data from the channel |
| refclk | in | CMOS 0 / vdd, 125 MHz | reference for frequency acquisition |
| rext | analog | 397 ohm 0.1 % precision resistor from rext to vdd (Kelvin to the lane's vdd) | the termination's calibration reference |
| vcc | supply | 2.5 V +- 5 % | HBT circuits (data path, VCO ring, dividers) |
| vdd | supply | 1.2 V +- 5 % | CMOS (tuning, DAC, pump, demux15, PFD, logic) |
| vss | ground | 0 V | the one substrate net |
| q_0 .. q_39, clk250 | out | CMOS | the recovered 40-bit word at 250 MHz (q_0 earliest) and its clock, to the logic |
| cmp, up, dn | out | CMOS | the calibration comparator's result and the PFD's outputs, to the logic |
| calclk, trim_0..4, code_0..8, icp_0..1, en, rstdiv, half, idle | in | CMOS | from the logic: comparator clock, termination trim, centring code, pump code, handover, dividers' reset, half-speed mode (1 = 5 Gb/s: ckhalf divides the detector's clock by 2; static, set before rstdiv falls), idle (1 = the five rail switches open) |
| refoff, rstref | in | CMOS | from the logic: 1 = the reference loop's div40 off (its CML rail switch open; held after the handover, in LOCK, DATA and idle), 1 = div40 held in reset (released 64 ns after refoff falls) |
| logic: clk, rst_n, reg_addr[4:0], reg_wdata[15:0], reg_we, reg_re, reg_rdata[15:0] | in / out | CMOS | the logic's 125 MHz clock and its plain register interface (map in rtl/beryl_regs.sv) |
| logic: q80[79:0], q80_valid, locked | out | CMOS | 80-bit words at 125 MHz, and lock |

## Modes

- **Full rate, 10 Gb/s.** The detector runs on the VCO's 5 GHz I and Q; the pump code comes from the
  centring code found (rtl/beryl_icp.sv), to hold the jitter-transfer bandwidth over the corners. Built
  and simulated on transistors at tt, slow and fast.
- **Half speed, 5 Gb/s.** half = 1: ckhalf divides cki by 2 in quadrature for the detector and xd25, so
  the detector runs at 2.5 GHz, the words come at 125 MHz, and the reference loop keeps the VCO at 5 GHz.
  The logic's half mode sets its own pump code, and the model's half-speed jitter transfer is met at every
  corner (rows jtf_bw_half, jtf_peak_half). On transistors at tt (every block as transistors, vco and tune
  extracted): 0 errors in 296 bits at 5 Gb/s (a short run, no error rate), 22.4 pJ/bit (`make lane-half`, a
  long run outside CI, 2026-12-23, ckhalf on its own rail switch, recorded in sweeps/results/lane_half_tt.txt; rows prbs_errors_half and
  prbs_bits_half).
  At full rate ckhalf passes cki/ckq through its selections (about 12 ps at tt) and draws 4.6 mA at tt.
- **Idle.** idle = 1 opens five rail switches (railsw) from vcc: the CTLE and the detector, each demux14
  with its cml2cmos, the CML dividers with ck1g25's cml2cmos, and ckhalf; the rails are clamped to vss.
  div40's own switch (refoff) is open in idle as from every handover. What stays on: bias, term and
  term_cal (the line stays terminated at the trimmed 100 ohm), lpf, tune, centre_dac, the VCO and clkbuf
  (the VCO keeps running at the kept centring code, so wake needs no ring start; clkbuf's input pairs hang
  on the running ring's outputs), the pump's bias, and the CMOS on vdd. The logic's idle keeps every
  trained code (trim, centring code, pump code), holds en low and rstdiv high, and wake returns to data
  without training (224 logic cycles, 1.79 us, on the model at every corner, logic bench). Idle power over
  active power at tt: 0.4735 (the idle bench in CI's run at 6113f50, transistors with the VCO and tune
  extracted: 106.5 mW active, 50.4 mW idle, of which the VCO 35.5 and
  clkbuf 10.8); 0.574 with ckhalf on vcc (CI's run at 30de6da). The stretch row (at most 0.3) and issue 25's
  15 % are missed: the ring holds them up. Stopping it through its cascodes' bases moves its filtered bias
  by 100 mV, hundreds of MHz for some 15 us after wake (docs/failures/vco-idle-cascode-cut.md); a restart
  that fits the wake model needs a switch in the drawn VCO that holds its filters' charge, which is not
  built. The model's wake time (the time until the margin is back at 0.2 UI after wake) is 0.64 / 0.20 /
  0.48 us (tt / slow / fast, CI's run at 6113f50; stretch row, at most 2 us).

## Bring-up sequence (rtl/beryl_seq.sv)

Each wait has a time-out counted in 125 MHz cycles, and a flag in the status register.

1. OFF: dividers held in reset (rstdiv), pump off (en low), until start.
2. PWRUP, 512 cycles: bias and VCO start with the dividers held; at its end the reference loop (div40 and
   the PFD, off until then) is powered up: refoff falls, rstref 8 cycles (64 ns) later, and PFDWAIT follows
   8 cycles after that (beryl_refpwr).
3. PFDWAIT: dividers released; both PFD outputs must show 16 edges (time-out 2048: pwr_timeout).
4. CAL: termination calibration, successive approximation of trim on cmp, clocked by calclk (time-out
   2048: cal_timeout; a precision resistor outside the trim range ends here, and the loop is never
   handed over).
5. ACQ: frequency acquisition, pump off: successive approximation of the nine-bit centring code on the
   PFD's slips (2048-cycle windows, 512 cycles of settling after each code), then the deficit again at
   the result and four codes below (8192-cycle windows) and the code nearest 5 GHz from their step:
   about 41,000 cycles (0.33 ms); time-out 65000: acq_timeout.
6. LOCK: en high, the phase detector drives the loop with the pump at its largest code (the pull-in
   gear: the six-bit DAC's acquisition left up to half its centring step, more than the table code's
   proportional path holds before the coarse path follows; kept with the nine-bit DAC, whose
   acquisition leaves at most 5 MHz); lock detect over 2048-cycle windows on the lane's own word clock
   (time-out 16384: lock_timeout). From here the reference loop is off (refoff and rstref high) until a
   re-acquisition, which powers it up again as at PWRUP's end before its search.
7. DATA: locked; the mode's pump code (the jitter-transfer rows' loop); PRBS7 checked, errors counted.
   Loss of lock goes back to ACQ with the trim kept. A change of the half bit is refused with a flag
   (FLAGS[12]) in PFDWAIT, CAL, ACQ and LOCK, taken in DATA and the other states.

Idle and wake: IDLE (pump off, codes kept, dividers held), WAKE (64 cycles), WAKELOCK (the pump at its
largest code, as in LOCK, since the coarse node relaxes in idle; 32 cycles of pull-in, then a 128-cycle
window with at most one slip), DATA (the mode's pump code).

## Specification, every row at every corner

Corners: tt (27 C, vdd 1.2 V, vcc 2.5 V, typical models), slow (ss, 100 C, 1.14 V, 2.375 V, resistors,
capacitors and HBTs at their worst case for speed) and fast (ff, 0 C, 1.26 V, 2.625 V, best case). The
PRBS figures are short transistor runs: they show that the bits simulated came through without error and
prove no low error rate. The timing margin and jitter are model estimates at 1e-12 with the noise and
jitter the model names (docs/link-model.md).

<!-- spec table: begin -->
Figures of CI's run at a3205fa (.ci/run on a clean clone, 2026-12-25, 5765 s; lane.toml, vco.toml, datapath.toml and lanes2.toml SIGNOFF PASS, loop.toml SIGNOFF OPEN: its DAC row on signoff/pending). Bold: met at every corner or sample shown. Source: T transistors (schematic level, junction areas and estimated wire loads), X the drawn cells as their capacitance extraction (vco, tune, ctle, cml_latch, cml_xor, clkbuf, lpf, centre_dac in the lane's benches, and cp, term, sa_comp too in the loop's), M the link model on parameters from transistor block simulations at that corner, L the RTL under cocotb against the model.

| Row | Limit | Unit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|---|
| prbs_errors_typical | at most 0 | bits | **0** |  |  | T, X | lane |
| prbs_bits_typical | at least 254 | bits | **283** |  |  | T, X | lane |
| prbs_errors_corners | at most 0 | bits | **0** | **0** | **0** | T, X | lane |
| prbs_bits_corners | at least 254 | bits | **283** | **273** | **263** | T, X | lane |
| termination | 90 to 110 | ohm | **99.46** | **99.57** | **99.66** | T | term |
| termination_mismatch | 90 to 110 | ohm | **99.49 to 100.6 (5 samples)** |  |  | T | term |
| return_loss | at least 10 | dB | **14.27** | **13.82** | **14.26** | T, X | pad |
| vco_fmin | at most 4.6 | GHz | **4.172** | **4.378** | **3.954** | T, X | vco |
| vco_fmax | at least 5.4 | GHz | **6.125** | **5.879** | **6.321** | T, X | vco |
| kvco_fine_tt (stretch) | none | MHz/V | 414.5 |  |  | T, X | vco |
| kvco_fine_slow (stretch) | none | MHz/V |  | 367.1 |  | T, X | vco |
| kvco_fine_fast (stretch) | none | MHz/V |  |  | 429 | T, X | vco |
| jtf_bw_full | 4 to 12 | MHz | **9.596** | **11.27** | **11.07** | M (on T, X) | model |
| jtf_peak_full | at most 1 | dB | **0.4949** | **0.3450** | **0.5805** | M (on T, X) | model |
| jtf_bw_half | 4 to 12 | MHz | **9.378** | **8.050** | **9.348** | M (on T, X) | model |
| jtf_peak_half | at most 1 | dB | **0.5041** | **0.4475** | **0.6649** | M (on T, X) | model |
| timing_margin | at least 0.2 | UI | **0.2180** | **0.2313** | **0.2131** | M (on T, X) | model |
| timing_jitter (stretch) | none | UI | 0.0285 | 0.0250 | 0.0289 | M (on T, X) | model |
| model_eye_agreement | at most 20 | % | **1.737** | **2.539** | **0.5500** | M against T, X | lane |
| energy | at most 20 | pJ/bit | **10.66** |  |  | T, X | lane |
| logic_failures | at most 0 |  | **0** |  |  | L | logic |
| logic_cases | at least 2 |  | **17** |  |  | L | logic |
| flow_setup_slack | at least 0 | ns | **0.7261** |  |  | flow | flow |
| flow_hold_slack | at least 0 | ns | **0.0973** |  |  | flow | flow |
| flow_violations | at most 0 |  | **0** |  |  | flow | flow |
| wake_time (stretch) | at most 2 | us | **0.4600** | **0.3920** | **0.4080** | M (on T, X) | model |
| idle_power (stretch) | at most 0.3 |  | 0.4736 |  |  | T, X | idle |
| prbs_errors_half (stretch) | at most 0 | bits | not measured |  |  | T, X | lane_half |
| prbs_bits_half (stretch) | at least 254 | bits | not measured |  |  | T, X | lane_half |
| vco_phase_noise_1mhz (stretch) | at most -85 | dBc/Hz | -75.96 | -77.10 | -75.18 | M (on T, X) | model |
| timing_margin_half (stretch) | at least 0.2 | UI | **0.3401** | **0.3419** | **0.3148** | M (on T, X) | model |
| prbs_errors_mismatch | at most 0 | bits | **0 to 0 (3 samples)** |  |  | T, X | lane |
| prbs_bits_mismatch | at least 254 | bits | **277 to 289 (3 samples)** |  |  | T, X | lane |
| lock_offset_mismatch (stretch) | at most 0.03 | UI | 3 sigma 0.1035 about 0.0817: -0.0218 to 0.1852 (30 samples) |  |  | T, X | detector |
| quadrature_error_mismatch (stretch) | at most 2 | deg | 3 sigma 9.177 about -3.187: -12.36 to 5.990 (30 samples) |  |  | T, X | clock |
| duty_skew_mismatch (stretch) | at most 0.03 | UI | 3 sigma 0.0654 about -0.0121: -0.0775 to 0.0533 (30 samples) |  |  | T, X | clock |
| energy_goal (stretch) | at most 10 | pJ/bit | 10.66 |  |  | T, X | lane |
| jtol_high_freq (stretch) | at least 0.3 | UIpp | **0.4135** | **0.4320** | **0.4040** | M (on T, X) | model |
| jtol_low_freq (stretch) | at least 1.5 | UIpp | **4.229** | **4.835** | **5.380** | M (on T, X) | model |
| kvco_fine_spread (goal) | at most 1.6 | | **1.169** | | | from the rows above | |
| vco_fmax_extracted | at least 5.4 | GHz | **6.128** | **5.879** | **6.323** | T, X | vco |
| ctle_gain_5g_extracted | at least 10 | dB | **12.00** | **11.21** | **11.78** | X | ctle |
| latch_tcq_extracted | at most 50 | ps | **31.80** | **46.57** | **24.00** | X | latch |
| xor_delay_extracted | at most 40 | ps | **21.86** | **29.69** | **17.59** | X | xor |
| clkbuf_swing_extracted | at least 0.5 | V | **0.6324** | **0.5354** | **0.7185** | X | clkbuf |
| ctle_gain_5g_extracted | at least 10 | dB | **12.00** | **11.21** | **11.78** | X | ctle |
| cp_ratio_extracted | at most 3 | % | **0.4143** | **0.7196** | **1.879** | X | cp |
| lpf_pole_extracted | at least 50 | MHz | **207.1** | **186.3** | **229.7** | X | lpf |
| term_trimmed_extracted | 95 to 105 | ohm | **98.47** | **98.69** | **99.65** | X (bias: T) | term |
| dac_monotonic_mismatch | at least 0.5 | LSB | 0.3325 to 0.9692 (30 samples) |  |  | X | dac |
| sa_offset_mismatch (stretch) | at most 10 | mV | **3 sigma 4.591 about -2.810: -7.400 to 1.781 (30 samples)** |  |  | X | sa |
| lanes2_prbs_errors | at most 0 | bits | **0** |  |  | T, X | lanes2 |
| lanes2_prbs_bits | at least 254 | bits | **280** |  |  | T, X | lanes2 |
| lanes2_energy | at most 20 | pJ/bit | **10.92** |  |  | T, X | lanes2 |
| lanes2_training | at most 0 |  | **0** |  |  | L | lanes2 |
<!-- spec table: end -->

That table is CI's run at a3205fa (a clean clone, 2026-12-25, 96 min): every binding row met but loop.toml's dac_monotonic_mismatch (signoff/pending). The PRBS figures are short transistor runs (the bits shown, no error rate); the margin and jitter are the model's estimates at 1e-12.

## Timing budget at 10 Gb/s (model)

From the model bench on the drawn data path and loop node (ctle, cml_latch, cml_xor, clkbuf, vco, tune, lpf
and centre_dac extracted), on the parameter sets of CI's run at a3205fa (`.ci/run` on a clean clone,
2026-12-25; its lane configuration's model bench at each corner; model figures on transistor block
simulations at each corner, the loop on the tuning paths as measured into the VCO's pins and the detector's gain
at its lock point): the margin at
1e-12 with the data 300 ppm off, dual-Dirac (Q = 7.03), the worse of +-300 ppm. The random jitter is an
estimate with the noise the model names (docs/link-model.md). Mismatch is not in the margin: its lines below
(transistors, 30 fixed seeds at tt, the detector and clock benches of the same run) stand beside it, and the
last line takes them from it.

| | tt | slow | fast |
|---|---|---|---|
| eye at the CTLE output (peak distortion, 20 mV about 0 V), UI | -0.4240 .. +0.4262 | -0.4244 .. +0.4269 | -0.4186 .. +0.4248 |
| detector's lock point from its samplers' eye centre (pump code 1 bench), UI | -0.0039 | +0.0064 | -0.0026 |
| detector's gain at the lock point, full / half rate (its characteristic's slope over 1/32 UI), Icp/UI | 0.802 / 0.560 | 0.795 / 0.611 | 0.779 / 0.553 |
| static phase error at +300 / -300 ppm, UI | +0.0120 / -0.0016 | +0.0132 / -0.0000 | +0.0112 / +0.0008 |
| sampling phase at the worse offset, UI | +0.0081 | +0.0196 | +0.0087 |
| rj at the sampler, UI rms | 0.0285 | 0.0250 | 0.0289 |
| of it: the ring's output nodes and its pairs' bases | 0.0184 | 0.0159 | 0.0196 |
| of it: the ring's tails, quasi-static / near 2 f0 | 0.0078 / 0.0123 | 0.0060 / 0.0111 | 0.0078 / 0.0121 |
| of it: the pins (centre_dac, tune, pump, lpf, bias) | 0.0127 | 0.0107 | 0.0119 |
| of it: the transmitter (1 ps rms, stated) | 0.0100 | 0.0100 | 0.0100 |
| Q rj, UI | 0.200 | 0.176 | 0.203 |
| timing margin, UI (at least 0.2) | **0.2180** | **0.2313** | **0.2131** |
| loop: pump code, -3 dB bandwidth, peaking | 0, 9.60 MHz, 0.49 dB | 1, 11.27 MHz, 0.35 dB | 0, 11.07 MHz, 0.58 dB |
| the fine tuning path's -3 dB frequency, vctl into the VCO's fine pin (project row: at least 100 MHz) | 262.9 MHz | 169.1 MHz | 349.5 MHz |
| VCO free-running L(1 MHz), dBc/Hz (stretch: at most -85) | -76.0 | -77.1 | -75.2 |
| 5 Gb/s mode: rj, margin, UI | 0.0144, 0.340 | 0.0143, 0.342 | 0.0156, 0.315 |
| the transistor lane's sampling phase less the model's (lane bench, phase_error_ui), UI | -0.034 | +0.003 | +0.015 |
| not in the margin: the detector's lock point under mismatch, 3 sigma about the mean (detector bench, 30 of 30 seeds), UI | 0.1035 | | |
| not in the margin: cki's duty-cycle error under mismatch, the odd bits' sampling instant against the even ones', 3 sigma (clock bench), UI | 0.0654 | | |
| not in the margin: the I-to-Q phase error under mismatch, 3 sigma (clock bench; ckq clocks only div40 and a dummy here, so it moves no sampling instant), deg | 9.18 | | |
| **the margin less the two mismatch terms that move a sampling instant, their quadrature sum (0.122 UI), for a part at three sigma, UI (aim: at least 0.1)** | 0.096 | | |

The margin row is met at every corner, with 0.013 UI to spare at fast. Over its compared words the
transistor lane samples 0.034 UI earlier than the model's phase at tt and 0.003 / 0.015 UI later at slow /
fast (a 42.5 ns run, which does not show where its phase settles). Under mismatch a part at three sigma keeps 0.096 UI (the
aim of 0.1 missed): docs/mismatch.md gives the offsets by cause and the two trims (the lock point's, from
the PRBS checker's errors at the eye's edges; cki's duty cycle, from sa_comp on its low-passed difference)
that a bring-up calibration would set.

## Jitter tolerance and spread-spectrum clocking (model)

From the link model (beryl/model/jtol.py and ssc.py; docs/link-model.md has the equations) on the model
bench's parameter sets of CI's run at a3205fa (`.ci/run` on a clean clone, 2026-12-25; its lane configuration's model bench at each corner): estimates, with the random jitter and the eye of the timing budget above.

Jitter tolerance: the peak-to-peak sinusoidal jitter on the data, in UI of the mode, at which the 1e-12
margin (300 ppm at the worse sign, the stated random jitter, Q = 7.03) reaches zero, 2 M0 / |1 - H(j 2 pi f)|
(Lee, "An Estimation Approach to Clock and Data Recovery", Section 4.3.2). The rows jtol_high_freq (at 100
MHz, at least 0.3 UIpp) and jtol_low_freq (at 1 MHz, at least 1.5 UIpp) read the full rate's curve. "capped
by": the first of the detector's linear range (its describing-function gain over the error's swing within
25 % of Kpd), the pump's full current and the loop node's +-100 mV that binds; none does from 100 kHz to
200 MHz at any corner, so the curve is the margin's. Below the loop's bandwidth the linear model's
tolerance is very large (some 200 to 350 UIpp at 100 kHz); a real receiver's curve is then set by what the
model leaves out (the phase wander's effect on the logic's word timing, the coarse path's range), which is
not modelled. docs/model-jtol.png has the curves.

<!-- generated by python3 -m beryl.model.plots --tables --params build/signoff/lane/spec/model, on the parameter sets of CI's run at a3205fa -->
| Corner | Mode | 0.1 MHz | 1 MHz | 10 MHz | 100 MHz | 200 MHz | M0 (UI) | capped by |
|---|---|---|---|---|---|---|---|---|
| tt | full | 202 | 4.23 | 0.515 | 0.413 | 0.425 | 0.2180 | none |
| tt | half | 307 | 6.44 | 0.796 | 0.646 | 0.663 | 0.3401 | none |
| slow | full | 202 | 4.83 | 0.576 | 0.432 | 0.453 | 0.2313 | none |
| slow | half | 216 | 5.12 | 0.756 | 0.651 | 0.673 | 0.3419 | none |
| fast | full | 279 | 5.38 | 0.53 | 0.404 | 0.412 | 0.2131 | none |
| fast | half | 346 | 6.62 | 0.729 | 0.602 | 0.612 | 0.3148 | none |

Spread-spectrum clocking, analysed (not built): the transmitter down-spread by a triangle of 5000 ppm at 33 kHz
(the SATA profile of Lee's Section 6.1) on top of +-300 ppm, through the loop as it is (type 1, its DC gain
raised M + 1 times by the coarse path, the centring code held where the training set it). The phase error
follows the spread's frequency offset almost statically (33 kHz is below the coarse path's pole and zero),
some 0.09 to 0.13 UI at the deepest point, plus a small overshoot at the triangle's corners, and eats about
half the margin; the lane would still hold 1e-12 with 0.09 to 0.13 UI to spare, but the margin row's 0.2
UI would not stand under spread-spectrum clocking. A frequency-tracking path would step the centring code
as the spread moves: the columns at the right give the DAC's step in frequency at the code the training
chose, the codes the 5000 ppm spans, how often the logic would step (twice the codes spanned per 30 us
period), and the phase error one step leaves. The logic could take its estimate of the data's frequency
from the loop's own state, the coarse node's mean against vref or the pump's mean UP-minus-DN, compared with
its mean (Lee, Section 6.3.2) or differentiated (Section 6.3.3); it is not built.

| Corner | margin, no spread (UI) | error swing under the spread (UI) | margin under the spread (UI) | DAC step (MHz) | codes spanned | a step every (us) | error of one step (UI) |
|---|---|---|---|---|---|---|---|
| tt | 0.2180 | -0.1268 .. +0.0105 at -300 ppm | 0.0932 | 5.69 | 4.4 | 3.45 | 0.0258 |
| slow | 0.2313 | -0.1233 .. +0.0135 at -300 ppm | 0.1316 | 3.45 | 7.3 | 2.09 | 0.0151 |
| fast | 0.2131 | -0.0937 .. +0.0089 at -300 ppm | 0.1193 | 8.02 | 3.1 | 4.86 | 0.0278 |

A transistor point (`make lane-sj`, sweeps/lane_sj.toml, outside CI; its record sweeps/results/lane_sj_tt.txt,
2026-12-24, on the circuits before issue 38's redrawn fine path and issue 42's loop, not run again since;
the model's tolerance there is now 0.413 UIpp): the whole transistor lane at tt, the drawn cells extracted as in the
lane bench, with every transmitter edge moved by 0.320 UIpp of sinusoidal jitter at 100 MHz (80 % of the
model's 0.400 UIpp there at the lane's pump code, its phase stated). PRBS7: 0 errors in 283 bits, a short run
that proves no low error rate. Fitted at 100 MHz over the compared words (161 data and 162 clock crossings,
beryl.lane.sjphase): the data at the detector 0.162 UI (the 0.160 sent, through channel and CTLE), the
recovered clock 0.0022 UI at -131 deg from the data (the model's H: 0.0083 UI at -141 deg), the sampling
error, data less clock, 0.164 UI against the model's |1 - H| times the data's, 0.169 UI (3 % apart). The
clock's fitted response at 100 MHz, 0.22 ps, is a quarter of the model's 0.83 ps; its crossings also carry
the loop's own slow settling (1.0 ps rms about the fit), which a fit over 3.2 periods does not separate
from a 100 MHz tone, so that figure is not taken as a measurement of H; the sampling error, which the
margin reads, agrees within 3 %. docs/lane-sj-tt.png has the phases.

## Drawn cells

Drawn in Magic (layout/), DRC 0 in the kit's deck and LVS-matched; every bench that holds them simulates
their capacitance extraction. Areas are signoff's figures (CELL.area_um2); the wiring is the extraction's
capacitance in all (CELL.wiring_fF for the first six; for the last five the sum of the C elements of
signoff's extracted netlists, 2026-12-24; vco, tune and lpf as issue 38 redrew them, 2026-12-25; cp and lpf as issue 42
redrew them, signoff's CELL.wiring_fF in CI's run at a3205fa); the rows on each block alone are signoff/datapath.toml's and
signoff/loop.toml's (the table above). The ports lie on the nets' own metal inside each cell (no top level
is drawn). Devices: each cell's device area from its schematic (`python3 -m beryl.views.devarea lane
--drawn vco,tune,ctle,cml_latch,cml_xor,clkbuf,cp,lpf,centre_dac,term,sa_comp`, 2026-12-25: MOS gate, resistor
and MIM areas, w l m, summed over every instance in the lane).

| Cell | Size (um) | Area (um^2) | Extracted wiring (fF) | In the lane | Device area in the lane (um^2) |
|---|---|---|---|---|---|
| vco | 173 x 192 | 33308 | 3725 | 1 | 7578 |
| tune | 392 x 97.5 | 38285 | 1979 | 1 | 14934 |
| ctle | 60.8 x 43.4 | 2639 | 120.4 | 1 | 886 |
| cml_latch | 63.2 x 15.5 | 978 | 53.8 | 11 | 396 |
| cml_xor | 63.2 x 24.8 | 1566 | 72.3 | 2 | 83 |
| clkbuf | 21.6 x 51.6 | 1114 | 69.2 | 1 | 46 |
| cp | 74.8 x 147.9 | 11088 | 773 | 1 | 906 |
| lpf | 12.5 x 8.2 | 103 | 4.3 | 1 | 20 |
| centre_dac | 470.7 x 80.5 | 37891 | 2535 | 1 | 8032 |
| term | 98.8 x 44.5 | 4392 | 297 | 1 | 716 |
| sa_comp | 32.0 x 37.4 | 1198 | 115 | 1 | 77 |

The drawn cells' area is 132 562 um^2 (each drawn once). Their instances hold 33 673 um^2 of the lane's
103 001 um^2 of device area (32.7 %) and 286 of its 944 HBT emitters; the rest is in the blocks still
drawn only as schematics, mostly bias (26 997 um^2, nearly all its MIM filter capacitors), the rail
switches' decoupling (railsw, 5003 um^2 each) and the dividers and demultiplexers' HBTs. The lane holds
more cml_latch and cml_xor instances than drawn once (in hogge_pd, div2, div40 and demux14), and no top
level is drawn, so the lane's area is not given; the wire loads between blocks stay estimates
(docs/drawn-cells.md, "The drawn data path").

## Power by block

At 10 Gb/s, from each block's own deck at that corner (schematic, the signoff-free decks of docs/block-benches.md;
the vco bench on the extracted vco and tune), times the number in the lane, before and after issue 25's cuts
(2026-12-23). The lane's own energy (the lane bench: vcc and vdd currents over the compared window, clock
buffers included, the drawn cells extracted) is the figure that counts; the sum of the rows is the check on
it and the map of where the power goes. The lane's own run gives only the two supplies' totals, not a row a
block (no block's supply is measured apart inside the lane: ngspice's .probe reaches only top-level
instances), so the rows are the decks'.

The lane's own energy: 10.663 / 8.609 / 13.363 pJ/bit at tt / slow / fast (0 errors in 283 / 273 / 263 bits;
CI's run at a3205fa, `.ci/run` on a clean clone, 2026-12-25, the drawn cells extracted; the three mismatch
samples at tt 10.758 / 10.546 / 10.680), against 14.499 / 11.70 / 18.11 before issue 25's cuts (CI's run at
5ffff1a at tt; 2026-12-21's runs at slow and fast), and the rows' sums of 10.61 / 8.61 / 13.24 (106.1 / 86.1 /
132.4 mW over 10 Gb/s).

| Block | In the lane | before, tt mW | tt mW | slow mW | fast mW | From (after) |
|---|---|---|---|---|---|---|
| bias (vcc, vdd) | 1 | 0.75 | 0.75 | 0.61 | 0.92 | bias deck |
| sa_comp (vdd) | 1 | 0.09 | 0.09 | 0.08 | 0.10 | sa_comp deck |
| ctle (vcc) | 1 | 5.46 | 5.46 | 4.32 | 7.06 | ctle deck |
| hogge_pd (vcc) | 1 | 15.04 | 15.04 | 12.05 | 18.88 | hogge_pd deck |
| cp (vdd) | 1 | 0.23 | 0.23 | 0.17 | 0.30 | cp deck |
| vco (vcc) | 1 | 35.51 | 35.26 | 29.36 | 43.11 | vco bench (14.10 / 12.36 / 16.42 mA from vcc at lock; CI's run at a3205fa) |
| tune and centre_dac (vdd) | 1 | 1.06 | 1.39 | 1.12 | 1.78 | vco bench (1.157 / 0.981 / 1.411 mA from vdd, tune's 1:8 fine mirror among it; CI's run at a3205fa) |
| clkbuf (vcc) | 1 | 10.82 | 10.82 | 8.35 | 13.83 | clkbuf deck |
| ckhalf (vsw_h, off in idle), full rate | 1 | 11.53 | 10.33 | 8.00 | 13.13 | ckhalf deck (4.13 / 3.37 / 5.00 mA: the selections' tails at 0.55 mA, loads and followers' reference scaled) |
| div2 (vcc): xd25 | 1 | 5.26 | 5.26 | 4.22 | 6.60 | div2 deck |
| div2_lp (vcc): xd125 | 1 | 5.26 (a div2) | 2.42 | 1.95 | 3.04 | div2_lp deck (0.970 / 0.821 / 1.157 mA with the lane's k2 load) |
| demux14 (vcc) | 2 | 36.44 (fifteen cml_latch) | 12.40 | 10.10 | 15.43 | demux14 deck (2.479 / 2.126 / 2.939 mA, fifteen cml_latch_lp) |
| cml2cmos (vcc, vdd) | 9 | 4.69 | 4.69 | 3.86 | 6.04 | cml2cmos deck (cuts tried and left: its sheet) |
| demux15 (vdd) | 1 | 1.01 | 1.01 | 0.90 | 1.14 | demux15 deck |
| div40 (vcc, vdd) with its switch xsf | 1 | 10.79 (on) | 0.16 | 0.08 | 0.35 | div40_wake deck: off from the handover on (refoff = 1); on while the loop acquires, 10.79 / 8.67 / 13.55 (div40 deck) |
| pfd (vdd) | 1 | 0.05 | 0.05 | 0.05 | 0.06 | pfd deck, running (with fdiv static, 2.6 uW at tt: pfd_static_uw) |
| railsw (vcc): the switch's drop times its rail's current | 5 (4 before) | 0.57 | 0.71 | 0.91 | 0.60 | railsw deck at 8.0 / 7.6 / 8.4 mA (the rails now carry less: an upper bound); the fifth, xsh, feeds ckhalf |
| sum | | 144.6 | 106.1 | 86.1 | 132.4 | |

What each cut cost in margin (the binding rows at every corner, and the figures beside them):
- div40 off after the handover: no row moves (div40 only feeds the PFD, which only acquisition reads); lock
  detect and wake count the lane's own word clock. The wake cost is a loop re-acquisition's, not a wake's:
  77 / 75 / 73 ns from refoff falling to fdiv's first good edge (tt / slow / fast, div40_wake deck), inside
  the logic's 128 ns (beryl_refpwr: REF_WAKE and REF_RUN, 8 cycles each). The model's wake_time is unchanged:
  wake needs nothing of the reference loop.
- demux14 on cml_latch_lp: its slowest stage's hold at slow grew (18 to 55 ps) and its set-up fell (286 to
  261 ps at the first stage's slaves); the outputs change 117 ps after ck falls at tt (75 before); demux15's
  set-up at slow fell from 356 to 308 ps (demux_chain deck). demux14's header has every stage's margins.
- xd125 as a div2_lp: k2 100 / 128 / 81 ps after ck25's falling edge (49 / 61 / 40 before); demux14's
  second stage keeps 226 ps of set-up and 135 ps of hold at slow.
- ckhalf (its selections trimmed): oi's 20-80 % edges within 2.3 % of before at every corner, its delay 2.0 ps longer at tt (the loop
  takes it out); the detector's characterisation does not use ckhalf, so the model's timing margin does not
  move.
- The VCO's current, which sets its noise and so the timing margin, is not touched.

The energy goal (at most 10 pJ/bit at tt, a stretch row) is missed; the VCO holds it up: 35.3 mW of the
lane's 106 mW (3.53 pJ/bit), sized for its phase noise (docs/failures/model-timing-margin-vco-noise.md,
attempt 4), with hogge_pd's 15.0 mW (its samplers' tail sets the lock point) and clkbuf's 10.8 mW after
it. The three attempts: (1) div40 off after the handover, ckhalf's selections trimmed, demux14 on
cml_latch_lp; (2) xd125 as a div2_lp, and cml2cmos' CML stage at a third, a half and two thirds of its
current (left: the clock's duty at slow fell to 38.5 % at a third; its sheet); (3) ckhalf's Q selection
out (its pairs kept as ckq's load; hogge_pd's Q port and dummy with it): 2.72 mA at tt on ckhalf's deck, 3.5 mW
less, and 10.316 / 8.362 / 12.903 pJ/bit in the lane at tt / slow / fast (0 errors in 283 / 273 / 263 bits, at
bcb231c). It is not in the lane: it changed the detector's characterisation decks, so the stated sets the lane
bench trains on no longer matched the model bench's block simulations, and CI's run at 6466a1e failed the
model's rows at every corner (docs/failures/stated-sets-stale-after-ckhalf-q.md); it is kept on the branch
i25-ckq until the stated sets are written again from model-bench runs at the three corners.

## The two-lane slice (circuits/lanes2.spice)

Two receiver lanes, a and b, each the single lane less its reference loop (lanerx), and one reference loop
shared: refsel (CML 2:1 of the two lanes' Q clocks), one div40 and one PFD against refclk. The logic
(rtl/beryl_logic2.sv) acquires each lane in turn through the shared loop and keeps each lane's codes,
pump code, lock detect (on its own word clock) and PRBS checker apart. The block diagram, the reasons for
what is shared and the bench are in docs/two-lane-slice.md.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rxp_a, rxn_a, rxp_b, rxn_b | in | AC-coupled differential | each lane's data from its own channel |
| refclk | in | CMOS, 125 MHz | the shared loop's reference |
| sel | in | CMOS, static while a lane is acquired | refsel: 0 = lane a's Q clock to div40, 1 = lane b's |
| refoff | in | CMOS | 1 = the shared div40's CML off (its rail switch open): while neither lane needs the loop (both handed over, or idle) |
| rstref | in | CMOS | 1 = the shared div40 held in reset (the logic, beryl_refpwr: whenever neither lane asks for the loop, and for 8 cycles, 64 ns, after refoff falls) |
| up, dn | out | CMOS | the shared PFD's outputs, to the logic |
| each lane's pins with _a or _b | | | as the single lane's (rext, calclk, trim, code, icp, en, rstdiv, half, idle; q, clk250, cmp) |
| logic: reg_lane[1:0], reg_addr, reg_wdata, reg_we, reg_re, reg_rdata | in / out | CMOS | 0 lane a's registers, 1 lane b's, 2 the slice's (ID2 0xBE72, STATUS2, FLAGS2), 3 none (refused, flagged) |
| logic: refused[2:0], grant[1:0] | out | CMOS | FLAGS2's refusals (lane index 3; a code for lane a, for lane b, while it held the shared loop); which lane holds the loop |

| Two-lane slice (`signoff sim signoff/lanes2.toml lanes2`, 2026-12-22) | tt | slow | fast | Source |
|---|---|---|---|---|
| logic cases: both cold starts; one lane's acquisition failing while the other comes up; one lane re-acquired while the other carries data | 3, 0 failures | 3, 0 failures | 3, 0 failures | L |
| PRBS7 through both transistor lanes (+300 and -300 ppm), errors summed | 0 in 2 x 320 bits | 0 in 2 x 280 bits | 0 in 2 x 320 bits | T, X |
| energy of the slice over 2 x 10 Gb/s, every clock buffer and the shared loop included | 14.211 pJ/bit | 11.494 pJ/bit | 17.778 pJ/bit | T, X |
| bring-up of both lanes in turn through the one loop (tt) | 696 us | | | L |
| re-acquisition of one lane, the other in data (tt) | 0.36 ms; the other lane 0 errors in 3.9 Mbit across it | | | L |
| the shared loop's saving over two single lanes, power (tt) | 5.2 mW of 289.4 mW | | | T, X |
| the shared loop's saving over two single lanes, devices | 7150 um2 of 207 298 um2 (`python3 -m beryl.views.devarea lane lanes2`, 2026-12-23) | | | netlists |

Short runs prove no low error rate; the rows are the typical corner's (the locked limits), slow and fast
are the recorded runs outside CI (sweeps/results/).
The two lanes share the supplies as the bench's ideal sources: no supply or ground impedance, package or
substrate coupling between them is modelled.

## Plots

- docs/channel-loss.png: the bench channel's loss.
- docs/ctle-eye.png: the eye at the CTLE's output (transistors).
- docs/lane-tt.png: the transistor lane at tt (vco, tune, ctle, cml_latch, cml_xor and clkbuf extracted): vctl - vref over the run, and the eye at the CTLE output over the compared window; from the lane bench's raw file of CI's run at 246773e (2026-12-21; `python3 benches/lane_plot.py RAW --source extracted`): the pull-in gear until 8 ns, then the table's code.
- docs/model-bathtub-tt.png, model-bathtub-slow.png, model-bathtub-fast.png: the model's margin scan (bathtub) at each corner, on the model bench's parameters of CI's run at a3205fa (`python3 -m beryl.model.plots --params DIR` on its params.json).
- docs/model-phase-noise.png: the VCO's free-running phase noise by part (model: the pins, the ring's tails quasi-static and near 2 f0, its output nodes), the same parameters.
- docs/model-jtf.png: jitter transfer at three corners, both modes (model), the same parameters.
- docs/model-jtol.png: the jitter tolerance at three corners, both modes (model, beryl.model.jtol), on the model bench's parameter sets of CI's run at a3205fa (`python3 -m beryl.model.plots --params DIR`).
- docs/lane-sj-tt.png: the transistor lane at tt under sinusoidal jitter, 0.320 UIpp at 100 MHz (80 % of the model's tolerance there before issue 38): the data's and the recovered clock's phase at the detector, each crossing and fitted, against the model's H and 1 - H (transistors, the drawn cells extracted; `make lane-sj`, 2026-12-24, its record sweeps/results/lane_sj_tt.txt: 0 errors in 283 bits; drawn by beryl.lane.sjphase.plot from that run's raw file).
- docs/training-tt.png: a cold start of the logic on the model at tt (logic bench).
- docs/layout-vco.png, docs/layout-tune.png: the drawn VCO ring and its tuning block.
- docs/layout-ctle.png, docs/layout-cml_latch.png, docs/layout-cml_xor.png, docs/layout-clkbuf.png: the
  drawn data-path cells (areas and extracted wiring in the section "Drawn cells" above).
- docs/lanes2-tt.png: the two-lane slice at tt (transistors, the drawn cells extracted): each lane's loop control voltage and data phase over the closed loop, lane a at +300 ppm, lane b at -300 ppm and a quarter UI late (`python3 benches/lanes2_plot.py` on the lanes2 bench's raw file of `signoff sim signoff/lanes2.toml lanes2`, 2026-12-22).
- docs/mismatch-tt.png: the detector's lock point, the clock's I-to-Q error and cki's duty-cycle error over 30 fixed seeds at tt (transistors; the detector and clock benches of CI's run at 2b796bc, `python3 benches/mismatch_plot.py`), with their mean and three sigma.

## Open items

signoff/pending holds every row not met, with its figure and reason, and every item not built yet:
- dac_monotonic_mismatch (signoff/loop.toml): the centring DAC's smallest step under mismatch, 0.332 LSB at
  worst of 30 seeds at tt against 0.5 (every seed monotonic). Units four times the area met it (0.676 LSB at
  worst, on a branch) but moved the VCO's code grid, and the timing margin fell below 0.2 at tt and fast
  (docs/failures/centre_dac-monotonic-mismatch.md).
- loop_cells_in_lane: the drawn cp, term and sa_comp are signed off on their own rows, but the lane still
  simulates them as schematics. On the drawn pump the detector's lock point moved 0.032 UI later and the
  margin fell to 0.172 UI at tt, on the circuits before issue 38 and issue 42's DN weighting, which puts the
  schematic pump's lock point 0.015 UI earlier (docs/failures/cp-extracted-lock-point.md).
Both wait on the timing margin's room. The centring code leaves the VCO up to half a DAC step from 5 GHz;
over that residual the margin row holds at tt (worst 0.2003 UI) and slow, and at fast for -4.0 to +2.2 MHz
of its +-4.0 (worst 0.194 UI): beryl.model's static error and margin with the residual swept, on the
parameter sets of CI's run at a3205fa, a scratch computation (docs/failures/timing-margin-centring-residual.md).

Missed stretch rows (CI's run at a3205fa): vco_phase_noise_1mhz (-76.0 / -77.1 / -75.2 dBc/Hz against -85),
idle_power (0.4736 against 0.3), energy_goal (10.66 pJ/bit against 10), lock_offset_mismatch (0.1035 UI at three
sigma, 30 seeds, against 0.03), quadrature_error_mismatch (9.18 deg against 2) and duty_skew_mismatch (0.0654 UI
against 0.03). The half-speed rows are measured outside CI (sweeps/results/lane_half_tt.txt).
