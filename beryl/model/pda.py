"""Peak-distortion eye from a pulse response, and the eye a bit sequence gives through the same response.

A pulse response p(t) is the differential voltage at the sampler's input (the CTLE output) after a one-UI
pulse, against the steady low level v_low (beryl.charac's pulse part). The waveform of any bit sequence
b_j (b = 1 the pulse's level, 0 the low level) is taken as the superposition

    v(t) = v_low + sum_j b_j p(t - j T)                                             (linear channel)

so bit k, sampled at t_k = t_main + tau + k T (t_main the pulse's peak, tau the sampling phase), sees the
cursors h_n(tau) = p(t_main + tau + n T): its own h_0 and the other bits' h_n at their distances n.

Peak-distortion analysis (the worst case over all sequences):

    worst one   W1(tau) = v_low + h_0(tau) + sum_{n != 0} min(0, h_n(tau))
    worst zero  W0(tau) = v_low            + sum_{n != 0} max(0, h_n(tau))
    height      H(tau)  = W1 - W0 = h_0 - sum_{n != 0} |h_n|                     (inner eye height)

The eye's time edges are the phases either side of the best where the decision at the threshold (0 V
differential) keeps a margin: W1 - threshold >= h_min / 2 and threshold - W0 >= h_min / 2.

For a given sequence (the bits a transistor run sent), bit k is v_low + sum_{j <= k} b_j h_{k-j}(tau)
(bits before the sequence are the low level, as the bench transmitter idles low), and the eye height is
min over the ones - max over the zeros at the best tau, over the bits from `first` on.

    pr = PulseResponse.from_params(params.pulse)
    e = worst_eye(pr)                       # {'height', 'tau', 'left', 'right', 'taus', 'heights', ...}
    s = sequence_eye(pr, bits, first=30)    # {'height', 'tau'}
    eye_error_pct(s['height'], transistor_height)

Phases tau are in seconds from the pulse's peak; 'left' and 'right' are the eye's edges on that axis.
"""

from dataclasses import dataclass

import numpy as np


class PdaError(ValueError):
    """A pulse response or bit sequence that can't give an eye."""


@dataclass
class PulseResponse:
    v: np.ndarray          # V, against the steady low level, every dt from t_first
    dt: float              # s
    t_first: float         # s, from the start of the sent pulse
    ui: float              # s
    v_low: float = 0.0     # V, the steady low level

    def __post_init__(self):
        self.v = np.asarray(self.v, dtype=float)
        if self.v.ndim != 1 or self.v.size < 16 or not np.all(np.isfinite(self.v)):
            raise PdaError("a pulse response needs at least 16 finite samples")
        for name in ("dt", "ui"):
            x = getattr(self, name)
            if not (isinstance(x, (int, float)) and np.isfinite(x) and x > 0):
                raise PdaError(f"{name} must be a positive time, not {x!r}")
        spu = self.ui / self.dt
        if spu < 8 or abs(spu - round(spu)) > 1e-6:
            raise PdaError(f"the sample spacing must divide the UI into at least 8 whole steps ({spu:g})")
        if self.v.size < 4 * round(spu):
            raise PdaError("a pulse response must span at least 4 UI")
        if not np.isfinite(self.v_low):
            raise PdaError("the low level must be finite")

    @classmethod
    def from_params(cls, pulse):
        if pulse is None:
            raise PdaError("the parameter set has no pulse response")
        return cls(v=pulse.v, dt=pulse.dt_s, t_first=pulse.t_first_s, ui=pulse.ui_s, v_low=pulse.v_low)

    @property
    def spu(self):
        return int(round(self.ui / self.dt))

    @property
    def peak(self):
        """Index of the main cursor's time: the pulse response's largest value."""
        return int(np.argmax(self.v))

    def widened(self, n):
        """The response to a pulse n UI long: sum_{m < n} p(t - m T) (a slower rate on the same lane)."""
        if not (isinstance(n, int) and n >= 1):
            raise PdaError("a pulse is a whole number of UI long")
        out = np.zeros(self.v.size + (n - 1) * self.spu)
        for m in range(n):
            out[m * self.spu:m * self.spu + self.v.size] += self.v
        return PulseResponse(out, self.dt, self.t_first, n * self.ui, self.v_low)


def cursors(pr, offset):
    """h_n for every n whose sample lies inside the response, at sample offset `offset` (samples from the
    peak): returns (n, h), n from the earliest pre-cursor to the last post-cursor, h_0 the main cursor."""
    i0 = pr.peak + int(offset)
    spu = pr.spu
    lo = -(i0 // spu)
    hi = (pr.v.size - 1 - i0) // spu
    if i0 < 0 or i0 >= pr.v.size:
        raise PdaError(f"sampling offset {offset} lies outside the pulse response")
    n = np.arange(lo, hi + 1)
    return n, pr.v[i0 + n * spu]


def _offsets(pr, span_ui):
    half = int(round(span_ui * pr.spu))
    lo = max(-half, -pr.peak)
    hi = min(half, pr.v.size - 1 - pr.peak)
    return np.arange(lo, hi + 1)


def worst_eye(pr, h_min=0.0, threshold=0.0, span_ui=0.75):
    """The peak-distortion eye against the sampling phase (module docstring). Returns a dict:
    taus (s from the peak), heights H, w1, w0 (the worst levels), 'height' and 'tau' at the best phase,
    'left' and 'right' the eye's edges (s, interpolated; None if the eye never closes within the span),
    'open' whether the best phase keeps the margin h_min about the threshold."""
    offs = _offsets(pr, span_ui)
    w1 = np.empty(offs.size)
    w0 = np.empty(offs.size)
    for i, o in enumerate(offs):
        n, h = cursors(pr, o)
        others = h[n != 0]
        w1[i] = pr.v_low + h[n == 0][0] + np.minimum(others, 0).sum()
        w0[i] = pr.v_low + np.maximum(others, 0).sum()
    heights = w1 - w0
    taus = offs * pr.dt
    best = int(np.argmax(heights))
    margin = np.minimum(w1 - threshold - h_min / 2, threshold - w0 - h_min / 2)
    left = right = None
    if margin[best] > 0:
        i = best
        while i > 0 and margin[i - 1] > 0:
            i -= 1
        if i > 0:
            left = taus[i - 1] + (taus[i] - taus[i - 1]) * (-margin[i - 1]) / (margin[i] - margin[i - 1])
        j = best
        while j < offs.size - 1 and margin[j + 1] > 0:
            j += 1
        if j < offs.size - 1:
            right = taus[j] + (taus[j + 1] - taus[j]) * margin[j] / (margin[j] - margin[j + 1])
    return {"taus": taus, "heights": heights, "w1": w1, "w0": w0, "height": float(heights[best]),
            "tau": float(taus[best]), "left": None if left is None else float(left),
            "right": None if right is None else float(right), "open": bool(margin[best] > 0)}


def _check_bits(bits):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not set(np.unique(b).tolist()) <= {0, 1}:
        raise PdaError("bits must be a non-empty 1-D sequence of 0 and 1")
    return b.astype(float)


def sequence_levels(pr, bits, offset):
    """The level of every bit k of the sequence at sample offset `offset` from the peak, bits before the
    sequence low: v_low + sum_{j <= k} b_j h_{k-j} (pre-cursors of later bits included as h_{k-j}, j > k)."""
    b = _check_bits(bits)
    n, h = cursors(pr, offset)
    levels = np.full(b.size, pr.v_low)
    for ni, hi in zip(n, h):
        # bit j contributes h_{k-j} to bit k: k - j = ni
        if ni >= 0:
            levels[ni:] += hi * b[:b.size - ni] if ni < b.size else 0.0
        else:
            levels[:ni] += hi * b[-ni:]
    return levels


def sequence_eye(pr, bits, first=0, last=None, span_ui=0.75):
    """Eye height of the given bits through the pulse response: at each phase min over the ones - max
    over the zeros among bits first..last-1; the best phase's height and the phase (s from the peak)."""
    b = _check_bits(bits)
    last = b.size if last is None else last
    if not (isinstance(first, int) and isinstance(last, int) and 0 <= first < last <= b.size):
        raise PdaError(f"bits {first}..{last} are not inside the {b.size} sent")
    sel = b[first:last].astype(bool)
    if sel.all() or not sel.any():
        raise PdaError("the bits measured hold no ones or no zeros")
    best = None
    for o in _offsets(pr, span_ui):
        lv = sequence_levels(pr, b, o)[first:last]
        h = lv[sel].min() - lv[~sel].max()
        if best is None or h > best[0]:
            best = (float(h), float(o * pr.dt))
    return {"height": best[0], "tau": best[1], "bits": int(last - first)}


def periodic_waveform(pr, bits):
    """One period of the steady-state waveform of a repeated pattern (every dt), by circular superposition:
    v(t) = v_low + sum_j b_j p(t - j T), the pattern repeating; t = 0 at the start of bit 0's pulse."""
    b = _check_bits(bits)
    spu = pr.spu
    n = b.size * spu
    if pr.v.size > n:
        raise PdaError("the pattern is shorter than the pulse response: its wrap would overlap itself")
    train = np.zeros(n)
    train[np.arange(b.size) * spu] = b
    p = np.zeros(n)
    start = int(round(pr.t_first / pr.dt))
    idx = (np.arange(pr.v.size) + start) % n
    np.add.at(p, idx, pr.v)
    return pr.v_low + np.real(np.fft.ifft(np.fft.fft(train) * np.fft.fft(p)))


def mean_crossing(pr, bits, threshold=0.0):
    """The mean time of the pattern's threshold crossings within a UI, as the circular mean of their
    phases (s, 0 <= t < UI, on the axis where bit k's pulse starts at k UI), and their count."""
    v = periodic_waveform(pr, bits) - threshold
    s = np.sign(v)
    k = np.nonzero(s != np.roll(s, -1))[0]
    if k.size == 0:
        raise PdaError("the pattern's waveform never crosses the threshold")
    v0, v1 = v[k], np.roll(v, -1)[k]
    t = (k + v0 / (v0 - v1)) * pr.dt
    ang = 2 * np.pi * t / pr.ui
    mean = np.angle(np.mean(np.exp(1j * ang)))
    return float((mean % (2 * np.pi)) * pr.ui / (2 * np.pi)), int(k.size)


def eye_error_pct(model, transistors):
    """|model - transistors| / transistors x 100: the model's eye height against the transistor run's.
    A transistor eye that is closed, zero or not a number has nothing to compare with: PdaError."""
    for name, x in (("model", model), ("transistors", transistors)):
        if isinstance(x, bool) or not isinstance(x, (int, float, np.floating)) or not np.isfinite(x):
            raise PdaError(f"the {name} eye height must be a number, not {x!r}")
    if transistors <= 0:
        raise PdaError(f"the transistor eye is closed ({transistors:g}): no agreement to state")
    return abs(model - transistors) / transistors * 100.0
