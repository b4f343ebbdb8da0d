"""Frequency and period of an oscillator waveform from its rising zero crossings.

    f, period = frequency(t, vp, vn, settle=1e-9)      # differential vp - vn
    fmin, fmax = span([4.52e9, 5.0e9, 5.47e9])         # over a tuning sweep
    k = slope(v1, f1, v2, f2)                          # Hz per volt, signed

A rising crossing is where the differential signal goes from below zero to zero or above;
its time is interpolated linearly between the two samples that bracket it. Over the window
after `settle`, the period is (last crossing - first crossing) / (number of crossings - 1),
i.e. the mean period over whole cycles, so a waveform that is not a clean 50% duty cycle
still gives its true period. Each period between adjacent crossings is also returned by
periods(), for a period-jitter estimate.

Nothing is guessed: a waveform with too few crossings after settling (flat, stopped, or a
window shorter than min_cycles periods), time that does not increase, samples that are not
finite, or vectors of unequal length raise FreqError.
"""

import numpy as np


class FreqError(ValueError):
    """A waveform from which no frequency can be read."""


def _vectors(t, vp, vn):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(vp, dtype=float)
        if vn is not None:
            vn = np.asarray(vn, dtype=float)
    except (TypeError, ValueError) as error:
        raise FreqError(f"waveform is not numeric: {error}") from None
    if t.ndim != 1 or v.ndim != 1 or (vn is not None and vn.ndim != 1):
        raise FreqError("time and waveform must be one-dimensional")
    if len(t) != len(v) or (vn is not None and len(vn) != len(t)):
        raise FreqError(f"time has {len(t)} samples, the waveform {len(v)}"
                        + ("" if vn is None else f" and {len(vn)}"))
    if vn is not None:
        v = v - vn
    if len(t) < 3:
        raise FreqError(f"only {len(t)} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FreqError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise FreqError("time does not increase monotonically")
    return t, v


def rising_crossings(t, vp, vn=None, settle=0.0):
    """Interpolated times of the rising zero crossings of vp - vn (or vp) after `settle`."""
    t, v = _vectors(t, vp, vn)
    below, above = v[:-1] < 0.0, v[1:] >= 0.0
    idx = np.nonzero(below & above)[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    times = t0 + (t1 - t0) * (-v0) / (v1 - v0)
    return times[times >= settle]


def periods(t, vp, vn=None, settle=0.0, min_cycles=4):
    """The periods between adjacent rising crossings after `settle`; at least min_cycles of them."""
    times = rising_crossings(t, vp, vn, settle)
    if len(times) < min_cycles + 1:
        raise FreqError(f"{len(times)} rising crossings after {settle:.3g} s: at least {min_cycles + 1} are needed "
                        "(flat, stopped or too short a waveform)")
    return np.diff(times)


def frequency(t, vp, vn=None, settle=0.0, min_cycles=4):
    """(frequency in Hz, period in s) from the rising crossings of vp - vn after `settle`."""
    times = rising_crossings(t, vp, vn, settle)
    if len(times) < min_cycles + 1:
        raise FreqError(f"{len(times)} rising crossings after {settle:.3g} s: at least {min_cycles + 1} are needed "
                        "(flat, stopped or too short a waveform)")
    period = (times[-1] - times[0]) / (len(times) - 1)
    return 1.0 / period, period


def span(freqs):
    """(lowest, highest) of a list of frequencies; an empty or non-finite list raises."""
    try:
        values = np.asarray(list(freqs), dtype=float)
    except (TypeError, ValueError) as error:
        raise FreqError(f"frequencies are not numeric: {error}") from None
    if values.size == 0:
        raise FreqError("no frequencies")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FreqError(f"frequencies must be finite and positive: {values.tolist()}")
    return float(values.min()), float(values.max())


def slope(v1, f1, v2, f2):
    """(f2 - f1) / (v2 - v1) in Hz per volt; equal voltages raise."""
    v1, f1, v2, f2 = (float(x) for x in (v1, f1, v2, f2))
    if not all(np.isfinite(x) for x in (v1, f1, v2, f2)):
        raise FreqError("slope of non-finite values")
    if v2 == v1:
        raise FreqError(f"slope over equal voltages {v1}")
    return (f2 - f1) / (v2 - v1)
