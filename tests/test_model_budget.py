"""Jitter through 1 - H, the margin at 1e-12 and the bathtub (beryl.model.budget)."""

import math

import numpy as np
import pytest
import control

from beryl.model import budget
from beryl.model.params import NoiseParams


def first_order(fb):
    s = control.tf("s")
    k = 2 * math.pi * fb
    return control.feedback(k / s, 1)


def white_fm(level, sigma_t=0.0, f0=5e9):
    f = np.logspace(3, 9, 121)
    return NoiseParams(f_hz=f.tolist(), s_f_pins=[level] * f.size, sigma_t_ring_s=sigma_t, f_ring_hz=f0, ring_periods=100)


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


def test_white_fm_through_a_first_order_high_pass():
    # S_phi = S / f^2 through |1 - H|^2 = f^2 / (f^2 + fb^2): sigma^2 = S pi / (2 fb) rad^2 (0 to infinity)
    level, fb = 1e4, 8e6
    h = first_order(fb)
    got = budget.vco_jitter_ui(white_fm(level), h, "full")
    want_rad = math.sqrt(level * math.pi / (2 * fb))
    assert got["total"] == pytest.approx(want_rad / math.pi, rel=0.02)               # 1 UI = pi rad at full rate
    assert budget.vco_jitter_ui(white_fm(level), h, "half")["total"] == pytest.approx(want_rad / (2 * math.pi), rel=0.02)
    assert budget.vco_jitter_ui(white_fm(4 * level), h, "full")["total"] == pytest.approx(2 * got["total"], rel=1e-6)
    assert got["ring"] == 0.0


def test_ring_period_jitter_as_white_fm():
    # sigma_T = 100 fs at 5 GHz: S_f = 2 f0^3 sigma_T^2 = 2.5e3 Hz^2/Hz; L(1 MHz) = f0^3 sigma_T^2 / f^2
    n = white_fm(0.0, sigma_t=100e-15)
    assert budget.s_f(n, [1e6])[0] == pytest.approx(2 * 5e9 ** 3 * 1e-26, rel=1e-9)
    assert budget.phase_noise_dbc(n, [1e6])[0] == pytest.approx(10 * math.log10(5e9 ** 3 * 1e-26 / 1e12), abs=1e-9)


def test_transmitter_jitter_passes_nearly_whole():
    h = first_order(8e6)
    tx = budget.tx_jitter_ui(h, "full", sigma_s=1e-12)
    assert tx == pytest.approx(0.01, rel=0.01)                 # 1 ps at 10 Gb/s; 1 - H removes 8 MHz of 5 GHz
    assert budget.tx_jitter_ui(h, "half", sigma_s=1e-12) == pytest.approx(0.005, rel=0.01)


def test_no_noise_fails():
    with pytest.raises(budget.BudgetError):
        budget.s_f(None, [1e6])
