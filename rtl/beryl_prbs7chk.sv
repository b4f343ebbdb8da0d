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
// Timing: the word's count in four pipeline stages, one valid word every other cycle of clk250. At 250
// MHz the routed block's worst path was the error counter's 32-bit saturating sum (+0.114 ns of 4 ns at
// the slow corner), with the eight groups' sum next to it; the same stages were split into smaller adds,
// and then the stage that summed four groups of twenty as a pair of pairs (two adds one after the other,
// 5 and 6 bits) was the worst path (+0.476 ns at slow, routed). The count is now rebalanced over the
// same stages, more of it in stage 0, whose compare and counts in fours had room, so that stage 2 is a
// single add; the counts come out on the same cycles as before. One `make flow` on this (2026-12-23,
// routed, slow): clk250's worst path is now stage 0's (expect_q to oct0, the compare and the count in
// eights, +0.726 ns), then two more of stage 0 (+0.861, +0.933); stages 1 to 3 are above those (the sum
// stage was +0.476 ns). On the flow's synthesis alone (make synth, OpenSTA at slow before layout) stage 3's
// add in nibbles (below) still maps to a chain of some 13 cells: its worst path +1.18 to +1.22 ns in the three
// versions tried with it, +1.03 to +1.11 ns in three with the add written whole:
//   before   the expected word and the history after it, registered from the history on the cycle
//            before each valid word (the history changes only on a valid word's cycle)
//   stage 0  the 80-bit compare (the word against the registered expected word), and the differing bits
//            counted in eights (ten counts of 4 bits, each a pair of counts in fours), registered on
//            every cycle, with no enable (its mux was on this stage's path): what this stage and the two
//            after it hold on the cycles between words is never read, stage 3 reading them only on a
//            valid word's cycle (v2)
//   stage 1  two halves of forty bits (five eights each): 6-bit counts
//   stage 2  the word's count (the two halves summed: one 6-bit add)
//   stage 3  the word's sync flags (no bit different; more than BAD_BITS), and beside them the error
//            counter's low byte plus the word's count (in nibbles: the high nibble's sum for either carry
//            out of the low nibble, chosen by that carry), registered with its carry as a pending update;
//            the words counter's increment
//   then     the pending updates are written on the next cycle (no valid word comes then): the error
//            counter's low byte from the add, each byte above it its registered increment when every byte
//            below carries, or the saturated count; the sync state and the resync count from the flags.
//            errors, resyncs and the compare stage's view of the sync state are those updates while they
//            are pending (a mux of registers), so their values on each cycle are what the state written in
//            stage 3 gave; in_sync, the output into clk's domain, is the sync register, one cycle later.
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
  // the expected word and the history after it, registered from hist on every cycle: hist changes only on
  // a valid word's cycle, every other cycle, so on the next valid word's cycle they are hist's. The XORs of
  // the history, each history bit in dozens of them, are then off the compare stage's path.
  logic [N-1:0] expect_q;
  logic [6:0]   next_own_q;
  assign diff = expect_q ^ word;

  // stage 0: compare, and the differing bits counted in fours (3 bits each), then in eights (4 bits each)
  logic [2:0]   quad  [N/4];
  logic [3:0]   oct   [N/8];
  logic [3:0]   oct0  [N/8];
  logic         v0, counted0;
  // stage 1: counts of two halves of forty
  logic [5:0]   half1 [2];
  logic [5:0]   half  [2];
  logic         v1, counted1;
  // stage 2: the word's count
  logic [6:0]   sum2;
  logic [6:0]   sum;
  logic         v2, counted2;

  logic [7:0]   good_run;
  logic [7:0]   bad_run;

  // each four bits: two pairs, then their sum
  for (genvar i = 0; i < N/4; i++) begin : g_quad
    logic [1:0] pa, pb;
    assign pa = 2'(diff[4*i]) + 2'(diff[4*i + 1]);
    assign pb = 2'(diff[4*i + 2]) + 2'(diff[4*i + 3]);
    assign quad[i] = 3'(pa) + 3'(pb);
  end
  // each eight: a pair of fours
  for (genvar i = 0; i < N/8; i++) begin : g_oct
    assign oct[i] = 4'(quad[2*i]) + 4'(quad[2*i + 1]);
  end
  // each half of forty (five eights): two pairs of eights (5 bits each), the fifth eight added to the
  // first pair, then the second pair
  for (genvar g = 0; g < 2; g++) begin : g_count
    logic [4:0] p16a, p16b;
    logic [5:0] p24;
    assign p16a = 5'(oct0[g*5]) + 5'(oct0[g*5 + 1]);
    assign p16b = 5'(oct0[g*5 + 2]) + 5'(oct0[g*5 + 3]);
    assign p24  = 6'(p16a) + 6'(oct0[g*5 + 4]);
    assign half[g] = p24 + 6'(p16b);
  end
  // the word's count: the two halves summed
  assign sum = 7'(half1[0]) + 7'(half1[1]);

  // ---- sync (the header's stage 3 and the cycle after it): stage 3 registers the word's flags (no bit
  // different; more than BAD_BITS different), and the next cycle writes the sync state from them. What the
  // state is on that cycle (sync_now: the compare stage reads it for the next word) is the update while it
  // is pending, so the compare stage sees each word's sync state on the cycle it did when the state was
  // written in stage 3. in_sync, into clk's domain through a synchroniser, is the register itself (a
  // synchroniser takes no mux's output): it follows one cycle of clk250 (4 ns) after that.
  logic       sync_q, sync_pend, counted3, zero3, bad3, clear3;
  logic       sync_next, sync_now, drop;
  logic [7:0] good_next, bad_next;
  logic [7:0] resyncs_q;                 // the resync counter as last written
  logic [7:0] resyncs_inc;               // resyncs_q + 1, and whether it is at its top (registered)
  logic       resyncs_full;
  always_comb begin
    sync_next = sync_q;
    good_next = good_run;
    bad_next  = bad_run;
    drop      = 1'b0;
    if (!sync_q) begin
      bad_next = 8'd0;
      if (!zero3) begin
        good_next = 8'd0;
      end else if (good_run == 8'(LOCK_WORDS - 1)) begin
        sync_next = 1'b1;
        good_next = 8'd0;
      end else begin
        good_next = good_run + 1'b1;
      end
    end else if (counted3) begin
      good_next = 8'd0;
      if (!bad3) begin
        bad_next = 8'd0;
      end else if (bad_run == 8'(BAD_WORDS - 1)) begin
        sync_next = 1'b0;
        bad_next  = 8'd0;
        drop      = 1'b1;
      end else begin
        bad_next = bad_run + 1'b1;
      end
    end
  end
  assign sync_now = sync_pend ? sync_next : sync_q;
  assign in_sync  = sync_q;
  // resyncs while a drop is pending: its count then, as the error counter's output is
  assign resyncs = (sync_pend && drop && !clear3 && !resyncs_full) ? resyncs_inc : resyncs_q;

  // ---- the counters (the header's stage 3 and the cycle after it)
  logic [31:0] err_q;                    // the error counter as last written
  logic        pend;                     // an update of err_q is pending (the cycle after a counted word)
  logic [8:0]  pend_lo;                  // its low byte and the carry out of it
  logic [7:0]  err_inc [4], word_inc [4];
  logic [3:0]  err_ones, word_ones;
  logic        err_near_full, words_full;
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
  // stage 3's add of the word's count into the low byte, in nibbles: the high nibble's sum for either
  // carry out of the low one, chosen by that carry
  logic [4:0] lo_add, hi_add0, hi_add1;
  assign lo_add  = 5'(err_q[3:0]) + 5'(sum2[3:0]);
  assign hi_add0 = 5'(err_q[7:4]) + 5'(sum2[6:4]);
  assign hi_add1 = 5'(err_q[7:4]) + 5'(sum2[6:4]) + 5'd1;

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
      resyncs_inc   <= clear ? 8'd1 : resyncs_q + 8'd1;
      resyncs_full  <= !clear && resyncs_q == 8'hFF;
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      hist     <= 7'd0;
      for (int i = 0; i < N/8; i++) oct0[i] <= 4'd0;
      expect_q   <= '0;
      next_own_q <= '0;
      v0       <= 1'b0;
      counted0 <= 1'b0;
      for (int g = 0; g < 2; g++) half1[g] <= 6'd0;
      v1       <= 1'b0;
      counted1 <= 1'b0;
      sum2     <= 7'd0;
      v2       <= 1'b0;
      counted2 <= 1'b0;
      sync_q   <= 1'b0;
      sync_pend <= 1'b0;
      counted3 <= 1'b0;
      zero3    <= 1'b0;
      bad3     <= 1'b0;
      clear3   <= 1'b0;
      good_run <= 8'd0;
      bad_run  <= 8'd0;
      err_q    <= 32'd0;
      pend     <= 1'b0;
      pend_lo  <= 9'd0;
      words    <= 32'd0;
      resyncs_q <= 8'd0;
    end else begin
      // stage 0 (the counts on every cycle: the header's stage 0)
      v0 <= valid;
      if (valid) begin
        counted0 <= sync_now;
        hist     <= sync_now ? next_own_q : word[N-1:N-7];
      end
      expect_q   <= expect_bits;
      next_own_q <= hist_next_own;
      for (int i = 0; i < N/8; i++) oct0[i] <= oct[i];
      // stage 1
      v1       <= v0;
      counted1 <= counted0;
      for (int g = 0; g < 2; g++) half1[g] <= half[g];
      // stage 2
      v2       <= v1;
      counted2 <= counted1;
      sum2     <= sum;
      // stage 3: counters and sync; the error counter's pending update written on the next cycle
      pend    <= !clear && v2 && counted2;
      pend_lo <= {lo_add[4] ? hi_add1 : hi_add0, lo_add[3:0]};
      if (clear) begin
        err_q   <= 32'd0;
        words   <= 32'd0;
        resyncs_q <= 8'd0;
      end else begin
        if (pend) err_q <= err_update;
        if (v2 && counted2) words <= words_next;
      end
      // stage 3: the word's sync flags; the sync state written on the next cycle
      sync_pend <= v2;
      counted3  <= counted2;
      zero3     <= sum2 == 7'd0;
      bad3      <= sum2 > 7'(BAD_BITS);
      clear3    <= clear;
      if (sync_pend) begin
        sync_q   <= sync_next;
        good_run <= good_next;
        bad_run  <= bad_next;
        if (!clear && drop && !clear3 && !resyncs_full) resyncs_q <= resyncs_inc;
      end
    end
  end
endmodule
