"""Where matching sets the sampling phase: the detector's lock point and the clock's quadrature, each a short
transistor run that signoff repeats on fixed mismatch seeds (benches/detector.py, benches/clock.py).

Detector (figure detector.lock_ui). hogge_pd with its pump (cp at the full-rate bench's code), the pump's
output held at vref by a bench source, bench clocks at 5 GHz and bench data at 10 Gb/s, as beryl.charac's
detector deck; the data a PRBS5 (x^5 + x^3 + 1, period 31, 16 transitions a period, PRBS7's density), so
that each phase's run is 42 bits (4.2 ns) rather than PRBS7's 138. The mean pump current over one whole
period (after LOCK_SETTLE_BITS) at each of LOCK_PHASES (UI, the clock's delay against the data on
charac's axis), and the lock point where it rises through zero, linear between the two phases about it.
The nominal lock point at tt lies near +0.06 UI on this axis (charac's PD_PHASES grid: docs/datasheet.md),
so LOCK_PHASES bracket it by 0.125 UI on either side; a seed whose current has no rising zero among them
(all above zero: the zero is earlier; all below: later) gets one more phase 0.125 UI beyond that end
(next_lock_phase), up to LOCK_EXTRA of them, and fails only when none of those brings the zero in.

Clock (figure clock.quadrature_deg). The VCO with its tuning, centring DAC and bias, loaded by clkbuf (as
beryl.charac.vcosearch's deck, vctl = vref, the DAC at mid-scale), from its operating point with the ring kicked
off balance; after CLOCK_SETTLE the I-to-Q phase at clkbuf's outputs (the detector's clock inputs): for each
rising crossing of cki, the delay to the next rising crossing of ckq, as degrees of the mean period, less
90. The mean over every I crossing in the window. Beside it, cki's duty-cycle error: in this lane ckq
clocks only div40 and a matched dummy inside hogge_pd, and the detector samples the even bits on cki's
falling edges and the odd bits on its rising ones, so the odd bits' sampling instant against the even ones'
is cki's high time less half its period (duty_skew), which the clock bench prints in UI (figure
clock.duty_skew_ui, the row duty_skew_mismatch).

Each bench prints the seed's own figure, not less the nominal netlist's: the rows' statistic is three
sigma about the samples' mean, which a constant offset does not change, so no nominal run is needed.
"""

import math

import numpy as np

from ..kit import BenchError
from ..measure.freq import FreqError, rising_crossings
from ..measure.prbs import PrbsError, lfsr

LOCK_PHASES = (-0.0625, 0.0625, 0.1875)
LOCK_STEP = 0.125
LOCK_EXTRA = 2
LOCK_SETTLE_BITS = 8
LOCK_PERIOD = 31
CLOCK_SETTLE = 1.5e-9
CLOCK_STOP = 4.0e-9
CLOCK_STEP = 2e-12
CLOCK_MIN_CYCLES = 8


def prbs5(n, state=0x1F):
    """n bits of x^5 + x^3 + 1 from a non-zero 5-bit state (beryl.measure.prbs.lfsr, as PRBS7)."""
    try:
        return lfsr(n, 5, 3, state)
    except PrbsError as error:
        raise BenchError(str(error)) from None


def lock_bits():
    """The detector bench's data: settle bits, one whole PRBS5 period, three more (the run's tail)."""
    return prbs5(LOCK_SETTLE_BITS + LOCK_PERIOD + 3)


def lock_point(phases, current):
    """The phase (UI) at which current (A, one value a phase, phases rising) rises through zero, linear
    between the two phases about it; the crossing nearest the middle of the phases if several. No rising
    zero, phases not rising, or a value that is not finite raises BenchError."""
    ph = np.asarray(phases, dtype=float)
    y = np.asarray(current, dtype=float)
    if ph.size < 2 or ph.shape != y.shape or np.any(np.diff(ph) <= 0) or not np.all(np.isfinite(y)):
        raise BenchError(f"the lock point needs two or more rising phases with a finite current each: {phases} {current}")
    zeros = [ph[k] + (ph[k + 1] - ph[k]) * (-y[k]) / (y[k + 1] - y[k])
             for k in range(ph.size - 1) if y[k] < 0 <= y[k + 1]]
    if not zeros:
        raise BenchError("the mean pump current does not rise through zero between "
                         f"{ph[0]:+.4f} and {ph[-1]:+.4f} UI (uA: {np.round(y * 1e6, 3).tolist()})")
    middle = 0.5 * (ph[0] + ph[-1])
    return float(min(zeros, key=lambda z: abs(z - middle)))


def next_lock_phase(phases, current):
    """The phase (UI) to run next when current (one value a phase, phases rising) has no rising zero: LOCK_STEP
    below the lowest phase when every current is above zero (the zero lies earlier), above the highest when
    every one is below (later); None when a rising zero is among them or the currents change sign without one
    (a characteristic that is not a detector's, which lock_point refuses)."""
    y = np.asarray(current, dtype=float)
    if not np.all(np.isfinite(y)) or y.size != len(phases) or y.size < 2:
        raise BenchError(f"the lock point needs a finite current at each phase: {phases} {current}")
    if np.all(y > 0):
        return float(min(phases)) - LOCK_STEP
    if np.all(y < 0):
        return float(max(phases)) + LOCK_STEP
    return None


def _delays(t, ap, an, bp, bn, settle, min_cycles, what):
    """(delays, period): for each rising crossing of ap - an after settle that has a later rising crossing of
    bp - bn, the time to it; and the mean period of ap - an. Fewer than min_cycles whole periods, or fewer
    than min_cycles delays, raise BenchError; `what` names the two signals in the message."""
    try:
        ta = rising_crossings(t, ap, an, settle)
        tb = rising_crossings(t, bp, bn, settle)
    except FreqError as error:
        raise BenchError(f"the clock's crossings: {error}") from None
    if len(ta) < min_cycles + 1 or len(tb) < 2:
        raise BenchError(f"the clock gave {max(len(ta) - 1, 0)} periods after {settle * 1e9:g} ns, fewer than {min_cycles}")
    period = (ta[-1] - ta[0]) / (len(ta) - 1)
    delays = [tb[tb > a][0] - a for a in ta if np.any(tb > a)]
    if len(delays) < min_cycles:
        raise BenchError(f"only {len(delays)} crossings of {what[0]} have one of {what[1]} after them")
    return np.asarray(delays), float(period)


def quadrature(t, ip, in_, qp, qn, settle, min_cycles=CLOCK_MIN_CYCLES):
    """(error_deg, period_s, cycles) of the I-to-Q phase: for each rising crossing of ip - in after settle
    that has a later rising crossing of qp - qn, that delay as degrees of the mean I period, less 90;
    the mean over them. Fewer than min_cycles whole I periods raise BenchError."""
    lags, period = _delays(t, ip, in_, qp, qn, settle, min_cycles, ("I", "Q"))
    err = float(np.mean(360.0 * (lags % period) / period) - 90.0)
    if not math.isfinite(err):
        raise BenchError("the quadrature is not finite")
    return err, period, len(lags)


def duty_skew(t, vp, vn, settle, min_cycles=CLOCK_MIN_CYCLES):
    """(skew, cycles): the mean high time of vp - vn after settle (each rising crossing to the next falling
    one) less half the mean period, as a fraction of the period (positive: high longer than low). Fewer
    than min_cycles whole periods raise BenchError."""
    highs, period = _delays(t, vp, vn, vn, vp, settle, min_cycles, ("the rise", "the fall"))
    return float(np.mean(highs) / period - 0.5), len(highs)
