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
