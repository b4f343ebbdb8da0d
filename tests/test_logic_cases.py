"""benches/logic_cases.py: the cases asked must each pass; a failed case, a missing or garbled figure, a case
count that is not the one asked and the bench's own failure all fail, with the text the fault check reads."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script():
    spec = importlib.util.spec_from_file_location("logic_cases", ROOT / "benches" / "logic_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GOOD = """# tt: stated set tests/cases/logic_tt.json
# logic simulation, tt cases (prbs_inject): 4 s of wall time
# prbs_inject: pass
#   {"injected": 12, "expected": 12, "counted": 12, "resyncs": 0}
# whole bench 4 s of wall time
failures = 0
cases = 1
"""


def test_a_passing_case_passes():
    ok, message = script().judge(GOOD, ["prbs_inject"])
    assert ok and "failed" not in message


@pytest.mark.parametrize("text, names, code, why", [
    (GOOD.replace("# prbs_inject: pass", "# prbs_inject: FAIL: the checker counted 9 errors for 12 flipped bits")
     .replace("failures = 0", "failures = 1"), ["prbs_inject"], 0, "counted 9 errors"),
    (GOOD.replace("failures = 0\n", ""), ["prbs_inject"], 0, "no 'failures = N' line"),
    (GOOD.replace("cases = 1", "cases = one"), ["prbs_inject"], 0, "not a whole number"),
    (GOOD.replace("failures = 0", "failures = 0\nfailures = 0"), ["prbs_inject"], 0, "printed twice"),
    (GOOD, ["prbs_inject", "cold_start_tt"], 0, "cold_start_tt (no result line)"),
    (GOOD.replace("failures = 0", "failures = 2"), ["prbs_inject"], 0, "failures = 2"),
    (GOOD, ["prbs_inject"], 1, "exited with 1"),
    ("", ["prbs_inject"], 0, "can't be read"),
    (GOOD, [], 0, "no case was asked"),
])
def test_a_failed_missing_or_garbled_result_fails(text, names, code, why):
    ok, message = script().judge(text, names, code)
    assert not ok and message.startswith("logic cases failed") and why in message
    if names:
        assert f"logic cases failed: {', '.join(names)}: " in message     # as signoff/lane.toml's fault says


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_the_prbs_case_on_the_stated_sets_passes_and_an_unknown_case_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_cases.py"), "--stated", "--only", "prbs_inject"],
                          capture_output=True, text=True, timeout=600, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "# prbs_inject: pass" in done.stdout and "logic cases passed: prbs_inject" in done.stdout
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_cases.py"), "--stated", "--only", "no_such_case"],
                          capture_output=True, text=True, timeout=600, cwd=ROOT)
    assert done.returncode == 1 and "logic cases failed: no_such_case" in done.stdout
