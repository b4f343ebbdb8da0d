# logic: the single lane's top as a wrapper moved the flow's slack below zero

What was seen: CI's run at aabb688 (2026-12-22), where beryl_logic had become a one-line wrapper of
beryl_lanectl (the lane's whole logic, with a SHARED parameter for the two-lane slice) and beryl_seq had
gained the shared loop's grant (tied high in the single lane): signoff/lane.toml failed flow_setup_slack,
-0.4764 ns at slow (+0.1140 ns in every earlier CI), on a clk250 path of the PRBS checker
(u_lane.u_prbs.sum2[0] to errors[4]) that the flow had padded with a chain of 19 rebuffer cells; the
fast corner's setup slack (+0.752 ns) and both hold slacks stayed met. The logic's function in the single
lane was the same (its 15 logic cases passed); what changed was the netlist the flow starts from: the
hierarchy (every instance under u_lane) and the sequencer's extra expressions, folded away by the
constant grant but not without leaving other names and wires (Yosys's netlist of beryl_logic differed
from the earlier one in 38 601 lines, with the same cell counts).

Cause: the flow's result is sensitive to the netlist it is given, not only to its function, and the
single lane's margin was thin (+0.114 ns of 4 ns on clk250 at slow); not followed further.

Fix: the single lane's logic keeps its own files as they were: rtl/beryl_logic.sv and rtl/beryl_seq.sv
are 9adf3a0's, unchanged; the two-lane slice's sequencer is a copy, rtl/beryl_seq_shared.sv, with the
waits for the loop, and rtl/beryl_lanectl.sv, the slice's lane, is beryl_logic's body on it with lock
detect on the word clock. Yosys's netlist of beryl_logic (read_slang
of every file in rtl/, synth, dfflibmap and abc on the typical Liberty, write_verilog -noattr) is then the
same as at 9adf3a0, to the line. The cost: two copies of the sequencer and of the lane's wiring, each
header saying that a change goes into both.

Resolution (2026-12-23, the issue "One lane's logic for one lane and two, timing with room"): the copies are
gone. beryl_seq (rtl/beryl_seq.sv) has the shared loop's grant and request, beryl_lanectl is the one lane's
logic (its SHARED_LOOP parameter chooses what lock detect counts), beryl_logic is one beryl_lanectl with
grant tied high, and beryl_logic2 is two with the arbiter; beryl_seq_shared.sv is deleted. The single lane
keeps its behaviour to the cycle where the benches see it (the lane bench's training at tt, slow, fast and
at half rate, the two-lane cases, the logic bench's 15 cases: the same figures before and after; the one
time that moved is the PRBS checker's in_sync into clk's domain, one cycle of clk250 later, which the benches
read only once settled). The
room that the thin margin lacked was made in the logic itself: the acquisition's last choice from
registered terms (rtl/beryl_acq.sv's header) and the PRBS checker's count rebalanced over its stages,
each carry registered beside its counter (rtl/beryl_prbs7chk.sv's header;
docs/failures/logic-abc-adder-chains.md and logic-flow-checker-history-fanout.md on the way there). The
flow bench on that logic (benches/flow.py at fb313ce, run folder /work/runs/rtl/flow3): setup +0.852 ns at
slow and +0.814 ns at fast, hold +0.154 ns at slow and +0.095 ns at fast, 0 routing violations, 7248
cells, 134,084 um^2 (50 %). The worst paths are now q80 against its forwarded word clock (its window of
+-1.0 ns of skew at the pins, less the 0.2 ns clock uncertainty), then the checker's resync count into the
snapshot (+0.894 ns at slow), its word's sum (+0.937) and the error counter's low byte (+0.983); the
acquisition's code step, the clk domain's worst, has +1.174 ns at slow (+0.885 ns before).
