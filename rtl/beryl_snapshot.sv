// beryl_snapshot: a multi-bit value (counters) from the source domain into the destination
// domain, by a two-phase request/acknowledge handshake. The destination toggles req; the source
// sees the toggle through a synchroniser, copies the value into hold and toggles ack back; the
// destination sees ack through a synchroniser, copies hold (which does not change until the next
// request) into q, and asks again. So q is a consistent copy of the value, at most a few cycles of
// both clocks old, and no bit of hold is sampled while it changes. If the source clock stops (the
// recovered clock in idle or while the dividers are held), q keeps the last copy.
module beryl_snapshot #(
    parameter int W = 32
) (
    input  logic         src_clk,
    input  logic         src_rst_n,
    input  logic [W-1:0] src_value,
    input  logic         dst_clk,
    input  logic         dst_rst_n,
    output logic [W-1:0] q
);
  logic         req;        // destination domain
  logic         ack_sync;   // destination domain
  logic         req_sync;   // source domain
  logic         ack;        // source domain
  logic [W-1:0] hold;       // source domain, static while the destination reads it

  // source side: answer each new request with a fresh copy
  beryl_sync2 #(.W(1)) u_req (.clk(src_clk), .rst_n(src_rst_n), .d(req), .q(req_sync));

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      ack  <= 1'b0;
      hold <= '0;
    end else if (req_sync != ack) begin
      ack  <= req_sync;
      hold <= src_value;
    end
  end

  // destination side: take the copy when the answer arrives, then ask again
  beryl_sync2 #(.W(1)) u_ack (.clk(dst_clk), .rst_n(dst_rst_n), .d(ack), .q(ack_sync));

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      req <= 1'b0;
      q   <= '0;
    end else if (ack_sync == req) begin
      q   <= hold;
      req <= ~req;
    end
  end
endmodule
