"""A grant of the shared reference loop that the lane did not ask for (rtl/beryl_seq.sv's header), run in
Icarus Verilog on one beryl_lanectl with grant driven by the bench (as the two-lane slice's arbiter drives it):

- in OFF (never started) and early in PWRUP (before its last count, req low) a grant pulse changes nothing:
  the state stays, PWRUP still ends waiting for the loop (req high, dividers held), and FLAGS[11] is set
  each time (a sticky flag, cleared by writing 1);
- a grant while the lane asks (at the end of PWRUP) is taken (PFDWAIT follows) and sets no flag;
- grant falling after the lane stops asking (a restart while it holds the loop, as the arbiter drops
  grant on the cycle after req falls) is no arrival: no flag;
- the single lane (beryl_logic, grant its loop's power controller's ready) never sets the flag.
A missing iverilog fails."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL, rtl_files

F_GRANT = 1 << 11                          # FLAGS[11] (rtl/beryl_regs.sv)
CTRL, STATUS, FLAGS = 0x01, 0x02, 0x03
S_OFF, S_PWRUP, S_PFDWAIT = 0, 1, 2

LANE_TB = """`timescale 1ns/1ps
module tb;
  import beryl_pkg::*;
  logic clk = 0, clk250 = 0, rst_n = 0, we = 0, re = 0, grant = 0;
  logic [4:0] addr = 0;
  logic [15:0] wdata = 0, rdata, value;
  logic calclk, en, rstdiv, half, idle, locked, q80_valid, req;
  logic [4:0] trim;
  logic [CENTRE_BITS-1:0] code;
  logic [1:0] icp;
  logic [79:0] q80;
  localparam logic [4:0] CTRL = 5'h01, STATUS = 5'h02, FLAGS = 5'h03;
  always #4 clk = ~clk;
  always #2 clk250 = ~clk250;
  beryl_lanectl #(.PWRUP_CYCLES(8)) u (
      .clk(clk), .rst_n(rst_n), .reg_addr(addr), .reg_wdata(wdata), .reg_we(we), .reg_re(re), .reg_rdata(rdata),
      .start_in(1'b0), .cmp(1'b0), .calclk(calclk), .trim(trim), .up(1'b0), .dn(1'b0), .code(code), .icp(icp),
      .en(en), .rstdiv(rstdiv), .half(half), .idle(idle), .locked(locked), .clk250(clk250), .q(40'd0),
      .q80(q80), .q80_valid(q80_valid), .grant(grant), .req(req));
  task automatic wr(input logic [4:0] a, input logic [15:0] d);
    @(negedge clk); addr = a; wdata = d; we = 1;
    @(negedge clk); we = 0;
  endtask
  task automatic rd(input logic [4:0] a, output logic [15:0] d);
    @(negedge clk); addr = a; re = 1;
    @(negedge clk); re = 0; d = rdata;
  endtask
  task automatic show(input string tag);
    logic [15:0] st, fl;
    rd(STATUS, st);
    rd(FLAGS, fl);
    $display("R %s %0d %0d %0d %0d", tag, st[3:0], req, rstdiv, fl);
  endtask
  initial begin
    #20 rst_n = 1;
    repeat (4) @(negedge clk);
    show("reset");
    grant = 1; repeat (3) @(negedge clk); grant = 0;        // in OFF
    show("off_grant");
    wr(FLAGS, 16'h0800);
    show("cleared");
    wr(CTRL, 16'h0001);                                      // start: PWRUP, 8 cycles
    grant = 1; @(negedge clk); grant = 0;                    // early in PWRUP: not asked for
    repeat (20) @(negedge clk);
    show("pwrup_wait");
    wr(FLAGS, 16'h0800);
    grant = 1; repeat (4) @(negedge clk);                    // asked for: taken
    show("granted");
    wr(CTRL, 16'h0001);                                      // restart while holding the loop
    @(negedge clk); grant = 0;                               // the arbiter's release, after req fell
    repeat (4) @(negedge clk);
    show("released");
    $display("END");
    $finish;
  end
endmodule
"""

LOGIC_TB = """`timescale 1ns/1ps
module tb;
  import beryl_pkg::*;
  logic clk = 0, clk250 = 0, rst_n = 0, we = 0, re = 0;
  logic [4:0] addr = 0;
  logic [15:0] wdata = 0, rdata;
  logic calclk, en, rstdiv, half, idle, locked, q80_valid, refoff, rstref;
  logic [4:0] trim;
  logic [CENTRE_BITS-1:0] code;
  logic [1:0] icp;
  logic [79:0] q80;
  always #4 clk = ~clk;
  always #2 clk250 = ~clk250;
  beryl_logic #(.PWRUP_CYCLES(8)) u (
      .clk(clk), .rst_n(rst_n), .reg_addr(addr), .reg_wdata(wdata), .reg_we(we), .reg_re(re), .reg_rdata(rdata),
      .cmp(1'b0), .calclk(calclk), .trim(trim), .up(1'b0), .dn(1'b0), .code(code), .icp(icp), .en(en),
      .rstdiv(rstdiv), .half(half), .idle(idle), .locked(locked), .refoff(refoff), .rstref(rstref),
      .clk250(clk250), .q(40'd0), .q80(q80), .q80_valid(q80_valid));
  initial begin
    #20 rst_n = 1;
    repeat (4) @(negedge clk);
    addr = 5'h01; wdata = 16'h0001; we = 1; @(negedge clk); we = 0;   // start
    repeat (40) @(negedge clk);
    addr = 5'h03; re = 1; @(negedge clk); re = 0;
    $display("F %0d", rdata);
    addr = 5'h02; re = 1; @(negedge clk); re = 0;
    $display("S %0d", rdata[3:0]);
    $display("END");
    $finish;
  end
endmodule
"""


def _run(tmp_path, text):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    (tmp_path / "tb.sv").write_text(text)
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", *map(str, rtl_files()), "tb.sv"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert re.search(r"^END$", run.stdout, re.M), run.stdout[-2000:]
    return run.stdout


def lane_rows(tmp_path):
    out = _run(tmp_path, LANE_TB)
    rows = {m[0]: tuple(int(x) for x in m[1:]) for m in re.findall(r"^R (\S+) (\d+) (\d+) (\d+) (\d+)$", out, re.M)}
    assert set(rows) == {"reset", "off_grant", "cleared", "pwrup_wait", "granted", "released"}, out[-2000:]
    return rows


def test_a_grant_not_asked_for_is_ignored_and_flagged(tmp_path):
    rows = lane_rows(tmp_path)
    # (state, req, rstdiv, FLAGS)
    assert rows["reset"] == (S_OFF, 0, 1, 0)
    state, req, _, flags = rows["off_grant"]
    assert state == S_OFF and req == 0 and flags & F_GRANT
    assert rows["cleared"][3] & F_GRANT == 0
    # the stray grant early in PWRUP did not let it through: it waits at PWRUP's end, asking, dividers held
    state, req, rstdiv, flags = rows["pwrup_wait"]
    assert (state, req, rstdiv) == (S_PWRUP, 1, 1) and flags & F_GRANT


def test_a_grant_asked_for_is_taken_without_a_flag(tmp_path):
    rows = lane_rows(tmp_path)
    state, req, rstdiv, flags = rows["granted"]
    assert state == S_PFDWAIT and req == 1 and rstdiv == 0 and flags & F_GRANT == 0
    # grant dropped after the lane stopped asking (restarted): no arrival, no flag
    state, req, _, flags = rows["released"]
    assert state == S_PWRUP and flags & F_GRANT == 0


def test_the_single_lane_never_flags_its_own_loop(tmp_path):
    out = _run(tmp_path, LOGIC_TB)
    flags = int(re.search(r"^F (\d+)$", out, re.M).group(1))
    state = int(re.search(r"^S (\d+)$", out, re.M).group(1))
    assert state == S_PFDWAIT                  # started, its loop powered up and granted (no PFD edges)
    assert flags & F_GRANT == 0


def test_the_flag_is_bit_11_of_the_register_map():
    # the map in rtl/beryl_regs.sv's header names FLAGS[11]; a renumbering there must come here too
    text = (RTL / "beryl_regs.sv").read_text()
    assert re.search(r"\[11\] a grant of the shared reference loop arrived while the lane was not", text)
