# logic: the PRBS checker's sum stage below the flow's 0.8 ns aim after the power controller came in

What was seen: `make flow` on issue 25's logic (the loop's power controller, lock detect on the word
clock, the mode refusal; 2026-12-23) gave the single lane a worst setup slack of +0.476 ns at slow
(+0.814 ns before), on clk250 in the PRBS checker (rtl/beryl_prbs7chk.sv), whose RTL had not changed: its
stage 2, the four groups of twenty summed as a pair of pairs (part1 to sum2, 13 cells, 3.1 ns of logic),
two 5- and 6-bit adds one after the other. The aim for the block is a fifth of clk250's period, 0.8 ns.

Cause: the stage held two adds in series, and the flow's result moves with the rest of the netlist (the
same stage had +0.937 ns on the run before); the stage had no room for that movement. Timed on the flow's
own synthesis (make synth of flow/config.mk, OpenSTA at slow on 1_2_yosys.v with flow/beryl_logic.sdc,
ideal clocks, no wires; the script is in the run folder /work/runs/i25/prbs/quick): sum2 +0.660 ns, the
error counter's low byte (pend_lo) +1.092, stage 1 (part1) +1.275, stage 0 (quad0) +2.201: stage 0 had
the room.

Fix: the count rebalanced over the same stages, with no cycle added (the counts on the same cycles as the
reference's in tests/test_rtl_prbs_counts.py): stage 0 counts the differing bits in eights (pairs of its
fours), registered on every cycle without the valid enable (whose mux was on that stage's path; what the
count stages hold between words is never read), stage 1 the two halves of forty, stage 2 one 6-bit add;
stage 3's low-byte add written in nibbles (a carry-select; still mapped as a chain, 0.1 ns shorter on the
synthesised netlist). On the synthesised netlist: stage 1 +1.247 ns, stage 0 +1.383, stage 2 +1.831, stage
3 +1.177. Routed (`make flow`, 892 s): worst setup +0.726 ns at slow, now stage 0 (expect_q to oct0, five
XNORs in a row with 0.26 to 0.42 ns slews), then q80 against its forwarded word clock (+0.741; the demux
did not change, it had +0.852 and +0.888 on earlier runs); +0.778 ns at fast (q80); hold +0.097 ns (fast).
Still below the 0.8 ns aim: stage 0's wire and slew cost on the routed block (0.66 ns more than on the
synthesised netlist, against about 0.2 ns for the other stages) was not foreseen; not followed further.
