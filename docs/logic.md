# The logic

The SystemVerilog logic (rtl/), its synthesis and routed block (the flow bench) and the logic bench's cases.
The whole CI run's figures are the README's results table; each figure here names the run that made it.

![the routed logic](layout-logic.png)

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
top beryl_logic2 holds two beryl_lanectl, the lane's logic, and the shared loop's arbiter
(docs/two-lane-slice.md); beryl_logic is one beryl_lanectl with its own loop. In both, lock detect and the
wake detector count the lane's own word clock (beryl_wordmon), so that a lane in LOCK, DATA, IDLE, WAKE or
WAKELOCK needs nothing of the reference loop. One sequencer (beryl_seq, with the loop's grant and
request) serves both (docs/failures/logic-wrapper-flow-slack.md).

The reference loop off when no lane needs it (issue 25): one power controller, beryl_refpwr, in both tops,
drives two pins of the loop, refoff (1 = div40's CML stages off, their rail switch open; the PFD then sees
no fdiv edge) and rstref (1 = div40 held in reset; in the single lane its own pin now, no longer rstdiv,
which holds the word clock's dividers only). Both are high whenever no lane asks for the loop: in OFF, PWRUP
until its wait's end, LOCK, DATA, IDLE, WAKE, WAKELOCK and FAIL. A lane asks (req) from PWRUP's end through
PFDWAIT, CAL and ACQ: at a start, a re-acquisition after a lost lock and a wake that falls back to ACQ.
When it asks, refoff falls, rstref falls REF_WAKE = 8 cycles (64 ns) later, the rail's power-up wait (the
railsw bench's rail is up in 3 to 6 ns; the analog side's figure for div40's switch is still to be quoted),
and the controller's ready rises REF_RUN = 8 cycles after that (div40's first fdiv edge comes 9.7, 11.6 and
5.5 ns after rstref's fall at tt, slow and fast, div40's header, and the PFD monitor's synchronisers take
three cycles). The single lane's grant is ready; the slice's is the arbiter's grant gated by ready. PWRUP's
last count and ACQ wait for grant, so a request while the loop powers up is held until it is up and then
served, never lost; ACQ's time-out still counts from the grant. In the slice the loop is off whenever
neither lane asks, powered up when either does, and both lanes asking while it powers up are held and then
served in turn by the arbiter. The old single-lane path (lock detect on the PFD's dn edges, a parameter
SHARED_LOOP choosing) is removed: nothing needs the PFD after the handover. The cost: a re-acquisition's
search starts 17 cycles (136 ns) later than before (16 for the power-up, one for the registered enable), a
cold start's 16 cycles later at PWRUP's end.

A mode change while the loop is acquired is refused (issue 25, bad input): a write of CTRL whose half bit
differs from the mode in use while the sequencer is in PFDWAIT, CAL, ACQ or LOCK keeps CTRL[1] (and the
half pin) and sets the sticky FLAGS[12] (beryl_regs' header); the write's other bits are taken. A write that
also starts the lane (CTRL[0]) is a restart and is taken whole; in any other state the change is taken as
before: in DATA the half pin and the pump code (beryl_icp's half-speed column) follow at once and the lane
stays in data with its codes, lock detect (the word clock, counted at the new mode's rate) keeping the lock.

Wake goes back
to data after a 128-cycle confirmation window (224 cycles, 1.79 us, from wake to data on the model at every
corner) and falls back to acquisition if the loop is unlocked. Yosys (read_slang) synthesises it to
sg13g2_stdcell with no latch and no warning (tests/test_rtl_synth.py; 4653 cells at the typical
Liberty before layout, 89,900 um^2, with the nine-bit centring code; 4455 cells, 87,300 um^2, with the six-bit one).
With the reference loop's power controller and lock detect on the word clock (issue 25), the same script
(the test's, run by hand on 2026-12-23): beryl_logic 5,863 cells, 113,303 um^2 (5,682 cells, 110,473 um^2 on
the RTL before it, 246d065); beryl_logic2 11,783 cells, 227,736 um^2 (11,754 and 226,854 before).

The flow bench (benches/flow.py, `make flow`; beryl/views/flow.py, the design's files in flow/) takes the RTL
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
slow), 7,248 cells, 134,084 um^2 of cells, 50% of the core, a block 554 um square. CI's run at 5ffff1a (the flow bench under signoff, 3553 s of wall time beside the other benches) gave the same figures. With issue 25's logic (the loop's power controller, lock detect on the word clock, the
mode refusal), one `make flow` run by hand, 2026-12-23 (the RTL of this revision, 631 s of wall time on two
threads): 0 routing violations, worst setup slack +0.476 ns (slow, clk250: the PRBS checker's part1 to sum2
stage, whose RTL did not change; +0.831 at fast), worst hold slack +0.097 ns (fast; +0.224 at slow), no slew,
capacitance or fanout violation, 7,416 cells, 138,190 um^2 of cells, 51% of the core; the new paths (the word
clock's monitor into lock detect, the power controller) have 1.8 ns and more at slow. With the PRBS checker's count
rebalanced again (counted in eights in the compare stage, halves of forty in stage 1, the word's sum one add:
rtl/beryl_prbs7chk.sv's header, docs/failures/logic-prbs-sum-stage-slack.md), one `make flow` run by hand,
2026-12-23 (892 s of wall time on two threads): 0 routing violations, worst setup slack +0.726 ns (slow,
clk250: the checker's compare stage, expect_q to oct0; then q80 against its forwarded word clock, +0.741; +0.778
at fast, q80), worst hold slack +0.097 ns (fast; +0.239 at slow), no slew, capacitance or fanout violation,
7,261 cells, 135,498 um^2 of cells, 50% of the core. docs/layout-logic.png is the routed block of the run before this one
(benches/layout_plot.py on its 6_final.gds). The two-lane slice's logic (top beryl_logic2, flow/beryl_logic2.sdc)
goes through the same flow and timing by `make flow-lanes2`, outside CI and not a row; its one run, 2026-12-23
(the RTL of fb313ce, sweeps/results/flow_lanes2.txt): 0 routing violations, worst setup slack +0.727 ns (slow;
+0.774 at fast, both lane b's q80 against its forwarded word clock; the lanes' clk250 paths +0.898 ns and
above, the register bus +0.836 ns), worst hold slack +0.086 ns (fast; +0.265 at slow), 14,952 cells,
277,797 um^2 of cells, 50% of the core, 2,900 s of wall time. With issue 25's logic, one `make flow-lanes2` run by hand, 2026-12-23 (the
record in sweeps/results/flow_lanes2.txt, 1,092 s of wall time): 0 routing violations, worst setup slack
+0.526 ns (slow; +0.751 at fast), worst hold slack +0.078 ns (fast; +0.222 at slow), no slew, capacitance
or fanout violation, 15,074 cells, 280,777 um^2 of cells, 50% of the core.

The logic bench (benches/logic.py) runs the RTL against the model. In CI it runs on the stated sets
(`--stated`: tests/cases/logic_{tt,slow,fast}.json, whose figures tests/cases/logic_sets.py traces to the
block benches, and the off-nominal sets): its own block simulations at tt, slow and fast cost about 4200 s
of ngspice CPU, for which CI's time had no room (its run at e437c2b), while the lane bench at each corner
runs the logic's cold start on that corner's own measured set (docs/training.md, step 2). Without
`--stated` it measures its sets itself (transistor block simulations at the three corners). On the stated
sets (2026-12-22): 15 cases, 0 failures, 593 s of wall time; with issue 25's logic (2026-12-23, `python3
benches/logic.py --stated --jobs 2 --ngspice 1`): 17 cases, 0 failures, 187 s of wall time, 362 s of CPU. The cases: cold start to locked data at tt, slow and fast and in the 5 Gb/s mode at tt, the codes checked
against the model's best; calibration that can't succeed (the precision resistor above and below the trim
range: time-out, flags, no handover); acquisition that can't succeed; loss of lock and re-acquisition;
idle and wake at every corner with every code kept; a wake that can't lock; the PRBS checker counting
injected errors exactly; the registers; a centring code outside the DAC's range (0 .. 511) written
through the registers, refused with a flag (FLAGS[10]), and refused by the model. docs/training-tt.png is a cold start at tt. The reference loop's power (issue 25): in
every case that reaches data the loop is off there (refoff and rstref high at the pins and in the model),
and a watcher fails a case whose acquisition starts without the loop up; the model raises on a divider
released before its rail is up. ref_held: a start, and a second start while the loop powers up at PWRUP's
end (the power-up cut short, the loop off with the restart, the new request served: data, codes the model's
best, clean words); then a loss of lock whose ACQ waits through the power-up (rstref 64 ns after refoff,
acquisition's enable 72 ns after rstref, as in lock_loss's two re-acquisitions). mode_refused: CTRL's half
bit written in ACQ and in LOCK, refused (half kept, FLAGS[12] set and cleared by a written 1), data at full
rate with clean words; the same write in DATA taken (half pin, the rule's half-speed pump code), the lane
in data at 5 Gb/s with clean words three lock windows later. On the model at tt the div40's rail is on
329.5 us of a 368.1 us cold start (the acquisition's), and off from the handover on. The two-lane slice's
cases (beryl.logic.logiccases2, run by hand on the stated tt set, each in its own Icarus run, 2026-12-23):
4 cases, 0 failures; slice_cold reads STATUS2 while the loop powers up for lane a with lane b's request
come two cycles later (0x38: both asking, rstref high, refoff low, not ready, no grant), both are served in
turn (a, then b) and the loop is off once both are in data (div40's rail on 659.0 us of the 713.7 us case).
