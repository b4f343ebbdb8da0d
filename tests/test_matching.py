"""beryl.mismatch.matching: the detector bench's data and lock point, the clock bench's quadrature, on known answers."""

import numpy as np
import pytest

from beryl.kit import BenchError
from beryl.mismatch import matching


def test_prbs5_is_maximal_and_balanced():
    bits = matching.prbs5(62)
    assert np.array_equal(bits[:31], bits[31:])                      # period 31
    assert all(not np.array_equal(bits[:31], np.roll(bits[:31], k)) for k in range(1, 31))
    assert int(bits[:31].sum()) == 16                                 # 16 ones, 15 zeros
    assert int(np.count_nonzero(np.diff(np.concatenate([bits[:31], bits[:1]])))) == 16   # 16 transitions
    assert len(matching.lock_bits()) == matching.LOCK_SETTLE_BITS + 31 + 3
    with pytest.raises(BenchError):
        matching.prbs5(4, state=0)


def test_lock_point_of_a_known_line():
    ph = (-0.0625, 0.0625, 0.1875)
    # current = 2 uA/UI * (phase - 0.04): its zero is at 0.04
    cur = [2e-6 * (p - 0.04) for p in ph]
    assert matching.lock_point(ph, cur) == pytest.approx(0.04, abs=1e-12)
    # the slope's size does not matter, its sign does: a falling current has no lock point
    assert matching.lock_point(ph, [10 * c for c in cur]) == pytest.approx(0.04, abs=1e-12)
    with pytest.raises(BenchError, match="does not rise through zero"):
        matching.lock_point(ph, [-c for c in cur])
    # a zero beyond the phases is a failure, not an extrapolation
    with pytest.raises(BenchError, match="does not rise through zero"):
        matching.lock_point(ph, [2e-6 * (p - 0.3) for p in ph])


def test_lock_point_refuses_garbled_input():
    for phases, cur in (((0.1, 0.0), (-1e-6, 1e-6)), ((0.0,), (1e-6,)), ((0.0, 0.1), (-1e-6, float("nan"))),
                        ((0.0, 0.1, 0.2), (-1e-6, 1e-6))):
        with pytest.raises(BenchError):
            matching.lock_point(phases, cur)


def clocks(f, lag_deg, n=4000, stop=4e-9):
    t = np.linspace(0.0, stop, n)
    w = 2 * np.pi * f
    ip, qp = np.sin(w * t), np.sin(w * t - np.deg2rad(lag_deg))
    return t, ip, -ip, qp, -qp


def test_quadrature_of_known_clocks_both_ways():
    for lag, want in ((90.0, 0.0), (93.0, 3.0), (87.5, -2.5)):
        err, period, n = matching.quadrature(*clocks(5e9, lag), settle=1.5e-9)
        assert err == pytest.approx(want, abs=0.05)
        assert period == pytest.approx(200e-12, rel=1e-4) and n >= 8
    # I and Q swapped: Q then leads by 90, which reads as 270 - 90 = 180 degrees off, not 0
    t, ip, in_, qp, qn = clocks(5e9, 90.0)
    err, _, _ = matching.quadrature(t, qp, qn, ip, in_, settle=1.5e-9)
    assert err == pytest.approx(180.0, abs=0.05)
    # a factor of 2 in frequency keeps the angle, halves the period
    err, period, _ = matching.quadrature(*clocks(10e9, 93.0, n=8000), settle=1.5e-9)
    assert err == pytest.approx(3.0, abs=0.1) and period == pytest.approx(100e-12, rel=1e-3)


def test_quadrature_needs_enough_periods():
    with pytest.raises(BenchError):
        matching.quadrature(*clocks(1e9, 90.0), settle=1.5e-9)          # 2 periods after settle
    t, ip, in_, qp, qn = clocks(5e9, 90.0)
    with pytest.raises(BenchError):
        matching.quadrature(t, ip, in_, np.zeros_like(qp) + 1, qn * 0, settle=1.5e-9)   # Q never crosses


def test_duty_skew_of_known_clocks_both_ways():
    t = np.linspace(0.0, 4e-9, 8000)
    w = 2 * np.pi * 5e9
    for offset, want in ((0.0, 0.0), (0.2, None), (-0.2, None)):
        v = np.sin(w * t) + offset                                     # an offset lengthens the high time
        skew, n = matching.duty_skew(t, v, np.zeros_like(v), settle=1.5e-9)
        if want is not None:
            assert skew == pytest.approx(want, abs=2e-3)
        else:
            assert np.sign(skew) == np.sign(offset)
            assert abs(skew) == pytest.approx(np.arcsin(abs(offset)) / np.pi, abs=2e-3)
    # swapping the pair swaps the sign
    v = np.sin(w * t) + 0.2
    a, _ = matching.duty_skew(t, v, np.zeros_like(v), settle=1.5e-9)
    b, _ = matching.duty_skew(t, np.zeros_like(v), v, settle=1.5e-9)
    assert a == pytest.approx(-b, abs=2e-3)
    with pytest.raises(BenchError):
        matching.duty_skew(t[:1000], v[:1000], np.zeros(1000), settle=0.0)


def test_the_mismatch_plot_reads_each_seeds_figure(tmp_path):
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("mismatch_plot", Path(__file__).parent.parent / "benches" / "mismatch_plot.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    for seed, value in ((1, -0.03), (2, 0.05), (10, 0.01)):
        d = tmp_path / "detector" / f"tt_sample_{seed}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"# a line\nlock_ui = {value}\n")
    assert plot.seeds(tmp_path, "detector", "lock_ui") == {1: -0.03, 2: 0.05, 10: 0.01}
    (tmp_path / "detector" / "tt_sample_2" / "command.log").write_text("detector: no operating point\n")
    with pytest.raises(ValueError, match="no lock_ui"):
        plot.seeds(tmp_path, "detector", "lock_ui")
    with pytest.raises(ValueError, match="0 seeds"):
        plot.seeds(tmp_path, "clock", "quadrature_deg")
