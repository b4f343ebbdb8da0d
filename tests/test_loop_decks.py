"""benches/cp.sp, benches/lpf.sp and benches/dac_steps.sp, the loop configuration's decks, run by ngspice on
stand-in cells with known answers (tests/cases/loop_decks/): the pump's DN-to-UP mismatch within vref +- 100 mV over
every code (a window that let in 0.3 or 0.9 V, or a sweep that missed code 3, would read 6.8 % or 2.0 %
in place of 2.975 %), the loop node's pole with the pump and tune on it (without tune it would read
106 MHz in place of 79.6), and the DAC's smallest step from its nine carries, a negative one at bit 5, the
same as benches/centre_dac.sp's sweep of every code. A stand-in without tune fails the lpf deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop_decks"


def run_deck(tmp_path, deck, cells=None):
    shutil.copy(CASES / "header.spice", tmp_path / "header.spice")
    (tmp_path / "cells.spice").write_text(cells if cells is not None else (CASES / "cells.spice").read_text())
    shutil.copy(ROOT / "benches" / deck, tmp_path / deck)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in (done.stdout + done.stderr).splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            values.setdefault(m[1], float(m[2]))
    return done, values


def near(values, expected, rel):
    """Every expected figure printed, each within rel of its known value."""
    got = {name: values.get(name) for name in expected}
    assert got == {name: pytest.approx(value, rel=rel) for name, value in expected.items()}


def test_cp_mismatch_is_the_worst_within_vref_100mv_over_every_code(tmp_path):
    _, v = run_deck(tmp_path, "cp.sp")
    near(v, {"cp_updn_mismatch_pct": 2.97508, "cp_mismatch_pct": 6.81928, "icp_up_ua_c1": 100.0,
             "icp_dn_ua_c1": 60.0, "icp_dn_ua_c3": 60.6}, 1e-3)


def test_lpf_pole_with_pump_and_tune_on_the_node(tmp_path):
    _, v = run_deck(tmp_path, "lpf.sp")
    near(v, {"lpf_r_ohm": 1000.0, "lpf_pole_mhz": 159.155, "lpf_pole_with_cp_mhz": 106.103,
             "lpf_pole_loaded_mhz": 79.577}, 2e-3)


def test_lpf_deck_without_tune_prints_no_loaded_pole(tmp_path):
    cells = (CASES / "cells.spice").read_text()
    cells = cells[:cells.index(".subckt tune")]
    _, v = run_deck(tmp_path, "lpf.sp", cells)
    assert "lpf_pole_loaded_mhz" not in v


def test_dac_steps_finds_the_worst_carry_as_the_whole_sweep_does(tmp_path):
    cells = (CASES / "dac_cells.spice").read_text()
    (tmp_path / "a").mkdir()
    _, carries = run_deck(tmp_path / "a", "dac_steps.sp", cells)
    assert carries["dac_lsb_ua"] == pytest.approx(509.5 / 511, rel=1e-4)
    assert carries["dac_step_min_lsb"] == pytest.approx(-0.50147, rel=1e-3)
    assert carries["dac_step_lsb_5"] == pytest.approx(-0.50147, rel=1e-3)
    assert carries["dac_step_lsb_6"] == pytest.approx(2.5 / (509.5 / 511), rel=1e-3)
    assert carries["dac_step_lsb_0"] == pytest.approx(1 / (509.5 / 511), rel=1e-3)
    (tmp_path / "b").mkdir()
    _, sweep = run_deck(tmp_path / "b", "centre_dac.sp", cells)
    assert sweep["dac_step_min_lsb"] == pytest.approx(carries["dac_step_min_lsb"], rel=1e-4)
    assert sweep["dac_lsb_ua"] == pytest.approx(carries["dac_lsb_ua"], rel=1e-6)
