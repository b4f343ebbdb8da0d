"""The pump's pull-in gear (rtl/beryl_seq.sv's pull_in into rtl/beryl_icp.sv), run in Icarus Verilog: the
sequencer and the pump-code block wired as in beryl_logic, driven through a cold start, idle and wake, a
lost lock and re-acquisition, a lock time-out and a wake time-out. On every clock cycle the pump code must
be the largest (3) in LOCK and WAKELOCK and the mode's table code (beryl.model.icp.icp_code) everywhere
else, data included, in both modes; en must be high in LOCK, DATA and WAKELOCK. A missing iverilog fails."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL
from beryl.model.icp import PULL_IN_CODE, icp_code

S_LOCK, S_DATA, S_WAKELOCK, S_ACQ, S_FAIL, S_IDLE = 5, 6, 9, 4, 10, 7
CENTRE = 178         # the fast corner's centring code in the model bench (nine-bit DAC): table code 0 at full
                     # rate, 2 at half speed, both below the gear's 3 (tt's band takes 3 at half speed, where
                     # a gear left on in data would not show)

# The bench prints 'C <cycle> <state> <en> <pull_in> <icp>' on every negative clock edge, and 'END' last.
TB = """`timescale 1ns/1ns
module tb;
  logic clk = 0, rst_n = 0;
  logic start = 0, idle_req = 0, cal_done = 0, acq_done = 0, locked = 0, lost = 0, wake_ok = 0;
  logic half = HALF;
  logic [1:0] up_step = 2'd1, dn_step = 2'd1;
  logic [3:0] state;
  logic cal_run, acq_run, lock_run, lock_preset, wake_run, en, pull_in, rstdiv, idle;
  logic pwr_to, cal_to, acq_to, lock_to, wake_to, lock_lost;
  logic [15:0] wake_cycles;
  logic [1:0] icp;
  int cyc = 0;
  always #4 clk = ~clk;
  beryl_seq #(.PWRUP_CYCLES(8), .LOCK_TIMEOUT(64), .WAKE_SETTLE(4), .WAKE_PULL(4), .WAKE_TIMEOUT(32)) u (
      .clk(clk), .rst_n(rst_n), .start(start), .idle_req(idle_req), .grant(1'b1), .req(), .grant_stray(),
      .skip_cal(1'b0), .skip_acq(1'b0),
      .up_step(up_step), .dn_step(dn_step), .cal_done(cal_done), .acq_done(acq_done), .locked(locked),
      .lost(lost), .wake_ok(wake_ok), .state(state), .cal_run(cal_run), .acq_run(acq_run),
      .lock_run(lock_run), .lock_preset(lock_preset), .wake_run(wake_run), .en(en), .pull_in(pull_in),
      .rstdiv(rstdiv), .idle(idle), .pwr_timeout(pwr_to), .cal_timeout(cal_to), .acq_timeout(acq_to),
      .lock_timeout(lock_to), .wake_timeout(wake_to), .lock_lost(lock_lost), .wake_cycles(wake_cycles));
  logic [beryl_pkg::CENTRE_BITS-1:0] centre = @CENTRE@;
  beryl_icp ui (.centre(centre), .half(half), .pull_in(pull_in), .icp(icp));
  always @(negedge clk) begin
    cyc <= cyc + 1;
    if (rst_n) $display("C %0d %0d %0d %0d %0d", cyc, state, en, pull_in, icp);
  end
  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask
  task automatic pulse_start();
    @(negedge clk); start = 1; @(negedge clk); start = 0;
  endtask
  task automatic to_lock();                 // from ACQ: acquisition done
    cycles(5); acq_done = 1; @(negedge clk); acq_done = 0;
  endtask
  task automatic cold_to_lock();            // a start through power-up, the PFD wait and calibration
    pulse_start();
    cycles(30); cal_done = 1; @(negedge clk); cal_done = 0;
    to_lock();
  endtask
  initial begin
    #20 rst_n = 1;
    // a cold start: LOCK for 20 cycles, then lock detect locks: DATA
    cold_to_lock(); cycles(20); locked = 1; cycles(20);
    // idle and a good wake: WAKELOCK for 10 cycles, then the wake window is good: DATA
    idle_req = 1; cycles(10); idle_req = 0; cycles(14); wake_ok = 1; @(negedge clk); wake_ok = 0; cycles(20);
    // a lost lock: ACQ, then LOCK again and DATA
    lost = 1; @(negedge clk); lost = 0; locked = 0; to_lock(); cycles(20); locked = 1; cycles(20);
    // a wake that never sees a good window: the wake time-out falls back to ACQ, then LOCK and DATA
    idle_req = 1; cycles(10); idle_req = 0; locked = 0; cycles(60); to_lock(); cycles(10); locked = 1; cycles(20);
    // a lock that never comes: the lock time-out, FAIL
    locked = 0; cold_to_lock(); cycles(90);
    $display("END");
    $finish;
  end
endmodule
"""


def trace(text):
    """[(cycle, state, en, pull_in, icp)] from the bench's lines; it must have ended ('END') and printed cycles
    in order with none missing."""
    rows = [tuple(int(x) for x in m) for m in re.findall(r"^C (\d+) (\d+) (\d+) (\d+) (\d+)$", text, re.M)]
    if not rows or not re.search(r"^END$", text, re.M):
        raise ValueError("the bench printed no cycles or did not end")
    if [r[0] for r in rows] != list(range(rows[0][0], rows[0][0] + len(rows))):
        raise ValueError("the bench's cycles are not consecutive")
    return rows


def run_bench(tmp_path, half):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    (tmp_path / "tb.sv").write_text(TB.replace("HALF", str(int(half))).replace("@CENTRE@", str(CENTRE)))
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", str(RTL / "beryl_pkg.sv"), "tb.sv",
                            str(RTL / "beryl_seq.sv"), str(RTL / "beryl_icp.sv")], cwd=tmp_path,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return trace(run.stdout)


def wrong_cycles(rows, half):
    """The cycles whose pump code or en breaks the gear's rule: [(cycle, state, en, pull_in, icp, wanted icp)]."""
    table = icp_code(CENTRE, half)
    bad = []
    for cycle, state, en, pull_in, icp in rows:
        gear = state in (S_LOCK, S_WAKELOCK)
        want = PULL_IN_CODE if gear else table
        if icp != want or pull_in != gear or en != (state in (S_LOCK, S_DATA, S_WAKELOCK)):
            bad.append((cycle, state, en, pull_in, icp, want))
    return bad


@pytest.mark.parametrize("half", [False, True])
def test_gear_is_the_largest_code_in_lock_and_wakelock_and_the_table_code_elsewhere(tmp_path, half):
    rows = run_bench(tmp_path, half)
    bad = wrong_cycles(rows, half)
    assert not bad, f"(cycle, state, en, pull_in, icp, wanted): {bad[:6]}"
    states = [r[1] for r in rows]
    # the scenario went where it should: every kind of pull-in and what follows it
    for s in (S_LOCK, S_DATA, S_IDLE, S_WAKELOCK, S_ACQ, S_FAIL):
        assert s in states, f"state {s} never reached"
    # LOCK entered four times (cold start, after the lost lock, after the wake fallback, the failing
    # start), WAKELOCK twice; FAIL last
    entered = [b for a, b in zip(states, states[1:]) if a != b]
    assert entered.count(S_LOCK) == 4 and entered.count(S_WAKELOCK) == 2, entered
    assert states[-1] == S_FAIL
    # in data, the table code of the mode, which differs from the gear's (so a gear left on is seen)
    data_codes = {r[4] for r in rows if r[1] == S_DATA}
    assert data_codes == {icp_code(CENTRE, half)} and PULL_IN_CODE not in data_codes


def test_rule_check_catches_a_gear_left_on_in_data_and_one_missing_in_wakelock():
    # a gear still on for the first cycle of data, and one off in WAKELOCK: both are seen
    rows = [(0, S_LOCK, 1, 1, 3), (1, S_DATA, 1, 1, 3), (2, S_DATA, 1, 0, 0), (3, S_WAKELOCK, 1, 0, 0)]
    assert [r[0] for r in wrong_cycles(rows, False)] == [1, 3]
    # at half speed the table code at CENTRE is 2: a 0 in data is wrong there, right at full rate
    rows = [(0, S_DATA, 1, 0, 0)]
    assert wrong_cycles(rows, False) == [] and len(wrong_cycles(rows, True)) == 1


def test_trace_reader_rejects_missing_garbled_and_unfinished_output():
    good = "C 0 1 0 0 0\nC 1 1 0 0 0\nEND\n"
    assert len(trace(good)) == 2
    with pytest.raises(ValueError):
        trace("C 0 1 0 0 0\nC 2 1 0 0 0\nEND\n")      # a cycle missing
    with pytest.raises(ValueError):
        trace("C 0 1 0 0 0\n")                        # no END
    with pytest.raises(ValueError):
        trace("garbled\nEND\n")
