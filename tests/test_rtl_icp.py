"""The pump code per mode in RTL (rtl/beryl_icp.sv) is the rule's table (beryl.model.icp.icp_code),
at every centring code and in both modes with the pull-in gear off, and the largest code (3) at every
centring code and in both modes with it on; run in Icarus Verilog. A missing iverilog fails. The
centring code's width in the RTL (rtl/beryl_pkg.sv's CENTRE_BITS) is the Python side's
(beryl.model.params.CENTRE_BITS)."""

import re
import shutil
import subprocess

import pytest

from beryl.logic.logicsim import RTL
from beryl.model.icp import CENTRE_CODES, icp_code
from beryl.model.params import CENTRE_BITS

# the bench loops over the codes the RTL's own width gives (beryl_pkg), so a narrower RTL shows as codes
# missing from its output
TB = """`timescale 1ns/1ns
module tb;
  import beryl_pkg::*;
  logic [CENTRE_BITS-1:0] c; logic h; logic p; logic [1:0] icp;
  beryl_icp u (.centre(c), .half(h), .pull_in(p), .icp(icp));
  initial begin
    $display("BITS %0d", CENTRE_BITS);
    for (int pp = 0; pp < 2; pp++)
      for (int hh = 0; hh < 2; hh++)
        for (int cc = 0; cc < (1 << CENTRE_BITS); cc++) begin
          c = cc; h = hh; p = pp; #1 $display("ICP %0d %0d %0d %0d", cc, hh, pp, icp);
        end
    $finish;
  end
endmodule
"""


def table(text):
    """{(code, half, pull_in): icp} from the bench's lines; every code, mode and gear must be there once."""
    got = {}
    for code, half, pull_in, icp in re.findall(r"^ICP (\d+) (\d+) (\d+) (\d+)$", text, re.M):
        key = (int(code), bool(int(half)), bool(int(pull_in)))
        if key in got:
            raise ValueError(f"code {key} printed twice")
        got[key] = int(icp)
    want = {(c, h, p) for c in range(CENTRE_CODES) for h in (False, True) for p in (False, True)}
    if set(got) != want:
        raise ValueError(f"{len(want - set(got))} codes missing from the bench's output")
    return got


def test_rtl_pump_code_is_the_rule_at_every_code_and_mode(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the test can't run")
    (tmp_path / "tb.sv").write_text(TB)
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", str(RTL / "beryl_pkg.sv"), "tb.sv",
                            str(RTL / "beryl_icp.sv")], cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert re.search(r"^BITS (\d+)$", run.stdout, re.M).group(1) == str(CENTRE_BITS)
    got = table(run.stdout)
    wrong = [(c, h, v, icp_code(c, h)) for (c, h, p), v in got.items() if not p and v != icp_code(c, h)]
    assert not wrong, f"gear off, (code, half, RTL, rule): {wrong[:8]}"
    # the gear: the largest code at every centring code and in both modes, whatever the table says
    wrong = [(c, h, v) for (c, h, p), v in got.items() if p and v != 3]
    assert not wrong, f"gear on, (code, half, RTL) not 3: {wrong[:8]}"


def test_table_reader_rejects_missing_and_repeated_lines():
    full = "".join(f"ICP {c} {h} {p} 0\n" for p in (0, 1) for h in (0, 1) for c in range(CENTRE_CODES))
    assert len(table(full)) == 4 * CENTRE_CODES
    with pytest.raises(ValueError):
        table(full.replace(f"ICP {CENTRE_CODES - 1} 1 1 0\n", ""))
    with pytest.raises(ValueError):
        table(full + "ICP 5 0 1 0\n")
    with pytest.raises(ValueError):
        table("garbled\n")


def package_bits(text):
    """CENTRE_BITS as rtl/beryl_pkg.sv defines it; a file without exactly one definition is an error."""
    found = re.findall(r"^\s*localparam\s+int\s+CENTRE_BITS\s*=\s*(\d+)\s*;", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of CENTRE_BITS")
    return int(found[0])


def test_the_rtl_width_is_the_python_one():
    assert package_bits((RTL / "beryl_pkg.sv").read_text()) == CENTRE_BITS
    assert CENTRE_CODES == 2 ** CENTRE_BITS
    # the reader itself: a known value, none, two, a garbled line
    assert package_bits("package p;\n  localparam int CENTRE_BITS = 7;\nendpackage\n") == 7
    for text in ("package p;\nendpackage\n", "localparam int CENTRE_BITS = 9;\nlocalparam int CENTRE_BITS = 9;\n",
                 "localparam int CENTRE_BITS = nine;\n"):
        with pytest.raises(ValueError):
            package_bits(text)
