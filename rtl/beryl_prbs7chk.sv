// beryl_prbs7chk: PRBS7 checker on the 80-bit words, in the recovered clock's domain.
//
// PRBS7 is x^7 + x^6 + 1, as beryl/measure/prbs.py sends it: each bit is the XOR of the bits seven and six
// before it, o[n] = o[n-7] ^ o[n-6]. Bit 0 of each word is the earliest.
//
// Self-synchronising: while not in sync, each word seeds the checker's history with its own last
// seven bits, and the next word is compared with the sequence that follows them; after LOCK_WORDS
// words in a row with no bit different, the checker is in sync and runs on its own history from
// then on (so a flipped bit counts once, not three times as a self-synchronising comparison would
// count it). In sync, a word with more than BAD_BITS bits different, BAD_WORDS times in a row (a bit
// slip, or a stream that is not this PRBS), drops sync (counted in resyncs) and the checker seeds
// again. Errors and words are counted only while in sync; clear (a pulse) zeroes the counters.
//
// Timing: one 80-bit compare on each valid word (every other cycle of clk250), then the count of
// differing bits in two pipeline stages (eight groups of ten bits, then their sum), then the
// counters: no path longer than one 80-input XOR layer or a 7-bit add per cycle of clk250.
module beryl_prbs7chk #(
    parameter int LOCK_WORDS = 4,
    parameter int BAD_BITS   = 20,
    parameter int BAD_WORDS  = 2
) (
    input  logic        clk250,
    input  logic        rst_n,        // synchronised to clk250
    input  logic [79:0] word,
    input  logic        valid,
    input  logic        clear,
    output logic        in_sync,
    output logic [31:0] errors,       // bits different while in sync (saturating)
    output logic [31:0] words,        // 80-bit words compared while in sync (saturating)
    output logic [7:0]  resyncs       // times sync was lost (saturating)
);
  localparam int N = 80;
  localparam int J = N + 7;

  // m[j] (7 bits) says which bits of the history h (h[0] the oldest, seven bits before the word)
  // bit j of the extended sequence x = {h, word} is the XOR of: x[j] = x[j-7] ^ x[j-6].
  function automatic logic [J*7-1:0] make_masks();
    logic [J*7-1:0] m;
    m = '0;
    for (int j = 0; j < J; j++) begin
      if (j < 7) m[j*7 +: 7] = 7'(1) << j;
      else m[j*7 +: 7] = m[(j-7)*7 +: 7] ^ m[(j-6)*7 +: 7];
    end
    return m;
  endfunction

  localparam logic [J*7-1:0] MASKS = make_masks();

  logic [6:0]   hist;           // the last seven bits before the next word, oldest at bit 0
  logic [N-1:0] expect_bits;
  logic [6:0]   hist_next_own;  // the seven bits after this word, from the history alone
  logic [N-1:0] diff;

  // continuous assignments (one XOR of at most seven history bits per bit), not a loop in a
  // process, so that a simulator evaluates each only when its inputs change
  for (genvar i = 0; i < N; i++) begin : g_expect
    assign expect_bits[i] = ^(hist & MASKS[(i + 7)*7 +: 7]);
  end
  for (genvar k = 0; k < 7; k++) begin : g_next
    assign hist_next_own[k] = ^(hist & MASKS[(N + k)*7 +: 7]);
  end
  assign diff = expect_bits ^ word;

  // stage 0: compare
  logic [N-1:0] diff0;
  logic         v0, counted0;
  // stage 1: counts of eight groups of ten
  logic [3:0]   part1 [8];
  logic [3:0]   part  [8];
  logic         v1, counted1;
  // stage 2: the word's count
  logic [6:0]   sum2;
  logic [6:0]   sum;
  logic         v2, counted2;

  logic [7:0]   good_run;
  logic [7:0]   bad_run;

  for (genvar g = 0; g < 8; g++) begin : g_count
    assign part[g] = 4'(diff0[g*10]) + 4'(diff0[g*10+1]) + 4'(diff0[g*10+2]) + 4'(diff0[g*10+3])
                   + 4'(diff0[g*10+4]) + 4'(diff0[g*10+5]) + 4'(diff0[g*10+6]) + 4'(diff0[g*10+7])
                   + 4'(diff0[g*10+8]) + 4'(diff0[g*10+9]);
  end
  assign sum = 7'(part1[0]) + 7'(part1[1]) + 7'(part1[2]) + 7'(part1[3])
             + 7'(part1[4]) + 7'(part1[5]) + 7'(part1[6]) + 7'(part1[7]);

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      hist     <= 7'd0;
      diff0    <= '0;
      v0       <= 1'b0;
      counted0 <= 1'b0;
      for (int g = 0; g < 8; g++) part1[g] <= 4'd0;
      v1       <= 1'b0;
      counted1 <= 1'b0;
      sum2     <= 7'd0;
      v2       <= 1'b0;
      counted2 <= 1'b0;
      in_sync  <= 1'b0;
      good_run <= 8'd0;
      bad_run  <= 8'd0;
      errors   <= 32'd0;
      words    <= 32'd0;
      resyncs  <= 8'd0;
    end else begin
      // stage 0
      v0 <= valid;
      if (valid) begin
        diff0    <= diff;
        counted0 <= in_sync;
        hist     <= in_sync ? hist_next_own : word[N-1:N-7];
      end
      // stage 1
      v1       <= v0;
      counted1 <= counted0;
      for (int g = 0; g < 8; g++) part1[g] <= part[g];
      // stage 2
      v2       <= v1;
      counted2 <= counted1;
      sum2     <= sum;
      // stage 3: counters and sync
      if (clear) begin
        errors  <= 32'd0;
        words   <= 32'd0;
        resyncs <= 8'd0;
      end else if (v2 && counted2) begin
        errors <= (errors > 32'hFFFF_FFFF - 32'd80) ? 32'hFFFF_FFFF : errors + 32'(sum2);
        if (words != 32'hFFFF_FFFF) words <= words + 32'd1;
      end
      if (v2) begin
        if (!in_sync) begin
          bad_run <= 8'd0;
          if (sum2 != 7'd0) begin
            good_run <= 8'd0;
          end else if (good_run == 8'(LOCK_WORDS - 1)) begin
            in_sync  <= 1'b1;
            good_run <= 8'd0;
          end else begin
            good_run <= good_run + 1'b1;
          end
        end else if (counted2) begin
          good_run <= 8'd0;
          if (sum2 <= 7'(BAD_BITS)) begin
            bad_run <= 8'd0;
          end else if (bad_run == 8'(BAD_WORDS - 1)) begin
            in_sync <= 1'b0;
            bad_run <= 8'd0;
            if (!clear && resyncs != 8'hFF) resyncs <= resyncs + 1'b1;
          end else begin
            bad_run <= bad_run + 1'b1;
          end
        end
      end
    end
  end
endmodule
