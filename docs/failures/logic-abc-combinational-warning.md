# logic: Yosys's default abc script warns on combinational logic

What was seen: `abc -liberty` on the synthesised logic printed "ABC: Warning: The network is
combinational (run "fraig" or "fraig_sweep")" twice (once from synth's own abc pass), which a
synthesis test that rejects any Warning line must fail. A first attempt without `read_liberty -lib`
also left the mapped flip-flops' outputs undriven ("Wire ... is used but has no driver").

Cause: the default script for a Liberty file runs scorr and dretime, sequential passes that warn
when the network handed to ABC has no latches (Yosys hands ABC the combinational logic only). The
undriven wires: without the Liberty cells read as black boxes, Yosys did not know the mapped cells'
pin directions.

Fix (tests/test_rtl_synth.py): `read_liberty -lib` first; `synth -noabc`, then dfflibmap and
`abc -liberty` with the default script less scorr and dretime
(strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f; &nf; &put). The later flow runs
its own synthesis script; whether it prints the same warning is open until it is built.
