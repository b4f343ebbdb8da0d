"""The data's phase against the clock (beryl.lane.phase), on waveforms with known answers."""

import numpy as np
import pytest

from beryl.lane.phase import PhaseError, circular_mean, crossings, data_phase, phase_track, tx_delay, window_means, wrap
from beryl.measure.prbs import prbs7

UI = 100e-12
STEP = 0.5e-12


def clock(t, f=5e9, t0=13e-12):
    """A differential sine whose zero crossings (both ways) fall at t0 + m / (2 f)."""
    v = 0.15 * np.sin(2 * np.pi * f * (t - t0))
    return 1.45 + v, 1.45 - v


def nrz(t, bits, delay, edge=20e-12):
    """Differential NRZ, each bit a UI, linear edges of `edge` centred delay + n UI."""
    level = 2.0 * np.asarray(bits, dtype=float) - 1.0
    n = np.clip(np.floor((t - delay) / UI + 0.5).astype(int), 0, len(bits) - 1)
    prev = level[np.clip(n - 1, 0, None)]
    here = level[n]
    x = (t - delay - n * UI) / edge + 0.5                 # 0..1 through the edge at the boundary n
    v = np.where(x < 0, prev, np.where(x > 1, here, prev + (here - prev) * np.clip(x, 0, 1)))
    v = np.where(n == 0, level[0], v)
    return 2.2 + 0.15 * v, 2.2 - 0.15 * v


def test_crossings_both_directions():
    t = np.arange(0, 1e-9, STEP)
    cp, cn = clock(t)
    c = crossings(t, cp, cn)
    assert np.allclose(np.diff(c), UI, rtol=1e-3)                 # both ways: one a UI at 5 GHz
    assert c[0] == pytest.approx(13e-12, abs=0.1e-12)


def test_known_phase_and_its_coherence():
    t = np.arange(0, 4e-9, STEP)
    cp, cn = clock(t)
    dp, dn = nrz(t, prbs7(40), delay=13e-12 + 37e-12)             # data crosses 37 ps after the clock
    ph, r = data_phase(t, dp, dn, cp, cn, UI, 0.2e-9, 3.8e-9)
    assert ph == pytest.approx(0.37, abs=0.005)
    assert r > 0.99
    # a later data phase reads later: 0.82, not 0.18 (a swapped sign would give the other)
    dp2, dn2 = nrz(t, prbs7(40), delay=13e-12 + 82e-12)
    ph2, _ = data_phase(t, dp2, dn2, cp, cn, UI, 0.2e-9, 3.8e-9)
    assert ph2 == pytest.approx(0.82, abs=0.005)
    # inverting the data or the clock moves no crossing
    assert data_phase(t, dn, dp, cn, cp, UI, 0.2e-9, 3.8e-9)[0] == pytest.approx(ph, abs=1e-9)


def test_phase_near_the_wrap_averages_on_the_circle():
    mean, r = circular_mean([0.98, 0.02, 0.99, 0.01])
    assert min(mean, 1 - mean) < 1e-9
    assert r > 0.99
    mean, r = circular_mean([0.0, 0.25, 0.5, 0.75])
    assert r < 1e-9
    assert wrap(0.98) == pytest.approx(-0.02)
    assert wrap(0.4) == pytest.approx(0.4)


def test_tx_delay_moves_the_phase_to_the_target():
    t = np.arange(0, 4e-9, STEP)
    cp, cn = clock(t)
    for measured in (0.20, 0.80):                                  # both sides of the target
        d0 = 13e-12 + measured * UI
        dp, dn = nrz(t, prbs7(40), delay=d0)
        ph, _ = data_phase(t, dp, dn, cp, cn, UI, 0.2e-9, 3.8e-9)
        d = tx_delay(ph, 0.0, UI, target=0.5)
        assert 0.0 <= d < UI
        assert d == pytest.approx(((0.5 - measured) % 1.0) * UI, abs=0.6e-12)
        dp, dn = nrz(t, prbs7(40), delay=d0 + d)
        assert data_phase(t, dp, dn, cp, cn, UI, 0.3e-9, 3.8e-9)[0] == pytest.approx(0.5, abs=0.006)


def test_track_follows_a_clock_off_frequency():
    # a clock 0.5 % fast moves its crossings earlier against the data: the phase rises with time
    t = np.arange(0, 12e-9, STEP)
    cp, cn = clock(t, f=5.025e9)
    dp, dn = nrz(t, prbs7(120), delay=13e-12 + 30e-12)
    rows = phase_track(t, dp, dn, cp, cn, UI, 0.5e-9, 10.5e-9, 2e-9)
    assert len(rows) == 5
    steps = wrap(np.diff([p for _, p, _ in rows]))
    assert np.all(steps > 0)
    assert np.mean(steps) == pytest.approx(0.005 * 2e-9 / UI, rel=0.1)   # 0.05 UI a ns


def test_no_data_or_no_clock_fails():
    t = np.arange(0, 4e-9, STEP)
    cp, cn = clock(t)
    flat = np.full_like(t, 2.2)
    with pytest.raises(PhaseError, match="not arriving"):
        data_phase(t, flat, flat - 0.1, cp, cn, UI, 0.2e-9, 3.8e-9)
    dp, dn = nrz(t, prbs7(40), delay=50e-12)
    with pytest.raises(PhaseError, match="clock"):
        data_phase(t, dp, dn, flat, flat - 0.1, UI, 0.2e-9, 3.8e-9)
    # a clock at half the rate leaves two-UI gaps
    hp, hn = clock(t, f=2.5e9)
    with pytest.raises(PhaseError, match="clock is not running"):
        data_phase(t, dp, dn, hp, hn, UI, 0.2e-9, 3.8e-9)


def test_spread_phases_fail():
    # a clock 5 % off: over 3.6 ns the phase turns through almost two cycles
    t = np.arange(0, 4e-9, STEP)
    cp, cn = clock(t, f=5.25e9)
    dp, dn = nrz(t, prbs7(40), delay=50e-12)
    with pytest.raises(PhaseError, match="no one phase"):
        data_phase(t, dp, dn, cp, cn, UI, 0.2e-9, 3.8e-9)


def test_garbled_inputs_fail():
    t = np.arange(0, 1e-9, STEP)
    cp, cn = clock(t)
    bad = cp.copy()
    bad[10] = np.nan
    with pytest.raises(PhaseError, match="non-finite"):
        crossings(t, bad, cn)
    with pytest.raises(PhaseError, match="shape"):
        crossings(t, cp[:-1], cn[:-1])
    with pytest.raises(PhaseError, match="empty window"):
        data_phase(t, cp, cn, cp, cn, UI, 0.5e-9, 0.5e-9)
    with pytest.raises(PhaseError):
        tx_delay(1.2, 0.0, UI)


def test_drift_takes_a_clock_frequency_offset_out():
    # measured against a clock 0.5 % fast, the phase the data would have against the 5 GHz clock
    # that started with it: at 5.025 GHz the phase rises 0.05 UI a ns, so drift = 2 x 25 MHz
    t = np.arange(0, 12e-9, STEP)
    fast_p, fast_n = clock(t, f=5.025e9, t0=13e-12)
    dp, dn = nrz(t, prbs7(120), delay=13e-12 + 30e-12)
    slow_read = data_phase(t, dp, dn, fast_p, fast_n, UI, 6e-9, 10e-9)[0]
    assert slow_read == pytest.approx((0.30 + 0.05 * 8.0) % 1.0, abs=0.03)     # about 0.70 at 8 ns
    fixed = data_phase(t, dp, dn, fast_p, fast_n, UI, 6e-9, 10e-9, drift=2 * 25e6)[0]
    assert fixed == pytest.approx(0.30, abs=0.01)
    # the wrong sign doubles the offset instead
    wrong = data_phase(t, dp, dn, fast_p, fast_n, UI, 6e-9, 10e-9, drift=-2 * 25e6)[0]
    assert abs(wrap(wrong - 0.30)) > 0.15                                       # 0.3 + 2 x 0.4, wrapped


def test_window_means_of_a_ramp_on_uneven_points():
    rng = np.random.default_rng(5)
    t = np.concatenate(([0.0], np.sort(rng.uniform(0, 20e-9, 3000)), [20e-9]))
    y = 1e6 * t - 0.010                                  # -10 mV at 0, +1 mV a ns
    rows = window_means(t, y, 5e-9)
    assert [round(a * 1e9) for a, _, _ in rows] == [0, 5, 10, 15]
    assert [m for _, _, m in rows] == pytest.approx([-0.0075, -0.0025, 0.0025, 0.0075], abs=1e-9)
    # a step half-way through a window averages to the middle, not to either side
    step = np.where(t < 7.5e-9, 0.0, 1.0)
    assert window_means(t, step, 5e-9)[1][2] == pytest.approx(0.5, abs=0.01)


def test_window_means_fail_on_short_or_garbled_input():
    t = np.linspace(0, 3e-9, 100)
    with pytest.raises(PhaseError, match="shorter than one window"):
        window_means(t, t, 5e-9)
    with pytest.raises(PhaseError, match="non-finite"):
        window_means(t, np.full_like(t, np.inf), 1e-9)
