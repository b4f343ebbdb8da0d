// beryl_pfdmon: counts the rising edges of the PFD's up and dn outputs and gives, for each cycle of
// clk, how many of each came in that cycle (0 to 3).
//
// up and dn are asynchronous pulses, as narrow as the PFD's reset pulse (0.1 to 0.3 ns), so they are
// not sampled as levels: each clocks a 4-bit counter of its own that counts in Gray code (a binary
// count and its Gray image, both registered, so the Gray bits are flop outputs and exactly one of
// them changes per edge). The Gray bits cross into clk through two-flop synchronisers
// (beryl_sync2); since one bit changes per event and events are at least one fdiv or reference
// period apart, a sample taken while a bit changes reads either the old or the new count, never a
// mixture. Here the Gray count is turned back into binary and differenced cycle by cycle: the step
// is the number of edges since the last cycle (an edge that lands on a sampling edge counts in
// this cycle or the next, never twice or never).
//
// What the counts mean for a tri-state PFD against the reference (that clk is derived from):
// up and dn rise once per PFD cycle (one of each before the reset), so over a window of W cycles of
// clk both count min(W, fdiv cycles). A divided VCO slower than the reference gives a deficit, W
// minus the count, equal to its cycle slips; a faster one gives no deficit but, because its dn
// rises sweep through the period, one cycle of clk with two dn edges (and one with none) per slip,
// as long as clk's rising edge does not fall inside the PFD's reset pulse after each reference
// edge (the bench puts clk half a period from the reference). beryl_acq and the sequencer's PFDWAIT use
// these counts (lock detect counts the lane's word clock, beryl_wordmon). While the reference loop is off
// (beryl_refpwr: refoff and rstref high) fdiv stops, dn stays low and up high after one reference edge,
// so neither counter moves; they go on from their counts when the loop is powered up again.
//
// Each counter's domain has its own reset synchroniser (beryl_rstsync, clocked by up or dn): rst_n
// asserts it at once, and it is released on the second edge after rst_n rises. The counts' absolute
// values do not matter, only their differences.
module beryl_pfdmon (
    input  logic       clk,
    input  logic       rst_n,        // raw reset, asynchronous, active low
    input  logic       rstc_n,       // clk's domain reset, from beryl_rstsync
    input  logic       up,
    input  logic       dn,
    output logic [1:0] up_step,
    output logic [1:0] dn_step
);
  logic [3:0] up_bin, up_gray, dn_bin, dn_gray;
  logic [3:0] up_gray_s, dn_gray_s;
  logic [3:0] up_prev, dn_prev;
  logic [3:0] up_now, dn_now, up_diff, dn_diff;
  logic       rst_up_n, rst_dn_n;

  beryl_rstsync u_rst_up (.clk(up), .rst_n(rst_n), .rst_n_sync(rst_up_n));
  beryl_rstsync u_rst_dn (.clk(dn), .rst_n(rst_n), .rst_n_sync(rst_dn_n));

  // the event counters, one in each PFD output's own domain
  always_ff @(posedge up or negedge rst_up_n) begin
    if (!rst_up_n) begin
      up_bin  <= 4'd0;
      up_gray <= 4'd0;
    end else begin
      up_bin  <= up_bin + 4'd1;
      up_gray <= (up_bin + 4'd1) ^ ((up_bin + 4'd1) >> 1);
    end
  end

  always_ff @(posedge dn or negedge rst_dn_n) begin
    if (!rst_dn_n) begin
      dn_bin  <= 4'd0;
      dn_gray <= 4'd0;
    end else begin
      dn_bin  <= dn_bin + 4'd1;
      dn_gray <= (dn_bin + 4'd1) ^ ((dn_bin + 4'd1) >> 1);
    end
  end

  beryl_sync2 #(.W(4)) u_up_sync (.clk(clk), .rst_n(rstc_n), .d(up_gray), .q(up_gray_s));
  beryl_sync2 #(.W(4)) u_dn_sync (.clk(clk), .rst_n(rstc_n), .d(dn_gray), .q(dn_gray_s));

  // binary bit k is the XOR of Gray bits k and above
  function automatic logic [3:0] gray2bin(input logic [3:0] g);
    return g ^ (g >> 1) ^ (g >> 2) ^ (g >> 3);
  endfunction

  always_comb begin
    up_now  = gray2bin(up_gray_s);
    dn_now  = gray2bin(dn_gray_s);
    up_diff = up_now - up_prev;
    dn_diff = dn_now - dn_prev;
  end

  always_ff @(posedge clk or negedge rstc_n) begin
    if (!rstc_n) begin
      up_prev <= 4'd0;
      dn_prev <= 4'd0;
      up_step <= 2'd0;
      dn_step <= 2'd0;
    end else begin
      up_prev <= up_now;
      dn_prev <= dn_now;
      // more than three edges in one cycle can't happen at the PFD's rates; clamp
      up_step <= (up_diff > 4'd3) ? 2'd3 : up_diff[1:0];
      dn_step <= (dn_diff > 4'd3) ? 2'd3 : dn_diff[1:0];
    end
  end
endmodule
