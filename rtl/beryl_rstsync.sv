// beryl_rstsync: reset for a second clock domain. The reset asserts at once (asynchronously, with
// rst_n) and is released two edges of clk after rst_n rises, so that every flop of the domain
// leaves reset on the same edge, away from its recovery window.
module beryl_rstsync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      stage      <= 1'b1;
      rst_n_sync <= stage;
    end
  end
endmodule
