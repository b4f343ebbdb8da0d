"""Frequency and period from rising zero crossings (beryl.measure.freq), on signals with known answers."""

import numpy as np
import pytest

from beryl.measure.freq import FreqError, frequency, periods, rising_crossings, slope, span


def sine(f, t_end, step, phase=0.0, amp=0.15):
    t = np.arange(0.0, t_end, step)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def square(f, duty, t_end, step, edge):
    """A trapezoidal square wave: high for duty x period, linear edges of `edge` seconds."""
    t = np.arange(0.0, t_end, step)
    ph = (t * f) % 1.0 * (1.0 / f)                 # time since the last period start
    high = duty / f
    v = np.where(ph < edge, -1 + 2 * ph / edge,
                 np.where(ph < high, 1.0, np.where(ph < high + edge, 1 - 2 * (ph - high) / edge, -1.0)))
    return t, 0.2 * v


def test_sine_frequency_and_period():
    t, v = sine(5.0e9, 4e-9, 0.7e-12)
    f, period = frequency(t, v, settle=0.5e-9)
    assert f == pytest.approx(5.0e9, rel=2e-5)
    assert period == pytest.approx(200e-12, rel=2e-5)


def test_uneven_time_steps():
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.2e-12, 1.5e-12, 6000))
    v = 0.1 * np.sin(2 * np.pi * 4.6e9 * t)
    f, _ = frequency(t, v)
    assert f == pytest.approx(4.6e9, rel=5e-5)


def test_square_with_unequal_duty_gives_the_whole_period():
    # 30 % duty: a half-period or falling-edge slip would give 75 or 175 ps, a doubled count 125 ps
    t, v = square(4.0e9, 0.3, 5e-9, 0.5e-12, 10e-12)
    f, period = frequency(t, v)
    assert period == pytest.approx(250e-12, rel=1e-4)
    each = periods(t, v)
    assert np.allclose(each, 250e-12, rtol=1e-3)
    # the rising crossing sits at the middle of the rising edge, 5 ps into each period
    first = rising_crossings(t, v)[0]
    assert first == pytest.approx(5e-12, abs=0.2e-12)


def test_differential_and_swapped_inputs():
    t, vp = sine(5.2e9, 3e-9, 0.5e-12, phase=0.3)
    vn = -vp + 0.02            # opposite phase with a small common-mode offset
    f, _ = frequency(t, 2.35 + vp, 2.35 + vn)
    assert f == pytest.approx(5.2e9, rel=2e-5)
    # swapping the two inputs moves every rising crossing by half a period
    a = rising_crossings(t, 2.35 + vp, 2.35 - vp)
    b = rising_crossings(t, 2.35 - vp, 2.35 + vp)
    shift = (b[0] - a[0]) % (1 / 5.2e9)
    assert shift == pytest.approx(0.5 / 5.2e9, rel=1e-3)


def test_settle_drops_early_crossings():
    t, v = sine(5.0e9, 4e-9, 0.5e-12)
    assert len(rising_crossings(t, v, settle=2e-9)) == 10
    assert rising_crossings(t, v, settle=2e-9)[0] >= 2e-9


def test_flat_waveform_raises():
    t = np.linspace(0, 4e-9, 4000)
    with pytest.raises(FreqError, match="rising crossings"):
        frequency(t, np.full_like(t, 2.3), np.full_like(t, 2.3) - 1e-3)


def test_too_short_raises():
    t, v = sine(5.0e9, 0.7e-9, 0.5e-12)      # three and a half cycles
    with pytest.raises(FreqError, match="at least 5"):
        frequency(t, v, min_cycles=4)
    with pytest.raises(FreqError):
        periods(t, v, settle=0.5e-9)


@pytest.mark.parametrize("bad", ["nan", "time", "length", "text", "scalar"])
def test_garbled_input_raises(bad):
    t, v = sine(5.0e9, 2e-9, 1e-12)
    if bad == "nan":
        v = v.copy()
        v[100] = np.nan
    elif bad == "time":
        t = t.copy()
        t[50] = t[49]
    elif bad == "length":
        v = v[:-3]
    elif bad == "text":
        v = ["a"] * len(t)
    elif bad == "scalar":
        v = 0.3
    with pytest.raises(FreqError):
        frequency(t, v)


@pytest.mark.parametrize("order", [(4.52e9, 5.47e9, 5.0e9), (5.47e9, 5.0e9, 4.52e9), (5.0e9, 4.52e9, 5.47e9)])
def test_span_in_any_order(order):
    assert span(order) == (4.52e9, 5.47e9)


def test_span_rejects_empty_or_bad():
    with pytest.raises(FreqError):
        span([])
    with pytest.raises(FreqError):
        span([5e9, float("nan")])
    with pytest.raises(FreqError):
        span([5e9, -1.0])


def test_slope_sign_and_order():
    assert slope(0.55, 4.985e9, 0.65, 5.015e9) == pytest.approx(3.0e8)
    assert slope(0.65, 5.015e9, 0.55, 4.985e9) == pytest.approx(3.0e8)
    assert slope(0.55, 5.015e9, 0.65, 4.985e9) == pytest.approx(-3.0e8)
    with pytest.raises(FreqError):
        slope(0.6, 5e9, 0.6, 5.1e9)
