"""The lane's sinusoidal-jitter readers (beryl.lane.sjphase) and the transmitter's jittered edges
(beryl.measure.prbs.pwl, beryl.lane.lanedeck.sinusoidal_jitter), on signals with known answers."""

import math

import control
import numpy as np
import pytest

from beryl.kit import BenchError
from beryl.lane import lanedeck, sjphase
from beryl.measure.prbs import PrbsError, prbs7, pwl

UI = 100e-12
F = 100e6


def jittered(n, step, amp_s, phase, f=F, a=1e-9, every=1):
    """Crossing times a + step k + amp sin(w t + phase) (solved by iteration), every `every`-th k."""
    k = np.arange(0, n, every)
    t = a + step * k
    for _ in range(20):
        t = a + step * k + amp_s * np.sin(2 * math.pi * f * t + phase)
    return t


@pytest.mark.parametrize("amp_ui, phase", [(0.16, 0.3), (0.02, -2.0)])
def test_a_known_sinusoid_on_the_crossings_is_read_back(amp_ui, phase):
    t = jittered(400, UI, amp_ui * UI, phase, every=3)                  # transitions on every third boundary
    got = sjphase.fit_crossings(t, F, UI)
    assert got["amp_s"] / UI == pytest.approx(amp_ui, rel=0.01)
    # phasor s - j c of c sin(wt) + s cos(wt) = amp sin(wt + phase): c = amp cos(phase), s = amp sin(phase)
    assert got["phasor"] / UI == pytest.approx(amp_ui * complex(math.sin(phase), -math.cos(phase)), rel=0.01)
    assert got["step"] == pytest.approx(UI, rel=1e-6)
    assert got["resid_s"] < 1e-15


def test_the_clock_s_phase_against_the_data_is_the_loop_s_with_its_sign():
    s = control.tf("s")
    k = 2 * math.pi * 10e6
    h = k / (s + k)
    hj = complex(h(2j * math.pi * F))
    data = sjphase.fit_crossings(jittered(400, UI, 0.16 * UI, 0.0), F, UI)
    # a clock that follows the data through h: amplitude |H| 0.16 UI, phase arg H
    clock = sjphase.fit_crossings(jittered(200, 2 * UI, abs(hj) * 0.16 * UI, cmath_phase(hj)), F, 2 * UI)
    got = sjphase.against_model(data, clock, h, F, UI)
    assert got["clock_ui"] == pytest.approx(got["model_clock_ui"], rel=0.01)
    assert got["clock_deg"] == pytest.approx(got["model_clock_deg"], abs=0.5)
    assert got["error_ui"] == pytest.approx(abs(1 - hj) * 0.16, rel=0.01)
    assert got["model_error_ui"] == pytest.approx(abs(1 - hj) * 0.16, rel=0.01)
    # a clock of the opposite sign or twice the amplitude does not agree
    wrong = sjphase.fit_crossings(jittered(200, 2 * UI, abs(hj) * 0.16 * UI, cmath_phase(hj) + math.pi), F, 2 * UI)
    bad = sjphase.against_model(data, wrong, h, F, UI)
    assert abs(bad["clock_deg"] - bad["model_clock_deg"]) > 170
    double = sjphase.fit_crossings(jittered(200, 2 * UI, 2 * abs(hj) * 0.16 * UI, cmath_phase(hj)), F, 2 * UI)
    assert sjphase.against_model(data, double, h, F, UI)["clock_ui"] > 1.9 * got["model_clock_ui"]


def cmath_phase(z):
    return math.atan2(z.imag, z.real)


def test_crossings_of_a_known_wave():
    t = np.linspace(0, 1e-9, 10001)
    v = np.sin(2 * math.pi * 5e9 * t + 0.1)
    up = sjphase.crossings(t, v, rising_only=True)
    allc = sjphase.crossings(t, v)
    assert len(allc) == 2 * len(up) == 10
    assert up[0] == pytest.approx((2 * math.pi - 0.1) / (2 * math.pi * 5e9), abs=1e-15)


def test_short_garbled_or_missing_input_fails():
    with pytest.raises(sjphase.SjError, match="at least 8"):
        sjphase.fit_crossings([1e-9, 2e-9], F, UI)
    with pytest.raises(sjphase.SjError, match="at least 8"):
        sjphase.fit_crossings([1e-9] * 7 + [float("nan")], F, UI)
    with pytest.raises(sjphase.SjError, match="periods"):
        sjphase.fit_crossings(jittered(50, UI, 0.1 * UI, 0.0), F, UI)        # 5 ns: half a period of 100 MHz
    with pytest.raises(sjphase.SjError, match="rise"):
        sjphase.fit_crossings(jittered(400, UI, 0.1 * UI, 0.0)[::-1], F, UI)
    with pytest.raises(sjphase.SjError, match="grid step"):
        sjphase.fit_crossings(jittered(400, UI, 0.1 * UI, 0.0), F, 10 * UI)
    with pytest.raises(sjphase.SjError, match="no jitter"):
        d = {"phasor": 0j}
        sjphase.against_model(d, d, lambda s: 0.5, F, UI)


def edges(text):
    pts = [tuple(float(x) for x in line[1:].split()) for line in text.splitlines()]
    return pts


def test_the_transmitter_s_edges_move_by_the_stated_sinusoid():
    bits = prbs7(60)
    t0 = 2.5e-9
    jit = lanedeck.sinusoidal_jitter({"uipp": 0.32, "hz": F, "phase_deg": 90.0}, UI, t0)
    assert jit(t0) == pytest.approx(0.16 * UI, rel=1e-12)                   # its peak at the first bit
    assert jit(t0 + 5e-9) == pytest.approx(-0.16 * UI, rel=1e-9)            # half a period later
    plain = edges(pwl(bits, ui=UI, edge=25e-12, t0=t0))
    moved = edges(pwl(bits, ui=UI, edge=25e-12, t0=t0, jitter=jit))
    assert len(plain) == len(moved)
    for (tp, vp), (tm, vm) in zip(plain[1:-1], moved[1:-1]):
        assert vm == vp
        centre = round((tp - t0) / UI) * UI + t0
        assert tm - tp == pytest.approx(jit(centre), abs=1e-14)      # the PWL prints 7 digits: 10 fs at 10 ns
    assert lanedeck.sinusoidal_jitter(None, UI, t0) is None


def test_bad_jitter_is_refused():
    with pytest.raises(BenchError, match="at least 0"):
        lanedeck.sinusoidal_jitter({"uipp": -0.1, "hz": F}, UI, 0.0)
    with pytest.raises(BenchError, match="positive"):
        lanedeck.sinusoidal_jitter({"uipp": 0.1, "hz": 0.0}, UI, 0.0)
    with pytest.raises(BenchError, match="needs uipp"):
        lanedeck.sinusoidal_jitter({"hz": F}, UI, 0.0)
    with pytest.raises(PrbsError, match="closer than an edge"):
        pwl(prbs7(40), ui=UI, edge=25e-12, jitter=lambda t: 0.45 * UI * math.cos(2 * math.pi * 5e9 * t))


def bench_script():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench_script_sj", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


@pytest.mark.parametrize("argv", [["--sj-mhz", "100"], ["--lane", "--half", "--sj-mhz", "100"],
                                  ["--lane", "--sj-mhz", "500"], ["--lane", "--sj-mhz", "0.01"]])
def test_the_bench_refuses_jitter_outside_the_full_rate_lane_or_the_model_s_range(argv, capsys):
    assert bench_script().main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "--sj-mhz" in captured.err


def test_the_transistor_point_is_four_fifths_of_the_model_s_tolerance_there():
    from beryl.model.evaluate import evaluate, jtf
    from model_support import corner
    script = bench_script()
    p = corner()
    sj, h, a = script.sj_point(p, 100e6, 1)
    r = evaluate(p)
    c = r.detail["jtol"]["full"]
    h1, _, _ = jtf(p, "full", 1)
    from beryl.model import jtol
    want = jtol.jtol(p, "full", h1, c["margin"], c["e_static"], f=[100e6])["a_uipp"][0]
    assert a == pytest.approx(want, rel=1e-12) and sj["uipp"] == pytest.approx(0.8 * want, rel=1e-12)
    assert sj["hz"] == 100e6 and sj["phase_deg"] == script.SJ_PHASE_DEG
    assert complex(h(2j * math.pi * 1e6)) == pytest.approx(complex(h1(2j * math.pi * 1e6)))
