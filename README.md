# beryl-lock

beryl-lock is a 10 Gb/s NRZ receiver slice with its own clock recovery, in IHP SG13G2 (the open kit
`ihp-sg13g2` under PDK_ROOT), for accelerator-to-accelerator links over a board trace or a short twinax
cable. A differential pad pair goes through a trimmed 100 ohm termination and one HBT CTLE stage to a
half-rate linear (Hogge) phase detector on CML latches; a charge pump into a resistive loop-filter node
drives single-input dual-path tuning of a two-stage CML ring VCO at 5 GHz with quadrature; two CML 1:4
demultiplexers and a CMOS 1:5 deliver 40-bit words at 250 MHz, and the logic's last 1:2 makes 80-bit words
at 125 MHz. The HBT data path runs at 2.5 V (vcc), the CMOS at 1.2 V (vdd). The SystemVerilog logic
(rtl/) calibrates the termination, centres the VCO from its frequency detector, hands the loop over to
the phase detector, sets the pump current per mode, checks PRBS7 and holds idle and wake.

Every block of the data path and the clock recovery is transistors; eleven leaf cells (vco, tune, ctle,
cml_latch, cml_xor, clkbuf, and the loop's and the termination's cp, lpf, centre_dac, term and sa_comp) are
drawn in Magic, DRC-clean and LVS-matched. The lane simulates eight of them as their extraction; cp, term
and sa_comp are signed off on their own rows on their extraction, and the lane still holds their schematics
(on the drawn pump the detector's lock point moved: signoff/pending; [The drawn cells](docs/drawn-cells.md)). The lane trains itself: the logic runs
on the link model at each corner, and the transistor lane then carries PRBS7 through pads and channel at tt,
slow and fast with the codes the logic found ([How the lane trains](docs/training.md)). The two-lane slice
(circuits/lanes2.spice, signoff/lanes2.toml) shares one reference loop between two lanes ([The two-lane
slice](docs/two-lane-slice.md)). [The datasheet](docs/datasheet.md) gives the pins, modes, bring-up, timing
budget, jitter tolerance (from the model, with one transistor point) and power by block.

## Block diagram

```
 rxp/rxn -pad_esd-+-term(trim)-+                        +- demux14 (even) -+            +- RTL 1:2 -> 80 b @ 125 MHz, PRBS7 checker
                  |            +- ctle - hogge_pd ------+                  +- cml2cmos - demux15 - q_0..q_39 @ 250 MHz
 rext - term_cal (replica + sa_comp) -> cmp              +- demux14 (odd) --+      ^ ck1g25 (div2 - div2 = k2, also to both demux14 - cml2cmos)
                          up/dn |  ^ pdi/pdq: ckhalf (half = 0: cki/ckq at 5 GHz; half = 1: cki / 2 in quadrature) <- cki/ckq
                                v  |
             cp (icp code, en) - lpf (rppd R + ripple cmim) = vctl -+- fine V-to-I ----------------------+
                                                                   +- RC low-pass - coarse V-to-I (x M) -+- vco - clkbuf
                                     centre_dac (code) ------------------------------------------------+
             vco - clkbuf (Q) - div40 - pfd <- refclk 125 MHz (bench) -> up, dn
 logic (rtl/, 125 MHz): cmp, up, dn -> trim, calclk, code, icp, en, rstdiv (dividers' reset), half, idle, refoff and rstref (div40's switch and reset); q, clk250 -> 80 b, PRBS7 count; registers
 idle: five railsw rail switches from vcc feed the CTLE and detector, each demux14 with its cml2cmos, the CML dividers, ckhalf
 refoff: a fifth railsw feeds div40, off from the handover on (lock detect counts the lane's word clock)
```

## Results

The specification's table of the last whole `signoff run` of each configuration in signoff/, written into
this file and the datasheet by `make tables` (`python3 -m beryl.views.tables`) from those runs' spec/values.csv.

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

That table is CI's run at a3205fa (`.ci/run` on a clean clone, 2026-12-25, 5765 s):
lane.toml, vco.toml, datapath.toml and lanes2.toml SIGNOFF PASS, every binding row of theirs met at every
corner and sample and every planted fault caught; loop.toml SIGNOFF OPEN, its one row not met,
dac_monotonic_mismatch, on signoff/pending, its two faults caught; pytest 919 passed, 1 xfailed. The link
model's loop takes the tuning paths as measured from the loop node into the drawn VCO's own pins
(beryl.charac.tuning) and the detector's gain as its characteristic's slope at the lock point, between the
two phases 1/32 UI apart that bracket it (the project's row detector_gain_at_lock, at most 0.05 UI); the
fine path's -3 dB frequency is 263 / 169 / 350 MHz at tt / slow / fast (the project's row fine_path_pole, at
least 100 MHz), jtf_bw_full 9.60 / 11.27 / 11.07 MHz, its peak 0.49 / 0.35 / 0.58 dB, jtf_bw_half 9.38 /
8.05 / 9.35 MHz, the timing margin 0.2180 / 0.2313 / 0.2131 UI. The lane 0 errors in 283 / 273 / 263 bits at
tt / slow / fast, 10.663 pJ/bit at tt (8.609 / 13.363 at slow / fast, not rows), and 0 in 289 / 283 / 277 on
the three mismatch samples; the two-lane slice 0 errors in 280 bits a lane, 10.92 pJ/bit. At slow the lane's
start solved its bias deck's operating point under Sparse, where KLU found none (beryl.lane.lanestart). The jitter tolerance 0.413 / 0.432 / 0.404 UIpp at 100 MHz
and 4.23 / 4.83 / 5.38 at 1 MHz (the datasheet's section "Jitter tolerance and spread-spectrum clocking",
docs/model-jtol.png, with a transistor point outside CI). The stretch rows missed, the
half-speed rows and what the short PRBS runs and the model's estimates prove:
[The results table: notes](docs/results.md).

## The drawn cells

Eleven leaf cells are drawn in Magic, one short script a cell on layout/prims.tcl (`make layout`), DRC 0 in
the kit's deck and LVS-matched in signoff/vco.toml, signoff/datapath.toml and signoff/loop.toml; each
configuration's benches simulate the capacitance extraction of the cells it gives layouts: all eleven in
the three configurations of drawn cells, all but cp, term and sa_comp in the lane's
([The drawn cells](docs/drawn-cells.md)).
Areas are signoff's; the wiring is each extraction's capacitance in all (2026-12-21 and 2026-12-24; vco,
tune and lpf as issue 38 redrew them, 2026-12-25; cp and lpf as issue 42 redrew them, CI's run at a3205fa).

| Cell | Size (um) | Area (um^2) | Extracted wiring (fF) | Floorplan |
|---|---|---|---|---|
| vco (docs/layout-vco.png) | 173 x 192 | 33308 | 3725 | stage B the mirror image of stage A; mirror units interleaved A B B A |
| tune (docs/layout-tune.png) | 392 x 97.5 | 38285 | 1979 | each core's sinks and pairs interleaved 0110 / 1001 |
| ctle (docs/layout-ctle.png) | 60.8 x 43.4 | 2639 | 120.4 | mirror-symmetric about its axis |
| cml_latch (docs/layout-cml_latch.png) | 63.2 x 15.5 | 978 | 53.8 | pairs point-symmetric in one row |
| cml_xor (docs/layout-cml_xor.png) | 63.2 x 24.8 | 1566 | 72.3 | yp the mirror of yn |
| clkbuf (docs/layout-clkbuf.png) | 21.6 x 51.6 | 1114 | 69.2 | Q half the mirror of the I half |
| cp (docs/layout-cp.png) | 74.8 x 147.9 | 11088 | 773 | UP and DN tails common-centroid (A2 B2 B2 A1 A0 B0 B0 A0 A2 B1 B2 A2) |
| lpf (docs/layout-lpf.png) | 12.5 x 8.2 | 103 | 4.3 | the resistor's vctl end under the capacitor's corner |
| centre_dac (docs/layout-centre_dac.png) | 470.7 x 80.5 | 37891 | 2535 | the bits' columns about the array's axis, dummies at both ends |
| term (docs/layout-term.png) | 98.8 x 44.5 | 4392 | 297 | the two legs mirror images about the pads' axis |
| sa_comp (docs/layout-sa_comp.png) | 32.0 x 37.4 | 1198 | 115 | the input pair interdigitated over two rows, one centroid |

What the layout moved, each loop block alone (signoff/loop.toml's benches, benches/datapath.py and
benches/term.py), tt / slow / fast: the schematic with its former in-cell wire estimates (the same benches
outside signoff on circuits/ at ac71a8d, 2026-12-24) against the extraction (`signoff sim signoff/loop.toml`,
2026-12-24; the README's results table is CI's whole run):

| Row (limit) | schematic, estimates | extracted |
|---|---|---|
| cp.updn_mismatch_pct (at most 3 %) | 0.414 / 0.720 / 1.879 (k = 0.60, benches/cp.sp, 2026-12-25) | 0.414 / 0.720 / 1.879 (CI's run at a3205fa) |
| lpf.pole_mhz, with the pump and tune on it (at least 50 MHz) | 291 / 261 / 323 (the 3 x 3 um capacitor and the 11 um resistor, benches/lpf.sp, 2026-12-25) | 207.1 / 186.3 / 229.7 (CI's run at a3205fa) |
| term.rdiff_ohm at its own calibration code (95 to 105 ohm) | 99.46 / 99.57 / 99.66 (codes 15 / 27 / 4) | 98.47 / 98.69 / 99.65 (codes 16 / 28 / 4) |
| sa.offset_mv, nominal devices | 0.002 / 0.004 / 0.002 | -2.80 / -3.59 / -2.60 |
| dac.step_min_lsb, nominal devices (at least 0.5 on every seed) | 1.000 / 1.000 / 1.000 | 1.000 / 1.000 / 1.000 |
| ctle.gain_5g_db (at least 10 dB) | 11.99 / 11.25 / 11.72 | 12.00 / 11.21 / 11.78 |

Under mismatch (30 fixed seeds at tt on the extractions, each drawn unit its own instance with its own
draws): the DAC's smallest step 0.332 to 0.969 LSB, every seed monotonic but five below the row's 0.5 LSB
(dac_monotonic_mismatch, on signoff/pending: docs/failures/centre_dac-monotonic-mismatch.md); the
comparator's offset three sigma about its mean 4.59 mV (stretch, at most 10), its mean -2.81 mV, which
is the drawing's own (docs/failures/sa_comp-layout-systematic-offset.md).

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). It judges what the project
builds, signoff/lane.toml, vco.toml, datapath.toml, loop.toml and lanes2.toml ([Where things
are](docs/directories.md) says what each holds), which include the specification's locked limits (signoff/*.limits.toml, unchanged copies of
../shared/lock). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which CI prints: the centring DAC's
smallest step under mismatch (signoff/loop.toml's row dac_monotonic_mismatch, 0.332 LSB at worst of 30
seeds against 0.5; larger units met it on a branch but moved the timing margin below its row through the
centring code's residual, docs/failures/timing-margin-centring-residual.md), and the drawn pump,
termination and comparator not yet in the lane.

## Two commands, on a fresh machine

    make lane     # the lane at tt as CI runs it: the drawn cells' GDS (make layout), then
                  # signoff sim signoff/lane.toml lane --corner tt: the logic on the link model for the
                  # codes, PRBS7 through transmitter, channel, pads and the whole transistor lane with the
                  # drawn cells extracted; then its figures against the table's tt column
    make test     # the tests: the drawn blocks' GDS (make layout), then `signoff run` whole on each
                  # configuration in signoff/ (lane.toml, vco.toml, datapath.toml, lanes2.toml), the
                  # short pytest tests beside it

`make lane` took 31 min on two cores (2026-12-23, on 903412e's circuits and benches, before issue 25's cuts, beside other runs: the
bench's wall time 1846 s, 1902 s of ngspice CPU). It prints the lane bench's figures (prbs_errors 0,
bits_compared 279, eye_error_pct 1.809, energy_pj_bit 14.499, sampling_phase_ui 0.0609, phase_error_ui
-0.0149: each the same as CI's run at 2b796bc), signoff sim's rows (called "on the schematic", after "Not a
sign-off. Schematic of ...", which names the cells with no layout there (ten now); its cells.spice holds
the eight the lane takes drawn as extracted; the run quoted here is from before the loop's cells were drawn), then each of the table's lane rows at tt from
build/signoff/lane-tt/spec/values.csv beside the table's own, and fails unless every one is the same.
CORNER=slow or fast compares those columns; SAMPLES=3 adds the three mismatch samples' rows (four lane runs at
once, eight cores). `make test` is what CI runs (106 min in its last run, at 7ac67b0, alone on the machine: [CI's wall time](docs/ci-time-history.md)).

Both make the Python environment (build/venv, from requirements.txt) first. They need ngspice, Icarus
Verilog (iverilog, vvp), Yosys with read_slang, Magic, KLayout's Python module ($PYTHON_EXE), the `signoff`
command, the kit under PDK_ROOT (default /opt/pdk) and the locked limits, which are committed; `.ci/run`
checks for those tools, copies ../shared/lock again and runs `make test`. The Python packages the
specification names (numpy, scipy, control, scikit-rf, matplotlib) and cocotb are all served by the
registry and pinned in requirements.txt.

## Where each view of a block lives

| view | where |
|---|---|
| schematic | xschem/CELL.sch, the seventeen leaf cells (topology and sizing notes on each sheet); `make netlist` generates circuits/CELL.spice |
| SPICE above the leaf cells | circuits/: the parents and the tops lane.spice and lanes2.spice, hand-written with topology and sizing notes |
| layout | layout/CELL.tcl (Magic) for vco, tune, ctle, cml_latch, cml_xor, clkbuf, lpf, centre_dac; `make layout` builds build/layout/CELL.gds and docs/layout-CELL.png; signoff extracts it (lpf and centre_dac are in no signoff configuration yet) |
| block deck | benches/CELL.sp (`make bench B=CELL`); every deck's figures in docs/block-benches.md (`make benches`) |
| characterisation | beryl/charac/, a module a block (term, vco with vcosearch and vconoise, cp, lpf, tune, detector, pulse), run by benches/model.py |
| the lane's deck | beryl/lane/ (lanedeck, lanebench, lanestart, lanes2deck), run by benches/model.py --lane and benches/lanes2.py |
| the logic's model | beryl/logic/ (the analog side as the logic sees it, the cocotb cases, the Icarus glue), run by benches/logic.py |
| link model | beryl/model/ (jitter transfer, timing budget, wake, pulse-response eye), run by benches/model.py |
| logic | rtl/ (SystemVerilog); flow/ (Yosys and the stock OpenROAD flow, `make flow`) |

## Read next

- [How the lane trains](docs/training.md), [The link model](docs/link-model.md) (with the reference documents),
  [The drawn cells](docs/drawn-cells.md), [Mismatch](docs/mismatch.md), [The two-lane slice](docs/two-lane-slice.md),
  [The logic](docs/logic.md) (the RTL, its routed block, the logic bench)
- [The results table: notes](docs/results.md) (with the runs outside CI), [The datasheet](docs/datasheet.md),
  [Plots](docs/plots.md), [CI's wall time](docs/ci-time-history.md), [the block decks' figures](docs/block-benches.md)
- [Every directory](docs/directories.md), [the Python package, module by module](docs/code-layout.md)
- [Design failures](docs/failures/), one note per failure met with its cause and fix; [For the
  developers](DEVELOPERS.md): the rules of the work, the design conventions, the clock plan

No compliance with any standard is claimed; the channel is the project's own model.
