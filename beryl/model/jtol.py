"""Jitter tolerance: the sinusoidal jitter on the data, peak to peak, at which the lane's 1e-12 timing margin
reaches zero, against its frequency.

    curve = jtol(h, margin_ui, f, limits)      # one mode at one corner: {"f", "a_uipp", "by", ...}

Sinusoidal jitter of peak-to-peak amplitude A (UI of the mode) and frequency f on the data moves the data's
phase by (A / 2) sin(2 pi f t). The recovered clock follows it through the loop's jitter transfer H
(beryl.model.loop), so the sampling instant's error against the data is (A / 2) |1 - H(j 2 pi f)|, at its
peak, on each side of the static sampling phase in turn (Lee, "An Estimation Approach to Clock and Data
Recovery", Chapter 4: jitter tolerance as the timing-margin metric). The lane tolerates the jitter while that
peak error stays within the margin M0 that the eye, the random jitter and the static phase error leave (the
timing margin of beryl.model.evaluate: peak-distortion eye, dual-Dirac Q(1e-12) times the random jitter,
300 ppm at the worse sign), so

    JTOL(f) = 2 M0 / |1 - H(j 2 pi f)|            UIpp

Below the loop's bandwidth |1 - H| falls with f and the tolerance grows; far above it |1 - H| -> 1 and
JTOL -> 2 M0 (the eye's own margin, peak to peak).

Where the linear loop stops holding, the curve is capped, and each point says by what (`by`):
- "margin": the linear curve above (no cap reached).
- "detector": the detector's characteristic (the bench's current against phase, loop.full / loop.half) is
  not linear over the error's swing. Along the curve the error's amplitude is M0 at every frequency, about
  the static phase error e_s; the describing-function gain of the measured characteristic over
  e_s + eps sin(theta), against Kpd (eps the error's amplitude), must stay within DETECTOR_TOL of 1, and
  the swing within the phases the bench measured. The largest such eps caps M0 in the formula.
- "pump": the pump's current Icp Kpd |e| may not exceed its full current Icp: |e_s| + eps <= 1 / Kpd.
- "vctl": the loop node's swing. The VCO's frequency follows the data's, (A / 2) |H| 2 pi f / n Hz (n UI a
  VCO period), which vctl - vref holds through Kvco(s) = Kf T(s), T = Hf + M Hc on the measured paths
  (beryl.model.paths; for ideal paths Kf (M + 1 + s tau) / (1 + s tau)); its amplitude may
  not exceed VCTL_SWING_V, the window about vref in which the pump's UP-to-DN match is specified (the loop
  configuration's cp row: vref +- 100 mV). A_vctl = 2 n VCTL_SWING_V |Kvco(j 2 pi f)| / (2 pi f |H|).
The curve is the least of the margin's (or the detector's, or the pump's) amplitude and the loop node's.

Frequencies: F_MIN_HZ to F_MAX_HZ (100 kHz to 200 MHz), POINTS_PER_DECADE a decade. A frequency outside
that range, an amplitude below zero, a margin that is not a number, or a loop that does not track (no
bandwidth: beryl.model.loop.bandwidth_peaking) fails with JtolError.
"""

import math

import numpy as np

from . import loop, paths

F_MIN_HZ = 1e5
F_MAX_HZ = 2e8
POINTS_PER_DECADE = 25
DETECTOR_TOL = 0.25       # the describing-function gain may fall to 0.75 Kpd (or rise to 1.25 Kpd)
VCTL_SWING_V = 0.1        # vctl within vref +- 100 mV: the pump's specified window (loop.limits: cp row)
CAPS = ("margin", "detector", "pump", "vctl")


class JtolError(ValueError):
    pass


def frequencies(f_min=F_MIN_HZ, f_max=F_MAX_HZ, per_decade=POINTS_PER_DECADE):
    """The curve's frequencies, log-spaced, both ends included."""
    check_frequency([f_min, f_max])
    n = int(math.ceil(per_decade * math.log10(f_max / f_min))) + 1
    return np.logspace(math.log10(f_min), math.log10(f_max), n)


def check_frequency(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise JtolError("the jitter frequencies must be numbers")
    if f.min() < F_MIN_HZ * (1 - 1e-9) or f.max() > F_MAX_HZ * (1 + 1e-9):
        raise JtolError(f"a jitter frequency of {f.min():g} to {f.max():g} Hz lies outside the model's range, "
                        f"{F_MIN_HZ:g} to {F_MAX_HZ:g} Hz")
    return f


def check_tracks(h):
    """The jitter transfer's -3 dB bandwidth (Hz); a loop that does not track (no bandwidth) fails."""
    try:
        bw, _ = loop.bandwidth_peaking(h)
    except loop.LoopError as error:
        raise JtolError(f"the loop has no bandwidth: {error}") from None
    return bw


def tracking_error_ui(h, f, amplitude_uipp):
    """The peak error of the sampling instant against the data, (A / 2) |1 - H(j 2 pi f)|, UI, for sinusoidal
    jitter of A UIpp at f Hz."""
    a = np.asarray(amplitude_uipp, dtype=float)
    if not np.all(np.isfinite(a)) or np.any(a < 0):
        raise JtolError(f"a jitter amplitude must be a number of at least 0 UIpp, not {amplitude_uipp!r}")
    f = check_frequency(f)
    return 0.5 * a * one_minus_h(h, f)


def one_minus_h(h, f):
    """|1 - H(j 2 pi f)|."""
    f = np.asarray(f, dtype=float)
    return np.abs(1 - np.asarray(h(2j * np.pi * f), dtype=complex))


def describing_gain(phase_ui, i_icp, kpd, lock_ui, e_static, eps, points=721):
    """The first-harmonic gain of the measured detector characteristic i(phase) (units of Icp) for an error
    e_static + eps sin(theta) about the lock point, against kpd: (1 / (pi eps)) int i sin(theta) dtheta / kpd.
    None when the swing leaves the measured phases."""
    ph = np.asarray(phase_ui, dtype=float)
    if ph.size < 3:
        raise JtolError("the detector's characteristic has fewer than three measured phases")
    if not eps > 0:
        raise JtolError("the error's amplitude must be positive")
    x = lock_ui + e_static + eps * np.sin(np.linspace(0, 2 * math.pi, points))
    if x.min() < ph[0] or x.max() > ph[-1]:
        return None
    theta = np.linspace(0, 2 * math.pi, points)
    i = np.interp(x, ph, np.asarray(i_icp, dtype=float))
    first = np.trapezoid(i * np.sin(theta), theta) / (math.pi * eps)
    return first / kpd


def detector_limit(det, e_static, upto, tol=DETECTOR_TOL, steps=400):
    """The largest error amplitude eps <= upto (UI) whose describing-function gain stays within tol of Kpd
    and whose swing stays within the measured phases; upto itself when the whole range holds."""
    if not (det.phase_ui and det.i_icp):
        raise JtolError("the detector's parameters hold no measured characteristic (phase_ui, i_icp)")
    last = 0.0
    for eps in np.linspace(upto / steps, upto, steps):
        g = describing_gain(det.phase_ui, det.i_icp, det.kpd, det.lock_ui, e_static, eps)
        if g is None or abs(g - 1) > tol:
            return last
        last = float(eps)
    return float(upto)


def kvco(params, f):
    """The VCO's frequency per volt of vctl - vref, fine and coarse paths: Kf T(f) on the measured paths."""
    try:
        t = paths.Tuning(params)
    except paths.PathError as error:
        raise JtolError(str(error)) from None
    return params.vco.kvco_fine * t(np.asarray(f, dtype=float))


def jtol(params, mode, h, margin_ui, e_static, f=None):
    """The JTOL curve of one mode (module docstring): dict(f, a_uipp (the curve), by (its cap at each point),
    linear (2 M0 / |1 - H|), eps (the error amplitude used: M0 or the detector's or pump's cap), eps_by,
    gain (the detector's describing-function gain at eps), vctl_mv (the loop node's swing along the curve),
    bw)."""
    if not (isinstance(margin_ui, (int, float)) and math.isfinite(margin_ui)):
        raise JtolError(f"the timing margin must be a number, not {margin_ui!r}")
    if mode not in loop.UI_PER_VCO_PERIOD:
        raise JtolError(f"mode must be full or half, not {mode!r}")
    det = getattr(params.loop, mode)
    if det is None:
        raise JtolError(f"the parameter set holds no {mode}-rate detector")
    bw = check_tracks(h)
    f = frequencies() if f is None else check_frequency(f)
    n = loop.UI_PER_VCO_PERIOD[mode]
    m0 = max(margin_ui, 0.0)
    eps, eps_by = m0, "margin"
    pump = 1.0 / det.kpd - abs(e_static)
    if pump < eps:
        eps, eps_by = max(pump, 0.0), "pump"
    if eps > 0:
        d = detector_limit(det, e_static, eps)
        if d < eps:
            eps, eps_by = d, "detector"
    gain = describing_gain(det.phase_ui, det.i_icp, det.kpd, det.lock_ui, e_static, eps) if eps > 0 else None
    omh = one_minus_h(h, f)
    hm = np.abs(np.asarray(h(2j * np.pi * f), dtype=complex))
    linear = 2 * m0 / omh
    a_err = 2 * eps / omh
    a_vctl = 2 * n * VCTL_SWING_V * np.abs(kvco(params, f)) / (2 * np.pi * f * hm)
    a = np.minimum(a_err, a_vctl)
    by = np.where(a_vctl < a_err, "vctl", eps_by)
    vctl = 0.5 * a * 2 * np.pi * f * hm / (n * np.abs(kvco(params, f)))
    return {"f": f, "a_uipp": a, "by": by, "linear": linear, "eps": eps, "eps_by": eps_by, "gain": gain,
            "vctl_mv": vctl * 1e3, "bw": bw, "margin": m0, "e_static": e_static, "mode": mode}

