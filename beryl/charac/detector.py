"""The link model's detector part (detector, of the loop): hogge_pd and cp together, at ctx's corner
(transistors, schematic): the parameter set's DetectorParams of each mode.

hogge_pd (transistors) driven by PRBS7 data at level D and bench clocks at level C (40 ps edges, ckq a
quarter period after cki), its up/dn into the real cp, whose output is held at vdd/2 (vref) by a bench
source: that source's current is the pump current. Per mode (full: 5 GHz clocks, 10 Gb/s; half: 2.5 GHz
clocks, 5 Gb/s, as the divide-by-2 gives the detector in the half-speed mode) at the pump code of that
mode (PD_CODE), at the phases PD_PHASES (clock delay in UI of that mode from edges on the bit centres; a
mode whose whole characteristic the caller does not need, only the phases that kpd, lock_ui and eye_ui
read: beryl.charac.corner.measure_parts' whole): the mean pump current over one PRBS7 period (127 UI) and
the ev/od bits against those sent. The operating point starts from each block's own as .nodeset
(docs/failures/charac-detector-operating-point.md). The model applies kpd, in units of the bench code's
UP current, at the pump code the rule picks, as if the characteristic scaled with Icp.
  eye      the widest run of phases with no bit wrong; eye_ui its ends from its centre
  lock_ui  where the mean current rises through zero inside the eye, from the eye centre
  kpd      the slope of mean current / icp_up[code] against phase at the lock point (per UI): that of
           the two phases of the fine grid (PD_FINE_STEP apart) that bracket it
The phases run: the grid PD_PHASES (0.125 UI apart: the eye, the whole characteristic), then the fine grid
about the lock point that it gives (every multiple of PD_FINE_STEP within PD_FINE_SPAN of it), again until
the lock point found on the phases run has every fine phase about it run. A jitter transfer is a
small-signal figure: jitter of small amplitude moves the detector about its lock point, where the loop sees
the characteristic's slope. The characteristic is not straight over +-0.2 UI, so a fit over such a span
reads another gain than the loop's (docs/failures/loop-bandwidth-detector-gain-fit.md).

The detector's bench (benches/detector.py, beryl.mismatch.matching) and the pulse response's deck
(beryl.charac.pulse) take their bench clocks and decks from here.
"""

import math
import re

import numpy as np

from . import common
from ..kit import BenchError
from ..measure.prbs import prbs7, pwl
from ..model.params import DetectorParams

MODES = {"full": {"ui": 100e-12, "clock": 5e9}, "half": {"ui": 200e-12, "clock": 2.5e9}}
PD_CODE = {"full": 1, "half": 3}      # pump code of each mode's bench (Kpd is per unit of that code's Icp)
PD_PHASES = tuple(-0.5 + 0.125 * k for k in range(10))   # -0.5 .. +0.625 UI: the eye and one whole period
# The phases of PD_PHASES that kpd, lock_ui and eye_ui read, for each mode: the eye's ends (-0.375, +0.5)
# and the phases beyond them, where bits are wrong (-0.5, +0.625), and those within PD_NEAR_SPAN of the
# lock point. On this axis the lock points were +0.0748 and +0.0756 UI at full rate, +0.1073 and +0.1176 at
# half rate (the model bench at tt and fast, signoff sim, before this grid was used), so that the phases
# near it are -0.125 (at tt, 0.1998 UI from the lock point), 0, 0.125, 0.25 at full rate and 0, 0.125, 0.25
# at half rate. A mode whose whole characteristic is not needed (the model's wake runs on the full-rate one alone)
# runs these first, then any other phase of PD_PHASES that its figures would read (detector_phases_needed),
# so its kpd, lock_ui and eye_ui are those of the whole grid (see beryl.charac.corner.measure_parts).
PD_PHASES_FIRST = {"full": (-0.5, -0.375, -0.125, 0.0, 0.125, 0.25, 0.5, 0.625),
                   "half": (-0.5, -0.375, 0.0, 0.125, 0.25, 0.5, 0.625)}
# fewer runs for a caller that needs kpd and lock_ui only (the eye then spans -0.125 .. +0.25 at most)
PD_PHASES_LIGHT = (-0.5, -0.125, 0.0, 0.125, 0.25, 0.625)
PD_SETTLE_BITS = 8
PD_WINDOW_BITS = 127          # one PRBS7 period
PD_BITS = PD_SETTLE_BITS + PD_WINDOW_BITS + 3
PD_T0_UI = 2.0                # bit k is sent over [T0 + k UI, T0 + (k + 1) UI)
CK_EDGE = 40e-12              # bench clocks, 0 to 100 %
D_EDGE = 25e-12               # bench data and transmitter edges, 0 to 100 %
PD_NEAR_SPAN = 0.2            # UI either side of the lock point: the phases of PD_PHASES a mode runs about it (the
                              # characteristic there, which the jitter tolerance's describing function reads)
PD_FINE_STEP = 0.03125        # UI: the fine grid about the lock point, a quarter of PD_PHASES' step (its phases lie on it)
PD_FINE_SPAN = 0.1            # UI either side of the lock point that the fine grid covers
PD_CHUNKS = 3                 # decks per mode (run concurrently when jobs > 1)


def clock_sources(ui, per, ph_expr):
    """cki/ckq PULSE sources at level C: cki_p's rising edge (its middle) on bit 1's centre at phase 0,
    ckq a quarter period later; ph_expr delays both by ph UI."""
    hi = per / 2 - CK_EDGE
    rise = PD_T0_UI * ui + 1.5 * ui - CK_EDGE / 2
    lines = ["vckcm ckcm 0 {vcc-1.05}"]
    for name, delay in (("i", 0.0), ("q", per / 4)):
        td = f"{{{rise + delay:.6e}+{ph_expr}*{ui:.6e}}}"
        lines.append(f"vck{name}p ck{name}_p ckcm PULSE(-0.15 0.15 {td} {CK_EDGE:.3e} {CK_EDGE:.3e} {hi:.6e} {per:.6e})")
        lines.append(f"vck{name}n ck{name}_n ckcm PULSE(0.15 -0.15 {td} {CK_EDGE:.3e} {CK_EDGE:.3e} {hi:.6e} {per:.6e})")
    return lines


def _data_sources(bits, ui):
    t0 = PD_T0_UI * ui
    return ["vdcm dcm 0 {vcc-0.15}",
            "vdp dp dcm PWL(", pwl(bits, ui=ui, edge=D_EDGE, high=0.15, low=-0.15, t0=t0), "+ )",
            "vdn dn dcm PWL(", pwl(bits, ui=ui, edge=D_EDGE, high=-0.15, low=0.15, t0=t0), "+ )"]


def detector_stop(ui, n_bits=PD_BITS):
    return (PD_T0_UI + n_bits + max(PD_PHASES)) * ui


def _detector_lines(ctx, mode, bits=None):
    """The detector deck's circuit without the pump: bench clocks and data (bits: PRBS7's first PD_BITS
    unless given), hogge_pd, its ev/od loads."""
    ui = MODES[mode]["ui"]
    per = 1.0 / MODES[mode]["clock"]
    lines = [ctx.includes(("hogge_pd",)), ".param ph=0", "vsup vcc 0 {vcc}", "vsupd vdd 0 {vdd}"]
    lines += clock_sources(ui, per, "ph") + _data_sources(prbs7(PD_BITS) if bits is None else bits, ui)
    lines += ["x1 dp dn cki_p cki_n ckq_p ckq_n upp upn dnp dnn evp evn odp odn vcc 0 hogge_pd",
              "* ev and od: one demux14 input and its wire each (as benches/hogge_pd.sp)",
              "xce1 evp 0 cparasitic c=30f", "xce2 evn 0 cparasitic c=30f",
              "xco1 odp 0 cparasitic c=30f", "xco2 odn 0 cparasitic c=30f"]
    return lines


def _pump_lines(ctx, code, inputs=None):
    """The pump with its output held at vref = vdd/2 by a bench source (i(vhold) > 0: sourced current);
    inputs: {node: volts} to drive its inputs from bench sources instead of the detector."""
    b0, b1 = common.bits(code, 2)
    lines = ["* the pump, its output held at vref = vdd/2 by a bench source: i(vhold) > 0 is sourced current",
             "xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp", "vhold vctl 0 {vdd/2}", "ven en 0 {vdd}",
             f"vi0 icp_0 0 {b0 * ctx.vdd}", f"vi1 icp_1 0 {b1 * ctx.vdd}"]
    if inputs:
        lines += [f"vin_{n} {n} 0 {v:.9g}" for n, v in inputs.items()]
    return lines


_NODE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")


def op_nodes(ctx, name, lines):
    """{node: V} of an operating point of the circuit `lines` (its own deck, every vector printed)."""
    text = ctx.run(name, "\n".join([f"* {name}: operating point"] + lines + [".control", "op", "print all", ".endc",
                                                                           ".end"]) + "\n", minutes=5)
    nodes = {}
    for line in text.splitlines():
        m = _NODE.match(line.strip())
        if m and "#" not in m[1] and not m[1].startswith(("q.", "n.")):
            nodes[m[1]] = float(m[2])
    if not nodes:
        raise BenchError(f"{name}: the operating point printed no node voltage")
    return nodes


def detector_nodesets(ctx, mode, code, bits=None):
    """.nodeset lines for the detector deck. hogge_pd and cp each find their operating point alone, but
    together neither gmin nor source stepping converges (docs/failures/charac-detector-operating-point.md):
    the detector's operating point (no pump) and then the pump's with its inputs at the detector's output
    levels are the start for the whole."""
    pd = op_nodes(ctx, f"charac_pd_{mode}_op1", _detector_lines(ctx, mode, bits))
    try:
        levels = {n: pd[n] for n in ("upp", "upn", "dnp", "dnn")}
    except KeyError as error:
        raise BenchError(f"the detector's operating point has no {error}") from None
    cp = op_nodes(ctx, f"charac_pd_{mode}_op2", [ctx.includes(()), "vsupd vdd 0 {vdd}"] + _pump_lines(ctx, code, levels))
    keep = {k: v for k, v in pd.items() if k.startswith("x1.") or k in levels or k.startswith(("ev", "od"))}
    keep.update({k: v for k, v in cp.items() if k.startswith("xcp.")})
    return [f".nodeset v({k})={v:.9g}" for k, v in sorted(keep.items())]


def detector_deck(ctx, mode, code, phases, name, nodesets=(), bits=None):
    """The detector and pump deck, one transient a phase (UI) into NAME.raw; bits: the data (PRBS7's
    first PD_BITS unless given), which also sets each run's length."""
    ui = MODES[mode]["ui"]
    save = "v(evp) v(evn) v(odp) v(odn) v(upp) v(upn) v(dnp) v(dnn) i(vhold)"
    lines = [f"* charac detector, {mode}: hogge_pd and cp together, pump code {code}"]
    lines += _detector_lines(ctx, mode, bits) + _pump_lines(ctx, code) + list(nodesets)
    # reltol 1e-3 and a 2 ps maximum step: at 4e-3 and 5 ps ngspice's step collapsed in a level
    # shifter's sink (hogge_pd_leg's xqs) at fast with the samplers at 2.5 times cml_latch's tail
    # (docs/failures/model-margin-and-bandwidth-extracted-detector.md, attempt 3).
    lines += [f".save {save}", ".options reltol=1e-3", ".control", "set filetype=binary", "set appendwrite",
              f"shell rm -f {name}.raw"]
    for p in phases:
        stop = detector_stop(ui) if bits is None else detector_stop(ui, len(bits))
        lines += [f"alterparam ph = {p:.6g}", "reset", f"tran 1p {stop:.4e} 0 2p", f"write {name}.raw {save}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_mean(t, y, a, b):
    """Mean of y over [a, b] by the trapezoid rule, the ends interpolated."""
    if not (t[0] <= a < b <= t[-1]):
        raise BenchError(f"the averaging window [{a:.4g}, {b:.4g}] s is not inside the run [{t[0]:.4g}, {t[-1]:.4g}]")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt) / (b - a))


def detector_point(plot, mode, phase):
    """(mean pump current A, bits wrong, bits checked, up duty, dn duty) of one phase's run."""
    ui = MODES[mode]["ui"]
    t0 = PD_T0_UI * ui
    t = common.vector(plot, "time")
    shift = phase * ui
    a = t0 + PD_SETTLE_BITS * ui + shift
    mean_i = window_mean(t, common.vector(plot, "i(vhold)"), a, a + PD_WINDOW_BITS * ui)
    bits = prbs7(PD_BITS)
    ev = common.vector(plot, "v(evp)") - common.vector(plot, "v(evn)")
    od = common.vector(plot, "v(odp)") - common.vector(plot, "v(odn)")
    # after cki_p's falling edge f_j = t0 + (2j + 2.5) UI + phase, ev holds bit 2j + 2 and od bit 2j + 1;
    # both are read 1.5 UI after it
    wrong = checked = 0
    j = PD_SETTLE_BITS // 2
    while 2 * j + 2 < PD_BITS - 2:
        ts = t0 + (2 * j + 2.5) * ui + shift + 1.5 * ui
        for vec, bit in ((ev, bits[2 * j + 2]), (od, bits[2 * j + 1])):
            wrong += int((np.interp(ts, t, vec) > 0) != bool(bit))
            checked += 1
        j += 1
    up = common.vector(plot, "v(upp)") - common.vector(plot, "v(upn)")
    dn = common.vector(plot, "v(dnp)") - common.vector(plot, "v(dnn)")
    keep = (t >= a) & (t <= a + PD_WINDOW_BITS * ui)
    return mean_i, wrong, checked, float(np.mean(up[keep] > 0)), float(np.mean(dn[keep] > 0))


def fine_phases(lock):
    """The fine grid about a lock point (UI, on the bench's axis): every multiple of PD_FINE_STEP within
    PD_FINE_SPAN of it, inside the span of PD_PHASES."""
    lo = math.ceil((lock - PD_FINE_SPAN) / PD_FINE_STEP - 1e-9)
    hi = math.floor((lock + PD_FINE_SPAN) / PD_FINE_STEP + 1e-9)
    return [k * PD_FINE_STEP for k in range(lo, hi + 1) if min(PD_PHASES) <= k * PD_FINE_STEP <= max(PD_PHASES)]


def detector_params(phases, current, errors, icp, fine=True):
    """DetectorParams from the mean pump current (A) and the bits wrong at each phase (UI, rising).

    eye      the widest run of phases with no bit wrong (at least three); centre its middle
    lock     the phase inside the eye where current / icp rises through zero (linear between the
             phases run), nearest the centre if there are several
    kpd      the slope of current / icp between the two phases that bracket the lock point, per UI: with
             fine (the default) they must be at most PD_FINE_STEP apart, the slope at the lock point
             (fine=False: whatever phases were run, for a first estimate of the lock point)
    Raises BenchError when there is no eye, no rising zero inside it, a slope that is not positive, or (fine)
    no fine phases about the lock point."""
    ph = np.asarray(phases, dtype=float)
    y = np.asarray(current, dtype=float) / icp
    err = np.asarray(errors)
    if ph.size < 4 or y.shape != ph.shape or err.shape != ph.shape or np.any(np.diff(ph) <= 0):
        raise BenchError("the detector's sweep needs at least four rising phases, each with a current and an error count")
    best, start = 0, None
    i = 0
    while i < ph.size:
        if err[i] == 0:
            j = i
            while j + 1 < ph.size and err[j + 1] == 0:
                j += 1
            if j - i + 1 > best:
                best, start = j - i + 1, i
            i = j + 1
        else:
            i += 1
    if best < 3:
        raise BenchError(f"the detector's samplers have no eye (bits wrong at each phase: {err.tolist()})")
    first, last = ph[start], ph[start + best - 1]
    centre = 0.5 * (first + last)
    zeros = []
    for k in range(start, start + best - 1):
        if y[k] < 0 <= y[k + 1]:
            zeros.append((ph[k] + (ph[k + 1] - ph[k]) * (-y[k]) / (y[k + 1] - y[k]), k))
    if not zeros:
        raise BenchError("the mean pump current does not rise through zero inside the samplers' eye: no lock "
                         f"point (current / Icp at {ph.tolist()}: {np.round(y, 4).tolist()})")
    lock, k = min(zeros, key=lambda z: abs(z[0] - centre))
    step = ph[k + 1] - ph[k]
    if fine and step > PD_FINE_STEP + 1e-9:
        raise BenchError(f"the phases that bracket the lock point ({ph[k]:+.4f}, {ph[k + 1]:+.4f} UI) are {step:.4f} UI "
                         f"apart: the slope at the lock point needs them at most {PD_FINE_STEP} UI apart")
    slope = float((y[k + 1] - y[k]) / step)
    if not slope > 0:
        raise BenchError(f"the detector's slope at the lock point is {slope:.4g} Icp per UI: no stable lock")
    return DetectorParams(kpd=slope, lock_ui=float(lock - centre), eye_ui=[float(first - centre), float(last - centre)],
                          icp_code=None, phase_ui=[float(p - centre) for p in ph], i_icp=[float(v) for v in y],
                          eye_centre_ui=float(centre))


def detector_phases_needed(points, grid, icp):
    """The phases not among points ({phase: detector_point}) that a mode's figures read, as the points run so
    far place the lock point and the eye: the fine grid about the lock point (fine_phases: kpd, lock_ui),
    the grid's phases within PD_NEAR_SPAN of it (the characteristic there, which the jitter tolerance's
    describing function reads), and the grid's phases just outside the eye's two ends (where bits must be
    wrong for the eye to end there: eye_ui and its centre). A grid phase inside the eye
    that is not run is taken as error-free, as those on either side of it are (the samplers fail at the
    eye's ends, not within it), and the mean current as rising through zero once inside the eye, as at
    every corner so far. Where the points run give no eye or no lock point, every grid phase not run."""
    g = [float(p) for p in grid]
    left = [p for p in g if p not in points]
    ph = sorted(points)
    try:
        det = detector_params(ph, [points[p][0] for p in ph], [points[p][1] for p in ph], icp, fine=False)
    except BenchError:
        return left
    lock = det.lock_ui + det.eye_centre_ui
    first, last = det.eye_centre_ui + det.eye_ui[0], det.eye_centre_ui + det.eye_ui[1]
    need = {p for p in g if abs(p - lock) <= PD_NEAR_SPAN + 1e-9}
    below, above = [p for p in g if p <= lock], [p for p in g if p > lock]
    need |= set(below[-1:]) | set(above[:1])
    need |= set([p for p in g if p < first - 1e-9][-1:]) | set([p for p in g if p > last + 1e-9][:1])
    need = {p for p in need if p not in points} | {p for p in fine_phases(lock) if p not in points}
    return sorted(need)


_OP_FAILED = ("operating point could not be simulated", "Transient op failed")


def run_detector_deck(ctx, mode, code, phases, name, nodesets, bits=None):
    """Run the detector deck into NAME.raw. Where ngspice finds no operating point from the blocks' own
    operating points as .nodeset (seen at slow with the drawn data-path cells: the combined Newton went to
    NaN in an HBT's self-heating node; docs/failures/charac-detector-operating-point.md), a second try
    holds every one of those nodes at its value by .ic while the operating point is found (the transient
    then starts from that point, the nodes released). A deck whose first try converges is unchanged."""
    try:
        ctx.run(name, detector_deck(ctx, mode, code, phases, name, nodesets, bits), minutes=20)
    except BenchError as error:
        if not nodesets or not any(s in str(error) for s in _OP_FAILED):
            raise
        held = [line.replace(".nodeset ", ".ic ", 1) for line in nodesets]
        ctx.run(name, detector_deck(ctx, mode, code, phases, name, held, bits), minutes=20)


def run_detector_chunk(ctx, mode, code, phases, tag, nodesets):
    name = f"charac_pd_{mode}_{tag}"
    run_detector_deck(ctx, mode, code, phases, name, nodesets)
    plots = common.plots(ctx.dir / f"{name}.raw", len(phases))
    return {p: detector_point(plot, mode, p) for p, plot in zip(phases, plots)}
