"""The PRBS checker's counts (rtl/beryl_prbs7chk.sv) against the checker as it was before its count was
pipelined (each word's count summed by one chain of adds, the counters by one 32-bit saturating add in
stage 3; its text is below, as the reference), run side by side in Icarus Verilog on the same PRBS7 words:
errors, words and resyncs equal on every cycle and in_sync one cycle after the reference's (the checker's
output is its sync register, written on the cycle after the word's stage 3; the figures read are the
largest counts seen), through sync, bursts of errors that carry the
error counter across its low and second bytes into its third and the word counter across its low and second,
slips that drop sync, and clears on arbitrary cycles (also on a word's counting cycle and the one after).
Not reached here: the error counter's carry into its top byte (2^24 errors, 840,000 words of 20, some 10
minutes of simulation; its carry term is the loop's same as the second and third bytes') and the saturation
near 2^32 (its compare is the reference's own). A missing iverilog fails."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL

# the checker before its pipelining: the reference (its header's timing note is the old design's)
REFERENCE = """module prbs7chk_plain #(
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
"""

TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, clear = 0, valid = 0;
  logic [79:0] word = 0;
  logic [31:0] e_new, w_new, e_ref, w_ref;
  logic [7:0]  r_new, r_ref;
  logic        s_new, s_ref, s_ref_d = 0;
  logic [6:0]  lfsr = 7'h5A;          // the sender's last seven bits, oldest at bit 0
  int cyc = 0, bad = 0, seed = SEED, mode = 0;
  logic [31:0] e_max = 0, w_max = 0;
  logic [7:0]  r_max = 0;
  always #2 clk = ~clk;
  beryl_prbs7chk u_new (.clk250(clk), .rst_n(rst_n), .word(word), .valid(valid), .clear(clear),
      .in_sync(s_new), .errors(e_new), .words(w_new), .resyncs(r_new));
  prbs7chk_plain u_ref (.clk250(clk), .rst_n(rst_n), .word(word), .valid(valid), .clear(clear),
      .in_sync(s_ref), .errors(e_ref), .words(w_ref), .resyncs(r_ref));
  // the next 80 PRBS7 bits (o[n] = o[n-7] ^ o[n-6], bit 0 the earliest)
  function automatic logic [79:0] next_word();
    logic [79:0] w;
    for (int i = 0; i < 80; i++) begin
      w[i] = lfsr[0] ^ lfsr[1];
      lfsr = {w[i], lfsr[6:1]};
    end
    return w;
  endfunction
  always @(posedge clk) begin
    if (rst_n) begin
      cyc <= cyc + 1;
      if (e_new > e_max) e_max <= e_new;
      if (w_new > w_max) w_max <= w_new;
      if (r_new > r_max) r_max <= r_new;
      s_ref_d <= s_ref;
      // in_sync is the sync register itself, one cycle after the reference's (rtl/beryl_prbs7chk.sv)
      if ({e_new, w_new, r_new, s_new} !== {e_ref, w_ref, r_ref, s_ref_d}) begin
        bad <= bad + 1;
        if (bad < 5) $display("MISMATCH %0d: errors %0d/%0d words %0d/%0d resyncs %0d/%0d sync %0d/%0d", cyc,
                              e_new, e_ref, w_new, w_ref, r_new, r_ref, s_new, s_ref);
      end
    end
  end
  // words every other cycle (as beryl_demux12 gives them), errors by the phase's mode, clears now and then
  always @(negedge clk) begin
    if (rst_n) begin
      valid = !valid;
      if (valid) begin
        logic [79:0] w;
        int k;
        w = next_word();
        case (mode)
          0: k = 0;                                          // clean
          1: k = ($urandom(seed) % 4 == 0) ? 20 : 0;         // bursts of 20 (sync kept: at most BAD_BITS)
          2: k = ($urandom(seed) % 3 == 0) ? 1 + $urandom(seed) % 80 : 0;   // any count: slips, resyncs
          default: k = 20;                                   // every word 20: carries across bytes fast
        endcase
        for (int j = 0; j < k; j++) w[$urandom(seed) % 80] ^= 1'b1;
        word = w;
        seed = seed + 1;
      end
      clear = mode != 3 && ($urandom(seed) % 5000 == 0);   // none while the counters carry
    end
  end
  initial begin
    #10 rst_n = 1;
    mode = 0; repeat (400) @(posedge clk);
    mode = 1; repeat (20000) @(posedge clk);
    mode = 3; repeat (CARRY_CYCLES) @(posedge clk);
    mode = 2; repeat (20000) @(posedge clk);
    mode = 0; repeat (2000) @(posedge clk);
    $display("END %0d %0d %0d %0d %0d", cyc, bad, e_max, w_max, r_max);
    $finish;
  end
endmodule
"""


def run(tmp_path, seed, carry_cycles):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    (tmp_path / "ref.sv").write_text(REFERENCE)
    (tmp_path / "tb.sv").write_text(TB.replace("CARRY_CYCLES", str(carry_cycles)).replace("SEED", str(seed)))
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", str(RTL / "beryl_prbs7chk.sv"), "ref.sv", "tb.sv"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    end = re.search(r"^END (\d+) (\d+) (\d+) (\d+) (\d+)$", done.stdout, re.M)
    assert end, done.stdout[-2000:]
    return [int(x) for x in end.groups()], done.stdout


@pytest.mark.parametrize("seed", [1, 2])
def test_the_pipelined_counts_equal_the_plain_sum_on_every_cycle(tmp_path, seed):
    # 3400 words of 20 errors (6800 cycles) carry the error counter past 2^16
    (cycles, bad, errors, words, resyncs), out = run(tmp_path, seed, 14000)
    assert bad == 0, out[-3000:]
    assert errors > 1 << 16 and words > 1 << 8 and resyncs > 0


def test_the_word_counter_crosses_its_second_byte(tmp_path):
    # 66,000 words of 20 errors: the word counter past 2^16 and the error counter past 2^20
    (cycles, bad, errors, words, resyncs), out = run(tmp_path, 3, 2 * 66000)
    assert bad == 0, out[-3000:]
    assert errors > 1 << 20 and words > 1 << 16


def test_a_wrong_count_is_caught(tmp_path):
    # the bench's own check: a copy of the checker whose count misses the second half of forty bits
    # (a deliberate test bug, applied to a copy here) must mismatch
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    text = (RTL / "beryl_prbs7chk.sv").read_text()
    bug = text.replace("assign sum = 7'(half1[0]) + 7'(half1[1]);", "assign sum = 7'(half1[0]);")
    assert bug != text
    (rtl / "beryl_prbs7chk.sv").write_text(bug)
    saved = globals()["RTL"]
    globals()["RTL"] = rtl
    try:
        (cycles, bad, errors, words, resyncs), out = run(tmp_path, 1, 2000)
    finally:
        globals()["RTL"] = saved
    assert bad > 0
