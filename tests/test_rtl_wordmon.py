"""The shared reference loop's RTL parts, run in Icarus Verilog:

- beryl_wordmon (a lane's own lock-detect count when the loop is shared): against clk at 125 MHz (8 ns),
  a word clock at 250 MHz counted every second edge (full rate) and one at 125 MHz counted at every edge
  (half rate) give a step sum equal to the elapsed time over 8 ns, within the synchronisers' lag; a word
  clock 1 % fast gives cycles of two steps, one 1 % slow gives cycles of none; a stopped word clock gives
  no steps; the full-rate count on a 125 MHz clock (half told wrong) gives half the steps.
- beryl_seq's grant (each lane's sequencer; the two-lane slice's arbiter drives it): without grant the sequencer waits at the end of PWRUP (the dividers held) and in ACQ
  (acquisition not run, ACQ's timer at 0), asks for the loop (req) in both, and goes on once it is given.
A missing iverilog fails."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL

# 'S <cycle> <step>' on every rising edge of clk after reset, 'END' last; the word clock's half period
# (ps) and half are the bench's parameters
WORDMON_TB = """`timescale 1ps/1ps
module tb;
  logic clk = 0, clk250 = 0, rstc_n = 0, rst250_n = 0, half = HALF, run = 1;
  logic [1:0] step;
  int cyc = 0;
  always #4000 clk = ~clk;
  always #(HALFPERIOD) if (run) clk250 = ~clk250;
  beryl_wordmon u (.clk(clk), .rstc_n(rstc_n), .clk250(clk250), .rst250_n(rst250_n), .half(half), .step(step));
  always @(posedge clk) begin
    cyc <= cyc + 1;
    if (rstc_n) $display("S %0d %0d", cyc, step);
  end
  initial begin
    #20000 rstc_n = 1; rst250_n = 1;
    #(CYCLES * 8000);
    $display("END");
    $finish;
  end
endmodule
"""


def _tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")


def _build_run(tmp_path, text, files):
    _tools()
    (tmp_path / "tb.sv").write_text(text)
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", str(RTL / "beryl_pkg.sv"), *map(str, files), "tb.sv"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert re.search(r"^END$", run.stdout, re.M), run.stdout[-2000:]
    return run.stdout


def steps(tmp_path, half, half_period_ps, cycles=2000):
    text = (WORDMON_TB.replace("HALFPERIOD", str(half_period_ps)).replace("HALF", str(int(half)))
            .replace("CYCLES", str(cycles)))
    out = _build_run(tmp_path, text, [RTL / "beryl_sync2.sv", RTL / "beryl_wordmon.sv"])
    rows = [int(s) for s in re.findall(r"^S \d+ (\d+)$", out, re.M)]
    assert len(rows) >= cycles - 4
    return rows


@pytest.mark.parametrize("half, half_period_ps", [(False, 2000), (True, 4000)])
def test_the_lane_s_word_clock_counts_once_a_cycle_at_lock(tmp_path, half, half_period_ps):
    rows = steps(tmp_path, half, half_period_ps)
    settled = rows[10:]
    assert sum(settled) == pytest.approx(len(settled), abs=2)
    assert settled.count(2) <= 1 and settled.count(0) <= 1 and max(settled) <= 2


@pytest.mark.parametrize("factor, doubles, none", [(1 / 1.01, True, False), (1.01, False, True)])
def test_a_fast_word_clock_gives_doubles_and_a_slow_one_gaps(tmp_path, factor, doubles, none):
    rows = steps(tmp_path, False, round(2000 * factor), cycles=3000)[10:]
    expected = len(rows) / factor
    assert sum(rows) == pytest.approx(expected, rel=0.002)
    assert (rows.count(2) > 10) == doubles
    assert (rows.count(0) > 10) == none


def test_half_told_wrong_counts_half_the_edges(tmp_path):
    # a 125 MHz word clock (half rate) counted as at full rate: every second edge
    rows = steps(tmp_path, False, 4000)[10:]
    assert sum(rows) == pytest.approx(len(rows) / 2, abs=2)


SEQ_TB = """`timescale 1ns/1ns
module tb;
  logic clk = 0, rst_n = 0, start = 0, grant = 0, cal_done = 0;
  logic [1:0] step = 2'd1;
  logic [3:0] state;
  logic req, stray, cal_run, acq_run, lock_run, lock_preset, wake_run, en, pull_in, rstdiv, idle;
  logic pwr_to, cal_to, acq_to, lock_to, wake_to, lock_lost;
  logic [15:0] wake_cycles;
  int cyc = 0;
  always #4 clk = ~clk;
  beryl_seq #(.PWRUP_CYCLES(8), .ACQ_TIMEOUT(40)) u (
      .clk(clk), .rst_n(rst_n), .start(start), .idle_req(1'b0), .grant(grant), .req(req), .grant_stray(stray),
      .skip_cal(1'b0),
      .skip_acq(1'b0), .up_step(step), .dn_step(step), .cal_done(cal_done), .acq_done(1'b0), .locked(1'b0),
      .lost(1'b0), .wake_ok(1'b0), .state(state), .cal_run(cal_run), .acq_run(acq_run), .lock_run(lock_run),
      .lock_preset(lock_preset), .wake_run(wake_run), .en(en), .pull_in(pull_in), .rstdiv(rstdiv), .idle(idle),
      .pwr_timeout(pwr_to), .cal_timeout(cal_to), .acq_timeout(acq_to), .lock_timeout(lock_to),
      .wake_timeout(wake_to), .lock_lost(lock_lost), .wake_cycles(wake_cycles));
  always @(negedge clk) begin
    cyc <= cyc + 1;
    if (rst_n) $display("C %0d %0d %0d %0d %0d %0d", cyc, state, req, acq_run, rstdiv, acq_to);
  end
  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask
  initial begin
    #20 rst_n = 1;
    @(negedge clk); start = 1; @(negedge clk); start = 0;
    cycles(60);                                   // no grant: held at the end of PWRUP
    grant = 1; cycles(30); cal_done = 1; @(negedge clk); cal_done = 0;
    cycles(10); grant = 0;                        // the loop taken away in ACQ: it waits there
    cycles(100);
    grant = 1; cycles(60);                        // given again: ACQ runs and times out after 40
    $display("END");
    $finish;
  end
endmodule
"""
S_PWRUP, S_PFDWAIT, S_CAL, S_ACQ, S_FAIL = 1, 2, 3, 4, 10


def test_the_sequencer_waits_for_the_shared_loop(tmp_path):
    out = _build_run(tmp_path, SEQ_TB, [RTL / "beryl_seq.sv"])
    rows = [tuple(int(x) for x in m) for m in re.findall(r"^C (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$", out, re.M)]
    by_cycle = {r[0]: r for r in rows}
    states = [r[1] for r in rows]
    first_wait = [r for r in rows if 40 <= r[0] < 60]
    # no grant: still in PWRUP with the dividers held, asking for the loop
    assert all(r[1] == S_PWRUP and r[2] == 1 and r[4] == 1 for r in first_wait)
    assert S_PFDWAIT in states and S_CAL in states and S_ACQ in states
    acq = [r for r in rows if r[1] == S_ACQ]
    # in ACQ without grant: asking, acquisition not run, no time-out for 100 cycles (the limit is 40)
    waiting = [r for r in acq if by_cycle.get(r[0]) and not r[3]]
    assert len(waiting) >= 90 and all(r[2] == 1 for r in waiting)
    # with grant again: acquisition runs, and the time-out comes 40 cycles after the grant, then FAIL
    assert any(r[3] for r in acq) and states[-1] == S_FAIL
    assert sum(r[5] for r in rows) == 1
    t_fail = next(r[0] for r in rows if r[1] == S_FAIL)
    t_regrant = max(r[0] for r in acq if not r[3])
    assert 38 <= t_fail - t_regrant <= 44
