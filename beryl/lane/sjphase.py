"""The transistor lane under sinusoidal jitter: the data's and the recovered clock's phase, each as a sinusoid
at the jitter's frequency, from their crossing times, against the model's jitter transfer.

    data = fit_crossings(t_data, f_sj, ui)       # the CTLE output's crossings, one a bit boundary
    clock = fit_crossings(t_clock, f_sj, period)  # the detector clock's rising crossings
    got = against_model(data, clock, h, f_sj, ui)

Each set of crossing times t_k is fitted, by linear least squares, to t_k = a + T n_k + c sin(w t_k) +
s cos(w t_k), with w = 2 pi f_sj and n_k the crossing's index on a grid of step T (T = ui for the data, whose
crossings fall on bit boundaries, so n_k is the boundary's number; the clock's period for the clock). The
sinusoid c sin + s cos is the phase's modulation, in seconds; as a phasor P = s - j c (x(t) = Re{P e^{jwt}}),
in UI of the data. The clock follows the data through the loop: P_clock = H(j w) P_data at the detector (the
data's jitter as the CTLE delivers it); the sampling error, data less clock, is (1 - H) P_data, whose
amplitude |1 - H| |P_data| is the model's tracking error (beryl.model.jtol). against_model gives both
measured and model amplitudes and phases.
"""

import cmath
import math
import textwrap

import numpy as np


class SjError(ValueError):
    pass


def fit_crossings(t, f_sj, step, min_cycles=1.5):
    """dict(amp_s, phasor (complex, s), a, step (fitted), n (indices), resid_s (rms)) of crossing times t (s)
    on a grid of about `step` s; the crossings must span min_cycles periods of f_sj."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 8 or not np.all(np.isfinite(t)):
        raise SjError(f"at least 8 finite crossing times are needed, not {t.size}")
    if not (f_sj > 0 and step > 0):
        raise SjError("the jitter's frequency and the grid's step must be positive")
    if np.any(np.diff(t) <= 0):
        raise SjError("the crossing times must rise")
    if (t[-1] - t[0]) * f_sj < min_cycles:
        raise SjError(f"the crossings span {(t[-1] - t[0]) * f_sj:.2f} periods of the jitter, fewer than {min_cycles}")
    n = np.round((t - t[0]) / step).astype(int)
    if np.any(np.diff(n) <= 0):
        raise SjError("two crossings fall on one grid step: the step does not describe them")
    w = 2 * math.pi * f_sj
    a = np.column_stack([np.ones_like(t), n.astype(float), np.sin(w * t), np.cos(w * t)])
    coef, *_ = np.linalg.lstsq(a, t, rcond=None)
    resid = t - a @ coef
    c, s = coef[2], coef[3]
    return {"a": coef[0], "step": coef[1], "amp_s": math.hypot(c, s), "phasor": complex(s, -c), "n": n,
            "resid_s": float(np.sqrt(np.mean(resid ** 2)))}


def against_model(data, clock, h, f_sj, ui):
    """The measured and the model's clock phase and sampling error (UI, amplitude; degrees, against the
    data's), with H the loop's jitter transfer (a callable of s)."""
    hj = complex(h(2j * math.pi * f_sj))
    pd, pc = data["phasor"] / ui, clock["phasor"] / ui
    if abs(pd) == 0:
        raise SjError("the data carries no jitter at that frequency: nothing to compare")
    pe = pd - pc
    model_c, model_e = hj * pd, (1 - hj) * pd
    deg = lambda z: math.degrees(cmath.phase(z / pd))
    return {"data_ui": abs(pd), "clock_ui": abs(pc), "clock_deg": deg(pc), "error_ui": abs(pe), "error_deg": deg(pe),
            "model_clock_ui": abs(model_c), "model_clock_deg": deg(model_c), "model_error_ui": abs(model_e),
            "model_error_deg": deg(model_e), "h": hj}


def crossings(t, v, rising_only=False):
    """The times where v crosses 0 (linear interpolation), all of them or the rising ones."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise SjError("a waveform needs matching time and value arrays of at least two points")
    s = np.signbit(v)
    k = np.nonzero(s[:-1] != s[1:])[0]
    if rising_only:
        k = k[v[k + 1] > v[k]]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def plot(path, fits, got, f_sj, ui, title):
    """A PNG of the phases over the fitted window (UI against ns): the data's and the recovered clock's phase
    at each crossing (each less its fitted line), the fitted sinusoids, the model's clock (H times the data's)
    and the sampling error measured (data less clock) against the model's, (1 - H) times the data's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = 2 * math.pi * f_sj

    def dev(fit, t):
        return (t - fit["a"] - fit["step"] * fit["n"]) / ui

    td, tc = fits["t_data"], fits["t_clock"]
    tt = np.linspace(min(td[0], tc[0]), max(td[-1], tc[-1]), 800)
    wave = lambda p: np.real(p * np.exp(1j * w * tt))
    pd, pc = fits["data"]["phasor"] / ui, fits["clock"]["phasor"] / ui
    fig, ax = plt.subplots(figsize=(6.2, 3.8), dpi=110)
    ax.plot(td * 1e9, dev(fits["data"], td), ".", ms=2, color="0.6", label="data at the detector, each crossing")
    ax.plot(tc * 1e9, dev(fits["clock"], tc), ".", ms=3, color="C0", label="recovered clock (pdi), each rising crossing")
    ax.plot(tt * 1e9, wave(pd), color="0.3", lw=1, label=f"data fitted: {abs(pd):.4f} UI")
    ax.plot(tt * 1e9, wave(pc), color="C0", lw=1.2, label=f"clock fitted: {abs(pc):.4f} UI")
    ax.plot(tt * 1e9, wave(got["h"] * pd), "--", color="C0", lw=1,
            label=f"clock, model H x data: {got['model_clock_ui']:.4f} UI")
    ax.plot(tt * 1e9, wave(pd - pc), color="C3", lw=1.2, label=f"sampling error measured: {got['error_ui']:.4f} UI")
    ax.plot(tt * 1e9, wave((1 - got["h"]) * pd), "--", color="C3", lw=1,
            label=f"sampling error, model (1 - H) x data: {got['model_error_ui']:.4f} UI")
    ax.set_xlabel("time in the run (ns)")
    ax.set_ylabel("phase (UI, each less its line)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, loc="lower left")
    ax.set_title("\n".join(textwrap.fill(part, 95) for part in title.split("\n")), fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
