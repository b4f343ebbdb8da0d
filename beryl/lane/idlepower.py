"""The idle bench's measurement: the lane's supply power over a window, whether it has settled, and
whether the switched rails are where the state needs them.

    p = supply_power(plot, vcc, vdd, t0, t1)     # {'vcc': W, 'vdd': W, 'total': W}
    settled(plot, vcc, vdd, t0, t1, tol)         # the window's two halves agree within tol, or IdleError
    rails(plot, names, t0, t1)                   # {name: (min, max)} of each rail over the window
    rails_off(plot, names, t0, t1, limit)        # every rail below limit (V) throughout, or IdleError
    rails_on(plot, names, t0, t1, vcc, drop)     # every rail within drop (V) of vcc throughout, or IdleError
    power_ratio(idle, active)                    # idle total over active total

Power from a supply is its voltage times the current it delivers into the lane, averaged over the
window: P = (1 / (t1 - t0)) * integral of v i dt, the trapezoid rule on the simulator's time points
(beryl.measure.energy.integrate). ngspice's i(Vname) of a source is the current into its positive terminal,
so the current delivered is -i(Vname); the plot's vectors are `i(vcc)` and `i(vdd)` (the lane deck's
Vcc and Vdd). A supply that absorbs power on average (a sign or a wiring mistake) is an error, not a
figure.

Settled: the window's mean power over its first half and over its second half differ by at most
tol of the whole window's total power, for each supply and for the total (a small supply's power
is judged against the lane's, so that a CMOS load's pattern within a half window, a few percent of
its own small power, does not count while a change of the lane's power does). A missing vector, a window outside the
run, or a non-finite sample raises IdleError (a ValueError).
"""

import numpy as np

from ..measure.energy import EnergyError, integrate


class IdleError(ValueError):
    pass


SUPPLIES = (("vcc", "i(vcc)"), ("vdd", "i(vdd)"))


def _vector(plot, name):
    try:
        v = plot[name]
    except (KeyError, IndexError, TypeError):
        raise IdleError(f"the run holds no vector {name}") from None
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise IdleError(f"the vector {name} holds fewer than two samples")
    return v


def supply_power(plot, vcc, vdd, t0, t1):
    """Mean power (W) from vcc and from vdd (numbers, the supplies' voltages) over [t0, t1], and their
    sum."""
    if not t1 > t0:
        raise IdleError(f"the window {t0:g}..{t1:g} s is empty")
    t = _vector(plot, "time")
    volts = {"vcc": float(vcc), "vdd": float(vdd)}
    out = {}
    for supply, vec in SUPPLIES:
        delivered = -_vector(plot, vec)
        if delivered.shape != t.shape:
            raise IdleError(f"{vec} and time differ in length")
        try:
            p = volts[supply] * integrate(t, delivered, t0, t1) / (t1 - t0)
        except EnergyError as error:
            raise IdleError(f"{vec}: {error}") from None
        if not p > 0:
            raise IdleError(f"the {supply} supply delivers {p * 1e3:.4g} mW on average over the window: "
                            "a supply must deliver power into the lane")
        out[supply] = p
    out["total"] = out["vcc"] + out["vdd"]
    return out


def settled(plot, vcc, vdd, t0, t1, tol):
    """The whole window's power, after checking that its two halves agree within tol (a fraction)."""
    if not 0 < tol < 1:
        raise IdleError("the settling tolerance must be a fraction between 0 and 1")
    whole = supply_power(plot, vcc, vdd, t0, t1)
    mid = 0.5 * (t0 + t1)
    first = supply_power(plot, vcc, vdd, t0, mid)
    second = supply_power(plot, vcc, vdd, mid, t1)
    for key in ("vcc", "vdd", "total"):
        dev = abs(second[key] - first[key]) / whole["total"]
        if dev > tol:
            raise IdleError(f"the {key} power has not settled over {t0 * 1e9:g}..{t1 * 1e9:g} ns: "
                            f"{first[key] * 1e3:.4g} mW in the first half, {second[key] * 1e3:.4g} mW in the "
                            f"second ({dev * 100:.2f} % of the total apart, more than {tol * 100:g} %)")
    return whole


def rails(plot, names, t0, t1):
    """{vector: (min, max)} of each rail's voltage over [t0, t1] (the samples inside the window)."""
    if not names:
        raise IdleError("no rail named")
    t = _vector(plot, "time")
    inside = (t >= t0) & (t <= t1)
    if not inside.any() or t0 < t[0] or t1 > t[-1]:
        raise IdleError(f"the window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    out = {}
    for name in names:
        v = _vector(plot, name)
        if v.shape != t.shape:
            raise IdleError(f"{name} and time differ in length")
        w = v[inside]
        if not np.all(np.isfinite(w)):
            raise IdleError(f"{name}: non-finite samples")
        out[name] = (float(w.min()), float(w.max()))
    return out


def rails_off(plot, names, t0, t1, limit):
    """Every rail below limit (V) throughout the window; returns rails()."""
    got = rails(plot, names, t0, t1)
    up = {n: mx for n, (mn, mx) in got.items() if mx >= limit}
    if up:
        raise IdleError("the lane is not in idle: " + ", ".join(f"{n} reaches {v:.3f} V" for n, v in up.items())
                        + f" (a switched-off rail stays below {limit:g} V)")
    return got


def rails_on(plot, names, t0, t1, vcc, drop):
    """Every rail within drop (V) of vcc throughout the window; returns rails()."""
    got = rails(plot, names, t0, t1)
    low = {n: mn for n, (mn, mx) in got.items() if mn < vcc - drop}
    if low:
        raise IdleError("the lane is not active: " + ", ".join(f"{n} falls to {v:.3f} V" for n, v in low.items())
                        + f" (an active rail stays within {drop * 1e3:g} mV of vcc, {vcc:g} V)")
    return got


def power_ratio(idle, active):
    """Idle power over active power, from two supply_power() results."""
    if not active["total"] > 0 or not idle["total"] > 0:
        raise IdleError("both powers must be positive")
    return idle["total"] / active["total"]
