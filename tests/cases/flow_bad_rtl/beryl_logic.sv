// Written for tests/test_flow.py: a top that does not synthesise (an assignment with no right-hand side
// to a net that is not declared), for the flow bench's failing-RTL check.
module beryl_logic (
    input  logic clk,
    output logic q
);
  assign missing = ;
  always_ff @(posedge clk) q <= ~q;
endmodule
