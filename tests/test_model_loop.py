"""The linear loop (beryl.model.loop): gain, jitter transfer, bandwidth, peaking, static phase error."""

import math

import numpy as np
import pytest

from beryl.model import loop, paths
import model_support as support
from model_support import corner


def test_first_order_loop_bandwidth_is_k_over_2pi():
    p = corner(fine_pole_hz=None)          # ideal paths: Hf = 1
    for mode, n in (("full", 2), ("half", 1)):
        k = loop.loop_gain(p, mode, 1)
        det = getattr(p.loop, mode)
        assert k == pytest.approx(n * p.loop.icp_up[1] * p.loop.r * det.kpd * p.vco.kvco_fine, rel=1e-12)
        h = loop.jitter_transfer(loop.open_loop(p, mode, 1, ripple=False, coarse=False))
        bw, peak = loop.bandwidth_peaking(h)
        assert bw == pytest.approx(k / (2 * math.pi), rel=1e-4)      # H = K / (s + K)
        assert peak == pytest.approx(0.0, abs=1e-9)


def test_full_rate_has_twice_the_gain_of_half_speed_at_one_kpd():
    p = corner()
    p.loop.half.kpd = p.loop.full.kpd
    assert loop.loop_gain(p, "full", 2) == pytest.approx(2 * loop.loop_gain(p, "half", 2))


def test_doublet_matches_the_closed_form():
    p = corner(fine_pole_hz=None)
    lp = p.loop
    k = loop.loop_gain(p, "full", 1)
    h = loop.jitter_transfer(loop.open_loop(p, "full", 1, ripple=False))
    f = np.array([1e4, 1e5, 3e5, 1e6, 5e6, 2e7])
    s = 2j * np.pi * f
    g = k / s * (lp.m + 1 + s * lp.tau) / (1 + s * lp.tau)
    # the paths as measured at 20 points a decade (model_support.ideal_paths), interpolated between them
    assert np.allclose(loop.magnitude(h, f), np.abs(g / (1 + g)), rtol=1e-5)
    # the doublet peaks a little, and its few degrees of lag at the crossover move the -3 dB point a few
    # per cent above K / 2 pi (the plain integrator's)
    bw, peak = loop.bandwidth_peaking(h)
    assert 0 < peak < 0.5
    assert 1.0 < bw / (k / (2 * math.pi)) < 1.1


def test_ripple_pole_adds_peaking():
    p = corner(fine_pole_hz=None)
    p.loop.c_ripple = 20e-12
    _, flat = loop.bandwidth_peaking(loop.jitter_transfer(loop.open_loop(p, "full", 1, coarse=False, ripple=False)))
    _, peaked = loop.bandwidth_peaking(loop.jitter_transfer(loop.open_loop(p, "full", 1, coarse=False)))
    assert peaked > flat + 1.0


def test_a_factor_of_two_in_the_gain_moves_the_bandwidth_by_two():
    p = corner(fine_pole_hz=None)
    bw1, _ = loop.bandwidth_peaking(loop.jitter_transfer(loop.open_loop(p, "full", 1, ripple=False, coarse=False)))
    p.loop.r *= 2
    bw2, _ = loop.bandwidth_peaking(loop.jitter_transfer(loop.open_loop(p, "full", 1, ripple=False, coarse=False)))
    assert bw2 / bw1 == pytest.approx(2.0, rel=1e-3)


def test_a_measured_fine_pole_is_the_closed_form_with_that_pole():
    # the fine path measured with one pole at 15 MHz: G = K / s (1 / (1 + s / wf) + M / (1 + s tau)), at the
    # measured frequencies and between them; its -3 dB frequency read back, and the reduced loop the same
    for fp in (15e6, 60e6):
        p = corner(fine_pole_hz=fp)
        lp = p.loop
        k = loop.loop_gain(p, "full", 1)
        f = np.array([1e4, 1e5, 3e5, 1e6, 5e6, 1.2e7, 2e7, 4.5e7])
        s = 2j * np.pi * f
        g = k / s / (1 + s * lp.r * lp.c_ripple) * (1 / (1 + s / (2 * math.pi * fp)) + lp.m / (1 + s * lp.tau))
        h = loop.jitter_transfer(loop.open_loop(p, "full", 1))
        assert np.allclose(h(s), g / (1 + g), rtol=1e-4)      # interpolated between the measured points
        assert np.allclose(loop.jitter_transfer(loop.reduced(p, "full", 1))(s), g / (1 + g), rtol=5e-3)
        assert paths.Tuning(p).fine_pole_hz == pytest.approx(fp, rel=2e-3)
    # the pole near the crossover takes phase: more peaking than the ideal path, and a wider -3 dB bandwidth
    ideal = loop.bandwidth_peaking(loop.jitter_transfer(loop.open_loop(corner(fine_pole_hz=None), "full", 1)))
    slow = loop.bandwidth_peaking(loop.jitter_transfer(loop.open_loop(corner(fine_pole_hz=15e6), "full", 1)))
    assert slow[1] > ideal[1] + 0.3 and slow[0] > ideal[0]


def test_the_response_holds_on_the_imaginary_axis_only_and_is_one_at_dc():
    p = corner()
    h = loop.jitter_transfer(loop.open_loop(p, "full", 1))
    assert h(np.array([0j]))[0] == 1
    with pytest.raises(loop.LoopError):
        h(np.array([1e6 + 2j * np.pi * 1e6]))
    p.loop.paths = None
    with pytest.raises(loop.LoopError):
        loop.open_loop(p, "full", 1)


def test_a_loop_still_gaining_at_the_paths_last_frequency_is_refused():
    p = corner(fine_pole_hz=None)
    p.loop.r *= 10                              # K / 2 pi near 0.1 GHz: |G| at 1 GHz about 0.1
    with pytest.raises(loop.LoopError, match="measured further"):
        loop.open_loop(p, "full", 1, ripple=False)


def test_static_error_known_answer_and_sign():
    p = corner()
    lp = p.loop
    df = 10e6
    want = df / (p.vco.kvco_fine * (lp.m + 1) * lp.r * lp.icp_up[1] * lp.full.kpd)
    assert loop.static_error_ui(p, "full", 1, df) == pytest.approx(want, rel=1e-12)
    assert loop.static_error_ui(p, "full", 1, -df) == pytest.approx(-want, rel=1e-12)
    # the VCO free-running slow (data above f_code): the clock lags, the error is positive
    offs = loop.offsets(p, 300.0)
    free = p.vco.f_code(240)
    assert offs[+1] == pytest.approx(5e9 * 1.0003 - free) and offs[-1] == pytest.approx(5e9 * 0.9997 - free)
    assert offs[+1] > offs[-1]
    assert loop.vctl_at(p, df) == pytest.approx(df / (p.vco.kvco_fine * (lp.m + 1)))


def test_bad_inputs_fail():
    p = corner()
    with pytest.raises(loop.LoopError):
        loop.loop_gain(p, "quarter", 1)
    with pytest.raises(loop.LoopError):
        loop.loop_gain(p, "full", 4)
    p.vco.centre_code = None
    with pytest.raises(loop.LoopError):
        loop.offsets(p)
    import control
    s = control.tf("s")
    with pytest.raises(loop.LoopError):
        loop.bandwidth_peaking(s / (s + 1))                          # a high-pass: no tracking


def test_kpd_span_is_the_bracket_about_the_lock_point():
    """kpd_span: the width of the two characteristic phases about the lock point, whichever side is the finer
    (unequal spacings in both orders), and a characteristic that does not reach past the lock point fails."""
    from beryl.model.evaluate import ModelError, kpd_span
    det = support.detector()                              # the 0.125 UI grid, lock 0.01 UI
    assert kpd_span(det) == pytest.approx(0.125)
    ph = [-0.3, -0.1, -0.03125, 0.0, 0.03125, 0.2]
    for lock, want in ((0.01, 0.03125), (-0.01, 0.03125), (-0.05, 0.06875), (0.1, 0.16875)):
        det.phase_ui, det.i_icp, det.lock_ui = ph, [p - lock for p in ph], lock
        assert kpd_span(det) == pytest.approx(want)
    det.phase_ui, det.i_icp, det.lock_ui = ph, [p - 0.3 for p in ph], 0.3
    with pytest.raises(ModelError, match="either side"):
        kpd_span(det)
    det.phase_ui, det.i_icp = [], []
    with pytest.raises(ModelError):
        kpd_span(det)
