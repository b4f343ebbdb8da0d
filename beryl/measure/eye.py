"""Eye height and width of an NRZ waveform.

    result = eye(t, v, ui, bits=sent, t_bits=t0, start=t_settle)
    result["height"], result["width_ui"], result["delay"]

Folding: bit k of `bits` is sent over [t_bits + k ui, t_bits + (k+1) ui); it is sampled at
t_bits + k ui + d for every trial delay d on a grid of ui/phases from 0 to max_delay (the channel's
and the circuit's latency are not known in advance). Only bits whose sample lies in [start, stop]
count. At each d the inner height is min(v over the ones) - max(v over the zeros): negative when
the eye is closed. The best phase is the d of greatest height. The width is the span of d around
the best phase over which every one lies above the threshold and every zero below it (the
horizontal opening at the decision level), in UI, with its ends found by linear interpolation.

With no bits given, the waveform is folded on ui from `start`, and each UI's bit is decided by the
sign of v - threshold at the phase where the mean |v - threshold| is largest, and the eye is
measured from a UI before that phase to a UI after it. That serves an eye
known to be open: on a closed eye it gives a height near zero, not a negative one, so pass the
bits that were sent wherever they are known.

Any missing, non-finite, unsorted or too short input raises EyeError; nothing is guessed.

    python3 -m beryl.measure.eye WAVE.txt --ui 100e-12 [--start T] [--prbs7 N --t-bits T0]

reads two columns (time, value; ngspice wrdata) and prints eye_height and eye_width_ui.
"""

import argparse
import sys

import numpy as np

MIN_BITS = 16


class EyeError(ValueError):
    pass


def _check_wave(t, v, ui):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise EyeError(f"time and value must be 1-D of one length (got {t.shape} and {v.shape})")
    if t.size < 4:
        raise EyeError("a waveform needs more than a few points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EyeError("the waveform has non-finite values")
    if np.any(np.diff(t) < 0):
        raise EyeError("time must not decrease")
    if not (np.isfinite(ui) and ui > 0):
        raise EyeError(f"the unit interval must be a positive time, got {ui!r}")
    if t[-1] - t[0] < MIN_BITS * ui:
        raise EyeError(f"the waveform spans less than {MIN_BITS} UI")
    return t, v


def _width(delays, lo_margin, hi_margin, best, ui):
    """Span of delays around index best where both margins are positive, ends interpolated."""
    m = np.minimum(lo_margin, hi_margin)
    if m[best] <= 0:
        return 0.0, 0.0, 0.0
    i = best
    while i > 0 and m[i - 1] > 0:
        i -= 1
    j = best
    while j < len(m) - 1 and m[j + 1] > 0:
        j += 1
    left = delays[i] if i == 0 else delays[i - 1] + (delays[i] - delays[i - 1]) * (-m[i - 1]) / (m[i] - m[i - 1])
    right = delays[j] if j == len(m) - 1 else delays[j] + (delays[j + 1] - delays[j]) * m[j] / (m[j] - m[j + 1])
    return (right - left) / ui, left, right


def eye(t, v, ui, bits=None, t_bits=0.0, start=None, stop=None, threshold=0.0, phases=128, max_delay=None):
    """{'height', 'width_ui', 'delay', 'bits'}: the inner eye height at the best phase (units of v),
    its width at the threshold (UI), the delay d of the best phase (s; with no bits, the phase from
    start), and the number of bits measured."""
    t, v = _check_wave(t, v, ui)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise EyeError(f"the window [{start:g}, {stop:g}] is not inside the waveform [{t[0]:g}, {t[-1]:g}]")
    if not (isinstance(phases, int) and phases >= 8):
        raise EyeError("at least 8 phases a UI")
    step = ui / phases

    if bits is not None:
        b = np.asarray(bits)
        if b.ndim != 1 or b.size == 0 or not set(np.unique(b).tolist()) <= {0, 1}:
            raise EyeError("bits must be a 1-D sequence of 0 and 1")
        b = b.astype(bool)
        span = (stop - start) if max_delay is None else float(max_delay)
        max_d = min(span, 40 * ui) if max_delay is None else span
        if max_d <= 0:
            raise EyeError("max_delay must be positive")
        delays = np.arange(0.0, max_d + step / 2, step)
        k = np.arange(b.size)
        ts = t_bits + k[None, :] * ui + delays[:, None]
        inside = (ts >= start) & (ts <= stop)
        vs = np.interp(ts, t, v)
        ones, zeros = inside & b[None, :], inside & ~b[None, :]
        enough = (ones.sum(1) > 0) & (zeros.sum(1) > 0) & (inside.sum(1) >= MIN_BITS)
        if not enough.any():
            raise EyeError(f"fewer than {MIN_BITS} bits, or no ones or no zeros, fall in the window")
        vmin1 = np.where(ones, vs, np.inf).min(1)
        vmax0 = np.where(zeros, vs, -np.inf).max(1)
        height = np.where(enough, vmin1 - vmax0, -np.inf)
        best = int(np.argmax(height))
        width, _, _ = _width(delays, np.where(enough, vmin1 - threshold, -1), np.where(enough, threshold - vmax0, -1),
                             best, ui)
        return {"height": float(height[best]), "width_ui": float(width), "delay": float(delays[best]),
                "bits": int(inside[best].sum())}

    n = int(np.floor((stop - start) / ui)) - 1
    if n < MIN_BITS:
        raise EyeError(f"fewer than {MIN_BITS} whole UIs in the window")
    grid = np.arange(phases) * step
    ts = start + np.arange(n)[None, :] * ui + grid[:, None]
    vs = np.interp(ts, t, v) - threshold
    centre = int(np.argmax(np.abs(vs).mean(1)))
    # fold around the centre phase, from a UI before it to a UI after, so that the whole opening
    # around the centre is seen whichever part of it the centre fell in
    offs = (np.arange(2 * phases + 1) - phases) * step + grid[centre]
    k = np.arange(1, n - 1)
    ts = start + k[None, :] * ui + offs[:, None]
    vs = np.interp(ts, t, v) - threshold
    decided = (np.interp(start + k * ui + grid[centre], t, v) - threshold) > 0
    if decided.all() or not decided.any():
        raise EyeError("the waveform never crosses the threshold: no eye")
    vmin1 = vs[:, decided].min(1)
    vmax0 = vs[:, ~decided].max(1)
    height = vmin1 - vmax0
    best = int(np.argmax(height))
    width, _, _ = _width(offs, vmin1, -vmax0, best, ui)
    return {"height": float(height[best]), "width_ui": float(width), "delay": float(offs[best] % ui), "bits": int(k.size)}


def main(argv=None):
    ap = argparse.ArgumentParser(description="eye height and width of a two-column waveform")
    ap.add_argument("wave")
    ap.add_argument("--ui", type=float, required=True)
    ap.add_argument("--start", type=float)
    ap.add_argument("--prbs7", type=int, help="the waveform carries this many PRBS7 bits from --t-bits")
    ap.add_argument("--t-bits", type=float, default=0.0)
    args = ap.parse_args(argv)
    try:
        try:
            data = np.loadtxt(args.wave, ndmin=2)
        except (OSError, ValueError) as error:
            raise EyeError(f"can't read {args.wave}: {error}") from None
        if data.shape[1] < 2:
            raise EyeError(f"{args.wave} needs two columns, time and value")
        bits = None
        if args.prbs7:
            from .prbs import prbs7
            bits = prbs7(args.prbs7)
        r = eye(data[:, 0], data[:, 1], args.ui, bits=bits, t_bits=args.t_bits, start=args.start)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"eye_height = {r['height']:.6g}")
    print(f"eye_width_ui = {r['width_ui']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
