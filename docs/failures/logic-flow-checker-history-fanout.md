# logic: the first pipelined checker left the routed block at +0.564 ns at slow

What was seen: the flow bench (benches/flow.py, 2026-12-23, run folder /work/runs/rtl/flow2) on the logic
with the acquisition's last choice from registered terms and the PRBS checker's counters byte by byte
(the issue "One lane's logic for one lane and two, timing with room"): 0 routing violations, hold +0.104 ns
at fast, but setup +0.564 ns at slow and +0.759 ns at fast, against the 0.8 ns aimed at. On the routed
block at slow (OpenSTA, every endpoint): the checker's sync counter (half2 to bad_run, +0.564 ns: the
word's 7-bit sum, its compare with BAD_BITS and the sync state's enables, fanout eight), its resync count
(+0.643), its compare stage (hist to pair0, +0.651), the error counter's low byte (+0.685), and q80 against
its forwarded word clock (+0.694 ns at slow, +0.759 ns at fast: q80[78]'s register, with the checker's
four loads on it besides its pin, 0.47 ns from clock to Q). On the netlist before layout the same paths had
timed +1.2 to +1.5 ns: the compare stage lost 0.8 ns in layout, where each history bit drives dozens of
the expected word's XORs (an xnor2_1 with eight loads, 0.98 ns).

Cause: work left in single cycles that had spare ones beside them: the history's XORs on the valid word's
cycle, the sync decision after the word's sum on stage 3's, and q80's registers shared with the checker.

Fix (rtl/beryl_prbs7chk.sv's and rtl/beryl_demux12.sv's headers): the expected word and the history after
it registered on the cycle before each valid word (the history changes only on valid words, every other
cycle); the count taken in fours at the compare, twenties, then the word's sum in stage 2, so that stage
3's low-byte add has two operands; the sync state and the resync count written on the cycle after stage 3
from registered flags, the compare stage and the snapshot reading their pending update (the same values on
the same cycles; in_sync into clk's domain, the register itself, one cycle of clk250 later); the demux's
own copy of the word for the checker, so that q80's registers drive their pins alone.
The flow bench on that logic (fb313ce, run folder /work/runs/rtl/flow3): setup +0.852 ns at slow and
+0.814 ns at fast (both q80 against its word clock), hold +0.095 ns at fast, 0 routing violations; the
checker's paths at slow +0.894 ns (the resync count into the snapshot) and above.
