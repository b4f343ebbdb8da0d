"""Energy per bit from supply currents.

E = sum over supplies of the integral of v(t) * i(t) dt over a window, divided by the bits sent in
that window. Currents are those drawn from the supply (positive into the circuit). The integral
is the trapezoid rule on the simulator's own (uneven) time points.
"""

import numpy as np


class EnergyError(ValueError):
    pass


def integrate(t, y, t_start, t_stop):
    """Trapezoid integral of y(t) from t_start to t_stop, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise EnergyError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise EnergyError("non-finite samples")
    if np.any(np.diff(t) < 0):
        raise EnergyError("time must not run backwards")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise EnergyError(f"window {t_start:g}..{t_stop:g} s lies outside the waveform {t[0]:g}..{t[-1]:g} s")
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    yy = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2))


def energy_per_bit(t, supplies, t_start, t_stop, bit_rate):
    """supplies: list of (voltage array or number, current array drawn). Returns J/bit."""
    if bit_rate <= 0:
        raise EnergyError("bit rate must be positive")
    if not supplies:
        raise EnergyError("no supply given")
    total = 0.0
    for v, i in supplies:
        v = np.broadcast_to(np.asarray(v, dtype=float), np.shape(i))
        total += integrate(t, v * np.asarray(i, dtype=float), t_start, t_stop)
    bits = (t_stop - t_start) * bit_rate
    return total / bits
