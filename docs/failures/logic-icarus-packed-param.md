# logic: Icarus aborts on a packed two-dimensional localparam

What was seen: the PRBS checker's table of masks (which history bits each bit of the sequence is the
XOR of), written as a `localparam` of type `logic [N+6:0][6:0]` filled by a constant function, stopped
Icarus Verilog 13 at elaboration with "assert: ../netmisc.cc:1860: failed assertion
packed_dims.size() == 1" (Aborted). Yosys (read_slang) took it.

Cause: Icarus's elaborator does not handle a parameter with more than one packed dimension.

Fix: one flat vector, `logic [J*7-1:0]`, whose 7-bit fields are read as `MASKS[j*7 +: 7]`
(rtl/beryl_prbs7chk.sv); both tools take it and give the same masks.
