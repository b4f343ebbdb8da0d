# logic: the flow's synthesis mapped the PRBS checker's sums as chains, whatever their written form

What was seen: while the PRBS checker's count was made shorter (issue "One lane's logic for one lane and
two, timing with room", 2026-12-23), each version was synthesised by the flow's own synthesis (make synth of
flow/config.mk) and timed by OpenSTA at the slow corner on that netlist, before layout. Written forms that
shorten a path on paper came out of synthesis as long as before: the error counter's 32-bit saturating add,
written as a low byte's add with the upper 24 bits' increment beside it (a carry-select), timed +0.028 ns
(the plain 32-bit add: -0.633 ns on the netlist of the same logic, -0.208 ns on 903412e's); the 24-bit
increment itself became a chain of 13 and4, and2 and buffer cells (3.5 ns); the low byte's add written as two
nibbles with a carry-select was a ripple of eight cells again; the word counter's all-ones test shared the
increment's chain and timed -0.827 ns. Keeping the checker as its own module in synthesis (keep_hierarchy,
so that its paths are not relaxed against the 125 MHz domain's longer ones) made its worst path 0.25 ns
worse, not better; abc's -D target of 2.5 or 3 ns in place of 4 gave the same netlist, cell for cell.

Cause: the flow's abc script (abc_speed) maps adders and wide ANDs of this size to chains whatever the
structure it is given, and does not take its -D target as a bound on them; the chain's depth is that of the
function's widest carry.

Fix: no path holds a carry wider than a byte. What a carry needs is registered beside the counters, from
their present values: each byte's increment and whether it is all ones, and the saturations; the counters
change at most every other cycle (a valid word every other cycle of clk250), so each such term, one cycle
old, is the present value's when it is read. The error counter's low byte is added in stage 3 and written,
with the bytes above it, on the next cycle, its output being that update while it is pending; the word's
count moved toward the compare stage (counted in fours there, then twenties, then the word's sum). The
checker's worst path on the synthesised netlist went from -0.633 to +1.215 ns, +0.894 ns on the routed block
at slow (rtl/beryl_prbs7chk.sv's header gives the stages; docs/failures/logic-flow-checker-history-fanout.md
the step between); tests/test_rtl_prbs_counts.py holds its counts equal, cycle for cycle, to the plain
sum's.
