# logic: the PRBS checker's loops made Icarus six times slower

What was seen: the logic bench ran about 5 simulated us per second of wall time. Icarus alone (a
Verilog bench with plain clocks, no cocotb) took 7.4 s for 50 us with the recovered clock running
and 0.3 s with it stopped: almost all of it in the recovered clock's domain.

Cause: the PRBS checker computed its 80 expected bits in an always_comb loop (80 iterations, each
an AND and a reduction over a part-select of a 609-bit parameter) and counted the differing bits
with a function of a 10-step loop called eight times a cycle inside always_ff. Icarus runs such
loops in its interpreter on every change of any input.

Fix: the expected bits, the next history and the eight group counts are continuous assignments in
generate loops (a net each, which Icarus evaluates only when its inputs change); the flops register
them. Same function (the bench's results did not change), 1.2 s for the same 50 us.
