// beryl_demux12: the last 1:2 of the receiver, from the 40-bit words at 250 MHz (q_0 the earliest
// bit) to 80-bit words, all in the recovered clock's domain (clk250). A flop toggles every cycle
// (an enable at half the word rate): on one cycle the word is held, on the next it is joined with
// the new one, q80[39:0] the earlier word and q80[79:40] the later, so q80[0] is the earliest bit.
// q80_valid is high in the cycle after each new 80-bit word, every other cycle: it is also the
// 125 MHz word clock (a square wave) for whoever takes q80. Which two words pair up depends on the
// toggle's phase after reset; the PRBS checker and a user framer don't need to know it.
// q is sampled on clk250's rising edge (the CMOS 1:5 changes it after the edge).
// word is the same 80-bit word from registers of its own, for the PRBS checker, so that q80's registers
// drive their output pins alone: q80 against its forwarded word clock (q80_valid) has a window of +-1.0 ns
// of skew at the pins (flow/beryl_logic.sdc), and the checker's load on q80's registers had put its
// setup side within 0.7 ns of the window's edge at slow (the routed block's slowest clk250 output, q80[78],
// 0.47 ns from clock to Q with a fanout of four).
module beryl_demux12 (
    input  logic        clk250,
    input  logic        rst_n,      // synchronised to clk250 (beryl_rstsync)
    input  logic [39:0] q,
    output logic [79:0] q80,
    output logic        q80_valid,
    output logic [79:0] word        // q80 again, for the checker (above)
);
  logic        second;
  logic [39:0] first_word;
  logic [79:0] word_q;
  assign word = word_q;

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

  // the checker's copy: data registers with no reset (the checker reads word only while q80_valid, which
  // is reset, says a word is there), so that synthesis, which merges registers alike in their inputs and
  // reset, keeps them apart from q80's
  always_ff @(posedge clk250) begin
    if (second) word_q <= {q, first_word};
  end
endmodule
