// beryl_demux12: the last 1:2 of the receiver, from the 40-bit words at 250 MHz (q_0 the earliest
// bit) to 80-bit words, all in the recovered clock's domain (clk250). A flop toggles every cycle
// (an enable at half the word rate): on one cycle the word is held, on the next it is joined with
// the new one, q80[39:0] the earlier word and q80[79:40] the later, so q80[0] is the earliest bit.
// q80_valid is high in the cycle after each new 80-bit word, every other cycle: it is also the
// 125 MHz word clock (a square wave) for whoever takes q80. Which two words pair up depends on the
// toggle's phase after reset; the PRBS checker and a user framer don't need to know it.
// q is sampled on clk250's rising edge (the CMOS 1:5 changes it after the edge).
module beryl_demux12 (
    input  logic        clk250,
    input  logic        rst_n,      // synchronised to clk250 (beryl_rstsync)
    input  logic [39:0] q,
    output logic [79:0] q80,
    output logic        q80_valid
);
  logic        second;
  logic [39:0] first_word;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      second     <= 1'b0;
      first_word <= 40'd0;
      q80        <= 80'd0;
      q80_valid  <= 1'b0;
    end else begin
      second    <= ~second;
      q80_valid <= second;
      if (second) q80 <= {q, first_word};
      else first_word <= q;
    end
  end
endmodule
