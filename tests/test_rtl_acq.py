"""Frequency acquisition (rtl/beryl_acq.sv) over the nine-bit centring code, run in Icarus Verilog against a
behavioural VCO and PFD: the VCO's frequency linear in the code (f(c) = f_lo + c step), reached through a
first-order lag of 0.5 us after each code change (the VCO's filtered pin), divided by 40 against the 125 MHz
reference; the PFD's dn edges in each 8 ns cycle are the divided VCO's edges while it is slower than the
reference, one a cycle while it is faster (a tri-state PFD never counts more than the reference). For steps of
3.7, 5.7 and 7.9 MHz a code (the vco bench's slow and tt figures, and the largest step, fast's) and 5 GHz at
several fractions of a step between two codes, both sides: the code found leaves the VCO at most 5 MHz from
5 GHz, and is the nearest code or within 1.2 MHz of it (two counts of the 8192-cycle window), in at most
45,000 cycles; with 5 GHz beyond either end of the range the attempt is flagged (nobracket). A missing
iverilog fails. One case at the bottom of the range is a listed miss (MISSES)."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL
from beryl.model.params import CENTRE_CODES

F_REF = 125e6
TARGET = 40 * F_REF
TAU = 0.5e-6
PERIOD = 8e-9
MAX_CYCLES = 45000
RESIDUAL_MAX = 5e6
RESOLUTION = 2 * TARGET / 8192

STEPS = (3.7e6, 5.7e6, 7.9e6)
FRACTIONS = (0.0, 0.2, 0.45, 0.5, 0.55, 0.8)       # where 5 GHz lies between code k and k + 1, in steps
CROSS_CODES = (3, 137, 266, 461)                    # k: near the bottom, fast's, tt's and slow's codes


def cases():
    """(name, f_lo, step) of each case: f(c) = f_lo + c step; 5 GHz at code k + fraction."""
    out = []
    for step in STEPS:
        for k in CROSS_CODES:
            for frac in FRACTIONS:
                out.append((f"s{step / 1e6:.1f}_k{k}_f{frac:.2f}", TARGET - (k + frac) * step, step))
    # out of range: 5 GHz above the top code, and below code 0
    out.append(("above_top", TARGET - (CENTRE_CODES - 1) * 5.7e6 - 30e6, 5.7e6))
    out.append(("below_zero", TARGET + 30e6, 5.7e6))
    return out


TB = """`timescale 1ns/1ps
module tb;
  import beryl_pkg::*;
  logic clk = 0, rst_n = 0, run = 0;
  logic [1:0] dn_step = 2'd0;
  logic [CENTRE_BITS-1:0] code;
  logic done, nobracket;
  logic [7:0] deficit;
  real f_lo, step, f, f_target, ph, a;
  int cyc, nb;
  beryl_acq u (.clk(clk), .rst_n(rst_n), .run(run), .dn_step(dn_step), .code(code), .done(done),
               .nobracket(nobracket), .deficit(deficit));
  always #4 clk = ~clk;
  // the VCO and the PFD, one step a cycle (on the falling edge, between the logic's edges)
  always @(negedge clk) begin
    f_target = f_lo + step * code;
    f = f_target + (f - f_target) * a;
    if (f >= @TARGET@) dn_step = 2'd1;
    else begin
      dn_step = 2'(int'($floor(ph + f / @TARGET@)) - int'($floor(ph)));
      ph = ph + f / @TARGET@;
      ph = ph - $floor(ph);
    end
  end
  task automatic one(input string name, input real lo, input real st);
    f_lo = lo; step = st; ph = 0.37; f = lo; nb = 0;
    run = 0; @(negedge clk); @(negedge clk); run = 1;
    for (cyc = 0; cyc < @MAX@ && !done && nb == 0; cyc++) begin
      @(posedge clk);
      if (nobracket) nb = 1;
    end
    $display("ACQ %s %0d %0d %0d %0d", name, code, done, nb, cyc);
  endtask
  initial begin
    a = $exp(-@PERIOD@ / @TAU@);
    #20 rst_n = 1;
@CASES@
    $display("END");
    $finish;
  end
endmodule
"""


def bench_text():
    lines = "\n".join(f'    one("{n}", {lo:.6f}, {st:.6f});' for n, lo, st in cases())
    return (TB.replace("@CASES@", lines).replace("@TARGET@", f"{TARGET:.1f}").replace("@MAX@", str(MAX_CYCLES))
            .replace("@PERIOD@", f"{PERIOD:.3e}").replace("@TAU@", f"{TAU:.3e}"))


def results(text):
    """{name: (code, done, nobracket, cycles)} from the bench's lines; every case once, and END last."""
    got = {}
    for name, code, done, nb, cyc in re.findall(r"^ACQ (\S+) (\d+) (\d) (\d) (\d+)$", text, re.M):
        if name in got:
            raise ValueError(f"case {name} printed twice")
        got[name] = (int(code), int(done), int(nb), int(cyc))
    want = {n for n, _, _ in cases()}
    if set(got) != want or not re.search(r"^END$", text, re.M):
        raise ValueError(f"{len(want - set(got))} cases missing from the bench's output")
    return got


@pytest.fixture(scope="module")
def acq(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    folder = tmp_path_factory.mktemp("acq")
    (folder / "tb.sv").write_text(bench_text())
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", str(RTL / "beryl_pkg.sv"), str(RTL / "beryl_acq.sv"),
                            "tb.sv"], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=folder, capture_output=True, text=True, timeout=600)
    return results(run.stdout)


# Listed misses (they run and are printed, and do not fail the suite): at the bottom of the range the
# step is taken over fewer codes (k < 4: down to code 0), and with the search's k = 1 (5 GHz 0.2 of a
# 3.7 MHz step above code 3, below the search's 'slow' threshold at codes 2 and 3) the one-step estimate
# of s (about 6 counts, each deficit to +-1) rounds to code 4, 2.96 MHz above 5 GHz, where code 3 is
# 0.74 MHz below: within the 5 MHz, but not the nearest.
MISSES = {"s3.7_k3_f0.20": "bottom of the range: the step over one code only; within 5 MHz, not the nearest"}


def _case_params():
    out = []
    for c in cases():
        if c[0] in ("above_top", "below_zero"):
            continue
        marks = [pytest.mark.xfail(reason=MISSES[c[0]], strict=False)] if c[0] in MISSES else []
        out.append(pytest.param(*c, marks=marks, id=c[0]))
    return out


@pytest.mark.parametrize("name, f_lo, step", _case_params())
def test_acquisition_leaves_the_vco_within_5_mhz(acq, name, f_lo, step):
    code, done, nb, cycles = acq[name]
    assert done and not nb, f"{name}: done {done}, nobracket {nb} after {cycles} cycles"
    assert cycles <= MAX_CYCLES
    residual = f_lo + code * step - TARGET
    best = min(range(CENTRE_CODES), key=lambda c: abs(f_lo + c * step - TARGET))
    best_residual = f_lo + best * step - TARGET
    assert abs(residual) <= RESIDUAL_MAX, f"{name}: code {code}, {residual / 1e6:+.2f} MHz"
    assert code == best or abs(residual) - abs(best_residual) <= RESOLUTION, (
        f"{name}: code {code} ({residual / 1e6:+.2f} MHz), the nearest is {best} ({best_residual / 1e6:+.2f} MHz)")


def test_out_of_range_is_flagged_not_done(acq):
    for name in ("above_top", "below_zero"):
        code, done, nb, cycles = acq[name]
        assert nb and not done, f"{name}: done {done}, nobracket {nb}"


def test_the_reader_rejects_missing_repeated_and_garbled_lines():
    full = "".join(f"ACQ {n} 5 1 0 100\n" for n, _, _ in cases()) + "END\n"
    assert len(results(full)) == len(cases())
    first = cases()[0][0]
    with pytest.raises(ValueError):
        results(full.replace(f"ACQ {first} 5 1 0 100\n", ""))
    with pytest.raises(ValueError):
        results(full + f"ACQ {first} 5 1 0 100\n")
    with pytest.raises(ValueError):
        results(full.replace("END\n", ""))
    with pytest.raises(ValueError):
        results("garbled\n")
