"""Lock detect (rtl/beryl_lockdet.sv) at both of its uses in beryl_logic, run in Icarus Verilog on known
PFD step patterns: the wake path's short confirmation (WIN 128, TOL 1, GOOD 1) and the normal lock
detect (WIN 2048, TOL 1, GOOD 2, BAD 2) with its preset from the wake path. A missing iverilog fails."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL

# Each scenario: the detector enabled at a negative clock edge with dn steps per cycle from a pattern;
# the bench prints 'EV <scenario> <locked|lost> <value> <cycles since enable>' at each change.
TB = """`timescale 1ns/1ns
module tb;
  logic clk = 0, rst_n = 0;
  logic en_w = 0, en_n = 0, preset = 0;
  logic [1:0] dn = 2'd1;
  logic locked_w, lost_w, locked_n, lost_n;
  logic [7:0] ss_w, fs_w, ss_n, fs_n;
  int cyc = 0, scen = 0;
  always #4 clk = ~clk;
  always @(posedge clk) cyc <= cyc + 1;
  beryl_lockdet #(.WIN(128), .TOL(1), .GOOD(1), .BAD(1)) uw (
      .clk(clk), .rst_n(rst_n), .enable(en_w), .preset(1'b0), .dn_step(dn), .locked(locked_w), .lost(lost_w),
      .slow_slips(ss_w), .fast_slips(fs_w));
  beryl_lockdet un (
      .clk(clk), .rst_n(rst_n), .enable(en_n), .preset(preset), .dn_step(dn), .locked(locked_n), .lost(lost_n),
      .slow_slips(ss_n), .fast_slips(fs_n));
  int t0 = 0;
  logic lw_d = 0, ln_d = 0, xw_d = 0, xn_d = 0;
  always @(negedge clk) begin
    if (locked_w != lw_d) $display("EV %0d locked_w %0d %0d", scen, locked_w, cyc - t0);
    if (locked_n != ln_d) $display("EV %0d locked_n %0d %0d", scen, locked_n, cyc - t0);
    if (lost_w && !xw_d) $display("EV %0d lost_w 1 %0d", scen, cyc - t0);
    if (lost_n && !xn_d) $display("EV %0d lost_n 1 %0d", scen, cyc - t0);
    lw_d <= locked_w; ln_d <= locked_n; xw_d <= lost_w; xn_d <= lost_n;
  end
  // dn steps for the coming cycle: 1, but 0 (a slow slip) or 2 (a fast one) at the listed cycles
  task automatic run(input int n, input int slow_a, input int slow_b, input int fast_a, input int fast_b);
    for (int k = 0; k < n; k++) begin
      @(negedge clk);
      dn = (k == slow_a || k == slow_b) ? 2'd0 : (k == fast_a || k == fast_b) ? 2'd2 : 2'd1;
    end
  endtask
  task automatic begin_scen(input int s, input logic w, input logic nrm);
    @(negedge clk);
    en_w = 0; en_n = 0; dn = 2'd1;
    @(negedge clk);
    @(negedge clk);
    scen = s; t0 = cyc; en_w = w; en_n = nrm;
  endtask
  initial begin
    #20 rst_n = 1;
    // 1: the wake window, no slip: locked after one window of 128
    begin_scen(1, 1, 0); run(300, -1, -1, -1, -1);
    // 2: one slow slip in the first window: still good
    begin_scen(2, 1, 0); run(300, 50, -1, -1, -1);
    // 3: two slow slips in the first window: bad, the second window locks
    begin_scen(3, 1, 0); run(400, 20, 90, -1, -1);
    // 4: two fast slips (a cycle of 2 and one of 0 each) in the first window: bad, the second locks
    begin_scen(4, 1, 0); run(400, 31, 71, 30, 70);
    // 5: the normal detector preset to locked: locked at once, kept through clean windows, and
    //    dropped after two bad windows (3 slow slips each: at 5000..5002 and 7100..7102 cycles)
    begin_scen(5, 0, 1);
    preset = 1; @(negedge clk); preset = 0;
    for (int k = 0; k < 10000; k++) begin
      dn = ((k >= 5000 && k < 5003) || (k >= 7100 && k < 7103)) ? 2'd0 : 2'd1;
      @(negedge clk);
    end
    // 6: the normal detector without preset: locked after two good windows (4096 cycles)
    begin_scen(6, 0, 1); run(4300, -1, -1, -1, -1);
    $finish;
  end
endmodule
"""


def events(text):
    """[(scenario, name, value, cycles)] from the bench's lines; a bench that printed none is an error."""
    got = [(int(s), n, int(v), int(c)) for s, n, v, c in re.findall(r"^EV (\d+) (\w+) (\d+) (-?\d+)$", text, re.M)]
    if not got:
        raise ValueError("the bench printed no event")
    return got


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    folder = tmp_path_factory.mktemp("lockdet")
    (folder / "tb.sv").write_text(TB)
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", "tb.sv", str(RTL / "beryl_lockdet.sv")], cwd=folder,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return events(run.stdout)


def first(trace, scen, name, value=1):
    hits = [c for s, n, v, c in trace if s == scen and n == name and v == value]
    return hits[0] if hits else None


def test_wake_window_locks_after_one_clean_window(trace):
    # enabled at cycle 0 (a negative edge): the window is the next 128 rising edges, locked shows after
    # the last of them
    assert first(trace, 1, "locked_w") == 128
    assert first(trace, 2, "locked_w") == 128           # one slip is within TOL


def test_wake_window_rejects_two_slips_either_way(trace):
    assert first(trace, 3, "locked_w") == 256           # two slow slips: the first window is bad
    assert first(trace, 4, "locked_w") == 256           # two fast slips (doubles): bad too
    assert first(trace, 1, "lost_w") is None


def test_preset_hands_the_normal_detector_a_lock_that_bad_windows_drop(trace):
    assert first(trace, 5, "locked_n") == 1             # the cycle after the preset pulse
    # windows of 2048 from the preset (cycle 1): bad ones hold 5000..5002 (window 3) and 7100..7102
    # (window 4); lock falls and lost pulses at the end of window 4, 1 + 4 x 2048
    assert first(trace, 5, "locked_n", 0) == 1 + 4 * 2048
    assert first(trace, 5, "lost_n") == 1 + 4 * 2048


def test_normal_detector_without_preset_needs_two_windows(trace):
    assert first(trace, 6, "locked_n") == 2 * 2048
    assert first(trace, 6, "locked_w") is None           # the wake detector was not enabled


def test_event_reader_rejects_a_silent_bench():
    with pytest.raises(ValueError):
        events("garbled\n")
    assert events("EV 1 locked_w 1 128\n") == [(1, "locked_w", 1, 128)]
