"""Termination calibration search and decision reading (beryl.charac.termcal)."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from beryl.charac import termcal
from beryl.charac.termcal import CalError, check_bracket, decisions, per_code, sar

CASES = Path(__file__).resolve().parent / "cases"
T = termcal.PERIOD


def above_up_to(k):
    """cmp = 1 (termination above target) for codes 0..k, 0 above: a monotonic termination."""
    calls = []

    def decide(code):
        calls.append(code)
        return code <= k
    return decide, calls


@pytest.mark.parametrize("k", range(0, 31))
def test_sar_finds_the_last_code_above_target(k):
    decide, calls = above_up_to(k)
    code, trace = sar(decide)
    assert code == k
    assert calls[0] == 16                          # MSB first
    assert len(calls) == (6 if k == 0 else 5)      # five trials, and code 0 checked when it is the answer
    assert [c for c, _ in trace] == calls


def test_sar_trials_in_order_for_one_case():
    decide, calls = above_up_to(10)
    sar(decide)
    assert calls == [16, 8, 12, 10, 11]


def test_sar_fails_when_cmp_never_changes():
    with pytest.raises(CalError, match="stayed 1"):
        sar(lambda c: True)
    with pytest.raises(CalError, match="stayed 0"):
        sar(lambda c: False)


def test_bracket_check():
    check_bracket(12, {12: True, 13: False})
    check_bracket(0, {0: True, 1: False})
    with pytest.raises(CalError, match="expected 0"):
        check_bracket(12, {12: True, 13: True})
    with pytest.raises(CalError, match="expected 1"):
        check_bracket(12, {12: False, 13: False})


def test_per_code_groups():
    assert per_code([5, 6], [1, 1, 1, 0, 0, 0]) == {5: True, 6: False}
    assert per_code([6, 5], [0, 0, 0, 1, 1, 1]) == {6: False, 5: True}
    with pytest.raises(CalError, match="changed between clocks"):
        per_code([5, 6], [1, 0, 1, 0, 0, 0])
    with pytest.raises(CalError, match="decisions for"):
        per_code([5, 6], [1, 1, 1, 0, 0])


def write_tran_raw(path, t, v, name="v(cmp)"):
    lines = ["Title: beryl termcal test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(t)}", "Variables:", "\t0\ttime\ttime", f"\t1\t{name}\tvoltage",
             "Values:"]
    for k, (a, b) in enumerate(zip(t, v)):
        lines += [f" {k}\t{a:.17e}", f"\t{b:.17e}"]
    path.write_text("\n".join(lines) + "\n")


def cmp_wave(bits, vdd=1.2, delay=0.5e-9, initial=0.6):
    """cmp as term_cal gives it: clock j rises at (j + 0.5) T, and cmp takes bits[j] `delay` later."""
    t = [0.0]
    v = [initial]
    for j, b in enumerate(bits):
        edge = (j + 0.5) * T + delay
        t += [edge - 20e-12, edge + 20e-12]
        v += [v[-1], vdd * b]
    t.append((len(bits) + 0.6) * T)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_decisions_read_after_each_clock(tmp_path):
    bits = [1, 0, 0, 1, 1, 0]
    t, v = cmp_wave(bits)
    write_tran_raw(tmp_path / "c.raw", t, v)
    assert decisions(tmp_path / "c.raw", "v(cmp)", 6, 1.2) == bits
    other = [0, 1, 1, 0, 0, 1]
    t, v = cmp_wave(other)
    write_tran_raw(tmp_path / "d.raw", t, v)
    assert decisions(tmp_path / "d.raw", "v(cmp)", 6, 1.2) == other


def test_decisions_slow_comparator_still_read_in_its_clock(tmp_path):
    # a decision that takes 3 ns still belongs to its own clock, not the next
    bits = [0, 1, 0, 1]
    t, v = cmp_wave(bits, delay=3e-9)
    write_tran_raw(tmp_path / "c.raw", t, v)
    assert decisions(tmp_path / "c.raw", "v(cmp)", 4, 1.2) == bits


def test_decisions_fail_on_bad_input(tmp_path):
    t, v = cmp_wave([1, 1, 0])
    v2 = v.copy()
    v2[-3:] = 0.6                     # cmp halfway at the last sample
    write_tran_raw(tmp_path / "mid.raw", t, v2)
    with pytest.raises(CalError, match="neither 0 nor 1"):
        decisions(tmp_path / "mid.raw", "v(cmp)", 3, 1.2)
    write_tran_raw(tmp_path / "short.raw", t, v)
    with pytest.raises(CalError, match="before the last"):
        decisions(tmp_path / "short.raw", "v(cmp)", 4, 1.2)
    with pytest.raises(CalError):
        decisions(tmp_path / "none.raw", "v(cmp)", 3, 1.2)
    with pytest.raises(CalError):
        decisions(tmp_path / "short.raw", "v(nothing)", 3, 1.2)
    with pytest.raises(CalError):
        decisions(CASES / "termcal_garbled_raw.txt", "v(cmp)", 3, 1.2)


def test_trim_and_clock_sources_in_ngspice(tmp_path):
    """The bench's trim bus and clock, run by ngspice: each code is on the bus at its clock edges."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    codes = [21, 10, 31, 0]
    deck = ("* trim bus and clock\n.param vdd=1.2\n" + termcal.clock_source() + termcal.trim_sources(codes)
            + "".join(f"r{k} t{k} 0 1k\n" for k in range(5)) + "rc clk 0 1k\n"
            + f".control\ntran 10p {termcal.run_length(codes):.4e} 0 50p\n"
            + "write bus.raw v(clk) v(t0) v(t1) v(t2) v(t3) v(t4)\n.endc\n.end\n")
    (tmp_path / "bus.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "bus.sp"], cwd=tmp_path, check=True, capture_output=True)
    from beryl.measure.raw import last_plot
    p = last_plot(tmp_path / "bus.raw", "transient")
    t = p["time"]
    hold = termcal.HOLD
    for j in range(len(codes) * hold):
        edge = (j + 0.5) * T
        assert np.interp(edge - 0.1e-9, t, p["v(clk)"]) < 0.1      # low just before the edge
        assert np.interp(edge + 0.2e-9, t, p["v(clk)"]) > 1.1      # high after it
        bus = sum(int(np.interp(edge, t, p[f"v(t{k})"]) > 0.6) << k for k in range(5))
        assert bus == codes[j // hold]
