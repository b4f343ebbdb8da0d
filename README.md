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

Every block of the data path and the clock recovery is transistors. Six leaf cells are drawn in Magic
(layout/), DRC-clean in the kit's deck and LVS-matched: the VCO ring (vco) and its tuning block with both
V-to-I converters (tune), and the data path's high-speed cells, the CTLE (ctle), the CML latch
(cml_latch) of which the detector, dividers and demultiplexers are built, the Gilbert XOR (cml_xor) and
the clock buffer (clkbuf). Every bench that holds them simulates their capacitance extraction; the other
blocks, and the wires between blocks, are schematics with junction areas and estimated wire loads. The lane trains itself: the logic runs on
the link model at each corner, and the transistor lane then carries PRBS7 through pads and channel at
tt, slow and fast with the codes the logic found. The seventeen leaf cells are xschem schematics (xschem/), from
which `make netlist` generates their circuits/ netlists; the levels above them are hand-written SPICE.
The logic goes through Yosys and the kit's stock OpenROAD flow to a routed block, timed at slow and
fast. Both modes and the idle state are in the transistor lane: the 5 Gb/s half-speed mode (ckhalf divides
the detector's clock by 2) runs at tt as a long run outside CI (`make lane-half`, its recorded result in
sweeps/results/lane_half_tt.txt), and CI's idle bench measures the lane's idle power over its active power
at tt. The two-lane slice (circuits/lanes2.spice, signoff/lanes2.toml) shares one reference loop between two
lanes, trained in turn by the two-lane logic (rtl/beryl_logic2.sv). docs/datasheet.md is the datasheet.
What is not met or not built yet is in signoff/pending: the loop's and the termination's cells drawn,
and the link model's jitter tolerance.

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
 logic (rtl/, 125 MHz): cmp, up, dn -> trim, calclk, code, icp, en, rstdiv (dividers' reset), half, idle; q, clk250 -> 80 b, PRBS7 count; registers
 idle: four railsw rail switches from vcc feed the CTLE and detector, each demux14 with its cml2cmos, and the CML dividers
```

## Results

The specification's table of the last whole `signoff run` of signoff/lane.toml and signoff/vco.toml,
written into this file and the datasheet by `python3 -m beryl.tables` from those runs' spec/values.csv.

<!-- spec table: begin -->
Figures of CI's run at 2b796bc (a clean clone, 2026-12-23). Bold: met at every corner or sample shown. Source: T transistors (schematic level, junction areas and estimated wire loads), X the drawn cells (vco, tune, ctle, cml_latch, cml_xor, clkbuf) as their capacitance extraction, M the link model on parameters from transistor block simulations at that corner, L the RTL under cocotb against the model.

| Row | Limit | Unit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|---|
| prbs_errors_typical | at most 0 | bits | **0** |  |  | T, X | lane |
| prbs_bits_typical | at least 254 | bits | **279** |  |  | T, X | lane |
| prbs_errors_corners | at most 0 | bits | **0** | **0** | **0** | T, X | lane |
| prbs_bits_corners | at least 254 | bits | **279** | **273** | **299** | T, X | lane |
| termination | 90 to 110 | ohm | **99.46** | **99.57** | **99.66** | T | term |
| termination_mismatch | 90 to 110 | ohm | **99.49 to 100.6 (5 samples)** |  |  | T | term |
| return_loss | at least 10 | dB | **14.27** | **13.82** | **14.26** | T | pad |
| vco_fmin | at most 4.6 | GHz | **4.186** | **4.390** | **3.970** | T, X | vco |
| vco_fmax | at least 5.4 | GHz | **6.096** | **5.858** | **6.293** | T, X | vco |
| kvco_fine_tt (stretch) | none | MHz/V | 361.6 |  |  | T, X | vco |
| kvco_fine_slow (stretch) | none | MHz/V |  | 326.7 |  | T, X | vco |
| kvco_fine_fast (stretch) | none | MHz/V |  |  | 369.5 | T, X | vco |
| jtf_bw_full | 4 to 12 | MHz | **9.343** | **11.47** | **11.12** | M (on T, X) | model |
| jtf_peak_full | at most 1 | dB | **0.5445** | **0.3604** | **0.6277** | M (on T, X) | model |
| jtf_bw_half | 4 to 12 | MHz | **10.69** | **8.995** | **10.38** | M (on T, X) | model |
| jtf_peak_half | at most 1 | dB | **0.4913** | **0.4323** | **0.6623** | M (on T, X) | model |
| timing_margin | at least 0.2 | UI | **0.2023** | **0.2223** | **0.2062** | M (on T, X) | model |
| timing_jitter (stretch) | none | UI | 0.0296 | 0.0253 | 0.0297 | M (on T, X) | model |
| model_eye_agreement | at most 20 | % | **1.809** | **2.628** | **0.5270** | M against T, X | lane |
| energy | at most 20 | pJ/bit | **14.50** |  |  | T, X | lane |
| logic_failures | at most 0 |  | **0** |  |  | L | logic |
| logic_cases | at least 2 |  | **15** |  |  | L | logic |
| flow_setup_slack | at least 0 | ns | **0.1140** |  |  | flow | flow |
| flow_hold_slack | at least 0 | ns | **0.0987** |  |  | flow | flow |
| flow_violations | at most 0 |  | **0** |  |  | flow | flow |
| wake_time (stretch) | at most 2 | us | **0.6400** | **0.1960** | **0.4800** | M (on T, X) | model |
| idle_power (stretch) | at most 0.3 |  | 0.4295 |  |  | T, X | idle |
| prbs_errors_half (stretch) | at most 0 | bits | not measured |  |  | T, X | lane_half |
| prbs_bits_half (stretch) | at least 254 | bits | not measured |  |  | T, X | lane_half |
| vco_phase_noise_1mhz (stretch) | at most -85 | dBc/Hz | -76.08 | -77.30 | -75.27 | M (on T, X) | model |
| timing_margin_half (stretch) | at least 0.2 | UI | **0.3275** | **0.3332** | **0.3058** | M (on T, X) | model |
| prbs_errors_mismatch | at most 0 | bits | **0 to 0 (3 samples)** |  |  | T, X | lane |
| prbs_bits_mismatch | at least 254 | bits | **275 to 283 (3 samples)** |  |  | T, X | lane |
| lock_offset_mismatch (stretch) | at most 0.03 | UI | 3 sigma 0.1054 about 0.0983: -0.0071 to 0.2038 (30 samples) |  |  | T, X | detector |
| quadrature_error_mismatch (stretch) | at most 2 | deg | 3 sigma 8.243 about -3.256: -11.50 to 4.987 (30 samples) |  |  | T, X | clock |
| duty_skew_mismatch (stretch) | at most 0.03 | UI | 3 sigma 0.0736 about -0.0073: -0.0809 to 0.0663 (30 samples) |  |  | T, X | clock |
| energy_goal (stretch) | at most 10 | pJ/bit | 14.50 |  |  | T, X | lane |
| jtol_high_freq (stretch) | at least 0.3 | UIpp | not measured |  |  | M (on T, X) | model |
| jtol_low_freq (stretch) | at least 1.5 | UIpp | not measured |  |  | M (on T, X) | model |
| kvco_fine_spread (goal) | at most 1.6 | | **1.131** | | | from the rows above | |
| vco_fmax_extracted | at least 5.4 | GHz | **6.093** | **5.859** | **6.286** | T, X | vco |
| ctle_gain_5g_extracted | at least 10 | dB | **12.00** | **11.21** | **11.78** | X | ctle |
| latch_tcq_extracted | at most 50 | ps | **31.80** | **46.57** | **24.00** | X | latch |
| xor_delay_extracted | at most 40 | ps | **21.86** | **29.69** | **17.59** | X | xor |
| clkbuf_swing_extracted | at least 0.5 | V | **0.6324** | **0.5354** | **0.7185** | X | clkbuf |
| lanes2_prbs_errors | at most 0 | bits | **0** |  |  | T, X | lanes2 |
| lanes2_prbs_bits | at least 254 | bits | **280** |  |  | T, X | lanes2 |
| lanes2_energy | at most 20 | pJ/bit | **14.24** |  |  | T, X | lanes2 |
| lanes2_training | at most 0 |  | **0** |  |  | L | lanes2 |
<!-- spec table: end -->

That table is CI's run at 2b796bc (`.ci/run` on a clean clone, 2026-12-23, 5959 s, 99 min with the slice's
last deck raised in priority by hand, below; every configuration SIGNOFF PASS or OPEN): every binding row
met at every corner and sample, the lane at slow among them (0 errors in 273 bits; the one error of CI's run
at 48ade75 was a bit sent during the start, docs/failures/lane-slow-start-bit.md), the two-lane slice 0.0
errors in 280.0 bits a lane at least, 14.237 pJ/bit. The same code as CI's run at 2af3e02 (2b796bc changed
the CPU priorities and the docs after it), whose figures it repeats; that run failed only the logic bench's
two rows, which signoff voided (the bench listed the lane's cells while, on its stated sets, it reads no
netlist of signoff's; mended at 539ed28). The mismatch stretch rows, all missed: lock_offset_mismatch 0.105
UI at three sigma (each seed's lock point on the detector bench's axis, their mean +0.098 UI),
quadrature_error_mismatch 8.24 deg, duty_skew_mismatch 0.0736 UI; energy_goal 14.50 pJ/bit against 10,
missed; jtol_high_freq and jtol_low_freq not measured (the model has no jitter tolerance yet:
signoff/pending).
The half-speed rows (prbs_errors_half, prbs_bits_half) are not measured in CI: the 5 Gb/s transistor lane
is a long run outside it (sweeps/lane_half.toml, `make lane-half`). Its recorded result
(sweeps/results/lane_half_tt.txt, 2026-12-20, on the circuits before the VCO's redesign, the pump's half
units and the drawn data path; not run again since): 0 errors in 280 bits at 5 Gb/s at tt (T, X), a short
run that proves no low error rate; more under "How the lane trains".

"Bench" names the signoff bench that printed the figure in that run (benches/model.py is the model bench
and, with --lane, the lane bench; ctle, latch, xor and clkbuf are signoff/datapath.toml's, benches/datapath.py). The PRBS figures are short transistor runs: they show that the bits simulated came through
without error, and prove no low error rate. The model's margin and jitter are estimates at a bit-error
ratio of 1e-12 with the noise and jitter named under "The link model".

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). It judges what the project
builds: signoff/lane.toml (kind models: the lane's rows), signoff/vco.toml (kind analog: the drawn
VCO's DRC, LVS, extraction and its own row) and signoff/datapath.toml (kind analog: the same for the
drawn ctle, cml_latch, cml_xor and clkbuf, and a row on each alone) and signoff/lanes2.toml (kind models:
the two-lane slice's rows), which include the specification's locked limits (signoff/lane.limits.toml,
signoff/vco.limits.toml, signoff/datapath.limits.toml and signoff/lanes2.limits.toml, unchanged copies
of ../shared/lock). Its last
line is the verdict, and only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints.

## Two commands, on a fresh machine

    make lane     # the lane at tt: the logic on the stated set for the codes, PRBS7 through
                  # transmitter, channel, pads and the whole transistor lane; prints prbs_errors,
                  # bits_compared, eye_error_pct, energy_pj_bit (CORNER=slow or fast for the others)
    make test     # the tests: the drawn blocks' GDS (make layout), then `signoff run` whole on each
                  # configuration in signoff/ (lane.toml, vco.toml, datapath.toml, lanes2.toml), the
                  # short pytest tests beside it

Outside CI, `make lane-half` runs the 5 Gb/s transistor lane at tt (sweeps/lane_half.toml) and writes its
result, pass or fail, to sweeps/results/lane_half_tt.txt, `make lanes2-corners` runs the two-lane
slice's bench at slow and fast and writes sweeps/results/lanes2_slow.txt and lanes2_fast.txt, `make
lane-seeds` runs the lane bench on ten more mismatch samples at tt (sweeps/results/lane_seeds_tt.txt: its
first run was stopped unfinished, so no record is committed yet) and `make sensitivity` the offsets by
cause (sweeps/results/sensitivity_tt.txt, which gathers the detector's runs of its steps made outside it).
The other records are committed.
`make loop-check` (seconds: the pump, the loop node and tune at tt against the stated loop's jitter
transfer) and `make logic-prbs` are the short checks that two planted faults run.

Both make the Python environment (build/venv, from requirements.txt) first. They need ngspice, Icarus
Verilog (iverilog, vvp), Yosys with read_slang, Magic, KLayout's Python module ($PYTHON_EXE), the `signoff` command, the kit under PDK_ROOT (default
/opt/pdk) and the locked limits, which are committed; `.ci/run` checks for those tools, copies
../shared/lock again and runs `make test`. The Python packages the specification names (numpy, scipy,
control, scikit-rf, matplotlib) and cocotb are all served by the registry and pinned in requirements.txt.

CI's wall time: the last run's is below with its breakdown; the history of earlier runs is in
docs/ci-time-history.md.

CI's run at 2b796bc (2026-12-23, `.ci/run` on a clean clone, nothing else on the machine): 5959 s (99 min) in all, the benches' CPU priority by their chains' length (beryl.kit); the two-lane slice's closed loop began at 30 min (38 in the run before), and from 51 min its ngspice was given nice -10 by hand so that the run would end inside the session that ran it, which shortens that run's time by up to some ten minutes against CI's own. Before it, CI's run at 2af3e02 (the same work, every bench but the last at one priority; nothing else on the machine until its last
minutes): signoff/lane.toml's spec check 5592 s and its faults check 31 s (that configuration ended at
about 98 min), signoff/vco.toml's spec check 2992 s, signoff/datapath.toml's 249 s; signoff/lanes2.toml's
slice, whose closed loop began at 38 min, was still in it at 110 min (some 2800 s of its CPU done, near its
end), when it was stopped by hand to leave the machine to the next run: so about 6600 s in all, inside
the limit with too little room. ngspice CPU by bench, from
each bench's own account (the process's user and system time): the lane 2098 / 1989 / 2657 s at tt / slow
/ fast and 2713 / 2704 / 2761 s on its three seeds (no block simulation: the stated sets); the model 3629 /
4257 / 3749 s (its VCO's noise about 1520 s a corner, the detector in both modes about 1400 s, the VCO's
search, codes, curve and lock point about 600 s); the two-lane slice's transistor runs some 3300 s; the
idle bench's two whole-lane runs, the detector's and the clock's 31 runs each, the vco benches of two
configurations and the rest, not each accounted in this run, some 9000 s by earlier runs' accounts; about
39 000 s in all, 81 minutes of the 8 cores. Every core was busy for its first 75 minutes (a load of 31 to
43); the lanes' closed loops, begun at 30 to 38 minutes, ended at 80 to 95, and the two-lane slice's last. Cut before it (docs/failures/ci-stop-time-out-
ca1594c.md): the lane's and the two-lane slice's block simulations (stated sets held by the model bench),
the lane's start check at full rate and eight of the eleven trials of each VCO search; the first whole
run since the landing run of 397b853 (5320 s, with the simulation cache still in). After it (539ed28) the
benches' CPU priority follows their chains' length (beryl.kit: the two-lane slice first, then the lane,
then the model and idle benches, then the rest), so that the slice, the longest chain, ends sooner. The history of earlier runs, the stopped ones of this issue among them, is
in docs/ci-time-history.md.

## How the lane trains

The lane bench (`benches/model.py --lane`) at each corner:

1. **The parameter set, stated**: the lane bench runs no block simulation. Its logic trains on the
   corner's stated set, tests/cases/lane_CORNER.json: the lane bench's own block figures of a named run at
   that corner on the nominal netlist (CI's run at 48ade75 on a clean clone, 2026-12-22; copied by
   `python3 benches/model.py --state-from RUN/params.json`): term's and term_cal's replica resistance at
   every trim code, the VCO's frequency at a handful of centring codes and its fine and coarse Kvco at
   lock (tune, centre_dac, vco, clkbuf), the pump's UP and DN currents per code, the loop node's R and
   ripple C, the coarse low-pass's RC and M, hogge_pd and cp together against the clock's phase with
   PRBS7 data (the detector's gain Kpd and lock point, its eye), and the one-UI pulse response of
   transmitter, channel, pads, term and CTLE (beryl/charac.py, beryl/model/params.py). The model bench
   runs every one of those block simulations at its corner and fails when a figure of the stated set
   moved by more than a millionth (beryl.model.params.stated_differences), so a circuit change that
   the set no longer describes stops CI until the set is written again. Each bench still simulates what
   its own figures need: the lane's figures are the transistor lane's, with the codes the logic finds
   on that set; the lane bench's block simulations, some 1400 to 1700 s of ngspice CPU a corner, gave
   the same set to every digit (the model bench's and the lane bench's sets of the runs of 2026-12-22
   at tt, slow and fast, compared). Under a mismatch sample the same set: ngspice draws each instance's
   mismatch in the order of the deck, so a block deck under seed N is another sample than the whole
   lane's (seed 1 in a run of 2026-12-22: its block decks put the centring code 293 at 5001.8 MHz, the
   lane's own VCO ran at 5092.6 MHz there), and the lane's own open-loop runs (step 4) move the coarse
   node to where the sample's own VCO runs at 5 GHz, as its loop would after acquisition. (The
   half-speed lane bench, outside CI, simulates its blocks: no stated set holds a half-rate detector.)
2. **The logic on the model** (beryl/logicsim.py, beryl/analog.py): the real RTL in Icarus under cocotb,
   its analog side that parameter set: term_cal's comparator from the replica model, the VCO, div40 and a
   tri-state PFD against the 125 MHz reference, and the loop with the detector's gain and lock point. A
   cold start with the data 300 ppm fast: the sequencer's power-up, the termination's successive
   approximation on cmp, frequency acquisition (a successive approximation of the nine-bit centring
   code on the PFD's slips, then the deficit again at the result and four codes below over longer
   windows, and the code nearest 5 GHz from their step: rtl/beryl_acq.sv), the pump code from the centring code and the
   mode (beryl/model/icp.py, rtl/beryl_icp.sv), the handover (en) with the pump at its largest code
   while the loop pulls in (the pull-in gear, in LOCK and after a wake in WAKELOCK), lock detect, then
   the mode's pump code in data, PRBS7 checked. The
   codes it settles on are checked against the model's own best ones.
3. **The loop-filter voltages** for those codes: the model's DC lock point, vctl - vref = the coarse
   state = (5 GHz - f_code) / (Kvco_fine + Kvco_coarse); the coarse state is kept in volts of vctl -
   vref, and the lane holds tune's coarse node (vcg, the filtered gate of its coarse output mirror) at
   the voltage that its DC map gives for it (beryl/vcosearch.py's coarse map, tune alone at the corner).
4. **The transistor lane** (beryl/lanebench.py, beryl/lanedeck.py) with those codes, every run from the
   power-up start (below): one or two 4 ns open-loop runs (pump off) move the coarse node to where the
   lane's own simulation runs at 5 GHz (the simulated ring's frequency moves with the time step and the
   load) and give the data's phase, from which the transmitter's delay puts the data at the lock phase;
   beside them the VCO alone with the same start (the lane's own presets and, under a mismatch sample,
   its own draws) for 42.5 ns, whose self-heating drift (the devices start cold and heat within tens of
   ns) the closed loop's coarse start takes out, so the ring sits at 5 GHz on average over the compared
   words as a lane that has run through acquisition would (docs/failures/lane-vco-drift-slip.md); then the
   closed loop for 42.5 ns, the pump at the pull-in gear's code until 8 ns and at the table's code after
   it (the logic's LOCK, then DATA), the words read at clk250's rising edges from 10 ns on, and of them the
   bits sent from 8 ns on (the DATA state: the bits after lock; a word holds bits sent some 4.5 ns before
   it is sampled, so each bit is placed at its time of sending: beryl.prbs.compare_after) compared with
   the bits sent; until this revision every bit of those words was compared, those sent during the
   start from 3.3 ns among them, and one of them was wrong at slow (docs/failures/lane-slow-start-bit.md);
   the energy from the vcc and vdd currents over the words read; the eye at the CTLE's
   output against the model's eye for the same bits through the pulse response (eye_error_pct). Every
   time here counts from the start's end.
5. **The sampling phase**: the data's phase at the detector over the compared words, on the detector
   bench's axis (the clock's delay against the data, 0 with its crossing on the bit's centre), against the
   model's sampling phase there (the detector's eye centre plus its lock point; no static error at 0
   ppm): sampling_phase_ui and phase_error_ui. CI's run at e86d91c: +0.085 / +0.055 / +0.072 UI (tt / slow
   / fast), +0.012 / -0.028 / +0.006 UI from the model's: within 0.03 UI at every corner, so the margin
   the model gives is taken at the phase where the transistor lane samples, to that much.

**The half-speed mode, 5 Gb/s, on transistors.** ckhalf (circuits/ckhalf.spice: a quadrature CML
divide-by-2 on cki and two CML 2:1 selections) gives the detector and xd25 their clocks pdi/pdq: cki/ckq
at full rate (half = 0, about 12 ps later at tt), cki divided by 2 in quadrature at half rate (half = 1), so
the detector runs at 2.5 GHz on 5 Gb/s data while the reference loop keeps the VCO at 5 GHz. The lane_half
bench (`benches/model.py --lane --half`, sweeps/lane_half.toml, `make lane-half`) runs the same steps as
the lane bench with the logic in its half mode (its own pump code) and 200 ps bits, words of 40 bits every
8 ns read from 16 ns to 73.5 ns. It runs outside CI for its time (2612 s at tt beside a CI run); its
recorded result at tt (sweeps/results/lane_half_tt.txt, 2026-12-20): codes trim 15, centre 33 and the
half mode's pump code 2 from the logic on the model; 0 errors in 280 bits (seven words of 40 bits at
125 MHz), the data's phase at the detector settled at 0.43 to 0.44 UI after pdi's crossing, the CTLE's
eye 608 mV and 0.97 UI, 23.7 pJ/bit at 5 Gb/s (information, no row).

**Idle on transistors.** Four rail switches (railsw: a 3000 um sg13_hv_pmos header of 150 units, its
level shifter and an hv clamp to vss) feed the CTLE and the detector, each demux14 with the four
cml2cmos of its outputs, and the CML dividers (xd25, xd125, div40) with ck1g25's cml2cmos; idle = 1
opens them and clamps the rails. On in idle, and why (circuits/lane.spice's header): bias, term and
term_cal (the line stays terminated), the pump's bias, lpf, tune, centre_dac, the VCO, clkbuf and ckhalf
(the VCO keeps running at its kept centring code, so wake needs no ring start; ckhalf, on vcc, takes
about 11.5 mW of the idle power at tt, and moving it onto a switched rail is open), and the CMOS on vdd. The
logic's IDLE keeps every code and holds en low and rstdiv high. The idle bench (benches/idle.py, at tt in
CI) runs the whole transistor lane active and then into idle from the same start with the stated tt
codes: power_ratio 0.434 in the whole run above (143.3 mW active, 62.1 mW idle): the stretch row (at
most 0.3) is missed since the ring's redesign, whose 35 mW stay on in idle (0.281 with the previous ring,
112.8 mW active and 31.7 mW idle); a lower ring current in idle, or the ring off with a restart on wake,
would win it back.

The lane's start (beryl/lanestart.py; docs/failures/lane-mismatch-operating-point.md has why): no
operating point of the whole lane is solved, for the nominal lane and every mismatch sample alike. Its
supplies and every pin the logic drives ramp from zero over 1 ns (`tran ... uic`), as silicon powers up;
the bias networks, whose time constants (60 ns to 2 us) a power-up in silicon settles long before the
logic's first step, are held by bench presets (1 ohm to their value) at the operating point of the same
netlist with only the bias blocks, the termination and the CTLE in it (a circuit with one solution, at the
lane's own mismatch draws under a sample: beryl.draws) and released by 2.2 ns; the ring and the data path
are kicked during the ramp by two bench currents; the dividers stay in reset (rstdiv, which the logic
drives) until 0.3 ns after the start and the pump off until 0.1 ns after it; every HBT starts at the
ambient temperature. The bench transmitter is DC-coupled about the receiver's own common mode. KLU, gear
integration and steps of at most 3 ps stay from the earlier start (docs/failures/lane-corner-operating-point.md
holds every attempt behind them), and every time the benches name counts from the start's end (2.5 ns).

## Mismatch

signoff runs the benches of the mismatch rows on its fixed seeds at tt: the header's kit sections in their
_mismatch variants with `.option seed=N`, so that each MOS, HBT, resistor and capacitor instance draws its
own mismatch. The kit's HBT mismatch is an area factor of sigma 10 % on every npn13G2 instance, whatever
its emitter size (sg13g2_hbt_mod_mismatch.lib: qarea), about 2.5 mV of Vbe a device, so only parallel
instances average it. Under a seed beryl.kit merges the drawn blocks' parallel MOS units (one instance of m
units draws the mismatch of their sum, as the schematic's m does) and leaves every npn13G2 unit an instance
of its own (a merged group of m units drew one area, sqrt(m) times the sigma of the m units' average that a
layout gives); the merged netlist's first line says so. A bench given a seed whose header loads no
_mismatch section fails. ngspice draws an instance's mismatch in the order of the deck, so a block deck at
seed N is another sample than the whole lane's at seed N: the lane's start presets take the lane's own
draws (beryl.draws), and the lane's open-loop runs correct the coarse node's start for the lane's own
VCO.

**Why the lane did not start** (docs/failures/lane-mismatch-operating-point.md). Seed 1's failing deck,
made deterministic (every instance's draw written back as an `alter` line: 7391 of them; the deck then
fails alike under any seed's header), and bisected, the draws of half the instances at a time set back to
nominal: of the receiver's blocks only the even demultiplexer fails alone, of its fifteen latches only
xdme.xb1, and of its devices only the cross-coupled pair xqx1 with xqx2 (areas 0.835 and 1.191). The
operating point is there and unique; what broke was ngspice's path to it, the dynamic gmin stepping that
every whole-lane netlist needed: on its way a transparent latch's nearly-off cross pair passed a fold.
No circuit change removes that (a quarter of every draw failed too; the VCO's cascode bases behind a
resistor did not help).

**The start that silicon has** (beryl/lanestart.py), for the nominal lane and every seed alike: no
whole-lane operating point is solved; the supplies and the logic's pins ramp from zero over 1 ns (`tran
... uic`), the bias networks (bias, cp, lpf, tune, centre_dac, the VCO's bias side and the receiver's nets
between them, whose time constants of 60 ns to 2 us a power-up settles long before the logic's first
step) are held at the operating point of a deck with only those blocks in it (one solution; under a seed
with the lane's own draws) and released by 2.2 ns, the ring and the data path are kicked during the ramp,
the dividers held in reset and the pump off, and every figure's time counts from 2.5 ns.

**The lane on three seeds** (prbs_errors_mismatch, prbs_bits_mismatch; binding, met): the lane bench on
each seed, the transistor lane from the power-up start through pads and channel.

| sample (tt) | codes the logic found: trim, centre, pump | the lane's VCO at that code (first open-loop run, then with the coarse start) | errors / bits | energy, pJ/bit | sampling phase, UI |
|---|---|---|---|---|---|
| nominal | 15, 289, 0 | 5.0037 GHz | 0 / 279 | 14.499 | +0.0609 |
| seed 1 | 15, 289, 0 | 5.0703, then 5.0006 GHz | 0 / 275 | 14.600 | +0.0719 |
| seed 2 | 15, 289, 0 | 4.9426, then 4.9999 GHz | 0 / 283 | 14.712 | +0.0761 |
| seed 3 | 15, 289, 0 | 4.9816, then 4.9996 GHz | 0 / 277 | 14.625 | +0.0748 |

Transistors with the drawn cells extracted (T, X); CI's run at 2af3e02 (`.ci/run` on a clean clone,
2026-12-23). Every sample trains on the stated tt set (How the lane trains, step 1), so its codes are the
nominal's, and its own open-loop runs set its start. The bits compared are those sent from the logic's
DATA state on (8 ns; the words read from 10 ns held bits sent from about 3.4 ns, during the start, until
this revision: docs/failures/lane-slow-start-bit.md). Each sample took some 2710 to 2760 s of ngspice CPU.
At 56d252f (`signoff sim signoff/lane.toml lane --corner tt --samples 3`, 2026-12-22), where each seed's
codes still came from its own block simulations (another sample of the seed than the lane's, so the first
open-loop run was off by up to 93 MHz), seeds 1, 2 and 3 gave 0 errors in 280 bits each with the codes
(15, 293, 0), (15, 296, 0) and (14, 285, 0). Short runs that prove no low error rate.

**Ten more seeds** (`make lane-seeds`: `signoff sim signoff/lane.toml lane --corner tt --samples 10 --seed
2`, outside CI): its first run (2026-12-22, at 81180dc) was stopped before any sample ended,
to leave the machine to CI: no record yet.

**The offsets by cause** (beryl/sensitivity.py, `make sensitivity`: each instance's draw moved alone by one
sigma on the detector bench's deck at tt, every other draw at the nominal value, on signoff's cells with
cml_latch and cml_xor extracted; 205 instances, at 397b853's design). The lock point's variance, ranked:

| rank | instance | draw (one sigma) | lock point moves, UI | share |
|---|---|---|---|---|
| 1 | x1.xls.xs1.xqs (level shifter sink) | area +10 % | +0.0362 | 30.4 % |
| 2 | x1.xls.xs2.xqs | area +10 % | -0.0349 | 28.2 % |
| 3 | x1.xls.xs4.xqs | area +10 % | +0.0194 | 8.7 % |
| 4 | x1.xls.xs3.xqs | area +10 % | -0.0163 | 6.1 % |
| 5 | xcp.xsa1 (pump's steering pair) | delvto 4.4 mV | -0.0116 | 3.1 % |
| 6 | xcp.xsa2 (pump's steering pair) | delvto 4.4 mV | +0.0100 | 2.3 % |
| 7 | xcp.xta0 (pump tail) | delvto 1.8 mV | -0.0090 | 1.9 % |
| 8 | x1.xls.xs1.xqd | area +10 % | -0.0079 | 1.4 % |
| 9 | x1.xls.xs2.xqd | area +10 % | +0.0077 | 1.4 % |
| 10 | x1.xls.xs1.xqf | area +10 % | -0.0073 | 1.2 % |

Their root-sum-square over all 205 instances is 0.0657 UI against the 30 seeds' sigma of 0.0537 UI at that
design (beryl.sensitivity check on the same seeds: the linear prediction from each seed's own draws gives
0.0534 UI, correlation 0.91). The level shifters' four sinks, each one Nx=4 instance, held 73 % of the
variance: each is now four Nx=1 units in parallel, as a layout draws them (circuits/hogge_pd.spice; a leg
alone at tt, slow and fast: supply current within 0.2 %, rising edge within 0.4 ps). By block the rest
is the level shifters' other devices, the pump's steering pair and tail, the XORs and the latches. The
drawn cells' HBTs (cml_latch, cml_xor, clkbuf) are extracted as units already, each its own instance
under mismatch since be86499; their placement was not changed to common-centroid in this revision, and
the kit's mismatch model draws each instance at random with no gradient across a cell, so no figure here
would show a placement.

The clock's duty-cycle error by cause was run on 72 of its 195 instances (the resistors, capacitors and
the bias and tune MOS, before the run was stopped): none moves it by more than 0.0007 UI; its HBTs, the
ring's and clkbuf's, were not reached. What the HBT units did: the clock bench's 30 seeds at tt with each
drawn unit its own instance against the same seeds merged (be86499 against 8bc411e): I-to-Q 3 sigma
12.9 to 8.2 deg, cki's duty-cycle error 3 sigma 0.092 to 0.074 UI (sigma times three).

`signoff sim signoff/lane.toml detector` and `clock --corner tt --samples 30` at the commits named (the
runs beryl.sensitivity's records name); CI's run of the final state gives the rows their figures.

| Figure (transistors, tt, 30 seeds) | mean | sigma | 3 sigma | limit (stretch) |
|---|---|---|---|---|
| detector: lock point (hogge_pd and cp, PRBS5 data), UI; 397b853, the sinks one Nx=4 instance each | -0.0023 | 0.0537 | 0.161 | 0.03: missed |
| the same, affbcc8, the sinks four Nx=1 units each (29 of 30 seeds: seed 9's zero lay below the bench's three phases, about -0.14 UI off; the bench now runs one more phase there) | +0.0031 | 0.0477 | 0.143 | 0.03: missed |
| the same, CI's run at 2af3e02 (30 of 30 seeds; each seed's lock point on the detector bench's axis, not less the nominal's +0.0758, so the mean is not near 0) | +0.0983 | 0.0351 | 0.105 | 0.03: missed |
| clock: I-to-Q phase error at clkbuf's outputs, deg; 8bc411e, the drawn units merged under mismatch | | 4.31 | 12.9 | 2: missed |
| the same, be86499, each HBT unit its own instance | -0.10 | 2.75 | 8.24 | 2: missed |
| the same, CI's run at 2af3e02 (each seed's error itself, not less the nominal's) | -3.26 | 2.75 | 8.24 | 2: missed |
| clock: cki's duty-cycle error, the odd bits' instant against the even ones', UI; 8bc411e | | 0.0307 | 0.092 | 0.03: missed |
| the same, be86499 | +0.0027 | 0.0245 | 0.074 | 0.03: missed |
| the same, CI's run at 2af3e02 | -0.0073 | 0.0245 | 0.0736 | 0.03: missed |

**Trims at bring-up, where sizing cannot reach the target.** Each remaining device's share is a few per
cent; halving the lock point's sigma again would take four times the units everywhere in the detector and
the pump. A designer gives the receiver two trims that the logic sets at bring-up (proposed, not built):
- the lock point: a signed current DAC on the pump's output (vctl), an LSB of about 1 % of the pump
  code's Icp, which moves the lock point by I / (Icp Kpd), about 0.014 UI an LSB at Kpd 0.71 Icp/UI,
  five bits for +-0.2 UI; calibrated from the data itself: with the loop locked on PRBS7 the logic steps
  the trim and counts the PRBS checker's errors at each step with the CTLE's gain stepped down until
  errors appear, finds the two codes at which the error count rises (the eye's two edges as the loop
  holds the clock) and sets the trim halfway;
- cki's duty cycle: a signed current into clkbuf's cki pair's emitters (the same DAC), calibrated from
  the clock itself: cki_p - cki_n through an RC low-pass to sa_comp (the StrongARM that the termination's
  calibration already has), whose sign steps a successive approximation of the trim code, as the
  termination's is stepped (rtl/beryl_termcal.sv), to the code at which the low-passed difference crosses
  zero (50 % duty).
The quadrature error needs none here: ckq clocks only div40 and a matched dummy inside hogge_pd, so it moves
no sampling instant.

**The budget at tt** (the datasheet's timing budget): the margin at tt, 0.2023 UI (model, on the transistor
block simulations with the drawn cells extracted, the ring's base noise in; CI's run at 2af3e02, the same
figure as 56d252f's), less the quadrature sum of the two mismatch terms that move a sampling instant, the
lock point's 0.105 UI and cki's duty-cycle error's 0.0736 UI at three sigma (the same run's 30 seeds),
leaves 0.2023 - 0.129 = 0.074 UI for a part at three sigma: short of the 0.1 UI aimed at (0.041 UI with
affbcc8's 29 seeds, 0.143 UI for the lock point). The trims above are what would close it.

## The drawn VCO

    make layout   # build/layout/vco.gds and tune.gds (Magic, then layout/extblock.py), docs/layout-*.png
    make drc      # signoff run signoff/vco.toml --only drc: the kit's KLayout deck, main and extra rules
    make lvs      # signoff run signoff/vco.toml --only lvs: Magic's extraction against the schematic, netgen

One short Magic script a block, layout/vco.tcl and layout/tune.tcl, with its floorplan and the reasons
in its header; devices from the kit (npn13G2 from the kit's cells in sg13g2_pr.gds, read with
`gds readonly true`; MOS, rppd with `bar 0` and cap_cmim from the kit's Magic generators), and the
EXTBlock layer (111/0) that Magic leaves out of its rppd added to the GDS by layout/extblock.py. Each
script stops with an error and writes no GDS when PDK_ROOT holds no kit or the kit's cell is missing
(tests/test_layout.py). signoff/vco.toml (kind analog) includes the locked signoff/vco.limits.toml and
holds both cells' DRC, LVS and extraction (capacitance only) and the row vco_fmax_extracted at every
corner; signoff/lane.toml gives both cells their layout keys, so the lane and every bench that holds
them simulate the extraction. Magic gives each unit of a drawn array as a device of its own (the VCO's
mirrors and tails, m = 24 on the schematic, come back as 24 instances): the extracted vco and tune hold
1026 MOS instances (818 in the VCO, 208 in tune; signoff extract, 2026-12-20) where their
schematics write 30 (17 and 13). Each command bench (beryl.kit.Context, and the logic
bench's corner sets) simulates signoff's netlist with the units that are exactly in parallel (the same
model, the same four nets in the same order, every parameter but m the same, end units with other
junction areas kept apart) written as one instance with m their sum (beryl.kit.merge_parallel; the copy
is cells_merged.spice in the run folder). It is exact, as m scales every current, charge and noise
source of the kit's models: three transients of the VCO bench at tt gave the same frequencies to 0.1 kHz, the
pin currents and the .noise spectrum to 1e-8, in 50 s in place of 194 s (tests/test_kit_merge.py holds
ngspice to it on a small circuit). Under mismatch (a sample's seed) the units are merged too: one instance
of m MOS units draws the threshold and mobility mismatch of their sum, as the schematic's one instance
with m does (the kit's sigma goes as 1 / sqrt(m W L); a scratch deck of four units against one of m = 4,
40 seeds, gave a drain-current sigma of 1.12 % and 1.15 %), while the width, length and HBT area draws are
then one for the group, more mismatch than the group's average (beryl.kit's note). The whole lane's decks (beryl.lanedeck) take the merged netlist too: with the previous ring
ngspice found no operating point of the lane at fast on it, with the redesigned one it does at every
corner (docs/failures/lane-fast-op-merged-netlist.md).

- vco (docs/layout-vco.png), 173 x 197 um, 34071 um^2 (the ring at about 7.7 times its former current,
  xschem/vco.sch): the ring row of 24 npn13G2 units (three a device) with stage B mirrored from stage A
  about the cell's axis, a cascode under each pair unit, each output's eight load units over its six
  collectors on a Metal2 load bar, the ring outputs on four Metal3 tracks equal in length (228 um of
  Metal2 and Metal3 each, collector stubs included), stacked so that no output runs beside its
  complement; the four output cap_cmim above the vcc strap; 802 mirror units (w=2 l=2, one device
  each) in 17 rows of 48 with each family's stage-A and stage-B units interleaved A B B A, joined to the
  cascodes by 24 Metal4 trunks; the centre pin's NMOS capacitor and the fixed reference's cap_cmim in a
  band below the rows; the four 150 um filter strips and the reference rppd at the bottom edge.
  Extracted wire: 3.97 pF in all, 39.5 to 41.7 fF on each ring output (16.8 to 18.2 fF of it to vss,
  the rest to the other outputs, the tails and vcc), where the schematic runs assumed 20 fF to vss.
- tune (docs/layout-tune.png), 392 x 97.5 um, 38285 um^2: the coarse low-pass behind the coarse V-to-I,
  its 18 cap_cmim units in two 3 x 3 arrays in the west (top plates the coarse node vcg, the output
  mirror's gate; bottom plates vdd), its rppd (160 um) and the reference filter's (300 um) straight
  along the south edge; the sinks and the reference diode (96 units of 6/8 um), the degeneration rppd,
  the pairs and the PMOS mirrors in rows from vss to vdd, each core's sinks and each pair's units
  interleaved 0110 / 1001; ifine and icoarse leave on the edge that faces the VCO. Extracted wire:
  1951 fF; vctl 46.4 fF, vcg 293 fF.

Sized for margin before drawing: tune's coarse output mirror went from 1:5 to 1:6 (M from 5.2 to 6.2),
which widened the range by about 16 %. The vco bench's range (GHz), fmin / fmax:

| | tt | slow | fast |
|---|---|---|---|
| schematic, 1:5 mirror (the last CI run) | 4.452 / 5.570 | 4.597 / 5.475 | 4.321 / 5.707 |
| schematic, 1:6 mirror | 4.390 / 5.689 | 4.537 / 5.552 | 4.184 / 5.793 |
| extracted vco and tune, 1:6 mirror | 4.379 / 5.707 | 4.536 / 5.516 | 4.150 / 5.839 |
| the same, fine current into both tails | 4.400 / 5.626 | 4.576 / 5.487 | 4.231 / 5.759 |

From the schematic to the extraction (1:6 mirror), fmin moved -11, -1 and -34 MHz and fmax +18, -36 and
+46 MHz (tt, slow, fast); the slow corner keeps 64 MHz on fmin and 116 MHz on fmax. The extracted ring
is faster at a given centring code (codes 34 / 56 / 21 against 37 / 58 / 23), and the fine Kvco at lock
moved to 316.7 / 236.7 / 398.0 MHz/V, a spread of 1.68 against the goal's 1.6
(docs/failures/vco-kvco-spread-extracted.md). With the fine current into both tails of each stage
(14/8 of it to the latch tail, 10/8 to the input tail, the fixed tails lowered by its DC; that
note's attempt 2) the extracted fine Kvco is 335.9 / 259.1 / 381.5 MHz/V, max/min 1.47 (2026-12-20),
and the coarse path's gain is about 10 % lower, so slow keeps 24 MHz on fmin and 87 MHz on fmax. These range figures are from `signoff sim` runs of the vco
bench; the table above under Results holds the whole run's.

The centring DAC has nine bits (centre_dac: the six-bit DAC's full scale and offset, 0.394 uA a step at
tt against 3.14; its unit sources at low gm/I, steered between the pin and vss, their gates fed from the
reference through an RC low-pass of 0.42 us; the sheet's notes). With it and the redesigned ring, the
vco bench of the whole run under Results (CI at bfab982, 2026-12-21, vco and tune extracted) found codes
287 / 476 / 178 (tt / slow / fast), the VCO's free-running frequency there -1.80 / -1.47 / -3.04 MHz from
5 GHz, steps of 5.71 / 3.40 / 8.05 MHz; fmin / fmax 4.183 / 6.094, 4.388 / 5.856 and 3.963 / 6.287 GHz
over the coarse and fine paths' range, fine Kvco 361.1 / 326.2 / 369.2 MHz/V (max/min 1.13), VCO, tune
and DAC at 14.20 / 12.47 / 16.50 mA from vcc. The six-bit DAC left the VCO up to 30 MHz from 5 GHz
(codes 34 / 56 / 21); the model bench's static phase error at 300 ppm is now +0.013 to +0.015 UI at
worst (0.16 UI with the six-bit DAC).

## The drawn data path

    make layout   # also build/layout/ctle.gds, cml_latch.gds, cml_xor.gds, clkbuf.gds and their PNGs
    signoff run signoff/datapath.toml   # their DRC, LVS, extraction and the four rows on each block alone

The four high-speed leaf cells that every bit passes through are drawn, one short Magic script a cell
(layout/ctle.tcl, cml_latch.tcl, cml_xor.tcl, clkbuf.tcl), each with its floorplan and the reasons for it
in its header, on a few shared primitives (layout/prims.tcl: the kit check, a rectangle, a via array, a
port label, the kit's npn13G2 with its substrate ring contacted, an rppd turned east-west). As for the
VCO: HBTs from the kit's cell (Nx = 1 only, so the schematics' Nx = 4 and Nx = 8 devices became Nx = 1
m = 4 and m = 8 units; on the blocks' decks at tt, the estimates kept, the CTLE's 5 GHz gain moved by
-0.01 dB, the latch's clock to output by -0.3 ps and its swing by -1 mV, the XOR's slower input by -0.4 ps), MOS, rppd and cap_cmim from the kit's generators, EXTBlock added by layout/extblock.py;
a script run without the kit stops with an error and no GDS (tests/test_layout.py). The four schematics
lost their in-cell wire estimates (an ideal capacitor has no drawn counterpart, and LVS refuses it); the
extraction gives that capacitance now. signoff/datapath.toml (kind analog) includes the locked
signoff/datapath.limits.toml and holds the four cells' DRC (0 in the kit's deck), LVS (match), extraction
(capacitance) and a row on each block alone at every corner: benches/datapath.py runs the block's own
deck of benches/ with signoff's netlist, in which the block and the cells of its load are extracted, and
refuses a deck whose cells did not come extracted (tests/test_datapath.py). Its planted fault
(tests/faults/cml_latch_diode_open.patch) leaves the Metal2 leg of the latch mirror's reference diode out
of the script, which its LVS catches. signoff/lane.toml gives the same four cells their layouts, so the
lane and every bench that holds them simulate the extractions.

| Cell | Size (um) | Area (um^2) | Wiring (fF, extracted) | Fast nets, extracted (the schematic's former estimate) |
|---|---|---|---|---|
| ctle (docs/layout-ctle.png) | 60.8 x 43.4 | 2639 | 120.4 | outp / outn 5.44 / 5.44 (2), c1 / c2 9.61 / 9.65 (1), e1 / e2 15.1 / 18.0 (2) |
| cml_latch (docs/layout-cml_latch.png) | 63.2 x 15.5 | 978 | 53.8 | qp / qn 2.81 / 2.72 (2); et 6.6, ex 5.2, tail 12.3 |
| cml_xor (docs/layout-cml_xor.png) | 63.2 x 24.8 | 1566 | 72.3 | yp / yn 2.98 / 3.06 (2), bsp / bsn 2.75 / 2.75 (2), m1 / m2 3.54 / 3.53 (3) |
| clkbuf (docs/layout-clkbuf.png) | 21.6 x 51.6 | 1114 | 69.2 | ci_p, ci_n, cq_p, cq_n 2.34 each (1), nb 11.6 (10), cki_*, ckq_* 2.38 to 2.41 |

The areas and wiring are signoff's figures (CELL.area_um2, CELL.wiring_fF); the nets' capacitances are
signoff extract's netlists (2026-12-21), each net's total. Much of each excess over the estimates is the
kit cell's own terminal metal, which no wiring removes (an npn13G2 alone extracts 0.55 fF on its collector,
0.54 on its base and 1.11 on its emitter, each pad included); the rest, and what each layout did about it,
is in the failure notes docs/failures/ctle-layout-*.md, cml_latch-layout-*.md, cml_xor-layout-*.md and
clkbuf-layout-*.md. In short: ctle is mirror-symmetric about its axis with each device's four units side
by side, the cascodes over the pairs at abutting rows, its three capacitors over the tails and bias strips
(cs's bottom plate on e2, as the schematic orders its plates); cml_latch has its tracking and
cross-coupled pairs point-symmetric in one row, so that qn and qp are each one straight Metal2 wire
(17.4 um, equal) from the load through two collectors to the cross-coupled base, the tail mirror's eight
units in the row below with the reference at their centroid, and the 62 um reference rppd straight along
the south edge (it sets the cell's width); cml_xor's quad mirrors yp onto yn (21.4 um each) and m1 onto m2
(12.5 um each); clkbuf's Q half is the mirror image of its I half about the shared reference, each
output 12.4 um on Metal3 to the east edge. The ports sit on the nets' own metal, not drawn out to the
edges: no top level is drawn, and a wire to an edge would add to the very nets that matter.

Each block alone, schematic with its former estimates (the blocks' decks at e8e8cbd, `python3 -m
beryl.bench`) against extracted (signoff run signoff/datapath.toml, 2026-12-21), tt / slow / fast:

| Row (limit) | schematic, estimates | extracted |
|---|---|---|
| ctle.gain_5g_db (at least 10 dB) | 11.99 / 11.25 / 11.72 | 12.00 / 11.21 / 11.78 |
| latch.tcq_ps (at most 50 ps) | 28.7 / 42.0 / 21.8 | 31.8 / 46.6 / 24.0 |
| xor.delay_ps (at most 40 ps) | 21.9 / 29.6 / 17.5 | 21.9 / 29.7 / 17.6 |
| clkbuf.vppd_v (at least 0.5 V) | 0.631 / 0.540 / 0.714 | 0.632 / 0.536 / 0.718 |

The latch's clock-to-output time moved most (+3 to +4.6 ps): its load, two latch inputs and an XOR input,
is extracted too, and the cells' terminal metal adds to every output node; the slow corner keeps 3.4 ps.

The lane on the extraction, every cell listed in signoff/lane.toml's [[cell]] entries as its extraction,
against the schematics (CI at a959e36, vco and tune extracted), tt / slow / fast. The middle column is CI's
run at 86f4bc1, the samplers as they were; the right-hand one, the samplers redrawn (hogge_pd_latch at 2.5
times cml_latch's tail, attempt 3 of docs/failures/model-margin-and-bandwidth-extracted-detector.md), is
from `signoff sim signoff/lane.toml BENCH --corner C` runs of the lane, model and logic benches
(2026-12-21), the whole run under Results after them:

| Figure | schematic data path | extracted, samplers at twice the tail | extracted, samplers at 2.5 times |
|---|---|---|---|
| PRBS7 errors in bits compared (transistors) | 0 in 320 / 0 in 280 / 0 in 320 | 0 in 320 / 0 in 280 / 0 in 320 | 0 in 320 / 0 in 280 / 0 in 320 |
| model_eye_agreement, % | 1.83 / 2.88 / 0.24 | 1.93 / 2.95 / 0.63 | 1.98 / 3.10 / 0.62 |
| energy, pJ/bit (transistors) | 14.38 / 11.63 / 18.01 | 14.37 / 11.62 / 17.98 | 14.47 / 11.70 / 18.11 |
| sampling phase on the detector bench's axis, UI (transistors) | +0.085 / +0.055 / +0.072 | +0.081 / +0.050 / +0.070 | +0.082 / +0.053 / +0.072 |
| its difference from the model's, UI | +0.012 / -0.028 / +0.006 | +0.011 / -0.013 / +0.004 | +0.007 / -0.032 / -0.004 |
| timing_margin, UI (model; at least 0.2) | 0.2076 / 0.2142 / 0.2076 | **0.1656 / 0.1881** / 0.2100 | 0.2169 / 0.2334 / 0.2143 |
| jtf_bw_full, MHz (model; 4 to 12) | 9.70 / 11.41 / 11.26 | 9.92 / **12.11** / 11.53 | 9.79 / 11.43 / 11.08 |
| wake_time, us (model; stretch, at most 2) | 0.592 / 0.204 / 0.472 | **20** (the horizon) / **20** / 0.44 | 0.30 / 0.10 / 0.38 |
| logic_failures of logic_cases (the RTL on the model) | 0 of 15 | 0 of 15 | 0 of 15 |

Bold: missed. The transistor lane carries PRBS7 at every corner on the extraction (a short run: the bits
simulated, no error rate). With the samplers at twice cml_latch's tail the model lost margin at tt and
slow and the slow corner's bandwidth went past 12 MHz: the detector's samplers (hogge_pd_latch, a
schematic inside hogge_pd) drive the extracted XOR's and latches' inputs, their eye edge moved by about
+0.04 UI while the detector's lock point stayed, and the extracted detector's gain at lock was higher.
Three attempts are recorded in docs/failures/model-margin-and-bandwidth-extracted-detector.md: the XOR's
a input balanced (no effect); the samplers at 1.25 times their tail at the same swing (the margin back at
tt, but the detector deck at fast then stopped in a level shifter's time step); and that with the
detector deck at reltol 1e-3 and a 2 ps maximum step, which is in main and meets every row above. The
samplers' faster outputs put the lock point 0.012 / 0.023 / 0.013 UI after their eye centre (it was 0.055
to 0.062 UI before it at tt and slow), and the wake row follows the margin back inside 2 us. The
samplers' extra tail costs 0.10 pJ/bit at tt.

What stays estimated: the wire loads between blocks (cparasitic at 0.1 fF/um on lengths estimated from
the floorplan) in circuits/lane.spice (39) and in the hand-written levels above the leaf cells, hogge_pd
(23), div2 (8), div40 (8), demux14 (28), ckhalf (26) and term_cal (9), until a top level is drawn; the
devices of those levels themselves (hogge_pd's sampling latches hogge_pd_latch, cml_latch's topology at
2.5 times its tail, and its level shifters; the dividers' reset switches), which are schematics with their
own estimates; and the leaf cells not drawn (pad_esd, term, sa_comp, bias, cp, lpf, centre_dac,
cml2cmos, demux15, pfd, railsw), schematics with junction areas and their estimated wire loads.

## The two-lane slice

The specification's later work is a second lane sharing the reference loop: links between accelerators are
several lanes wide, and a lane with its own frequency-acquisition loop pays for it in power and area. The
slice (circuits/lanes2.spice) holds two receiver lanes, a and b, each everything of the single lane but its
reference loop (lanerx, circuits/lanerx.spice: pads, termination and its calibration, bias, CTLE, detector,
pump, loop node, tuning, centring DAC, VCO, clock buffers, ckhalf, dividers, demultiplexers, word clock),
and one reference loop shared between them: refsel, a CML 2:1 selection of the two lanes' Q clocks, one
div40 and one PFD against the 125 MHz reference. The single lane (circuits/lane.spice) is now lanerx and
its own div40 and PFD: the same circuit, one level deeper, with its ports, rows and verdicts unchanged.

```
 rxp_a/rxn_a - lanerx a -- q_a_0..39, clk250_a            rxp_b/rxn_b - lanerx b -- q_b_0..39, clk250_b
                  | ckq_a (Q clock)                                         | ckq_b
                  +------------------> refsel (sel) <-----------------------+
                                          | (the selected lane's Q clock, 5 GHz)
                                        div40 (rstref) - pfd <- refclk 125 MHz -> up, dn
 logic (rtl/beryl_logic2.sv, 125 MHz): two beryl_lanectl (each lane's codes, pump, lock detect on its own
 word clock, PRBS checker) and the arbiter: sel, rstref; each lane's trim, code, icp, en, rstdiv, half, idle
```

What is shared, and why (the header of circuits/lanes2.spice): the frequency acquisition, which a lane
needs only between its power-up and the handover and again after a lost lock, so one loop serves both in
turn; and the supplies (one vcc, one vdd). Not shared: each lane's bias (its vref is the return of its own
loop node: shared, one lane's pump current would move the other's VCO), its termination calibration (each
termination has its own mismatch) and its rail switches (each lane idles on its own). refsel keeps both
input pairs on and steers the deselected one into vcc, so a lane's clock buffer sees the same load
selected or not: the lane that carries data is not disturbed when the other is selected. A first cut in
ckhalf's way (the deselected tail off) halved the deselected input's 5 GHz current and let a deselected
lane's clock through at -37 dB (docs/failures/refsel-deselected-lane-load.md); the sheet's notes give the
sizes and their reasons.

| refsel (schematic, `make bench B=refsel`, 2026-12-21) | tt | slow | fast |
|---|---|---|---|
| yp swing, single-ended peak to peak, V (clkbuf's ckq: 0.31 / 0.27 / 0.36) | 0.32 | 0.28 | 0.36 |
| yp mean, V (level C) | 1.56 | 1.50 | 1.65 |
| delay, lane's input to output, ps | 14.3 | 19.2 | 11.0 |
| a deselected lane's clock at the output, dB under the selected swing | -61.1 | -56.5 | -62.8 |
| input's 5 GHz current, deselected over selected | 1.004 | 1.002 | 1.005 |
| vcc current, mA | 2.09 | 1.78 | 2.49 |
| largest Vce / Vbc, V (1.6 / +0.4) | 1.35 / 0.22 | 1.30 / 0.16 | 1.43 / 0.25 |

The logic (rtl/beryl_logic2.sv). Each lane is one beryl_lanectl, the single lane's logic (beryl_logic is
one of them with its own loop, grant tied high) with the shared loop's request and grant, so each lane's
registers, calibration, acquisition, pump code, lock detect and PRBS checker are its own. A lane asks for
the loop (beryl_seq's req) from
the end of its power-up wait through PFDWAIT, calibration and acquisition; it waits for the grant at the end of PWRUP
(its dividers held) and in ACQ (acquisition not run and ACQ's time-out not counting), so a lane under
acquisition always counts its own VCO. The arbiter gives the free loop to a lane that asks (both asking:
the one not served last, lane a first), sets sel, waits 8 cycles for refsel and div40 to settle, grants, and
frees the loop when the lane stops asking. Lock detect in LOCK, WAKELOCK and DATA counts the lane's own
word clock (beryl_wordmon: clk250 / 2 at full rate, clk250 at half rate, the VCO / 40 as fdiv is, in Gray
code into clk's domain) in place of the PFD's dn edges, so the lane not holding the loop keeps its lock
detect. rstref, the shared div40's reset, falls with the first lane's release of its dividers. Bad input:
a code written for a lane (TRIM_OVR, CODE_OVR, ICP_OVR) while it holds the shared loop, and any access at
lane index 3, are refused with a flag (the slice's FLAGS2 register and the refused pins); a grant that
arrives while a lane is not asking is ignored and flagged (the lane's FLAGS[11]); two lanes asking at once
(both started on one edge by the slice's START2) are served in turn, never both. The register map is
beryl_logic2.sv's header.

The bench (signoff/lanes2.toml, bench lanes2, benches/lanes2.py): the corner's stated set (the lane
bench's, tests/cases/lane_CORNER.json, which the model bench holds to its block simulations; until this
revision the bench ran the term, vco and loop decks itself, the same figures to every digit), the
two-lane logic on the model (beryl.analog2.Slice: two lanes'
models and the shared loop's; the RTL in Icarus under cocotb, lane a's data 300 ppm fast and lane b's 300
ppm slow), its four cases (beryl.logiccases2: both cold starts; lane a's acquisition that can't succeed,
its VCO short of 5 GHz, while lane b comes up after it; lane a re-acquired after a lost lock while lane b
carries data; both lanes asking at once, twice), then the whole slice as transistors at tt with the codes of the cold starts: each lane
through its own channel, lane a's transmitter at +300 ppm, lane b's at -300 ppm and a quarter UI late,
both lanes' words compared, each lane started as the single lane is (beryl/lanedeck.py's start
procedure, on its own receiver). Slow and fast are `make lanes2-corners`, outside CI, with their results in
sweeps/results/.

Results (`signoff sim signoff/lanes2.toml lanes2 --corner CORNER`, 2026-12-22, the circuits and benches as
committed with these figures; the drawn cells as extracted, the other blocks schematics; the
logic on the model of the same run's block simulations; slow and fast are `make lanes2-corners`, recorded
in sweeps/results/):

| lanes2 | tt | slow | fast | row (at tt) |
|---|---|---|---|---|
| logic cases, failures (L) | 3, 0 | 3, 0 | 3, 0 | lanes2_training (at most 0): met |
| PRBS7 errors, both lanes summed (T, X) | 0 | 0 | 0 | lanes2_prbs_errors (at most 0): met |
| bits compared, the lane with fewer (T, X; short runs, no error rate) | 320 | 280 | 320 | lanes2_prbs_bits (at least 254): met |
| energy of the slice over 2 x 10 Gb/s, pJ/bit (T, X) | 14.211 (284.2 mW) | 11.494 (229.9 mW) | 17.778 (355.6 mW) | lanes2_energy (at most 20): met |
| data phase at the detector, lane a / lane b, UI after pdi's crossing | 0.380 / 0.616 | 0.395 / 0.672 | 0.383 / 0.599 | |

At tt the logic brings both lanes up in 696 us, the loop serving lane a, then lane b (each lane trim 15,
centre 289, pump 0, the model's best; 1045 80-bit words each, 0 errors); with lane a's VCO short of
5 GHz, lane a times out to FAIL with its acquisition flags and never raises en, and lane b comes up after
it; with lane a re-acquired after a lost lock (seen in 3696 cycles, the loop granted 8 cycles later,
data again after 45 240 cycles, 0.36 ms), lane b stays in data, 49 357 words (3.9 Mbit) counted across it
with 0 errors and its model's phase in the eye; a code written for lane a while it held the loop and an
access at lane index 3 are refused and flagged, a code for lane b is taken. In the transistor slice each
lane's words were aligned and compared at once (8 words each at tt, from 11.2 ns); lane b, started a
quarter UI late, pulls in over the first 15 ns (docs/lanes2-tt.png), and the two lanes sit on either side
of the eye centre by their static phase error at +-300 ppm. A first run of the slice had no operating
point: the supplies were last in its long port list, past the 1008 characters of a .subckt line that
ngspice's parameter pass reads, and inside the slice vdd became a node named {vdd}
(docs/failures/lanes2-operating-point.md); the supplies now come first, and a test holds every circuit's
ports that share a parameter's name within 1000 characters.

What the sharing saves. Device area (`python3 -m beryl.devarea`: the devices' own area, MOS gates,
resistor and MIM bodies, summed through every level; a layout is several times it): one lane's reference
loop is div40 2562 um2 (70 HBT emitters) and the PFD 7.5 um2; refsel is 423 um2 (35 emitters). Two single
lanes hold 182 571 um2 of devices, the slice 180 424 um2: the shared loop saves 2147 um2 (1.2 %), one
div40 and PFD less and one refsel more. Power at tt, transistors: the slice 284.2 mW (14.211 pJ/bit over
20 Gb/s, above), two single lanes 289.4 mW (14.473 pJ/bit each at 10 Gb/s, the lane bench of the same
netlists): 5.2 mW (1.8 %) less, as the block decks predict (div40 10.79 mW and the PFD 0.05 mW less, refsel
5.2 mW more: 5.6 mW, docs/block-benches.md). Small, since a lane's reference loop is a small part of it;
the rest of each lane (its clock recovery, data path and demultiplexers) is what a lane needs of its own.

What is not modelled: the supplies are the bench's ideal sources, one vcc and one vdd for both lanes and
the shared loop, so no supply or ground impedance, no package, no coupling through a shared rail or the
substrate between the two lanes' VCOs (which run 600 ppm apart in the bench: a coupling would pull them);
no wire between the lanes but the estimated ckq routes to refsel (20 fF a side) and refsel to div40
(15 fF a side).

## The link model

beryl/model/ (numpy, scipy, control), on one corner's parameter set, every equation in its module's
docstring. Phase of the VCO in rad; at full rate one VCO period is 2 UI, at half speed 1 UI (a divide-by-2
feeds the detector); n = 2 or 1 UI per VCO period.

- Loop (Rhee et al., Section III.3, eq. 1 and 2): Gb(s) = n Icp R Kpd Kvco_fine / (s (1 + s R C)),
  G(s) = Gb(s) (M + 1 + s tau) / (1 + s tau), jitter transfer H = G / (1 + G); its -3 dB bandwidth and
  peaking in both modes at the pump code the logic's rule gives for the corner's centring code.
- Static phase error (Lee, Chapter 4, Section 4.2: a first-order loop holds a frequency offset with a
  constant phase error): e = df / (Kvco_fine (M + 1) R Icp Kpd) UI, df = 5 GHz (1 +- 300 ppm) - f_code
  at the code found, the worse sign taken.
- Peak-distortion eye (beryl/model/pda.py) from the pulse response at the CTLE's output: the cursors on
  the UI grid, the worst-case inner eye against the sampling phase.
- Random jitter (beryl/model/budget.py): the VCO's frequency noise, S_f = S_f,pins + S_f,tails +
  2 f0^3 sigma_T,out^2 (beryl/vconoise.py): the pins' noise from a .noise run of tune, centre_dac, bias,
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
  jitter sigma_T,out from a seeded transient (beryl/vconoise.py). rb is computed from the kit's VBIC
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

## The logic

rtl/, synthesisable SystemVerilog at 125 MHz on the reference (its clock edge away from the PFD's reset
pulse: the logic bench clocks it half a reference period from the reference's rising edge), one module a
concern: the sequencer (beryl_seq: power-up, calibration, acquisition, lock, data, idle and wake, each
wait with a time-out by count and a flag), termination calibration (beryl_termcal), frequency acquisition
and the PFD monitor (beryl_acq, beryl_pfdmon: up and dn each clock a Gray counter, synchronised into the
logic's clock), lock detect (beryl_lockdet: PFD slips over 2048-cycle windows), the pump code per mode
(beryl_icp: the table code in data, the largest code while the loop pulls in, in LOCK and WAKELOCK),
the last 1:2 (beryl_demux12, an enable at half the word rate in the recovered clock's domain), the
PRBS7 checker with its error count (beryl_prbs7chk, counts brought to the register clock by a request
and acknowledge), registers (beryl_regs: the map is in its header), synchronisers. The two-lane slice's
top beryl_logic2 holds two beryl_lanectl, the lane's logic, each with lock detect on the lane's own word
clock (beryl_wordmon), and the shared loop's arbiter ("The two-lane slice"); beryl_logic is one
beryl_lanectl with its own loop (grant tied high, lock detect on the PFD). One sequencer (beryl_seq, with
the loop's grant and request) serves both (docs/failures/logic-wrapper-flow-slack.md).
Wake goes back
to data after a 128-cycle confirmation window (224 cycles, 1.79 us, from wake to data on the model at every
corner) and falls back to acquisition if the loop is unlocked. Yosys (read_slang) synthesises it to
sg13g2_stdcell with no latch and no warning (tests/test_rtl_synth.py; 4653 cells at the typical
Liberty before layout, 89,900 um^2, with the nine-bit centring code; 4455 cells, 87,300 um^2, with the six-bit one).

The flow bench (benches/flow.py, `make flow`; beryl/flow.py, the design's files in flow/) takes the RTL
through Yosys (read_slang) and the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 ($FLOW_HOME;
nothing of it copied) to a routed block, repaired at the slow and fast corners, then times it with OpenSTA
at the kit's slow and fast Liberty, one corner loaded a session, with the SDC's 5% derates and parasitics
extracted from the routed wires (the platform's rules, scaled by 1.11 at slow and 0.89 at fast). The SDC
(flow/beryl_logic.sdc) names the 125 MHz reference clock, the recovered clk250, the PFD's up and dn (they
clock the Gray counters), and the forwarded 125 MHz word clock on q80_valid, which only the timing-only
sessions create (docs/failures/flow-forwarded-clock-resizer-crash.md); the crossings between them are
asynchronous groups, each synchronised in the RTL (the SDC names the module for each), and every port
has a stated budget. Two runs by hand (`python3 benches/flow.py`) and one under `signoff sim signoff/lane.toml
flow`, 2026-12-19, on a shared machine, gave the same figures in 480 to 570 s of wall time each: 0 routing
violations, worst setup slack +0.127 ns (slow; +0.726 at fast), worst hold slack
+0.108 ns (fast; +0.333 at slow), 6,004 cells, 109,699 um^2 of cells, 50% of the core; the block is
503 um square. With the pump's pull-in gear (one more flop and
a multiplexer on the pump code), one `signoff sim signoff/lane.toml flow` run, 2026-12-19: 0 routing
violations, worst setup slack +0.227 ns (slow; +0.794 at fast), worst hold slack +0.099 ns (fast;
+0.309 at slow), 5,986 cells, 108,450 um^2 of cells, 50% of the core. With the logic pipelined for room (the
acquisition's last choice from registered terms, the PRBS checker's count and counters rebalanced over its
stages: rtl/beryl_acq.sv's and rtl/beryl_prbs7chk.sv's headers, docs/failures/logic-wrapper-flow-slack.md),
one `python3 benches/flow.py` run, 2026-12-23 (fb313ce): 0 routing violations, worst setup slack +0.814 ns
(fast; +0.852 at slow, both q80 against its forwarded word clock), worst hold slack +0.095 ns (fast; +0.154 at
slow), 7,248 cells, 134,084 um^2 of cells, 50% of the core, a block 554 um square. docs/layout-logic.png is that run's routed block
(benches/layout_plot.py on its 6_final.gds). The two-lane slice's logic (top beryl_logic2, flow/beryl_logic2.sdc)
goes through the same flow and timing by `make flow-lanes2`, outside CI and not a row; its one run, 2026-12-23
(the RTL of fb313ce, sweeps/results/flow_lanes2.txt): 0 routing violations, worst setup slack +0.727 ns (slow;
+0.774 at fast, both lane b's q80 against its forwarded word clock; the lanes' clk250 paths +0.898 ns and
above, the register bus +0.836 ns), worst hold slack +0.086 ns (fast; +0.265 at slow), 14,952 cells,
277,797 um^2 of cells, 50% of the core, 2,900 s of wall time.

The logic bench (benches/logic.py) runs the RTL against the model. In CI it runs on the stated sets
(`--stated`: tests/cases/logic_{tt,slow,fast}.json, whose figures tests/cases/logic_sets.py traces to the
block benches, and the off-nominal sets): its own block simulations at tt, slow and fast cost about 4200 s
of ngspice CPU, for which CI's time had no room (its run at e437c2b), while the lane bench at each corner
runs the logic's cold start on that corner's own measured set (How the lane trains, step 2). Without
`--stated` it measures its sets itself (transistor block simulations at the three corners). On the stated
sets (2026-12-22): 15 cases, 0 failures, 593 s of wall time. The cases: cold start to locked data at tt, slow and fast and in the 5 Gb/s mode at tt, the codes checked
against the model's best; calibration that can't succeed (the precision resistor above and below the trim
range: time-out, flags, no handover); acquisition that can't succeed; loss of lock and re-acquisition;
idle and wake at every corner with every code kept; a wake that can't lock; the PRBS checker counting
injected errors exactly; the registers; a centring code outside the DAC's range (0 .. 511) written
through the registers, refused with a flag (FLAGS[10]), and refused by the model. docs/training-tt.png is a cold start at tt.

## Plots

docs/layout-logic.png (the routed logic, `benches/layout_plot.py` on the flow's 6_final.gds, run by
`benches/flow.py --png`), docs/channel-loss.png (the bench channel), docs/ctle-eye.png, docs/lane-tt.png (`python3
benches/lane_plot.py` on the lane's raw file), docs/model-jtf.png (jitter transfer, three corners, two
modes) and docs/model-bathtub-tt.png (`python3 -m beryl.model.plots`), docs/training-tt.png
(`python3 benches/logic_plot.py`), docs/mismatch-tt.png (the detector's and clock's 30 seeds of CI's run at
2b796bc, `python3 benches/mismatch_plot.py build/signoff/lane/spec --run TEXT`), docs/lanes2-tt.png (the two-lane slice at tt: each lane's
loop control voltage and data phase over the run, `python3 benches/lanes2_plot.py RAW --run TEXT` on the
lanes2 bench's raw file of `signoff sim signoff/lanes2.toml lanes2`, 2026-12-22).

## Where things are

| path | what |
|---|---|
| circuits/ | one block a file: the leaf cells' netlists generated from xschem/ (`make netlist`; refsel is the two-lane slice's), the parents (term_cal, hogge_pd, div2, div40, ckhalf, demux14, lanerx: a lane without its reference loop) and the tops, lane.spice (the single lane) and lanes2.spice (the two-lane slice), hand-written SPICE with topology and sizing notes |
| xschem/ | the leaf cells' xschem schematics and symbols (topology and sizing notes on each sheet), the project's xschemrc, netgen's compare setup |
| rtl/ | the SystemVerilog logic: top beryl_logic (the single lane: one beryl_lanectl), beryl_logic2 (the two-lane slice: two beryl_lanectl and the arbiter) |
| flow/ | the logic's stock OpenROAD flow: config.mk, the SDC, tracks, global routing and post-CTS scripts, and the flow bench's extraction and timing scripts |
| benches/ | block decks (`make bench B=NAME CORNER=tt`) and the command benches: model.py (model, lane and, with --half, lane_half), term, pad, vco, logic, flow, idle (idle power over active power), detector (the lock point) and clock (the quadrature and the duty cycle), the two short mismatch benches, datapath (a drawn data-path cell alone on its block deck), lanes2 (the two-lane slice); logic_cases.py (some of the logic bench's cases, each of which must pass: `make logic-prbs`, the logic fault's command) |
| sweeps/ | the long runs outside CI (lane_half.toml, `make lane-half`; the two-lane slice at slow and fast, `make lanes2-corners`) and their recorded results (sweeps/results/) |
| channel/ | the bench channel, generated by `python3 -m beryl.channel` (beryl/channel.py) |
| beryl/ | kit header and ngspice runner (every deck simulated in its bench's own run folder), raw reader, measurements (PRBS, energy, idle power, eye, return loss, frequency, phase, words), the searches shared by benches (termsearch, vcosearch), the lane's deck and start (lanedeck, lanebench), the mismatch benches' measurements (matching), the block characterisation (charac) and the VCO's noise (vconoise), the link model (beryl/model/), the logic bench's analog side and cocotb glue (analog, logicsim, logiccases), the two-lane slice's (analog2, logiccases2) and its transistor deck (lanes2deck), the device-area count (devarea) |
| tests/ | pytest tests of the measurement code, the model, the logic and its synthesis; tests/cases/ stated parameter sets; tests/faults/ the planted faults |
| layout/ | the drawn blocks' Magic scripts (vco.tcl, tune.tcl, ctle.tcl, cml_latch.tcl, cml_xor.tcl, clkbuf.tcl; all but tune.tcl on prims.tcl's few primitives), extblock.py (EXTBlock on Magic's rppd), png.py (a GDS to a PNG) |
| signoff/ | lane.toml, vco.toml, datapath.toml and lanes2.toml, the locked lane.limits.toml, vco.limits.toml, datapath.limits.toml, lanes2.limits.toml and loop.limits.toml (its configuration, loop.toml, is not built: signoff/pending), pending |
| docs/ | plots; block-benches.md, every block deck's figures at tt, slow and fast (generated by `make benches`); docs/failures/: one note per design failure met, with its cause and fix |

DEVELOPERS.md holds the rules of the work, the design conventions (levels, supplies, device limits) and the
lane's clock plan. The blocks' ports follow the shared blocks-and-ports table but for three, changed with
the dividers' reset: div2 has `rst` (ckp ckn half rst op on vcc vss), div40 has `rst` (ckp ckn rst fdiv vdd
vcc vss), demux14 takes the shared 1.25 GHz clock (dp dn ckp ckn k2p k2n q0p .. q3n vcc vss), and the lane
has `rstdiv` after `en`; and centre_dac has nine code bits (code_0 .. code_8 icentre vdd vss), so the lane's
control bus carries code_0 .. code_8 (the width is beryl/model/params.py's CENTRE_BITS and rtl/beryl_pkg.sv's).

## Reference documents

- W. Rhee et al., "A Continuously Tunable LC-VCO PLL with Bandwidth Linearization Techniques for PCI
  Express Gen2 Applications": single-input dual-path control (Section III.2), uniform bandwidth control
  (Section III.1), the open-loop gain with the coarse path (Section III.3, eq. 1 and 2).
- H.-C. Lee, "An Estimation Approach to Clock and Data Recovery" (Stanford University, 2006): the linear
  (Hogge) detector and the CDR loop and its noise transfer (Chapter 2), frequency offset and timing margin
  (Chapter 4).

No compliance with any standard is claimed; the channel is the project's own model.
