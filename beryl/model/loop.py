"""The clock-recovery loop, linear: open-loop gain, jitter transfer, bandwidth, peaking, static phase error.

Phase is the VCO's, in rad; the detector's phase error is in UI of the mode. At full rate (10 Gb/s, the
detector clocked by the VCO at 5 GHz) one VCO period is 2 UI, so 1 UI = pi rad of VCO phase; at half
speed (5 Gb/s, a divide-by-2 between the VCO and the detector) one VCO period is 1 UI, so 1 UI = 2 pi
rad. With n = 2 (full) or 1 (half) UI per VCO period, 1 UI = 2 pi / n rad.

The detector and pump give a mean current i = Icp Kpd e (e the phase error in UI, Kpd per UI in units of
the code's UP current, from the bench); the loop node turns it into v = R i behind the ripple pole
1 / (1 + s R C); the VCO's frequency moves by Kf Hf(s) v on the fine path and by M Kf Hc(s) v on the
coarse path (Kf in Hz/V, the fine Kvco at DC; Hf and Hc the measured transfers from vctl to the VCO's fine
and coarse pins, each 1 at DC: beryl.charac.tuning, beryl.model.paths). Phase: d(theta)/dt = 2 pi f. So
(Rhee et al., Section III.3, eq. 1 and 2, with the measured paths in place of the ideal ones)

    Gb(s) = Icp R Kpd (n / 2 pi) 2 pi Kf / s x 1 / (1 + s R C)  =  n Icp R Kpd Kf / (s (1 + s R C))
    G(s)  = Gb(s) T(s),   T = Hf + M Hc
    H(s)  = G / (1 + G)                     (jitter transfer, input phase to recovered clock phase)

For ideal paths (Hf = 1, Hc = 1 / (1 + s tau), tau the coarse low-pass) T = (M + 1 + s tau) / (1 + s tau),
the specification's form, with the zero at (M + 1) / tau and the pole at 1 / tau well below the
crossover; a pole of the fine path near the crossover takes phase from the proportional path and peaks the
loop. G and H are known on the imaginary axis (Response: T is measured there, at 20 points a decade); the
time-stepped uses (the wake model, the spread-spectrum analysis) take reduced(): the fine path as one pole
at its measured -3 dB frequency and the coarse path as tau. The -3 dB bandwidth is the frequency above any
peak where |H| falls through 1 / sqrt(2); the peaking is max |H| in dB. For a plain integrator (M = 0, no
ripple pole, an ideal fine path) H = K / (s + K), f_-3dB = K / (2 pi) (Lee, Chapter 2, Section 2.1.3,
eq. 2.9 and 2.10).

Frequency offset: the loop is type 1 with its DC gain raised by M + 1, so a data frequency f_d away from
the free-running VCO frequency f_free (VCO terms: 5 GHz (1 + ppm) - f_code) needs v = df / (Kf (M + 1))
at DC and leaves the static phase error (Lee, Chapter 4, Section 4.2: a first-order loop tracks a
frequency offset with a constant phase error)

    e_static = df / (Kf (M + 1) R Icp Kpd)    UI, positive = the clock late

which is the same expression in either mode (Kpd per UI of the mode).
"""

import math

import numpy as np
import control

from .paths import PathError, Tuning

UI_PER_VCO_PERIOD = {"full": 2, "half": 1}
G_BEYOND = 0.05       # |G| at the last measured frequency of the paths must be under this (beryl.model.paths):
                      # H is within 5 % of 0 and 1 - H of 1 there


class LoopError(ValueError):
    """Loop parameters that give no loop: a gain that is not positive, a mode that doesn't exist."""


def _detector(params, mode):
    if mode not in UI_PER_VCO_PERIOD:
        raise LoopError(f"mode must be full or half, not {mode!r}")
    return getattr(params.loop, mode)


def loop_gain(params, mode, code):
    """K = n Icp R Kpd Kf (1/s): Gb(s) = K / s without the ripple pole."""
    if not (isinstance(code, int) and 0 <= code < len(params.loop.icp_up)):
        raise LoopError(f"pump code {code!r} is not one of the pump's")
    det = _detector(params, mode)
    k = UI_PER_VCO_PERIOD[mode] * params.loop.icp_up[code] * params.loop.r * det.kpd * params.vco.kvco_fine
    if not k > 0:
        raise LoopError(f"loop gain {k!r} is not positive")
    return k


class Response:
    """A transfer function known on the imaginary axis: response(s) at s = j 2 pi f (a number or an array; an s off
    the axis raises LoopError), from fn(f) in Hz. 1 - response is a Response too."""

    def __init__(self, fn):
        self.fn = fn

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        if np.any(np.abs(s.real) > 1e-9 * np.maximum(np.abs(s), 1.0)):
            raise LoopError("the loop's response is known on the imaginary axis only")
        return self.fn(s.imag / (2 * math.pi))

    def __rsub__(self, other):
        return Response(lambda f: other - self.fn(f))


def _tuning(params):
    try:
        return Tuning(params)
    except PathError as error:
        raise LoopError(str(error)) from None


def open_loop(params, mode, code, ripple=True, coarse=True):
    """G as a Response (module docstring): Gb T on the set's measured paths; coarse=False keeps the fine path alone
    (T = Hf). A set with no measured paths raises LoopError."""
    lp = params.loop
    k = loop_gain(params, mode, code)
    t = _tuning(params)
    rc = lp.r * lp.c_ripple if ripple else 0.0
    beyond = abs(k / (2 * math.pi * t.f_last) * (t.fine(t.f_last) + lp.m * t.coarse(t.f_last)) / abs(1 + 2j * math.pi
                 * t.f_last * rc))
    if not beyond < G_BEYOND:
        raise LoopError(f"|G| is {beyond:.3g} at the paths' last frequency, {t.f_last:.4g} Hz: the loop needs the paths "
                        "measured further")

    def g(f):
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        tf = t.fine(f) + (lp.m * t.coarse(f) if coarse else 0.0)
        return k / s / (1 + s * rc) * tf

    return Response(g)


def reduced(params, mode, code, ripple=True):
    """G as a control.TransferFunction for the time-stepped uses (module docstring): the fine path as one pole at
    its measured -3 dB frequency, the coarse path as the coarse low-pass tau:
    Gb(s) (1 / (1 + s / wf) + M / (1 + s tau))."""
    lp = params.loop
    s = control.tf("s")
    wf = 2 * math.pi * _tuning(params).fine_pole_hz
    g = loop_gain(params, mode, code) / s
    if ripple:
        g = g / (1 + s * lp.r * lp.c_ripple)
    fine = 1 if math.isinf(wf) else 1 / (1 + s / wf)
    return g * (fine + lp.m / (1 + s * lp.tau))


def jitter_transfer(g):
    """H = G / (1 + G): a Response for a Response, a control system for a control system."""
    if isinstance(g, Response):
        def h(f):
            f = np.asarray(f, dtype=float)
            with np.errstate(divide="ignore", invalid="ignore"):
                x = g.fn(np.where(f == 0, 1.0, f))
                # at DC the type-1 loop's G is infinite and H is 1
                return np.where(f == 0, 1.0 + 0j, x / (1 + x))
        return Response(h)
    return control.feedback(g, 1)


def magnitude(h, f):
    return np.abs(np.asarray(h(2j * np.pi * np.asarray(f, dtype=float)), dtype=complex))


def bandwidth_peaking(h, f_lo=1e3, f_hi=1e10, points=4000):
    """(-3 dB frequency in Hz, peaking in dB) of a low-pass H: the first frequency above the peak where
    |H| falls through 1/sqrt(2) (refined by bisection on log f), and 20 log10 max |H| (0 if |H| <= 1)."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    m = magnitude(h, f)
    if not np.all(np.isfinite(m)):
        raise LoopError("the jitter transfer is not finite over the sweep")
    if m[0] < 0.9:
        raise LoopError(f"the jitter transfer is {m[0]:.3g} at {f_lo:g} Hz: not a low-pass that tracks")
    k = int(np.argmax(m))
    target = 1 / math.sqrt(2)
    below = np.nonzero(m[k:] < target)[0]
    if below.size == 0:
        raise LoopError(f"the jitter transfer does not fall 3 dB below {f_hi:g} Hz")
    j = k + int(below[0])
    a, b = math.log(f[j - 1]), math.log(f[j])
    for _ in range(60):
        c = 0.5 * (a + b)
        if magnitude(h, [math.exp(c)])[0] >= target:
            a = c
        else:
            b = c
    peak = 20 * math.log10(max(m.max(), 1.0))
    return math.exp(0.5 * (a + b)), peak


def static_error_ui(params, mode, code, df):
    """e_static = df / (Kf (M + 1) R Icp Kpd), UI (module docstring); df in Hz of VCO frequency, the data's
    VCO-equivalent frequency less the free-running one (positive: the VCO free-runs slow, the clock lags)."""
    lp = params.loop
    det = _detector(params, mode)
    gain = params.vco.kvco_fine * (lp.m + 1) * lp.r * lp.icp_up[code] * det.kpd
    if not gain > 0:
        raise LoopError("the loop's DC gain is not positive")
    return df / gain


def offsets(params, ppm=300.0, f_target=5e9):
    """{sign: df}: the VCO-frequency offsets the loop must hold at the centring code found, for the data
    at +ppm and -ppm: df = f_target (1 +- ppm 1e-6) - f_code(centre_code) (Hz)."""
    code = params.vco.centre_code
    if code is None:
        raise LoopError("the parameter set names no centring code")
    free = params.vco.f_code(code)
    return {+1: f_target * (1 + ppm * 1e-6) - free, -1: f_target * (1 - ppm * 1e-6) - free}


def vctl_at(params, df):
    """The DC voltage vctl - vref that holds a VCO offset df: df / (Kf (M + 1)), V."""
    return df / (params.vco.kvco_fine * (params.loop.m + 1))
