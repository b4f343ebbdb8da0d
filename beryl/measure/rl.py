"""Differential return loss from an AC solution, and its worst value over a band.

At a differential port of reference impedance z0 (100 ohm: 50 ohm a side), with vd the
differential voltage at the load (v(p) - v(n)) and i the current into the load's p side (out
of its n side), the incident and reflected waves are a = (vd + z0 i) / 2 and b = (vd - z0 i) / 2,
so

    S11dd = (vd - z0 i) / (vd + z0 i) = (Zdd - z0) / (Zdd + z0),   Zdd = vd / i,

and the return loss is RL = -20 log10 |S11dd| dB, positive, larger the better (a matched load
gives +inf). This holds for a load driven purely differentially, as a floating port is: a
symmetric load then converts no mode.

    freq, s = s11dd_from_raw("ac.raw", "v(rxp)", "v(rxn)", "i(vport)", current_sign=-1)
    worst_db, at_hz = worst_return_loss(freq, return_loss_db(s), 10e6, 5e9)

A missing or garbled raw file, a missing vector, a sweep that does not cover the band or a
non-finite value raises RlError; nothing is guessed.
"""

import numpy as np

from .raw import RawError, last_plot


class RlError(ValueError):
    pass


def s11dd(vd, i, z0=100.0):
    """S11dd from the differential voltage and the current into the p side (arrays, complex)."""
    vd, i = np.asarray(vd, dtype=complex), np.asarray(i, dtype=complex)
    if vd.shape != i.shape:
        raise RlError(f"voltage and current differ in shape: {vd.shape} against {i.shape}")
    a = vd + z0 * i
    if np.any(a == 0):
        raise RlError("no incident wave at some point (vd + z0 i = 0)")
    return (vd - z0 * i) / a


def return_loss_db(s):
    """-20 log10 |S|, +inf where S is exactly 0."""
    mag = np.abs(np.asarray(s, dtype=complex))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(mag)


def worst_return_loss(freq, rl_db, fmin, fmax):
    """(lowest return loss in dB, its frequency) over fmin <= f <= fmax. The sweep must reach both
    ends of the band."""
    f = np.asarray(freq, dtype=float)
    rl = np.asarray(rl_db, dtype=float)
    if f.shape != rl.shape or f.ndim != 1 or len(f) == 0:
        raise RlError(f"frequency and return loss differ in shape or are empty: {f.shape}, {rl.shape}")
    if np.any(np.isnan(rl)) or not np.all(np.isfinite(f)):
        raise RlError("non-finite frequency or return loss")
    tol = 1e-9
    if f.min() > fmin * (1 + tol) or f.max() < fmax * (1 - tol):
        raise RlError(f"the sweep {f.min():.4g} to {f.max():.4g} Hz does not cover the band {fmin:.4g} to {fmax:.4g} Hz")
    band = (f >= fmin * (1 - tol)) & (f <= fmax * (1 + tol))
    k = np.argmin(np.where(band, rl, np.inf))
    return float(rl[k]), float(f[k])


def s11dd_from_raw(path, pos, neg, current, current_sign=1, z0=100.0):
    """(frequency, S11dd) from the last AC plot of an ngspice raw file. current names the vector
    of the port current; current_sign turns it into the current into the p side (-1 for i(V) of a
    source whose + terminal feeds the p side through the port resistor)."""
    if current_sign not in (1, -1):
        raise RlError(f"current_sign must be 1 or -1, not {current_sign!r}")
    try:
        plot = last_plot(path, "ac")
        freq = plot["frequency"].real
        vd = plot[pos] - plot[neg]
        i = current_sign * plot[current]
    except (RawError, KeyError, IndexError, ValueError) as error:  # the reader can raise any of these on a bad file
        raise RlError(f"{path}: {error}") from None
    if not np.iscomplexobj(vd):
        raise RlError(f"{path}: the AC plot holds real values; expected complex")
    return freq, s11dd(vd, i, z0)
