# How the lane trains

The lane bench's steps at each corner, the half-speed mode and idle on transistors, and the lane's start from
power-up. Both modes and the idle state are in the transistor lane: the 5 Gb/s half-speed mode (ckhalf divides
the detector's clock by 2) runs at tt as a long run outside CI (`make lane-half`, its recorded result in
sweeps/results/lane_half_tt.txt), and CI's idle bench measures the lane's idle power over its active power at
tt. The whole CI run's figures are the README's results table; each figure here names the run that made it.

![a cold start at tt](training-tt.png)

The lane bench (`benches/model.py --lane`) at each corner:

1. **The parameter set, stated**: the lane bench runs no block simulation. Its logic trains on the
   corner's stated set, tests/cases/lane_CORNER.json: the lane bench's own block figures of a named run at
   that corner on the nominal netlist (CI's run at 48ade75 on a clean clone, 2026-12-22; copied by
   `python3 benches/model.py --state-from RUN/params.json`): term's and term_cal's replica resistance at
   every trim code, the VCO's frequency at a handful of centring codes and its fine and coarse Kvco at
   lock (tune, centre_dac, vco, clkbuf), the pump's UP and DN currents per code, the loop node's R and
   ripple C, the coarse low-pass's RC and M, hogge_pd and cp together against the clock's phase with
   PRBS7 data (the detector's gain Kpd and lock point, its eye), and the one-UI pulse response of
   transmitter, channel, pads, term and CTLE (beryl/charac/, beryl/model/params.py). The model bench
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
2. **The logic on the model** (beryl/logic/logicsim.py, beryl/logic/analog.py): the real RTL in Icarus under cocotb,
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
   the voltage that its DC map gives for it (beryl/charac/vcosearch.py's coarse map, tune alone at the corner).
4. **The transistor lane** (beryl/lane/lanebench.py, beryl/lane/lanedeck.py) with those codes, every run from the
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
   it is sampled, so each bit is placed at its time of sending: beryl.measure.prbs.compare_after) compared with
   the bits sent; until this revision every bit of those words was compared, those sent during the
   start from 3.3 ns among them, and one of them was wrong at slow (docs/failures/lane-slow-start-bit.md);
   the energy from the vcc and vdd currents over the words read; the eye at the CTLE's
   output against the model's eye for the same bits through the pulse response (eye_error_pct). Every
   time here counts from the start's end.
5. **The sampling phase**: the data's phase at the detector over the compared words, on the detector
   bench's axis (the clock's delay against the data, 0 with its crossing on the bit's centre), against the
   model's sampling phase there (the detector's eye centre plus its lock point; no static error at 0
   ppm): sampling_phase_ui and phase_error_ui. CI's run at a3205fa: +0.025 / +0.072 / +0.075 UI (tt / slow
   / fast), -0.034 / +0.003 / +0.015 UI from the model's. The margin the model gives is taken at its own
   sampling phase; over the compared words (42.5 ns) the lane's phase is within 0.034 UI of it, which a run
   that short does not show settled. (CI's run at 6b32689, before issue 42's loop: -0.052 / -0.007 / -0.005
   UI from the model's.)

**The half-speed mode, 5 Gb/s, on transistors.** ckhalf (circuits/ckhalf.spice: a quadrature CML
divide-by-2 on cki and two CML 2:1 selections) gives the detector and xd25 their clocks pdi/pdq: cki/ckq
at full rate (half = 0, about 12 ps later at tt), cki divided by 2 in quadrature at half rate (half = 1), so
the detector runs at 2.5 GHz on 5 Gb/s data while the reference loop keeps the VCO at 5 GHz. The lane_half
bench (`benches/model.py --lane --half`, sweeps/lane_half.toml, `make lane-half`) runs the same steps as
the lane bench with the logic in its half mode (its own pump code) and 200 ps bits, words of 40 bits every
8 ns read from 16 ns to 73.5 ns. It runs outside CI for its time (2612 s at tt beside a CI run); its
recorded result at tt (sweeps/results/lane_half_tt.txt, 2026-12-23, 2503 s beside other runs): codes
trim 15, centre 289 (of the nine-bit DAC) and the half mode's pump code 3 from the logic on the model; 0
errors in 296 bits (the bits sent from the logic's DATA state, in eight words of 40 bits at 125 MHz), the
data's phase at the detector settled at 0.374 UI after pdi's crossing, the CTLE's eye 606 mV and 0.97 UI,
22.4 pJ/bit at 5 Gb/s (information, no row).

**Idle on transistors.** Five rail switches (railsw: a 3000 um sg13_hv_pmos header of 150 units, its
level shifter and an hv clamp to vss) feed the CTLE and the detector, each demux14 with the four
cml2cmos of its outputs, the CML dividers (xd25, xd125) with ck1g25's cml2cmos, and ckhalf; idle = 1
opens them and clamps the rails. div40's CML has a fifth switch of its own (refoff), which the logic holds
open in idle as from every handover. On in idle, and why (circuits/lanerx.spice's header): bias, term and
term_cal (the line stays terminated), the pump's bias, lpf, tune, centre_dac, the VCO and clkbuf (the VCO
keeps running at its kept centring code, so wake needs no ring start; clkbuf's input pairs hang on the
running ring's outputs, so its rail cannot fall), and the CMOS on vdd. ckhalf feeds only the detector and
xd25, both off in idle, so it has a rail switch of its own (its clkbuf inputs go into stacked pairs; on
the dividers' rail the lane at fast did not get through its start: docs/failures/lane-fast-ckhalf-on-vsw-k.md). The
logic's IDLE keeps every code and holds en low and rstdiv high. The idle bench (benches/idle.py, at tt in
CI) runs the whole transistor lane active and then into idle from the same start with the stated tt
codes: power_ratio 0.473 (`signoff sim signoff/lane.toml idle --corner tt`, 2026-12-23: 106.5 mW active,
50.4 mW idle; 0.574 with ckhalf on vcc in CI's run at 30de6da). The stretch row (at most 0.3) is missed:
the ring's 35.5 mW and clkbuf's 10.8 stay on in idle. The ring cut through its cascodes' bases was
simulated and left (docs/failures/vco-idle-cascode-cut.md): its filtered bias wakes 100 mV high.

The lane's start (beryl/lane/lanestart.py; docs/failures/lane-mismatch-operating-point.md has why): no
operating point of the whole lane is solved, for the nominal lane and every mismatch sample alike. Its
supplies and every pin the logic drives ramp from zero over 1 ns (`tran ... uic`), as silicon powers up;
the bias networks, whose time constants (60 ns to 2 us) a power-up in silicon settles long before the
logic's first step, are held by bench presets (1 ohm to their value) at the operating point of the same
netlist with only the bias blocks, the termination and the CTLE in it (a circuit with one solution, at the
lane's own mismatch draws under a sample: beryl.mismatch.draws) and released by 2.2 ns; the ring and the data path
are kicked during the ramp by two bench currents; the dividers stay in reset (rstdiv, which the logic
drives) until 0.3 ns after the start and the pump off until 0.1 ns after it; every HBT starts at the
ambient temperature. The bench transmitter is DC-coupled about the receiver's own common mode. KLU, gear
integration and steps of at most 3 ps stay from the earlier start (docs/failures/lane-corner-operating-point.md
holds every attempt behind them), and every time the benches name counts from the start's end (2.5 ns).
