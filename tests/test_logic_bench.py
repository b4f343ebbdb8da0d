"""The logic bench (beryl.logicsim, benches/logic.py): a model that can't converge makes its case
fail; a case that crashes counts as failed; a missing tool or an empty run is an error; the bench
prints its two figures. These run the real RTL in Icarus Verilog under cocotb."""

import json
import subprocess
import sys

import pytest

from beryl import logicsim
from beryl.logicsim import CASES, ROOT, LogicSimError


def test_a_loop_that_never_locks_fails_its_case(tmp_path):
    """Cold start with a loop too weak to pull the centring residual (tests/cases/logic_noloop.json):
    calibration and acquisition succeed, lock detect never passes, the sequencer times out: the case
    must fail, never pass."""
    cases = [logicsim.case("cold_start_noloop", "cold_start", CASES / "logic_noloop.json", seed=3)]
    results = logicsim.run(cases, tmp_path)
    assert logicsim.summary(results) == (1, 1)
    assert "lock_timeout" in results[0]["message"], results[0]["message"]


def test_a_case_that_crashes_counts_as_failed(tmp_path):
    bad = tmp_path / "garbled.json"
    bad.write_text(json.dumps({"corner": "tt"}))
    cases = [logicsim.case("registers_garbled", "registers", bad)]
    results = logicsim.run(cases, tmp_path / "run")
    assert logicsim.summary(results) == (1, 1)
    assert results[0]["message"].startswith("no result")


def test_bad_requests_are_errors(tmp_path, monkeypatch):
    with pytest.raises(LogicSimError):
        logicsim.summary([])
    with pytest.raises(LogicSimError):
        logicsim.case("x", "no_such_kind", CASES / "logic_tt.json")
    with pytest.raises(LogicSimError):
        logicsim.case("x", "registers", tmp_path / "missing.json")
    with pytest.raises(LogicSimError):
        logicsim.bench_cases({"tt": CASES / "logic_tt.json"})
    monkeypatch.setattr(logicsim.shutil, "which", lambda tool: None)
    with pytest.raises(LogicSimError, match="iverilog is not installed"):
        logicsim.need_tools()


def test_bench_prints_its_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--stated", "--only", "registers"],
                          capture_output=True, text=True, timeout=600, env={"SIGNOFF_DIR": str(tmp_path),
                                                                            "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if not line.startswith("#")]
    assert figures == ["failures = 0", "cases = 1"]


def test_bench_fails_without_its_inputs(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--stated", "--only", "no_such_case"],
                          capture_output=True, text=True, timeout=600, env={"SIGNOFF_DIR": str(tmp_path),
                                                                            "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 1
    assert "no such case" in done.stderr
    assert "failures =" not in done.stdout
