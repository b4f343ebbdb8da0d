"""The tuning paths as the loop takes them: the measured transfers from vctl to the VCO's fine and coarse pins
(beryl.charac.tuning), each normalised to 1 at DC, and what the VCO follows, their sum with the coarse gain:

    T(f) = Hf(f) + M Hc(f)                      (the ideal paths: Hf = 1, Hc = 1 / (1 + s tau))

    t = Tuning(params)              # the set's measured paths and its M
    t(f)                            # T at frequencies f (Hz), complex
    t.fine(f), t.coarse(f)          # Hf and Hc
    t.fine_pole_hz                  # the fine path's -3 dB frequency (minus_3db; inf if it does not fall 3 dB
                                    # within the measured band), its one pole in a time-stepped loop
    f3 = minus_3db(f, h)            # the first frequency where |h| / |h[0]| falls through 1/sqrt(2)

Between the measured frequencies each path is interpolated in log f by a cubic spline through its log-magnitude
and one through its unwrapped phase (the points are 20 a decade: a one-pole path is met to about 1e-5 between
them). Below the first frequency a path is its value there (the paths are flat to well above it). Above the
last one each falls on as its last decade did and keeps its last phase slope, where the loop's gain is
far under 1: beryl.model.loop checks that |G| there is under G_BEYOND, so that nothing there counts.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

MIN_PER_DECADE = 10     # a measured path needs at least this many points a decade to be interpolated


class PathError(ValueError):
    """A measured transfer that can't be read: too few points, not finite, not normalised, not rising."""


def minus_3db(f, h):
    """The first frequency at which |h| falls through 1/sqrt(2) of |h[0]|, interpolating log |h| linearly in
    log f between the two points about it. A response that never falls that far, one that is not finite or
    one with fewer than two points raises PathError."""
    f = np.asarray(f, dtype=float)
    m = np.abs(np.asarray(h, dtype=complex))
    if f.size < 2 or f.size != m.size or not (np.all(np.isfinite(m)) and np.all(np.isfinite(f))) or not m[0] > 0:
        raise PathError("a -3 dB frequency needs a finite response at two or more frequencies")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise PathError("the frequencies of a response must be positive and rise")
    r = m / m[0]
    below = np.nonzero(r < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise PathError(f"the response does not fall 3 dB by {f[-1]:.4g} Hz")
    k = int(below[0])
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(r[k - 1]), math.log(r[k])
    y = math.log(1 / math.sqrt(2))
    return math.exp(x0 + (y - y0) * (x1 - x0) / (y1 - y0))


class Path:
    """One measured path, interpolated (module docstring)."""

    def __init__(self, f, h, name="path"):
        f = np.asarray(f, dtype=float)
        h = np.asarray(h, dtype=complex)
        if f.ndim != 1 or f.size < 10 or h.shape != f.shape:
            raise PathError(f"the {name} path needs its response at ten or more frequencies")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or f[0] <= 0 or np.any(np.diff(f) <= 0):
            raise PathError(f"the {name} path's frequencies must be positive and rise, and its response be finite")
        if np.any(h == 0):
            raise PathError(f"the {name} path's response is zero at a measured frequency")
        if abs(h[0] - 1) > 1e-6:
            raise PathError(f"the {name} path must be normalised to 1 at its first frequency, not {h[0]!r}")
        decades = math.log10(f[-1] / f[0])
        if decades <= 0 or np.max(np.diff(np.log10(f))) > 1.0 / MIN_PER_DECADE + 1e-9:
            raise PathError(f"the {name} path needs at least {MIN_PER_DECADE} points a decade")
        self.name = name
        self.f = f
        self.h = h
        self._x = np.log10(f)
        self._lm = np.log(np.abs(h))
        self._ph = np.unwrap(np.angle(h))
        self._slm = CubicSpline(self._x, self._lm)
        self._sph = CubicSpline(self._x, self._ph)
        tail = self._x >= self._x[-1] - 1.0
        xs = self._x[tail]
        self._slope_lm = float(np.polyfit(xs, self._lm[tail], 1)[0]) if xs.size >= 2 else 0.0
        self._slope_ph = float(np.polyfit(xs, self._ph[tail], 1)[0]) if xs.size >= 2 else 0.0

    def __call__(self, f):
        x = np.log10(np.asarray(f, dtype=float))
        inside = np.clip(x, self._x[0], self._x[-1])
        lm = self._slm(inside)
        ph = self._sph(inside)
        beyond = x > self._x[-1]
        lm = np.where(beyond, self._lm[-1] + self._slope_lm * (x - self._x[-1]), lm)
        ph = np.where(beyond, self._ph[-1] + self._slope_ph * (x - self._x[-1]), ph)
        return np.exp(lm + 1j * ph)

    def minus_3db(self):
        """The path's -3 dB frequency (minus_3db), or inf if it does not fall 3 dB within the measured band."""
        if np.all(np.abs(self.h) >= 1 / math.sqrt(2)):
            return math.inf
        return minus_3db(self.f, self.h)


class Tuning:
    """T = Hf + M Hc of a parameter set's measured paths (module docstring); a set with none raises PathError."""

    def __init__(self, params):
        paths = params.loop.paths
        if paths is None:
            raise PathError("the parameter set holds no measured tuning paths (beryl.charac.tuning)")
        self.m = params.loop.m
        self.fine = Path(paths.f_hz, paths.fine_complex(), "fine")
        self.coarse = Path(paths.f_hz, paths.coarse_complex(), "coarse")
        self.f_first, self.f_last = paths.f_hz[0], paths.f_hz[-1]
        self.fine_pole_hz = self.fine.minus_3db()
        self.coarse_pole_hz = self.coarse.minus_3db()

    def __call__(self, f):
        return self.fine(f) + self.m * self.coarse(f)
