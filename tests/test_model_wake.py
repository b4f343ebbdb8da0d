"""The wake model (beryl.model.wake): its loop against the linear answers, and the wake-time reading."""

import math

import numpy as np
import pytest

from beryl.model import loop, wake
from model_support import corner, detector


def linear_corner(kpd=0.7, lock=0.01):
    p = corner()
    # a characteristic linear over the whole period (the bench's grid, from the eye centre)
    p.loop.full = detector(kpd, lock)
    return p


def test_phase_settles_as_exp_minus_kt_without_the_coarse_path():
    p = linear_corner()
    p.loop.tau = 1e3                              # the coarse node does not move within the run
    k = loop.loop_gain(p, "full", 1)
    t, e, vc = wake.simulate(p, "full", 1, 0.0, 0.2, 0.0, horizon=100e-9, step=0.1e-9)
    want = 0.01 + (0.2 - 0.01) * np.exp(-k * t)
    assert np.max(np.abs(e[:, 0] - want)) < 1e-4
    assert np.all(np.abs(vc) < 1e-9)


def test_a_slow_fine_path_makes_the_loop_second_order():
    # the fine path measured with one pole at 5 MHz (1 / wf = 32 ns, a state of the time-stepped loop): with the
    # coarse path held, x = e - lock obeys x'' + wf x' + wf K x = 0 from x = 0.19, x' = 0 (the fine state at 0)
    p = corner(fine_pole_hz=5e6)
    p.loop.full = detector(0.7, 0.01)
    p.loop.tau = 1e3
    k = loop.loop_gain(p, "full", 1)
    wf = 2 * math.pi * 5e6
    t, e, _ = wake.simulate(p, "full", 1, 0.0, 0.2, 0.0, horizon=200e-9, step=0.1e-9)
    r = np.roots([1, wf, wf * k]).astype(complex)
    a = np.linalg.solve([[1, 1], [r[0], r[1]]], [0.19, 0.0])
    want = 0.01 + np.real(a[0] * np.exp(r[0] * t) + a[1] * np.exp(r[1] * t))
    assert np.max(np.abs(e[:, 0] - want)) < 2e-3
    # a fast fine path (1 / wf under two steps) is quasi-static: the first-order answer
    p2 = corner(fine_pole_hz=500e6)
    p2.loop.full, p2.loop.tau = detector(0.7, 0.01), 1e3
    t2, e2, _ = wake.simulate(p2, "full", 1, 0.0, 0.2, 0.0, horizon=100e-9, step=0.1e-9)
    assert np.max(np.abs(e2[:, 0] - (0.01 + 0.19 * np.exp(-loop.loop_gain(p2, "full", 1) * t2)))) < 1e-3


def test_static_error_of_the_time_domain_loop_matches_the_linear_one():
    p = linear_corner()
    df = 3e6
    # both signs of the offset in one run: each settles on its own side of the lock point
    t, e, _ = wake.simulate(p, "full", 1, [df, -df], 0.0, 0.0, horizon=9e-6, step=1e-9, record=100)
    want = loop.static_error_ui(p, "full", 1, df)
    assert e[-1, 0] == pytest.approx(0.01 + want, abs=3e-4)
    assert e[-1, 1] == pytest.approx(0.01 - want, abs=3e-4)


def test_halving_the_step_does_not_move_the_answer():
    p = corner()
    a = wake.simulate(p, "full", 1, 8e6, 0.3, 0.0, horizon=2e-6, step=0.5e-9, record=40)[1][-1, 0]
    b = wake.simulate(p, "full", 1, 8e6, 0.3, 0.0, horizon=2e-6, step=0.25e-9, record=80)[1][-1, 0]
    assert a == pytest.approx(b, abs=1e-4)


def test_wake_time_reading():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    e = np.array([[0.4, 0.3], [0.3, 0.0], [0.0, 0.25], [0.0, 0.0], [0.05, 0.0]])
    assert wake.wake_time(t, e, -0.1, 0.1) == 4.0 - 1.0          # run 1 leaves at t = 2, back in from t = 3
    assert wake.wake_time(t, e[:, :1], -0.1, 0.1) == 2.0
    assert wake.wake_time(t, e + 1.0, -0.1, 0.1) == 3.0            # a whole slipped UI is the same phase
    assert math.isinf(wake.wake_time(t, e + 0.3, -0.1, 0.1))      # outside at the end
    assert math.isinf(wake.wake_time(t, e, 0.1, -0.1))             # an empty window


def test_wake_from_idle_is_longer_after_a_long_idle():
    p = corner()
    window = (-0.2, 0.2)
    long = wake.wake(p, "full", 1, window, t_idle=math.inf, phases=8, horizon=10e-6)
    short = wake.wake(p, "full", 1, window, t_idle=0.0, phases=8, horizon=10e-6)
    assert long["runs"] == 16
    assert math.isfinite(short["wake_s"])
    assert long["wake_s"] >= short["wake_s"]


def test_no_characteristic_fails():
    p = corner()
    p.loop.full.phase_ui, p.loop.full.i_icp = [], []
    with pytest.raises(wake.WakeError):
        wake.simulate(p, "full", 1, 0.0, 0.0, 0.0, horizon=1e-8)


def test_relock_time_reading():
    t = np.linspace(0, 1.0, 101)
    e = np.where(t[:, None] < 0.3, 0.4, 0.1) * np.ones((1, 2))
    assert wake.relock_time(t, e) == pytest.approx(0.3)
    moving = np.linspace(0, 3, 101)[:, None] * np.ones((1, 2))        # slipping to the end: never settled
    assert math.isinf(wake.relock_time(t, moving))
