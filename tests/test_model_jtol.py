"""Jitter tolerance (beryl.model.jtol) and the spread-spectrum analysis (beryl.model.ssc) on loops with
known answers: a first-order H = K / (s + K), a clipped detector whose describing function is known, and
a spread through a fast loop whose error is its static one."""

import math
from types import SimpleNamespace

import control
import numpy as np
import pytest

from beryl.model import jtol, ssc
from beryl.model.evaluate import evaluate
from model_support import corner, detector, ideal_paths

K = 2 * math.pi * 10e6          # a 10 MHz first-order loop


def first_order():
    s = control.tf("s")
    return K / (s + K)


def known(f, m0):
    """2 M0 / |1 - H| for H = K / (s + K): |1 - H| = w / sqrt(w^2 + K^2)."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return 2 * m0 * np.sqrt(w ** 2 + K ** 2) / w


def params(kpd=0.7, lock=0.01, clip=None, kf=310e6, m=5.0, tau=1e-6):
    """A parameter set of the fields jtol reads: a linear detector (or one clipped at +-clip Icp, measured
    every 0.005 UI so that its interpolation is the clip's own)."""
    det = detector(kpd, lock)
    if clip is not None:
        det.phase_ui = [round(-0.5 + 0.005 * k, 6) for k in range(201)]
        det.i_icp = [max(-clip, min(clip, kpd * (x - lock))) for x in det.phase_ui]
    return SimpleNamespace(loop=SimpleNamespace(full=det, half=det, m=m, tau=tau, paths=ideal_paths(tau)),
                           vco=SimpleNamespace(kvco_fine=kf))


def test_a_tone_through_a_known_loop_gives_its_error_and_its_tolerance():
    h = first_order()
    # A = 0.4 UIpp at the loop's corner: |1 - H| = 1 / sqrt(2), error 0.2 / sqrt(2) UI at its peak
    assert jtol.tracking_error_ui(h, [10e6], 0.4)[0] == pytest.approx(0.2 / math.sqrt(2), rel=1e-6)
    f = [1e5, 1e6, 10e6, 100e6, 2e8]
    got = jtol.jtol(params(), "full", h, 0.2, 0.0, f=f)
    assert got["a_uipp"] == pytest.approx(known(f, 0.2), rel=0.01)
    assert list(got["by"]) == ["margin"] * 5
    assert got["gain"] == pytest.approx(1.0, abs=1e-3)          # a linear detector
    # at 10 MHz: 2 x 0.2 x sqrt(2) = 0.566 UIpp; a swapped sign (|1 + H| = 1.58) or 2 |1 - H| would give
    # 0.253 or 0.283, which the 1 % above refuses
    assert got["a_uipp"][2] == pytest.approx(0.4 * math.sqrt(2), rel=0.01)
    h0 = 1 / (1 + 1j)
    for wrong in (2 * 0.2 / abs(1 + h0), 2 * 0.2 / (2 * abs(1 - h0))):
        assert abs(got["a_uipp"][2] - wrong) > 0.05 * got["a_uipp"][2]


def test_the_tolerance_grows_below_the_bandwidth_and_tends_to_twice_the_margin_above_it():
    h = first_order()
    got = jtol.jtol(params(), "full", h, 0.25, 0.0)
    assert got["f"][0] == pytest.approx(1e5) and got["f"][-1] == pytest.approx(2e8)
    decades = math.log10(2e8 / 1e5)
    assert len(got["f"]) >= 20 * decades
    assert np.all(np.diff(got["a_uipp"]) < 0)                       # falls with f everywhere for this H
    assert got["a_uipp"][-1] == pytest.approx(0.5, rel=0.01)        # 2 M0 at 20 times the bandwidth
    assert got["a_uipp"][0] == pytest.approx(0.5 * 100, rel=0.01)   # 2 M0 K / w at a hundredth of it


def test_a_clipped_detector_caps_the_error_by_its_describing_function():
    # the characteristic kpd (e - lock) clipped at +-0.07 Icp: saturation at e = 0.1 UI from the lock point;
    # its describing gain for an amplitude eps > 0.1 is (2 / pi) (asin(r) + r sqrt(1 - r^2)), r = 0.1 / eps
    p = params(kpd=0.7, lock=0.0, clip=0.07)
    det = p.loop.full
    for eps in (0.12, 0.2):
        r = 0.1 / eps
        want = 2 / math.pi * (math.asin(r) + r * math.sqrt(1 - r * r))
        assert jtol.describing_gain(det.phase_ui, det.i_icp, det.kpd, 0.0, 0.0, eps) == pytest.approx(want, rel=0.02)
    h = first_order()
    got = jtol.jtol(p, "full", h, 0.2, 0.0, f=[1e6, 100e6])
    assert got["eps_by"] == "detector" and list(got["by"]) == ["detector", "detector"]
    # the gain falls to 0.75 where (2 / pi)(asin r + r sqrt(1 - r^2)) = 0.75: r = 0.635, eps = 0.1575 UI
    lo, hi = 0.1, 1.0
    for _ in range(60):
        r = 0.5 * (lo + hi)
        lo, hi = (r, hi) if 2 / math.pi * (math.asin(r) + r * math.sqrt(1 - r * r)) < 0.75 else (lo, r)
    assert r == pytest.approx(0.635, abs=0.002)
    assert got["eps"] == pytest.approx(0.1 / r, rel=0.01)
    assert got["a_uipp"] == pytest.approx(known([1e6, 100e6], got["eps"]), rel=1e-6)
    assert got["linear"] == pytest.approx(known([1e6, 100e6], 0.2), rel=0.01)


def test_the_loop_node_swing_caps_a_large_amplitude_at_a_low_frequency():
    h = first_order()
    p = params(kf=1e6, m=0.0, tau=1e-6)         # a VCO so weak that vctl must swing far
    got = jtol.jtol(p, "full", h, 0.2, 0.0, f=[1e5, 100e6])
    # A_vctl = 2 n V |Kvco| / (w |H|): with M = 0, |Kvco| = Kf
    w = 2 * math.pi * 1e5
    hm = K / math.hypot(w, K)
    want = 2 * 2 * jtol.VCTL_SWING_V * 1e6 / (w * hm)
    assert got["by"][0] == "vctl" and got["a_uipp"][0] == pytest.approx(want, rel=1e-6)
    assert got["vctl_mv"][0] == pytest.approx(jtol.VCTL_SWING_V * 1e3, rel=1e-6)
    assert got["by"][1] == "vctl"                  # at 100 MHz too, with this VCO
    assert list(jtol.jtol(params(), "full", h, 0.2, 0.0, f=[1e5, 100e6])["by"]) == ["margin", "margin"]


def test_the_worse_side_of_the_static_error_sets_the_pump_cap_in_either_order():
    p = params(kpd=4.0, lock=0.0)        # full current at 0.25 UI of error
    h = first_order()
    a = jtol.jtol(p, "full", h, 0.3, +0.1, f=[1e6])
    b = jtol.jtol(p, "full", h, 0.3, -0.1, f=[1e6])
    assert a["eps_by"] == b["eps_by"] == "pump"
    assert a["eps"] == pytest.approx(0.15) and b["eps"] == pytest.approx(0.15)


def test_bad_input_fails_with_no_figure():
    h = first_order()
    with pytest.raises(jtol.JtolError, match="outside the model's range"):
        jtol.jtol(params(), "full", h, 0.2, 0.0, f=[50e3])
    with pytest.raises(jtol.JtolError, match="outside the model's range"):
        jtol.tracking_error_ui(h, [300e6], 0.1)
    with pytest.raises(jtol.JtolError, match="at least 0"):
        jtol.tracking_error_ui(h, [1e6], -0.1)
    with pytest.raises(jtol.JtolError, match="no bandwidth"):
        jtol.jtol(params(), "full", control.tf([1.0], [1.0]), 0.2, 0.0)     # H = 1 at every frequency
    with pytest.raises(jtol.JtolError, match="margin must be a number"):
        jtol.jtol(params(), "full", h, float("nan"), 0.0)
    with pytest.raises(jtol.JtolError, match="mode"):
        jtol.jtol(params(), "quarter", h, 0.2, 0.0)
    p = params()
    p.loop.full = SimpleNamespace(kpd=0.7, lock_ui=0.0, phase_ui=[], i_icp=[])
    with pytest.raises(jtol.JtolError, match="no measured characteristic"):
        jtol.jtol(p, "full", h, 0.2, 0.0)
    p.loop.half = None
    with pytest.raises(jtol.JtolError, match="no half-rate detector"):
        jtol.jtol(p, "half", h, 0.2, 0.0)


def test_the_model_prints_both_rows_from_the_full_rate_curve():
    r = evaluate(corner())
    c = r.detail["jtol"]["full"]
    assert r.figures["jtol_100mhz_uipp"] == pytest.approx(c["at"]["jtol_100mhz_uipp"])
    got = jtol.jtol(corner(), "full", r.detail["full"]["h"], r.figures["margin_ui"], c["e_static"], f=[1e6, 100e6])
    assert [r.figures["jtol_1mhz_uipp"], r.figures["jtol_100mhz_uipp"]] == pytest.approx(list(got["a_uipp"]), rel=1e-9)
    assert r.figures["jtol_1mhz_uipp"] > r.figures["jtol_100mhz_uipp"] > 0
    assert set(r.detail["jtol"]) == {"full", "half"}


def test_the_spread_is_a_down_triangle():
    t = np.array([0, 0.25, 0.5, 0.75, 1.0]) / ssc.SSC_HZ
    assert ssc.triangle(t) == pytest.approx([0, -2500e-6, -5000e-6, -2500e-6, 0], abs=1e-12)


def test_a_fast_loop_leaves_the_spread_s_static_error_with_its_sign():
    # a loop far faster than 33 kHz: e(t) = theta' / K at each instant, theta' = f_nom d(t) UI/s
    s = control.tf("s")
    kk = 2 * math.pi * 50e6
    h = kk / (s + kk)
    t, e = ssc.error_ui(h, +1)
    assert e.min() == pytest.approx(ssc.F_NOM * -5000e-6 / kk, rel=0.01)    # the clock early at the deepest point
    assert e.max() == pytest.approx(0.0, abs=0.01 * abs(e.min()))
    _, e2 = ssc.error_ui(h, +1, ppm=10000.0)
    assert e2.min() == pytest.approx(2 * e.min(), rel=0.01)
    with pytest.raises(ssc.SscError):
        ssc.error_ui(h, +1, hz=0.0)
