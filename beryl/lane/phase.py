"""The phase of the data against the recovered clock at the phase detector, and the bench
transmitter's start delay that puts the lane's data at its lock phase from the first bit.

    times = crossings(t, vp, vn)                                # every zero crossing of vp - vn
    ph, r = data_phase(t, dp, dn, cp, cn, ui, t0, t1, drift)     # UI in [0, 1) and its coherence
    rows = phase_track(t, dp, dn, cp, cn, ui, t0, t1, window)    # (t_mid, phase) per window
    d = tx_delay(ph_open, tx0_open, ui, target)                  # seconds in [0, ui)
    rows = window_means(t, y, window)                            # (t0, t1, time-averaged y)

The detector is half-rate: the clock's rising and falling crossings both sample the data, one UI
apart at the lock frequency. The phase of a data crossing is the time from the clock crossing
before it, in UI; at the eye centre the data crosses half a UI after a clock crossing (phase 0.5).
Phases are averaged on the circle (a phase of 0.98 and one of 0.02 average to 0.0, not 0.5), and
the coherence r (the length of the mean phasor, 1 for identical phases, near 0 for phases spread
evenly) says whether the average means anything: a clock that is not running, data that is not
arriving, or a clock off frequency over the window all give a low r, and data_phase raises there
rather than return a number.
"""

import numpy as np


class PhaseError(ValueError):
    """A waveform from which no data phase can be read."""


MIN_COHERENCE = 0.7     # below this the crossings are not locked to one phase over the window
MIN_CROSSINGS = 4


def _diff(t, vp, vn):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(vp, dtype=float) - (0.0 if vn is None else np.asarray(vn, dtype=float))
    except (TypeError, ValueError) as error:
        raise PhaseError(f"waveform is not numeric: {error}") from None
    if t.ndim != 1 or v.shape != t.shape:
        raise PhaseError(f"time has shape {t.shape}, the waveform {v.shape}")
    if t.size < 3:
        raise PhaseError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PhaseError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise PhaseError("time does not increase monotonically")
    return t, v


def crossings(t, vp, vn=None):
    """Interpolated times where vp - vn changes sign, in either direction."""
    t, v = _diff(t, vp, vn)
    s = v >= 0.0
    i = np.nonzero(s[:-1] != s[1:])[0]
    return t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])


def circular_mean(phases):
    """(mean phase in [0, 1), coherence r in [0, 1]) of phases in cycles."""
    ph = np.asarray(phases, dtype=float)
    if ph.size == 0:
        raise PhaseError("no phases to average")
    z = np.mean(np.exp(2j * np.pi * ph))
    return float(np.angle(z) / (2 * np.pi) % 1.0), float(np.abs(z))


def _phases(t, dp, dn, cp, cn, ui, t0, t1):
    if not ui > 0:
        raise PhaseError("the UI must be positive")
    if not t1 > t0:
        raise PhaseError(f"an empty window: {t0:.4g} to {t1:.4g} s")
    data = crossings(t, dp, dn)
    clock = crossings(t, cp, cn)
    data = data[(data >= t0) & (data < t1)]
    if data.size < MIN_CROSSINGS:
        raise PhaseError(f"{data.size} data crossings from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns: the data is not "
                         "arriving (at least 4 are needed)")
    k = np.searchsorted(clock, data) - 1
    if np.any(k < 0):
        raise PhaseError(f"a data crossing at {data[k < 0][0] * 1e9:.3f} ns comes before the first clock crossing")
    gap = np.diff(clock[(clock >= t0 - ui) & (clock < t1)])
    if gap.size < MIN_CROSSINGS or np.any(gap > 1.5 * ui):
        raise PhaseError(f"the clock is not running at about one crossing a UI from {t0 * 1e9:.2f} to "
                         f"{t1 * 1e9:.2f} ns")
    return data, (data - clock[k]) / ui


def data_phase(t, dp, dn, cp, cn, ui, t0, t1, drift=0.0):
    """Circular mean of the data crossings' phases (UI after the clock crossing before each) between
    t0 and t1, and its coherence. Raises where there is no data, no running clock, or no one phase.

    drift (UI per second) moves each crossing's phase by -drift * t: the phase the same data would
    have against a clock that started with this one and ran slower by drift / 2 crossings a second
    (a clock faster by df has its crossings earlier by 2 df t UI at time t, so the data reads 2 df t
    later against it; drift = 2 df takes that out)."""
    data, ph = _phases(t, dp, dn, cp, cn, ui, t0, t1)
    mean, r = circular_mean(ph - drift * data)
    if r < MIN_COHERENCE:
        raise PhaseError(f"the data crossings from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns hold no one phase "
                         f"against the clock (coherence {r:.2f}, at least {MIN_COHERENCE} is needed)")
    return mean, r


def phase_track(t, dp, dn, cp, cn, ui, t0, t1, window):
    """[(window middle, mean phase, coherence)] over consecutive windows of `window` seconds from t0 to
    t1; a window that gives no phase raises, as data_phase does."""
    if not window > 0:
        raise PhaseError("the window must be positive")
    rows = []
    a = t0
    while a + window <= t1 + 1e-18:
        ph, r = data_phase(t, dp, dn, cp, cn, ui, a, a + window)
        rows.append((a + window / 2, ph, r))
        a += window
    if not rows:
        raise PhaseError("the span is shorter than one window")
    return rows


def wrap(x):
    """x in cycles, wrapped into [-0.5, 0.5)."""
    return (np.asarray(x, dtype=float) + 0.5) % 1.0 - 0.5


def tx_delay(phase_open, tx0_open, ui, target=0.5):
    """The transmitter's start delay in [0, ui) that moves the data's phase from phase_open (measured
    with the transmitter starting at tx0_open against the same clock) to `target`: a later start
    moves every data crossing, and so its phase, later by the same time."""
    if not ui > 0:
        raise PhaseError("the UI must be positive")
    if not (0.0 <= phase_open < 1.0 and 0.0 <= target < 1.0):
        raise PhaseError("phases are in [0, 1)")
    return float((tx0_open + (target - phase_open) * ui) % ui)


def window_means(t, y, window, t_from=0.0):
    """[(start, end, time-weighted mean of y)] over consecutive whole windows of `window` seconds from
    t_from to the last sample (the trapezoid rule on the simulator's uneven points, the window's ends
    interpolated). Raises on garbled input or a span shorter than one window."""
    t, y = _diff(t, y, None)
    if not window > 0:
        raise PhaseError("the window must be positive")
    rows, a = [], t_from
    while a + window <= t[-1] * (1 + 1e-12):
        b = a + window
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
        rows.append((a, b, float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / window)))
        a = b
    if not rows:
        raise PhaseError(f"the span from {t_from * 1e9:.2f} ns is shorter than one window")
    return rows
