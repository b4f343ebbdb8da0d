// beryl_pulsesync: a one-cycle pulse in the source domain becomes a one-cycle pulse in the
// destination domain. The source toggles a flop on each pulse; the destination synchronises the
// toggle with two flops and pulses on each change. Pulses must be at least three destination
// cycles apart (register writes are).
module beryl_pulsesync (
    input  logic src_clk,
    input  logic src_rst_n,
    input  logic src_pulse,
    input  logic dst_clk,
    input  logic dst_rst_n,
    output logic dst_pulse
);
  logic toggle;
  logic toggle_sync;
  logic toggle_seen;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) toggle <= 1'b0;
    else if (src_pulse) toggle <= ~toggle;
  end

  beryl_sync2 #(.W(1)) u_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(toggle), .q(toggle_sync));

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      toggle_seen <= 1'b0;
      dst_pulse   <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      dst_pulse   <= toggle_sync ^ toggle_seen;
    end
  end
endmodule
