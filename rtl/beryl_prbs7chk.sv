// beryl_prbs7chk: PRBS7 checker on the 80-bit words, in the recovered clock's domain.
//
// PRBS7 is x^7 + x^6 + 1, as beryl/prbs.py sends it: each bit is the XOR of the bits seven and six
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
// Timing: the word's count in four pipeline stages, one valid word every other cycle of clk250. At 250
// MHz the routed block's worst path was the error counter's 32-bit saturating sum (+0.114 ns of 4 ns at
// the slow corner), with the eight groups' sum next to it; the same stages now hold less each, and the
// counts come out on the same cycles as before:
//   stage 0  the 80-bit compare (one XOR of at most seven history bits and the word's bit), and the
//            differing bits counted in pairs (40 counts of 2 bits)
//   stage 1  eight groups of ten bits (five pairs each): 4-bit counts
//   stage 2  the groups summed in two halves of four (two 6-bit counts, 0 to 40)
//   stage 3  the halves' sum (the word's count, for sync) and, beside it, the error counter's low byte
//            plus both halves (a three-input 8-bit add), registered with its carry as a pending update;
//            the words counter's increment
//   then     the pending update is written into the error counter on the next cycle (no valid word
//            comes then): the low byte from the add, each byte above it its registered increment when
//            every byte below carries, or the saturated count. errors, the counter's output, is that
//            update while it is pending (a mux of registers), so its value on each cycle is what a single
//            32-bit add in stage 3 gave.
// Terms that the carries need are registered beside the counters from their present values (each
// byte's increment and whether it is all ones, the saturations, and the same for resyncs): the counters change at most every
// other cycle, so each such term, one cycle old, is always the present value's when it is read. Each
// count and sum is a tree of small adds (pairs, then pairs of pairs), not a chain.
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

  // stage 0: compare, and the differing bits counted in pairs (2 bits a pair)
  logic [1:0]   pair0 [N/2];
  logic         v0, counted0;
  // stage 1: counts of eight groups of ten
  logic [3:0]   part1 [8];
  logic [3:0]   part  [8];
  logic         v1, counted1;
  // stage 2: the counts of the word's two halves
  logic [5:0]   half2 [2];
  logic [5:0]   half  [2];
  logic         v2, counted2;
  // stage 3: the word's count
  logic [6:0]   sum3;

  logic [7:0]   good_run;
  logic [7:0]   bad_run;

  // each group of ten (five pairs): pairs of pairs (3 bits), eight (4 bits), and the last pair
  for (genvar g = 0; g < 8; g++) begin : g_count
    logic [2:0] p4a, p4b;
    logic [3:0] p8;
    assign p4a = 3'(pair0[g*5]) + 3'(pair0[g*5 + 1]);
    assign p4b = 3'(pair0[g*5 + 2]) + 3'(pair0[g*5 + 3]);
    assign p8  = 4'(p4a) + 4'(p4b);
    assign part[g] = p8 + 4'(pair0[g*5 + 4]);
  end
  // each half's count: four groups summed as pairs of pairs
  for (genvar h = 0; h < 2; h++) begin : g_half
    logic [4:0] q0, q1;
    assign q0 = 5'(part1[h*4]) + 5'(part1[h*4 + 1]);
    assign q1 = 5'(part1[h*4 + 2]) + 5'(part1[h*4 + 3]);
    assign half[h] = 6'(q0) + 6'(q1);
  end
  assign sum3 = 7'(half2[0]) + 7'(half2[1]);

  // ---- the counters (the header's stage 3 and the cycle after it)
  logic [31:0] err_q;                    // the error counter as last written
  logic        pend;                     // an update of err_q is pending (the cycle after a counted word)
  logic [8:0]  pend_lo;                  // its low byte and the carry out of it
  logic [7:0]  err_inc [4], word_inc [4];
  logic [3:0]  err_ones, word_ones;
  logic        err_near_full, words_full;
  logic [7:0]  resyncs_inc;              // resyncs + 1, and whether resyncs is at its top (registered)
  logic        resyncs_full;
  logic [3:0]  err_carry, word_carry;    // carry into each byte
  logic [31:0] err_update, words_next;

  always_comb begin
    err_carry[0]  = 1'b0;
    err_carry[1]  = pend_lo[8];
    word_carry[0] = 1'b1;
    word_carry[1] = word_ones[0];
    for (int b = 2; b < 4; b++) begin
      err_carry[b]  = err_carry[b-1] && err_ones[b-1];
      word_carry[b] = word_carry[b-1] && word_ones[b-1];
    end
    err_update[7:0] = pend_lo[7:0];
    for (int b = 1; b < 4; b++) err_update[b*8 +: 8] = err_carry[b] ? err_inc[b] : err_q[b*8 +: 8];
    for (int b = 0; b < 4; b++) words_next[b*8 +: 8] = word_carry[b] ? word_inc[b] : words[b*8 +: 8];
    // saturate: the error counter within 80 of the top (a word may hold 80), the word counter at it
    if (err_near_full) err_update = 32'hFFFF_FFFF;
    if (words_full) words_next = words;
  end
  assign errors = pend ? err_update : err_q;

  // the carries' terms, from the counters' present values
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 4; b++) begin
        err_inc[b]  <= 8'd1;
        word_inc[b] <= 8'd1;
      end
      err_ones      <= 4'd0;
      word_ones     <= 4'd0;
      err_near_full <= 1'b0;
      words_full    <= 1'b0;
      resyncs_inc   <= 8'd1;
      resyncs_full  <= 1'b0;
    end else begin
      for (int b = 0; b < 4; b++) begin
        err_inc[b]   <= err_q[b*8 +: 8] + 8'd1;
        word_inc[b]  <= clear ? 8'd1 : words[b*8 +: 8] + 8'd1;
        err_ones[b]  <= err_q[b*8 +: 8] == 8'hFF;
        word_ones[b] <= !clear && words[b*8 +: 8] == 8'hFF;
      end
      err_near_full <= err_q > 32'hFFFF_FFFF - 32'd80;
      words_full    <= !clear && words == 32'hFFFF_FFFF;
      resyncs_inc   <= clear ? 8'd1 : resyncs + 8'd1;
      resyncs_full  <= !clear && resyncs == 8'hFF;
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      hist     <= 7'd0;
      for (int i = 0; i < N/2; i++) pair0[i] <= 2'd0;
      v0       <= 1'b0;
      counted0 <= 1'b0;
      for (int g = 0; g < 8; g++) part1[g] <= 4'd0;
      v1       <= 1'b0;
      counted1 <= 1'b0;
      for (int h = 0; h < 2; h++) half2[h] <= 6'd0;
      v2       <= 1'b0;
      counted2 <= 1'b0;
      in_sync  <= 1'b0;
      good_run <= 8'd0;
      bad_run  <= 8'd0;
      err_q    <= 32'd0;
      pend     <= 1'b0;
      pend_lo  <= 9'd0;
      words    <= 32'd0;
      resyncs  <= 8'd0;
    end else begin
      // stage 0
      v0 <= valid;
      if (valid) begin
        for (int i = 0; i < N/2; i++) pair0[i] <= 2'(diff[2*i]) + 2'(diff[2*i + 1]);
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
      for (int h = 0; h < 2; h++) half2[h] <= half[h];
      // stage 3: counters and sync; the error counter's pending update written on the next cycle
      pend    <= !clear && v2 && counted2;
      pend_lo <= 9'(err_q[7:0]) + 9'(half2[0]) + 9'(half2[1]);
      if (clear) begin
        err_q   <= 32'd0;
        words   <= 32'd0;
        resyncs <= 8'd0;
      end else begin
        if (pend) err_q <= err_update;
        if (v2 && counted2) words <= words_next;
      end
      if (v2) begin
        if (!in_sync) begin
          bad_run <= 8'd0;
          if (sum3 != 7'd0) begin
            good_run <= 8'd0;
          end else if (good_run == 8'(LOCK_WORDS - 1)) begin
            in_sync  <= 1'b1;
            good_run <= 8'd0;
          end else begin
            good_run <= good_run + 1'b1;
          end
        end else if (counted2) begin
          good_run <= 8'd0;
          if (sum3 <= 7'(BAD_BITS)) begin
            bad_run <= 8'd0;
          end else if (bad_run == 8'(BAD_WORDS - 1)) begin
            in_sync <= 1'b0;
            bad_run <= 8'd0;
            if (!clear && !resyncs_full) resyncs <= resyncs_inc;
          end else begin
            bad_run <= bad_run + 1'b1;
          end
        end
      end
    end
  end
endmodule
