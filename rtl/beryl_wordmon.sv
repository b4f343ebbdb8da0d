// beryl_wordmon: a lane's own frequency monitor for lock detect and the wake detector (beryl_lanectl, in
// the single lane and in each lane of the two-lane slice, so that the reference loop can be off after the
// handover: beryl_refpwr): counts the lane's word clock at 125 MHz and gives, for each
// cycle of clk, how many of its edges came in that cycle (0 to 3), as beryl_pfdmon gives the PFD's dn edges.
//
// At lock the word clock clk250 runs at the VCO / 20 at full rate (250 MHz) and the VCO / 40 at half
// rate (125 MHz), so a count every second clk250 cycle at full rate and every cycle at half rate is the
// VCO / 40, the rate of div40's fdiv, against clk (the reference's 125 MHz): beryl_lockdet's windows
// read it as they read the PFD's dn edges (a slower VCO leaves a deficit, a faster one gives cycles of
// two). The count is kept in Gray code in clk250's domain (a binary count and its Gray image, both
// registered, so exactly one Gray bit changes per count) and crosses into clk through two-flop
// synchronisers (beryl_sync2); counts are at least 8 ns apart, so a sample taken while a bit changes
// reads the old or the new count. half (clk's domain, static while the lane runs) crosses into clk250
// through two flops. Each domain's reset comes from beryl_lanectl's reset synchronisers.
module beryl_wordmon (
    input  logic       clk,
    input  logic       rstc_n,       // clk's domain reset
    input  logic       clk250,
    input  logic       rst250_n,     // clk250's domain reset
    input  logic       half,
    output logic [1:0] step
);
  logic       half250, phase;
  logic [3:0] bin, gray, gray_s, prev, now, diff;

  beryl_sync2 #(.W(1)) u_half (.clk(clk250), .rst_n(rst250_n), .d(half), .q(half250));

  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      phase <= 1'b0;
      bin   <= 4'd0;
      gray  <= 4'd0;
    end else begin
      phase <= !phase;
      if (half250 || phase) begin
        bin  <= bin + 4'd1;
        gray <= (bin + 4'd1) ^ ((bin + 4'd1) >> 1);
      end
    end
  end

  beryl_sync2 #(.W(4)) u_sync (.clk(clk), .rst_n(rstc_n), .d(gray), .q(gray_s));

  // binary bit k is the XOR of Gray bits k and above
  always_comb begin
    now  = gray_s ^ (gray_s >> 1) ^ (gray_s >> 2) ^ (gray_s >> 3);
    diff = now - prev;
  end

  always_ff @(posedge clk or negedge rstc_n) begin
    if (!rstc_n) begin
      prev <= 4'd0;
      step <= 2'd0;
    end else begin
      prev <= now;
      step <= (diff > 4'd3) ? 2'd3 : diff[1:0];
    end
  end
endmodule
