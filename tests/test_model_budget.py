"""Jitter through 1 - H, the VCO's noise parts, phase noise, the margin at 1e-12 and the bathtub
(beryl.model.budget, beryl.model.evaluate)."""

import math

import numpy as np
import pytest
import control

from beryl.model import budget
from beryl.model import evaluate as ev
from model_support import corner, noise_params

F = np.logspace(3, 9, 121)
TINY = 1e-20          # a part that is there but negligible (the spectra must be positive)


def first_order(fb):
    s = control.tf("s")
    k = 2 * math.pi * fb
    return control.feedback(k / s, 1)


def white(pins=TINY, tails=TINY, sigma_t=0.0, f0=5e9, upper=TINY, lower=TINY):
    """White parts: pins, tails (quasi-static), the output nodes' period jitter, and the conversion-weighted
    tails' noise above (upper) and below (lower) 2 f0."""
    return noise_params(F, pins=np.full(F.size, pins), tails=np.full(F.size, tails), sigma_t=sigma_t, f0=f0,
                        upper=upper, lower=lower)


@pytest.fixture(autouse=True)
def short_wake(monkeypatch):
    monkeypatch.setattr(ev, "WAKE_HORIZON_US", 2.0)


def test_margin_known_eye_and_jitter_both_sides():
    # eye -0.4 .. +0.4 UI, rj 0.01 UI: open at 1e-12 from -0.3297 to +0.3297
    assert budget.margin_ui(0.05, -0.4, 0.4, 0.01) == pytest.approx(0.4 - 0.0703 - 0.05)
    assert budget.margin_ui(-0.05, -0.4, 0.4, 0.01) == pytest.approx(0.4 - 0.0703 - 0.05)
    # unequal sides, the phase on either: the nearer edge counts
    assert budget.margin_ui(0.0, -0.3, 0.45, 0.01) == pytest.approx(0.3 - 0.0703)
    assert budget.margin_ui(0.0, -0.45, 0.3, 0.01) == pytest.approx(0.3 - 0.0703)
    # twice the jitter takes twice Q rj
    assert budget.margin_ui(0.0, -0.4, 0.4, 0.02) == pytest.approx(0.4 - 0.1406)
    assert budget.margin_ui(0.5, -0.4, 0.4, 0.01) < 0


def test_bathtub_is_1e12_at_q_from_each_edge():
    rj = 0.01
    assert budget.bathtub(-0.4 + 7.034 * rj, -0.4, 0.4, rj) == pytest.approx(1e-12, rel=0.05)
    assert budget.bathtub(0.4 - 7.034 * rj, -0.4, 0.4, rj) == pytest.approx(1e-12, rel=0.05)
    assert budget.bathtub(0.0, -0.4, 0.4, rj) < 1e-100
    assert budget.bathtub(-0.4, -0.4, 0.4, rj) == pytest.approx(0.5)
    with pytest.raises(budget.BudgetError):
        budget.bathtub(0.0, -0.4, 0.4, 0.0)


def test_white_fm_through_a_first_order_high_pass_each_part():
    # S_phi = S / f^2 through |1 - H|^2 = f^2 / (f^2 + fb^2): sigma^2 = S pi / (2 fb) rad^2 (0 to infinity)
    level, fb = 1e4, 8e6
    h = first_order(fb)
    want_ui = math.sqrt(level * math.pi / (2 * fb)) / math.pi           # 1 UI = pi rad at full rate
    for part, kwargs in (("pins", {"pins": level}), ("tails_qs", {"tails": level}),
                         ("tails_2f0", {"upper": 0.25 * level, "lower": 0.75 * level})):
        got = budget.vco_jitter_ui(white(**kwargs), h, "full")
        assert got[part] == pytest.approx(want_ui, rel=0.02)
        assert got["total"] == pytest.approx(want_ui, rel=0.02)
        assert got["outputs"] == 0.0
    both = budget.vco_jitter_ui(white(pins=level, tails=level), h, "full")
    assert both["total"] == pytest.approx(math.sqrt(2) * want_ui, rel=0.02)
    assert both["ring"] == pytest.approx(want_ui, rel=0.02)                  # the ring's own: tails and outputs
    # a factor of 2 in one part's spectrum shows as sqrt 2 in its jitter, and in the total's power
    twice = budget.vco_jitter_ui(white(pins=level, tails=2 * level), h, "full")
    assert twice["tails"] == pytest.approx(math.sqrt(2) * both["tails"], rel=1e-6)
    assert twice["tails_qs"] == pytest.approx(twice["tails"], rel=1e-6) and twice["tails_2f0"] < 1e-9
    assert twice["pins"] == pytest.approx(both["pins"], rel=1e-6)
    assert twice["total"] ** 2 == pytest.approx(twice["pins"] ** 2 + twice["tails"] ** 2, rel=1e-6)
    # half rate: one VCO period is 1 UI, so half the UI
    assert budget.vco_jitter_ui(white(pins=level), h, "half")["total"] == pytest.approx(want_ui / 2, rel=0.02)


def test_output_nodes_period_jitter_is_white_fm():
    # sigma_T = 100 fs at 5 GHz: S_f = 2 f0^3 sigma_T^2 = 2.5e3 Hz^2/Hz; L(f) = S_f / (2 f^2)
    n = white(sigma_t=100e-15)
    assert budget.white_fm(100e-15, 5e9) == pytest.approx(2.5e3, rel=1e-12)
    assert budget.period_jitter(2.5e3, 5e9) == pytest.approx(100e-15, rel=1e-12)
    assert budget.s_f(n, [1e6])[0] == pytest.approx(2.5e3, rel=1e-9)
    assert budget.phase_noise_dbc(n, [1e6])[0] == pytest.approx(10 * math.log10(2.5e3 / (2 * 1e12)), abs=1e-6)
    assert budget.phase_noise_dbc(n, [1e6], "outputs")[0] == pytest.approx(10 * math.log10(1.25e-9), abs=1e-6)
    # twice the period jitter: four times S_f, +6.02 dB
    assert budget.phase_noise_dbc(white(sigma_t=200e-15), [1e6])[0] - budget.phase_noise_dbc(n, [1e6])[0] == \
        pytest.approx(10 * math.log10(4), abs=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.period_jitter(-1.0, 5e9)


def test_white_tails_give_their_period_jitter_and_phase_noise():
    # a white tails' S_f of 1e4 Hz^2/Hz at 5 GHz: sigma_T^2 = S_f / (2 f0^3) = 4e-26, 200 fs;
    # L(1 MHz) = 1e4 / 2e12 = -83.0 dBc/Hz, L(10 MHz) 20 dB lower
    n = white(tails=1e4)
    assert budget.period_jitter(1e4, 5e9) == pytest.approx(200e-15, rel=1e-9)
    assert budget.phase_noise_dbc(n, [1e6])[0] == pytest.approx(10 * math.log10(5e-9), abs=1e-3)
    assert budget.phase_noise_dbc(n, [1e7])[0] == pytest.approx(10 * math.log10(5e-11), abs=1e-3)
    # the same S_f as output-node white FM gives the same jitter through 1 - H
    h = first_order(8e6)
    a = budget.vco_jitter_ui(n, h, "full")
    b = budget.vco_jitter_ui(white(sigma_t=200e-15), h, "full")
    assert a["tails"] == pytest.approx(b["outputs"], rel=0.01)


def test_the_conversion_folds_both_sidebands_onto_the_offset():
    # S_w2 above 2 f0 rising linearly, 1e3 + 2e-6 (F - 2 f0); below it a constant 500: at an offset f the
    # folded part is 1e3 + 2e-6 f + 500 (a swapped sideband would read 500 + 1e3 + 2e-6 (-f) clipped, or twice one)
    f2 = np.linspace(9e9, 11e9, 81)
    up = 1e3 + 2e-6 * np.maximum(f2 - 1e10, 0) + 7e3 * (f2 < 1e10)      # what lies below 2 f0 is not the upper one's
    lo = 500 + 9e3 * (f2 > 1e10)                                        # nor above it the lower one's
    n = noise_params(F, upper=up, lower=lo)
    for f in (0.0, 1e3, 3e8, 1e9):
        assert budget.fold(n, [f])[0] == pytest.approx(1e3 + 2e-6 * f + 500, rel=1e-9)
    assert budget.parts(n, [3e8])["tails_2f0"][0] == pytest.approx(2100.0, rel=1e-9)
    # the shares fold the same way and add up to the part
    got = budget.fold(n, [3e8], n.w2_groups_upper["cascodes"], n.w2_groups_lower["cascodes"])[0]
    assert got == pytest.approx(0.6 * 2100.0, rel=1e-9)
    # twice the upper sideband: its share of the fold doubles, the lower one's stays
    n2 = noise_params(F, upper=2 * up, lower=lo)
    assert budget.fold(n2, [3e8])[0] == pytest.approx(2 * 1600.0 + 500, rel=1e-9)
    # an offset beyond the spectrum's reach, or a negative one, fails
    with pytest.raises(budget.BudgetError):
        budget.fold(n, [1.2e9])
    with pytest.raises(budget.BudgetError):
        budget.fold(n, [-1e6])


def test_the_conversion_is_white_fm_in_the_phase_noise_and_jitter():
    # white S_w2: 3e3 above and 1e3 below 2 f0 fold onto 4e3 Hz^2/Hz at every offset: L(1 MHz) = 4e3 / 2e12
    n = white(upper=3e3, lower=1e3)
    assert budget.phase_noise_dbc(n, [1e6], "tails_2f0")[0] == pytest.approx(10 * math.log10(2e-9), abs=1e-6)
    assert budget.phase_noise_dbc(n, [1e6], "tails")[0] == pytest.approx(10 * math.log10(2e-9), abs=1e-6)
    both = white(tails=4e3, upper=3e3, lower=1e3)
    assert budget.phase_noise_dbc(both, [1e6], "tails")[0] == pytest.approx(10 * math.log10(4e-9), abs=1e-6)
    h = first_order(8e6)
    a = budget.vco_jitter_ui(both, h, "full")
    assert a["tails_2f0"] == pytest.approx(a["tails_qs"], rel=1e-6)
    assert a["tails"] ** 2 == pytest.approx(a["tails_qs"] ** 2 + a["tails_2f0"] ** 2, rel=1e-6)
    assert a["total"] == pytest.approx(a["tails"], rel=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.phase_noise_dbc(n, [1e6], "tails_4f0")


def test_shares_add_in_power_and_show_a_factor_of_2():
    h = first_order(8e6)
    n = white(pins=1e4, tails=1e4)          # each part split 3/4 and 1/4 (model_support.noise_params)
    got = budget.shares_ui(n, h, "full")
    part = budget.vco_jitter_ui(n, h, "full")
    assert got["tails_qs"]["references"] == pytest.approx(math.sqrt(3) * got["tails_qs"]["cascodes"], rel=1e-6)
    assert got["pins"]["tune"] == pytest.approx(math.sqrt(3) * got["pins"]["centre_dac"], rel=1e-6)
    for name in ("pins", "tails_qs"):
        assert sum(v ** 2 for v in got[name].values()) == pytest.approx(part[name] ** 2, rel=1e-6)
    n = white(upper=2e3, lower=1e3)          # near 2 f0 split 0.6 and 0.4
    got = budget.shares_ui(n, h, "full")["tails_2f0"]
    part = budget.vco_jitter_ui(n, h, "full")["tails_2f0"]
    assert got["cascodes"] == pytest.approx(math.sqrt(1.5) * got["tail mirrors"], rel=1e-6)
    assert got["cascodes"] ** 2 + got["tail mirrors"] ** 2 == pytest.approx(part ** 2, rel=1e-6)


def test_transmitter_jitter_passes_nearly_whole():
    h = first_order(8e6)
    tx = budget.tx_jitter_ui(h, "full", sigma_s=1e-12)
    assert tx == pytest.approx(0.01, rel=0.01)                 # 1 ps at 10 Gb/s; 1 - H removes 8 MHz of 5 GHz
    assert budget.tx_jitter_ui(h, "half", sigma_s=1e-12) == pytest.approx(0.005, rel=0.01)


def test_no_noise_fails():
    with pytest.raises(budget.BudgetError):
        budget.s_f(None, [1e6])
    with pytest.raises(budget.BudgetError):
        budget.vco_jitter_ui(None, first_order(8e6), "full")


def test_the_phase_noise_figure_is_every_part_at_1_mhz():
    # model_support's stated noise at 1 MHz: pins 1e4 (1 + 0.1), tails 3e3 (1 + 1) quasi-static and 1e3 + 1e3
    # near 2 f0, outputs 2 f0^3 (50 fs)^2 = 625
    r = ev.evaluate(corner())
    want = 10 * math.log10((1.1e4 + 6e3 + 2e3 + 625) / (2 * 1e12))
    assert r.figures["vco_pn_1mhz_dbc"] == pytest.approx(want, abs=0.01)
    p = corner()
    p.noise.s_f_tails = [2 * v for v in p.noise.s_f_tails]
    p.noise.tail_groups = {k: [2 * x for x in v] for k, v in p.noise.tail_groups.items()}
    assert ev.evaluate(p).figures["vco_pn_1mhz_dbc"] == pytest.approx(
        10 * math.log10((1.1e4 + 1.2e4 + 2e3 + 625) / (2 * 1e12)), abs=0.01)
    p = corner()
    p.noise.s_w2_lower = [4 * v for v in p.noise.s_w2_lower]
    p.noise.w2_groups_lower = {k: [4 * x for x in v] for k, v in p.noise.w2_groups_lower.items()}
    assert ev.evaluate(p).figures["vco_pn_1mhz_dbc"] == pytest.approx(
        10 * math.log10((1.1e4 + 6e3 + 5e3 + 625) / (2 * 1e12)), abs=0.01)


@pytest.mark.parametrize("lock", [-0.12, 0.12])
def test_margin_half_is_the_worse_offset_sign_either_way(lock):
    p = corner()
    p.loop.half.lock_ui = lock
    r = ev.evaluate(p)
    # the same figure by hand, each sign of the offset
    h2 = r.detail["half"]["h"]
    pr2 = r.detail["eye"]["pr"].widened(2)
    from beryl.measure.prbs import prbs7
    e_l, e_r, _ = budget.eye_edges(pr2, prbs7(127))
    rj = math.hypot(budget.vco_jitter_ui(p.noise, h2, "half")["total"], budget.tx_jitter_ui(h2, "half"))
    each = {s: budget.margin_ui(lock + e, e_l, e_r, rj) for s, e in r.detail["half"]["static"].items()}
    assert len(each) == 2 and each[1] != pytest.approx(each[-1])
    assert r.figures["margin_half_ui"] == pytest.approx(min(each.values()), rel=1e-9)
    assert r.figures["margin_ui"] == pytest.approx(min(budget.margin_ui(p.loop.full.lock_ui + e, r.detail["eye"]["left"],
                                                                        r.detail["eye"]["right"], r.detail["eye"]["rj"])
                                                       for e in r.detail["full"]["static"].values()), rel=1e-9)
