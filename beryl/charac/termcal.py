"""Termination calibration: the trim-code search and the reading of term_cal's decisions.

term_cal compares a replica of one termination slice with the bench precision resistor on rext
and gives cmp = 1 while the termination at the applied code is above target (raise the code).
The termination's resistance falls as the code rises (circuits/term.spice), so the code wanted
is the highest one whose decision is still 1: the replica then sits 0 to 1 step above R_ext.

    code, trace = sar(decide)            # decide(code) -> bool, one trial a call
    bits = decisions(raw, "v(cmp)", ...) # cmp read once per clock, just before the next edge

The search is what the logic does: a successive approximation from the MSB, one comparator
decision per trial code. It fails (CalError) when cmp never changes over the range (the code
would sit at an end: the termination can't reach the target), when a trial's decisions are not
all equal, or when cmp is neither a 0 nor a 1 at a sampling instant.

The deck pieces below (clock, trim sources) are for the benches that drive term_cal code by code
(benches/term.py, benches/pad.py); they are bench stimulus, not part of the IP.
"""

import numpy as np

from ..measure.raw import RawError, last_plot

BITS = 5
PERIOD = 8e-9          # the logic's 125 MHz clock
EDGE = 50e-12          # clock and trim edges
HOLD = 3               # clocks per trial code
SAMPLE_BEFORE = 0.2e-9  # cmp is read this long before the rising edge that follows its decision


class CalError(RuntimeError):
    """The calibration could not give a code: a search that found no crossing, an unsteady or
    undecided comparator, a missing or unreadable run."""


def sar(decide, bits=BITS):
    """Successive approximation for a decision that is True (cmp = 1) at low codes and False at
    high ones. Returns (code, trace): code is the highest code whose decision is True, trace the
    list of (trial code, decision) in the order tried. Raises CalError when every decision is True
    (the termination stays above target at the top code) or every decision is False, code 0 too
    (below target at the bottom code)."""
    top = (1 << bits) - 1
    code, trace = 0, []
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        d = bool(decide(trial))
        trace.append((trial, d))
        if d:
            code = trial
    if code == top:
        raise CalError(f"cmp stayed 1 (termination above target) at every trial up to code {top}: "
                       f"the trim range does not reach the target; trials {_fmt(trace)}")
    if code == 0:
        d = bool(decide(0))
        trace.append((0, d))
        if not d:
            raise CalError("cmp stayed 0 (termination below target) at every trial down to code 0: "
                           f"the trim range does not reach the target; trials {_fmt(trace)}")
    return code, trace


def check_bracket(code, found, bits=BITS):
    """found: {code: decision} from a confirming run. The code must decide 1 and code + 1 decide 0
    (code + 1 is skipped at the top code, which sar() never returns)."""
    if found.get(code) is not True:
        raise CalError(f"confirmation: code {code} decided {found.get(code)} (expected 1)")
    if code + 1 < (1 << bits) and found.get(code + 1) is not False:
        raise CalError(f"confirmation: code {code + 1} decided {found.get(code + 1)} (expected 0): "
                       "the search did not converge on a crossing")


def _fmt(trace):
    return ", ".join(f"{c}:{int(d)}" for c, d in trace)


def sample_times(n_clocks, period=PERIOD):
    """The instants at which cmp is read: clock j rises at (j + 0.5) period, and its decision is
    read just before clock j + 1 rises."""
    return np.array([(j + 1.5) * period - SAMPLE_BEFORE for j in range(n_clocks)])


def decisions(path, vector, n_clocks, vdd, period=PERIOD):
    """cmp as 0/1 after each of n_clocks clocks, from a transient raw file. A value between
    0.3 vdd and 0.7 vdd at a sampling instant, a run that ends before the last one, or a missing
    vector or file raises CalError."""
    try:
        plot = last_plot(path, "transient")
        t = plot["time"].real
        v = plot[vector].real
    except (RawError, KeyError, IndexError, ValueError) as error:  # the reader can raise any of these on a bad file
        raise CalError(f"cannot read {vector} from {path}: {error}") from None
    times = sample_times(n_clocks, period)
    if len(t) < 2 or t[-1] < times[-1]:
        raise CalError(f"{path}: the run ends at {t[-1] if len(t) else 0:.3g} s, before the last "
                       f"sampling instant {times[-1]:.3g} s")
    values = np.interp(times, t, v)
    bits = []
    for when, value in zip(times, values):
        if value > 0.7 * vdd:
            bits.append(1)
        elif value < 0.3 * vdd:
            bits.append(0)
        else:
            raise CalError(f"{path}: {vector} = {value:.3f} V at {when * 1e9:.2f} ns, neither 0 nor 1 "
                           f"(vdd {vdd} V)")
    return bits


def per_code(codes, bits, hold=HOLD):
    """{code: decision} from a run that held each code of codes for `hold` clocks. Every clock of
    one code must give the same decision."""
    if len(bits) != len(codes) * hold:
        raise CalError(f"{len(bits)} decisions for {len(codes)} codes of {hold} clocks")
    found = {}
    for i, code in enumerate(codes):
        group = bits[i * hold:(i + 1) * hold]
        if len(set(group)) != 1:
            raise CalError(f"code {code}: cmp changed between clocks at one code ({group})")
        if code in found and found[code] != bool(group[0]):
            raise CalError(f"code {code}: decided {int(found[code])} and then {group[0]}")
        found[code] = bool(group[0])
    return found


def trim_sources(codes, vdd_param="vdd", nodes=("t0", "t1", "t2", "t3", "t4"), hold=HOLD, period=PERIOD):
    """Bench voltage sources for the trim bus: codes[i] is applied from i x hold periods (0.2 ns
    after the clock falls there) until the next code; each bit is 0 or {vdd}."""
    lines = []
    for k, node in enumerate(nodes):
        level = [(c >> k) & 1 for c in codes]
        points = [f"0 {{{vdd_param}*{level[0]}}}"]
        for i in range(1, len(codes)):
            if level[i] != level[i - 1]:
                t = i * hold * period + 0.2e-9
                points.append(f"{t:.4e} {{{vdd_param}*{level[i - 1]}}}")
                points.append(f"{t + EDGE:.4e} {{{vdd_param}*{level[i]}}}")
        lines.append(f"vtrim{k} {node} 0 PWL({' '.join(points)})")
    return "\n".join(lines) + "\n"


def clock_source(node="clk", vdd_param="vdd", period=PERIOD):
    """The calibration clock: low for the first half period, rising at (j + 0.5) period."""
    high = period / 2 - EDGE
    return f"vclk {node} 0 PULSE(0 {{{vdd_param}}} {period / 2:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {period:.4e})\n"


def run_length(codes, hold=HOLD, period=PERIOD):
    """Transient stop time that covers the last decision's sampling instant."""
    return (len(codes) * hold + 0.5) * period
