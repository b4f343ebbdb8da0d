# beryl-lock

beryl-lock is a 10 Gb/s NRZ receiver slice with its own clock recovery, in IHP SG13G2 (the open kit
`ihp-sg13g2` under PDK_ROOT), for accelerator-to-accelerator links over a board trace or a short twinax
cable. A differential pad pair goes through a trimmed 100 ohm termination and one HBT CTLE stage to a
half-rate linear (Hogge) phase detector on CML latches; a charge pump into a resistive loop-filter node
drives single-input dual-path tuning of a two-stage CML ring VCO at 5 GHz with quadrature; two CML 1:4
demultiplexers and a CMOS 1:5 deliver 40-bit words at 250 MHz (the last 1:2 to 80 bits at 125 MHz is RTL,
not built yet). The HBT data path runs at 2.5 V (vcc), the CMOS at 1.2 V (vdd).

This first cut has every block of the data path and the clock recovery as transistors (schematic level,
with junction areas and estimated wire loads) and closes the lane at the typical corner. The logic, the
link model, the slow and fast lanes, the drawn VCO, the half-speed and idle modes are not built yet:
signoff/pending lists each.

## Block diagram

```
 rxp/rxn -pad_esd-+-term(trim)-+                        +- demux14 (even) -+            +- RTL 1:2 -> 80 b @ 125 MHz (not built)
                  |            +- ctle - hogge_pd ------+                  +- cml2cmos - demux15 - q_0..q_39 @ 250 MHz
 rext - term_cal (replica + sa_comp) -> cmp              +- demux14 (odd) --+      ^ ck1g25 (div2 - div2 = k2, also to both demux14 - cml2cmos)
                          up/dn |  ^ cki/ckq (5 GHz)
                                v  |
             cp (icp code, en) - lpf (rppd R + ripple cmim) = vctl -+- fine V-to-I ----------------------+
                                                                   +- RC low-pass - coarse V-to-I (x M) -+- vco - clkbuf
                                     centre_dac (code) ------------------------------------------------+
             vco - clkbuf (Q) - div40 - pfd <- refclk 125 MHz (bench) -> up, dn (to the logic)
```

## Results

Figures of the last whole `signoff run signoff/lane.toml` (SIGNOFF OPEN; 2026-12-19), by corner.
Source: T = transistor schematic in ngspice, with junction areas and estimated wire loads.

| row | figure | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|---|
| prbs_errors_typical | lane.prbs_errors | 0 bits | **0** | | | T | lane (benches/lane.py) |
| prbs_bits_typical | lane.bits_compared | at least 254 | **280** | | | T | lane |
| prbs_errors_corners, prbs_bits_corners | lane.prbs_errors, bits_compared | 0 bits, at least 254 | 0, 280 | no value: the lane's DC operating point does not converge | no value: the same | T | lane; **pending** |
| energy | lane.energy_pj_bit | at most 20 pJ/bit | **11.03** | | | T | lane |
| termination | term.rdiff_ohm after trim | 90 to 110 ohm | **99.46** (code 15) | **99.57** (code 27) | **99.66** (code 4) | T | term (benches/term.py) |
| termination_mismatch | term.rdiff_ohm, 5 mismatch seeds | 90 to 110 ohm | **99.56 to 100.64** | | | T | term |
| return_loss | pad.rl_min_db, 10 MHz to 5 GHz | at least 10 dB | **14.40** | **13.96** | **14.38** | T | pad (benches/pad.py) |
| vco_fmin | vco.fmin_ghz | at most 4.6 GHz | **4.452** | **4.597** | **4.321** | T | vco (benches/vco.py) |
| vco_fmax | vco.fmax_ghz | at least 5.4 GHz | **5.570** | **5.475** | **5.707** | T | vco |
| kvco_fine_* (stretch) | vco.kvco_fine_mhz_v | (no limit) | 310.8 | 245.1 | 380.4 | T | vco |
| goal kvco_fine_spread | max / min of the three | at most 1.6 | **1.552** | | | T | vco |
| jtf_bw_full, jtf_peak_full, jtf_bw_half, jtf_peak_half, timing_margin, timing_jitter, wake_time | model.* | | no value | | | model | **pending**: the link model is not built |
| model_eye_agreement | lane.eye_error_pct | at most 20 % | no value | | | | **pending**: needs the model's eye |
| logic_failures, logic_cases | logic.* | | no value | | | | **pending**: the logic is not built |
| flow_setup_slack, flow_hold_slack, flow_violations | flow.* | | no value | | | | **pending**: the flow is not built |
| idle_power (stretch) | idle.power_ratio | at most 0.3 | no value | | | | **pending**: the idle mode is not built |

Bold is met. The lane run at tt: trim code 15 and centring code 30 from the searches, coarse low-pass
0.6112 V from the centring search and 0.5947 V after the open-loop lane run; 7 words (280 bits) read from
25.6 ns to 49.6 ns of a 50.5 ns closed-loop transient. The VCO centring codes found are 30 / 51 / 17 and
the coarse low-pass voltages 0.6112 / 0.5597 / 0.6365 V (tt / slow / fast). Every block deck's own
figures at the three corners are in docs/block-benches.md (`make benches`, transistor schematic).

Every figure above is from the transistor schematic in ngspice (no layout is drawn yet; nothing is
extracted); none is from the model, which is not built yet. "Bench" names the signoff bench of
signoff/lane.toml that printed the figure in that run. The slow corner's fmin, 4.597 GHz against at most
4.6, has 3 MHz of margin on the schematic. The PRBS figure is a short transistor run: it shows that the bits simulated came through
without error, and proves no low error rate.

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). It judges what the project
builds: the configuration is signoff/lane.toml, which includes the specification's locked limits
(signoff/lane.limits.toml, an unchanged copy of ../shared/lock). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints.

## Two commands, on a fresh machine

    make lane     # the typical-corner lane: PRBS7 through transmitter, channel, pads and the whole
                  # transistor lane at tt; prints prbs_errors, bits_compared, energy_pj_bit
    make test     # the tests: short pytest tests, then `signoff run` whole on each configuration in signoff/

Both make the Python environment (build/venv, from requirements.txt) first. They need ngspice, the
`signoff` command, the kit under PDK_ROOT (default /opt/pdk) and the locked limits, which are committed;
`.ci/run` copies ../shared/lock again and runs `make test`. The Python packages the specification names
(numpy, scipy, control, scikit-rf, matplotlib) are all served by the registry and pinned in
requirements.txt.

## How the lane is started

The lane bench (benches/lane.py) runs at each corner:

1. the termination calibration with term_cal's transistors (the replica leg and StrongARM against the
   bench precision resistor), by successive approximation as benches/term.py runs it: the trim code;
2. the VCO centring search of benches/vco.py (tune, centre_dac, vco and clkbuf as transistors, 1 to 2 ps
   steps): the centring code by successive approximation, then the coarse low-pass voltage that puts the
   VCO at 5 GHz with vctl at vref;
3. one or two 3 ns open-loop runs of the whole lane (pump off, the closed loop's start): the simulated
   ring's frequency moves with the time step and the load, by more than the fine path holds, so the
   coarse low-pass voltage is moved by (5 GHz - f) / Kvco_coarse to where the lane's own simulation runs
   at 5 GHz (a second run follows a first more than 10 MHz off); the last run also gives the data's phase
   at the detector, and so the transmitter delay that puts the data half a UI from the clock's crossings
   (the lock point) from the first bit (docs/failures/lane-operating-point-pump.md tells how a 30 MHz
   start was found);
4. the closed-loop run: the bench transmitter (PRBS7, 800 mVppd into a matched load, 50 ohm a side,
   25 ps edges, AC-coupled, starting after the delay of step 3), channel/channel.spice, and
   circuits/lane.spice with every block as transistors. Its start is beryl/lanedeck.py's (the same at
   every corner; docs/failures/lane-corner-operating-point.md has every attempt behind it): the
   operating point is taken with the VCO ring and the data path held off balance by two bench currents
   that fall to zero by 20 ps (balanced, as the lane is at DC, the slow corner's dividers and
   demultiplexers have no operating point that ngspice reaches), with the KLU solver, then the transient
   with gear integration and steps of at most 3 ps (the trapezoidal rule, and steps of 4 ps and more,
   stopped the fast lane). The pump is on from the operating point on: held off balance, the detector's
   XORs are at rest at DC and the pump idle, so the run starts at the lock state (the logic's handover,
   en rising, is not in this run); the coarse low-pass node starts at the voltage of step 3; the clock dividers
   are held in their reset (rstdiv, the logic's) through the operating point and released at 0.3 ns. Every 40-bit word read at
   clk250's rising edges from 10 ns on is compared with the bits sent; energy per bit comes from the vcc
   and vdd currents over the same window; vctl - vref and the data's phase at the detector over each
   5 ns are printed as information lines.

Frequency acquisition by div40 and the PFD against the 125 MHz reference is in the lane as transistors;
the logic that turns its output into the centring code comes with the logic, so the centring search
stands in for it here.

## Where things are

| path | what |
|---|---|
| circuits/ | one block a file, hand-written SPICE with topology and sizing notes; lane.spice is the top |
| benches/ | block decks (`make bench B=NAME CORNER=tt`) and the command benches lane, term, pad, vco |
| channel/ | the bench channel, generated by `python3 -m beryl.channel` (beryl/channel.py) |
| beryl/ | kit header and ngspice runner, raw reader, PRBS, energy, eye, return loss, frequency, calibration search, channel generator |
| tests/ | pytest tests of the measurement code and the channel |
| signoff/ | lane.toml, the locked lane.limits.toml, pending |
| docs/ | plots; block-benches.md, every block deck's figures at tt, slow and fast (generated by `make benches`); docs/failures/: one note per design failure met, with its cause and fix |

DEVELOPERS.md holds the rules of the work, the design conventions (levels, supplies, device limits) and the
lane's clock plan.

## Reference documents

- W. Rhee et al., "A Continuously Tunable LC-VCO PLL with Bandwidth Linearization Techniques for PCI
  Express Gen2 Applications": single-input dual-path control (Section III.2), the open-loop gain with the
  coarse path (Section III.3, eq. 1 and 2).
- H.-C. Lee, "An Estimation Approach to Clock and Data Recovery" (Stanford University, 2006): the linear
  (Hogge) detector and the CDR loop (Chapter 2), frequency offset and timing margin (Chapter 4).

No compliance with any standard is claimed; the channel is the project's own model.
