"""The reference loop's power controller (rtl/beryl_refpwr.sv) and the mode change refused while the loop is
acquired (rtl/beryl_regs.sv's FLAGS[12]), run in Icarus Verilog:

- beryl_refpwr at its defaults (REF_WAKE 8, REF_RUN 8): out of reset refoff, rstref high and ready low; req
  rising: refoff falls on the next edge, rstref exactly 8 cycles after refoff, ready exactly 8 after rstref;
  req held through the power-up stays served (ready stays high while req does); req falling: all three back
  on the next edge, together; req dropped during the power-up and raised again starts the wait from the
  beginning (rstref never falls early), and with other parameters (REF_WAKE 3, REF_RUN 2) the counts follow;
- beryl_regs: a write of CTRL that changes half while the sequencer is in PFDWAIT, CAL, ACQ or LOCK (states 2
  to 5) is refused (half kept) and sets FLAGS[12], sticky until a written 1; the write's other bits are
  taken; the same write in OFF, PWRUP, DATA, IDLE, WAKE, WAKELOCK, FAIL (0, 1, 6 to 10) is taken with no
  flag; a write that keeps half is never flagged; a write that also starts the lane is taken whole.
A missing iverilog fails."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL

F_MODE = 1 << 12

REFPWR_TB = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, req = 0;
  logic refoff, rstref, ready;
  int cyc = 0;
  always #4 clk = ~clk;
  beryl_refpwr #(.REF_WAKE(WAKE), .REF_RUN(RUN)) u (.clk(clk), .rst_n(rst_n), .req(req), .refoff(refoff),
      .rstref(rstref), .ready(ready));
  always @(posedge clk) begin
    cyc <= cyc + 1;
    #1 $display("C %0d %0d %0d %0d %0d", cyc, req, refoff, rstref, ready);
  end
  initial begin
    #10 rst_n = 1;
    repeat (5) @(negedge clk);
    req = 1; repeat (40) @(negedge clk);          // powered up and held
    req = 0; repeat (5) @(negedge clk);           // off
    req = 1; repeat (5) @(negedge clk);           // dropped during the power-up ...
    req = 0; @(negedge clk);
    req = 1; repeat (40) @(negedge clk);          // ... and asked again: the whole wait again
    $display("END");
    $finish;
  end
endmodule
"""

REGS_TB = """`timescale 1ns/1ps
module tb;
  import beryl_pkg::*;
  logic clk = 0, rst_n = 0, we = 0, re = 0;
  logic [4:0] addr = 0;
  logic [15:0] wdata = 0, rdata, fl, ct;
  logic [3:0] state = 0;
  logic start, half, idle_req, ovr_trim, ovr_code, ovr_icp, prbs_clear;
  logic [4:0] trim_ovr;
  logic [CENTRE_BITS-1:0] code_ovr;
  logic [1:0] icp_ovr;
  always #4 clk = ~clk;
  beryl_regs u (.clk(clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
      .start_in(1'b0), .start(start), .half(half), .idle_req(idle_req), .ovr_trim(ovr_trim), .ovr_code(ovr_code),
      .ovr_icp(ovr_icp), .prbs_clear(prbs_clear), .trim_ovr(trim_ovr), .code_ovr(code_ovr), .icp_ovr(icp_ovr),
      .state(state), .locked(1'b0), .cal_done(1'b0), .acq_done(1'b0), .en(1'b0), .prbs_sync(1'b0), .rstdiv(1'b0),
      .idle(1'b0), .trim(5'd0), .code('0), .icp(2'd0), .slow_slips(8'd0), .fast_slips(8'd0),
      .wake_slow_slips(8'd0), .wake_fast_slips(8'd0), .acq_deficit(8'd0), .wake_cycles(16'd0),
      .prbs_errors(32'd0), .prbs_words(32'd0), .prbs_resyncs(8'd0), .ev_pwr_timeout(1'b0), .ev_cal_timeout(1'b0),
      .ev_acq_timeout(1'b0), .ev_lock_timeout(1'b0), .ev_wake_timeout(1'b0), .ev_lock_lost(1'b0),
      .ev_cal_nobracket(1'b0), .ev_acq_nobracket(1'b0), .ev_grant_stray(1'b0));
  task automatic wr(input logic [4:0] a, input logic [15:0] d);
    @(negedge clk); addr = a; wdata = d; we = 1;
    @(negedge clk); we = 0;
  endtask
  task automatic rd(input logic [4:0] a, output logic [15:0] d);
    @(negedge clk); addr = a; re = 1;
    @(negedge clk); re = 0; d = rdata;
  endtask
  // in each state: half set to 0, flags cleared, then a write of half = 1 with the idle bit (its other bit)
  task automatic try(input logic [3:0] s, input logic [15:0] value);
    state = 0;
    wr(5'h01, 16'h0000);
    wr(5'h03, 16'h1FFF);
    state = s;
    wr(5'h01, value);
    rd(5'h03, fl);
    rd(5'h01, ct);
    $display("R %0d %0d %0d %0d %0d", s, value, half, ct, fl);
  endtask
  initial begin
    #10 rst_n = 1;
    repeat (3) @(negedge clk);
    for (int s = 0; s <= 10; s++) try(s[3:0], 16'h0006);      // half and idle
    try(4'd4, 16'h0004);                                      // idle alone in ACQ: half kept, no change asked
    try(4'd4, 16'h0007);                                      // with start in ACQ: a restart, taken whole
    // half = 1 in DATA, then a write of half = 0 in LOCK: refused, half stays 1; the flag stays until cleared
    state = 6; wr(5'h01, 16'h0002);
    wr(5'h03, 16'h1FFF);
    state = 5; wr(5'h01, 16'h0000);
    state = 6; wr(5'h01, 16'h0002);
    rd(5'h03, fl);
    $display("K %0d %0d", half, fl);
    wr(5'h03, 16'h1000);
    rd(5'h03, fl);
    $display("K %0d %0d", half, fl);
    $display("END");
    $finish;
  end
endmodule
"""


def _run(tmp_path, text, files, defines=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    (tmp_path / "tb.sv").write_text(text)
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", *defines, *map(str, files), "tb.sv"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert re.search(r"^END$", run.stdout, re.M), run.stdout[-2000:]
    return run.stdout


def refpwr_rows(tmp_path, wake, run):
    text = REFPWR_TB.replace("WAKE)", f"{wake})").replace("RUN)", f"{run})")
    out = _run(tmp_path, text, [RTL / "beryl_refpwr.sv"])
    return [tuple(int(x) for x in m) for m in re.findall(r"^C (\d+) (\d+) (\d+) (\d+) (\d+)$", out, re.M)]


def edges(rows, column, value):
    """Cycles at which the column (1 req, 2 refoff, 3 rstref, 4 ready) changes to value."""
    return [rows[i][0] for i in range(1, len(rows)) if rows[i][column] == value and rows[i - 1][column] != value]


@pytest.mark.parametrize("wake,run", [(8, 8), (3, 2)])
def test_the_power_up_order_and_counts(tmp_path, wake, run):
    rows = refpwr_rows(tmp_path, wake, run)
    assert rows and rows[0][2:] == (1, 1, 0)               # out of reset: off, held, not ready
    req_up, off_down, rst_down, ready_up = (edges(rows, 1, 1), edges(rows, 2, 0), edges(rows, 3, 0),
                                            edges(rows, 4, 1))
    assert len(req_up) == 3 and len(off_down) == 3
    # each request: refoff falls on the first edge that sees it (each row is just after its edge)
    assert [o - r for r, o in zip(req_up, off_down)] == [0, 0, 0]
    # each request held long enough powers up: rstref wake cycles after refoff, ready run cycles after
    # rstref; the one dropped after 5 cycles only where those counts fit in it (REF_WAKE 3, REF_RUN 2)
    req_down = edges(rows, 1, 0) + [rows[-1][0] + 1]
    held = [d - u for u, d in zip(req_up, req_down)]
    assert held[0] == 40 and held[1] == 5
    assert rst_down == [o + wake for o, h in zip(off_down, held) if h > wake]
    assert ready_up == [o + wake + run for o, h in zip(off_down, held) if h > wake + run]
    # never rstref low with refoff high, never ready with rstref high
    assert all(not (r[2] == 1 and r[3] == 0) for r in rows)
    assert all(not (r[4] == 1 and r[3] == 1) for r in rows)


def test_a_held_request_stays_served_and_a_drop_turns_all_off(tmp_path):
    rows = refpwr_rows(tmp_path, 8, 8)
    ready_up = edges(rows, 4, 1)[0]
    req_down = edges(rows, 1, 0)[0]
    assert all(r[4] == 1 for r in rows if ready_up <= r[0] < req_down)
    after = next(r for r in rows if r[0] == req_down)
    assert after[2:] == (1, 1, 0)
    # the request dropped during the power-up: rstref and ready never came
    second_up, third_up = edges(rows, 1, 1)[1:3]
    assert all(r[3] == 1 and r[4] == 0 for r in rows if second_up <= r[0] <= third_up)


def test_a_mode_change_while_the_loop_is_acquired_is_refused(tmp_path):
    out = _run(tmp_path, REGS_TB, [RTL / "beryl_pkg.sv", RTL / "beryl_regs.sv"])
    rows = {}
    for m in re.findall(r"^R (\d+) (\d+) (\d+) (\d+) (\d+)$", out, re.M):
        s, value, half, ctrl, flags = (int(x) for x in m)
        rows[(s, value)] = (half, ctrl, flags)
    assert len(rows) == 13, out[-2000:]
    for s in range(11):
        half, ctrl, flags = rows[(s, 6)]
        if 2 <= s <= 5:                                    # PFDWAIT, CAL, ACQ, LOCK: refused, flagged
            assert (half, ctrl & 0x6, flags) == (0, 0x4, F_MODE), (s, half, ctrl, flags)
        else:
            assert (half, ctrl & 0x6, flags) == (1, 0x6, 0), (s, half, ctrl, flags)
    assert rows[(4, 4)] == (0, 0x4, 0)                     # no mode change asked: no flag
    half, ctrl, flags = rows[(4, 7)]                       # with start: a restart, taken
    assert half == 1 and flags == 0
    kept = [tuple(int(x) for x in m) for m in re.findall(r"^K (\d+) (\d+)$", out, re.M)]
    # half = 1 kept through the refused write in LOCK; the flag sticky, then cleared by a written 1
    assert kept == [(1, F_MODE), (1, 0)]


def test_the_flag_is_bit_12_of_the_register_map():
    text = (RTL / "beryl_regs.sv").read_text()
    assert re.search(r"\[12\] a mode change refused", text)
