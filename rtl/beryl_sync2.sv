// beryl_sync2: two-flop synchroniser for a signal from another clock domain (or an asynchronous
// input) into the domain of clk. Each bit is synchronised on its own, so a bus may pass only if at
// most one of its bits changes between two edges of clk (a Gray code, or a level that is static
// while it is read). The first stage may go metastable; the second gives it one clock period to
// resolve. Reset (asynchronous, active low) loads INIT into both stages.
module beryl_sync2 #(
    parameter int W = 1,
    parameter logic [W-1:0] INIT = '0
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= INIT;
      q    <= INIT;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
