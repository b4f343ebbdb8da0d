"""The VCO with both V-to-I paths (tune) and the centring DAC, loaded by clkbuf: the centring search,
the tuning range and the fine and coarse Kvco at the 5 GHz lock point (transistors, schematic).

Shared by the vco bench and the benches that need the VCO's codes at a corner (each runs it itself;
benches share no results).

Deck (transistors, schematic): bias gives vref; a bench source holds vctl at vref + dv; tune,
centre_dac and vco as in the lane, the VCO's four outputs each loaded by clkbuf's input and
20 fF of wire (cparasitic, 200 um between the VCO and the clock buffers, which the lane does not
add). Bench supplies: vcc and vdd of the VCO, tune and DAC on their own sources (their currents
are the figures), clkbuf and bias on others. The code bits are bench sources at 0 or vdd.

The coarse node. tune's coarse low-pass sits behind its coarse V-to-I: the coarse node is x<tune>.vcg,
the filtered gate of its output mirror (xschem/tune.sch), a voltage that is not one of vctl's. The
coarse state is kept in volts of vctl - vref (u, relaxing with tune's tau), as the model keeps it: at DC
vcg follows vctl, and the map u -> v(vcg) (coarse_map: an operating-point sweep of tune alone at the
corner, vref from the bias block as here) gives the node voltage that a held state u needs. A run that
holds the coarse state at u writes .ic v(xt.vcg) = map(u) (coarse_hold).

Three or four ngspice runs, each one process looping over short transients (.ic on the ring to
start it; .ic on x<tune>.vcg to hold the coarse node, which moves by well under 1 % of a step in a
3 ns run because its RC is near 2 us):
  1. the centring code by successive approximation over the DAC's BITS bits (nine transients) at
     vctl = vref (the coarse node at its DC), most significant bit first, a bit kept while the trial
     is at most 5 GHz (ngspice's own measure steers; beryl.measure.freq re-reads every trial and the bench
     fails if they put a trial on different sides of 5 GHz, unless beryl.measure.freq's reading is within
     SEARCH_TOL of it: sar_code), then (a second run) the neighbours not yet tried, one code further
     where such a trial moved the crossing; the code is the nearer of the two about 5 GHz (its residual, the frequency there less 5 GHz, at most half the DAC's step,
     4 to 8 MHz over the corners, plus the measurement's own error). 2 ps steps, 2.8 ns.
  2. at that code, vctl = vref and the coarse state u = -40, 0, +40 mV (1 ps steps, 3 ns): u at
     5 GHz from a quadratic through the three (vlp_lock = vref + u, in volts of vctl), and the coarse
     Kvco, the quadratic's slope at that u (coarse_slope: for a quadratic, the slope between
     u -+ 40 mV, which the lock point's two coarse runs measured until they were left out: in the
     model bench at tt before that change (signoff sim, the extracted VCO), their secant and this slope
     read from the same run's raw files were 2918.96 and 2918.78 MHz/V);
     and the DC tuning curve, vctl = vref + dv with the coarse state u = dv, for dv = -0.3, -0.15, 0,
     0.15, 0.3 V (2 ps steps): fmin and fmax are its extremes.
  3. at the lock point (vctl = vref, the coarse state at its lock value), 1 ps steps, 3 ns: f
     (must be within 10 MHz of 5 GHz), vctl = vref -+ 50 mV with the coarse state held (fine Kvco),
     and the supply currents averaged over the window.
Frequencies come from beryl.measure.freq: rising crossings of ip - in (and of qp - qn, which must agree)
after 1 ns (0.8 ns in the search), the mean period over whole cycles.

    got = characterise(ctx)      # a dict of figures (Hz, Hz/V, V, A) and log lines; BenchError on failure
    cmap = coarse_map(ctx)       # tune's coarse node against the coarse state u (V of vctl - vref)
    run = dict(dv=0.0, **coarse_hold(ctx, u), **code_bits(code))   # a run that holds the coarse state at u
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from ..kit import BenchError
from ..measure.freq import FreqError, frequency, periods, rising_crossings, slope, span
from ..measure.raw import RawError, read
from ..model.params import CENTRE_BITS, CENTRE_CODES, centre_code_valid

TARGET = 5.0e9
BITS = CENTRE_BITS            # the centring code's width (beryl.model.params, the one constant)
RANGE_DV = (-0.30, -0.15, 0.0, 0.15, 0.30)
KVCO_DV = 0.05
VLP_DV = 0.04
WIRE_F = 20e-15
SEARCH_STOP, SEARCH_STEP, SEARCH_SETTLE = 2.8e-9, 2e-12, 0.8e-9
FINE_STOP, FINE_STEP, FINE_SETTLE = 3.0e-9, 1e-12, 1.0e-9
CURVE_STOP, CURVE_STEP = 2.8e-9, 2e-12
# ngspice's own reading (5 periods after SEARCH_SETTLE, which steers the search inside the deck) and beryl.measure.freq's
# (every whole period after it) differ by up to about 1.1 MHz at fast, where the ring's self-heating still drifts
# after the operating point (docs/failures/vco-self-heating-search.md); a trial that close to 5 GHz may fall on
# either side in the two readings, and either choice is good: the last steps take the crossing from beryl.measure.freq
SEARCH_TOL = 3e6

COARSE_NODE = "vcg"          # tune's coarse node: its output mirror's gate behind the low-pass
MAP_DV = tuple(round(-0.35 + 0.01 * k, 2) for k in range(71))   # the map's points, V of vctl - vref

CIRCUIT = """
.param dv=0 vcg0=0.6 {bit_params}
* supplies: VCO, tune and DAC on vccv/vddv; clkbuf and bias on vccl/vddl
vccv vccv 0 {{vcc}}
vddv vddv 0 {{vdd}}
vccl vccl 0 {{vcc}}
vddl vddl 0 {{vdd}}
xbias vcm vref vccl vddl 0 bias
vctl vctl vref dc {{dv}}
{bit_sources}
xt vctl vref ifine icoarse vddv 0 tune
xd {code_pins} icentre vddv 0 centre_dac
xv ifine icoarse icentre ip in qp qn vccv vddv 0 vco
xb ip in qp qn cki_p cki_n ckq_p ckq_n vccl 0 clkbuf
xwip ip 0 cparasitic c={wire}
xwin in 0 cparasitic c={wire}
xwqp qp 0 cparasitic c={wire}
xwqn qn 0 cparasitic c={wire}
.ic v(ip)={{vcc}} v(in)={{vcc-0.3}}
{vcg_ic}
.save v(ip) v(in) v(qp) v(qn) v(vctl) v(vref) v(xt.vcg) i(vccv) i(vddv)
"""


@dataclass(frozen=True)
class CoarseMap:
    """tune's coarse node vcg against the coarse state u = vctl - vref at DC (V), at one corner: u rising,
    vcg rising with it (the coarse diode's current falls as vctl rises). node_v(u) interpolates; a u
    outside the points measured raises BenchError, as does a map that is not one."""
    u: tuple
    v: tuple

    def __post_init__(self):
        u, v = np.asarray(self.u, dtype=float), np.asarray(self.v, dtype=float)
        if u.ndim != 1 or u.size < 3 or u.size != v.size or not np.all(np.isfinite(v)):
            raise BenchError(f"the coarse map needs matching points, at least three: {self.u} {self.v}")
        if np.any(np.diff(u) <= 0) or np.any(np.diff(v) <= 0):
            raise BenchError("the coarse map does not rise with vctl - vref: tune's coarse node is not its image")

    def node_v(self, u):
        if not (self.u[0] - 1e-9 <= u <= self.u[-1] + 1e-9):
            raise BenchError(f"a coarse state of {u * 1e3:+.1f} mV is outside the map "
                             f"({self.u[0] * 1e3:+.0f} .. {self.u[-1] * 1e3:+.0f} mV)")
        return float(np.interp(u, self.u, self.v))

    def slope(self, u):
        """d v(vcg) / du at u (V/V), from the two points about u."""
        k = int(np.clip(np.searchsorted(self.u, u), 1, len(self.u) - 1))
        return (self.v[k] - self.v[k - 1]) / (self.u[k] - self.u[k - 1])


def coarse_map_deck(ctx):
    """tune alone (its outputs into bench sources at the VCO's pin voltages; vref from the bias block, as
    in the VCO bench and the lane), vctl = vref + dv from a floating bench source, swept over MAP_DV."""
    lo, hi, step = MAP_DV[0], MAP_DV[-1], round(MAP_DV[1] - MAP_DV[0], 6)
    return "\n".join([f"* vco bench: coarse_map, tune's coarse node against vctl - vref (operating points)",
                      ctx.includes(parents=()), "vddv vddv 0 {vdd}", "vccl vccl 0 {vcc}", "vddl vddl 0 {vdd}",
                      "xbias vcm vref vccl vddl 0 bias", "vctl vctl vref dc 0", "vf ifine 0 0.58",
                      "vc icoarse 0 0.54", "xt vctl vref ifine icoarse vddv 0 tune", ".control",
                      f"dc vctl {lo:.4f} {hi:.4f} {step:.4f}", "let nv = length(v(xt.vcg))",
                      'echo "map_points = $&nv"', f"print v(xt.{COARSE_NODE})", ".endc", ".end"]) + "\n"


def coarse_map_from_log(text):
    """The CoarseMap of the map deck's log (its printed table: index, dv, v(xt.vcg))."""
    count = None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("map_points ="):
            count = int(float(line.split("=")[1]))
        elif len(words) == 3 and words[0].isdigit():
            try:
                rows.append((int(words[0]), float(words[1]), float(words[2])))
            except ValueError:
                continue
    if count is None or len(rows) != count or count != len(MAP_DV):
        raise BenchError(f"the coarse map printed {len(rows)} points of {count} (expected {len(MAP_DV)})")
    if [r[0] for r in rows] != list(range(count)):
        raise BenchError("the coarse map's table is garbled")
    return CoarseMap(u=tuple(round(r[1], 6) for r in rows), v=tuple(r[2] for r in rows))


def coarse_map(ctx):
    """The CoarseMap of ctx's corner: measured once for a Context (one ngspice run of coarse_map_deck) and
    kept on it as ctx.tune_coarse_map for the runs that follow in the same bench."""
    found = getattr(ctx, "tune_coarse_map", None)
    if found is None:
        found = coarse_map_from_log(ctx.run("vco_coarse_map", coarse_map_deck(ctx), minutes=5))
        ctx.tune_coarse_map = found
    return found


def coarse_hold(ctx, u):
    """The run parameters that hold tune's coarse state at u (V of vctl - vref): {'vcg0': v(vcg)}."""
    return {"vcg0": coarse_map(ctx).node_v(u)}


def deck(ctx, title, body, hold_vlp):
    """A deck whose .control section runs `body` (lines) after an operating point that prints vref; with
    hold_vlp, tune's coarse node starts every run at the run's vcg0 (.ic)."""
    lines = [f"* vco bench: {title}", ctx.includes(parents=()),
             CIRCUIT.format(wire=WIRE_F, vcg_ic=f".ic v(xt.{COARSE_NODE})={{vcg0}}" if hold_vlp else "",
                            bit_params=" ".join(f"b{k}=0" for k in range(BITS)),
                            bit_sources="\n".join(f"vc{k} code_{k} 0 dc {{vdd*b{k}}}" for k in range(BITS)),
                            code_pins=code_pins()),
             ".options method=gear", ".control", "set filetype=binary", "set appendwrite",
             f"shell rm -f {title}.raw", "op", "let vref_now = v(vref)", 'echo "vref_v = $&vref_now"']
    return "\n".join(lines + body + [".endc", ".end"]) + "\n"


def transient(title, run, t_stop, t_max):
    """Control lines for one short transient with the parameters of `run`, written to TITLE.raw."""
    lines = [f"alterparam {k}={v:.6g}" for k, v in run.items()]
    return lines + ["reset", f"tran 1p {t_stop:.4g} 0 {t_max:.3g}",
                    f"write {title}.raw v(ip) v(in) v(qp) v(qn) v(vctl) v(vref) v(xt.{COARSE_NODE}) i(vccv) i(vddv)"]


def search_body(title):
    """Successive approximation of the code, most significant bit first: a bit stays set while the
    trial frequency (ngspice's own measure, used only to steer) is at most 5 GHz. Every trial is
    written to the raw file, and the bench re-reads each one with beryl.measure.freq."""
    lines = []
    for k in reversed(range(BITS)):
        lines += transient(title, {f"b{k}": 1}, SEARCH_STOP, SEARCH_STEP)
        lines += [f"meas tran ta when v(ip)=v(in) rise=1 td={SEARCH_SETTLE:.3g}",
                  f"meas tran tb when v(ip)=v(in) rise=6 td={SEARCH_SETTLE:.3g}",
                  "let ftrial = 5 / (tb - ta)", 'echo "trial_hz = $&ftrial"',
                  f"if ftrial > {TARGET:.6g}", f"alterparam b{k}=0", "end"]
    return lines


def code_pins():
    """The DAC's code ports, code_0 .. code_{BITS - 1}, as a deck's instance line lists them."""
    return " ".join(f"code_{k}" for k in range(BITS))


def code_bits(code):
    """The bit parameters b0 .. b{BITS - 1} of a centring code; a code outside the DAC's range is refused."""
    if not centre_code_valid(code):
        raise BenchError(f"centring code {code!r} is outside the DAC's range 0..{CENTRE_CODES - 1}")
    return {f"b{k}": (code >> k) & 1 for k in range(BITS)}


def simulate(ctx, title, body, count, hold_vlp):
    text = ctx.run(title, deck(ctx, title, body, hold_vlp))
    vref = None
    for line in text.splitlines():
        if line.startswith("vref_v ="):
            vref = float(line.split("=")[1])
    if vref is None:
        raise BenchError(f"{title}: ngspice printed no vref")
    try:
        plots = read(ctx.dir / f"{title}.raw")
    except RawError as error:
        raise BenchError(str(error)) from None
    plots = [p for p in plots if "tran" in p.name.lower()]
    if len(plots) != count:
        raise BenchError(f"{title}: {len(plots)} transient plots for {count} runs")
    return vref, plots, text


def runs_body(title, runs, t_stop, t_max):
    return [line for run in runs for line in transient(title, run, t_stop, t_max)]


def measure(plot, settle, min_cycles=8):
    t = plot["time"]
    try:
        f, _ = frequency(t, plot["v(ip)"], plot["v(in)"], settle=settle, min_cycles=min_cycles)
        fq, _ = frequency(t, plot["v(qp)"], plot["v(qn)"], settle=settle, min_cycles=min_cycles)
    except FreqError:
        return None
    if abs(fq - f) > 1e-3 * f:
        raise BenchError(f"I and Q disagree: {f:.6g} and {fq:.6g} Hz")
    return f


def window_mean(plot, name, settle):
    t, y = plot["time"], plot[name]
    keep = t >= settle
    return float(np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def swing(plot, settle):
    keep = plot["time"] >= settle
    v = plot["v(ip)"][keep]
    return float(v.max() - v.min()), float(v.max())


def quadrature_deg(plot, settle):
    """Phase of Q behind I, degrees, from the first rising crossings after settle."""
    t = plot["time"]
    ti = rising_crossings(t, plot["v(ip)"], plot["v(in)"], settle)
    tq = rising_crossings(t, plot["v(qp)"], plot["v(qn)"], settle)
    if len(ti) < 3 or len(tq) < 3:
        return float("nan")
    period = (ti[-1] - ti[0]) / (len(ti) - 1)
    lag = (tq[tq > ti[0]][0] - ti[0]) % period
    return 360.0 * lag / period


def sar_code(steered, freqs, tol=SEARCH_TOL):
    """(code, {trial code: beryl.measure.freq's Hz}) of the deck's successive approximation: the trials it ran follow
    ngspice's own readings (steered, Hz, one a bit from the most significant), so the code does too; each
    trial's beryl.measure.freq reading (freqs) must fall on the same side of 5 GHz, or within tol of it (there both
    readings are 5 GHz to within their own error). BenchError on a count that is not BITS or a trial that
    the two readings put apart on different sides."""
    if len(steered) != BITS or len(freqs) != BITS:
        raise BenchError(f"the search ran {len(steered)} steered trials and {len(freqs)} were read, not {BITS}")
    tried, code = {}, 0
    for k, st, f in zip(reversed(range(BITS)), steered, freqs):
        trial = code | (1 << k)
        if (st > TARGET) != (f > TARGET) and abs(f - TARGET) > tol:
            raise BenchError(f"ngspice's search measures {steered} disagree with beryl.measure.freq's {freqs} at code {trial}")
        tried[trial] = f
        if st <= TARGET:
            code = trial
    return code, tried


GUESS_STEPS = 3      # codes a stated guess may be off before the search falls back to successive approximation


def bracket_from_guess(trial, guess, steps=GUESS_STEPS):
    """(code, tried) with tried[code] <= 5 GHz < tried[code + 1], from a guess of the code, or None when the
    guess is more than `steps` codes off, the DAC's end is reached, or the ring stops. trial(codes) runs the
    VCO at each code (vctl = vref) and returns {code: Hz or None}; the guess and its upper neighbour first,
    then one code at a time down (the code reads above 5 GHz) or up (the next code still reads at or below).
    The first run takes the guess's lower neighbour too, since a centring code (the nearer end of the step
    about 5 GHz) may be the upper end.
    The code is the one successive approximation gives on a rising curve: the highest code at or below 5 GHz.
    Its result rests on the trials alone; the guess only saves the trials the search would run."""
    if not (centre_code_valid(guess) and guess + 1 < CENTRE_CODES):
        return None
    code = guess
    tried = dict(trial([c for c in (code - 1, code, code + 1) if c >= 0]))   # a centre code is either end of its step
    if code > 0 and tried.get(code - 1) is not None and tried[code - 1] <= TARGET < (tried.get(code) or 0):
        return code - 1, tried
    for _ in range(steps + 1):
        lo, hi = tried.get(code), tried.get(code + 1)
        if lo is None or hi is None:
            return None
        if lo <= TARGET < hi:
            return code, tried
        code += -1 if lo > TARGET else 1
        if code < 0 or code + 1 >= CENTRE_CODES or abs(code - guess) > steps:
            return None
        need = [c for c in (code, code + 1) if c not in tried]
        if need:
            tried.update(trial(need))
    return None


def stated_guess(corner):
    """The centring code of the corner's stated set (beryl.model.params.stated_path), or None when there is none:
    the search's first guess (bracket_from_guess checks it by its own trials)."""
    from ..model import params as P
    path = P.stated_path(corner)
    if not path.is_file():
        return None
    return P.load(path).vco.centre_code


def characterise(ctx, with_range=True, with_lock=True, guess=None):
    """The centring search, the DC tuning curve and the lock point at ctx's corner (transistors). With
    with_range False the curve's range points are not run (fmin and fmax None, curve empty): the
    parameter sets of the lane, model and logic benches use neither; the vco bench's rows do. With
    with_lock False (range_only) the search and the range points alone: signoff/vco.toml's row reads fmax.
    Returns a dict: fmin, fmax (Hz), kvco_fine, kvco_coarse (Hz/V), centre_code, centre_f (Hz, its free-running
    frequency in the search, vctl = vref), centre_lsb (Hz, the step there), vlp_lock (vref plus the coarse
    state at lock, V in volts of vctl), vcg_lock (tune's coarse node there, V), vref (V),
    ivcc, ivdd (A, VCO, tune and DAC at lock), tried ({code: Hz} of the search), curve ([(dv, Hz)]),
    log (lines for the run folder). Raises BenchError on any failure."""
    log = []
    vrefs = []

    def trials(codes, title):
        v, got, _ = simulate(ctx, title, runs_body(title, [dict(dv=0.0, **code_bits(c)) for c in codes], SEARCH_STOP,
                                                   SEARCH_STEP), len(codes), hold_vlp=False)
        vrefs.append(v)
        return {c: measure(plot, SEARCH_SETTLE, min_cycles=5) for c, plot in zip(codes, got)}

    # 1. the centring code: from a guess (the corner's stated set, by default), checked by its own trials, or by
    # successive approximation and then the neighbours it did not try
    if guess is None:
        guess = stated_guess(ctx.corner)
    found = None
    if guess is not None:
        steps = iter(range(1, GUESS_STEPS + 2))
        found = bracket_from_guess(lambda codes: trials(codes, "vco_search" if not vrefs else
                                                        f"vco_search_step{next(steps)}"), guess)
        log.append(f"centring search from the guess {guess} (the stated set of {ctx.corner}): " +
                   (f"code {found[0]} below and {found[0] + 1} above 5 GHz in {len(found[1])} trials" if found else
                    f"no crossing within {GUESS_STEPS} codes of it; successive approximation"))
    if found is not None:
        code, tried = found
        vref = vrefs[0]
        log.insert(0, f"corner {ctx.corner}: vref = {vref:.4f} V")
    else:
        vref, plots, text = simulate(ctx, "vco_search_sar", search_body("vco_search_sar"), BITS, hold_vlp=False)
        log.insert(0, f"corner {ctx.corner}: vref = {vref:.4f} V")
        steered = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("trial_hz =")]
        freqs = []
        for plot in plots:
            f = measure(plot, SEARCH_SETTLE, min_cycles=5)
            if f is None:
                raise BenchError(f"the VCO does not oscillate at trial {len(freqs) + 1} of the search")
            freqs.append(f)
        code, tried = sar_code(steered, freqs)

        def more(codes, title):
            need = [c for c in codes if 0 <= c < CENTRE_CODES and c not in tried]
            if need:
                tried.update(trials(need, title))

        more((code, code + 1), "vco_search2")
        # a trial within SEARCH_TOL of 5 GHz that the two readings put on different sides (sar_code) leaves the
        # crossing one code away from the search's: below it if the code reads above 5 GHz, above it if the
        # next code still reads at or below
        if tried.get(code) is not None and tried[code] > TARGET and code > 0:
            more((code - 1,), "vco_search3")
            code -= 1
        elif tried.get(code + 1) is not None and tried[code + 1] <= TARGET and code + 2 < CENTRE_CODES:
            more((code + 2,), "vco_search3")
            code += 1
    log.append("code  f_GHz (vctl = vref, the coarse node at its DC)")
    log += [f"{c:4d}  {'stopped' if f is None else f'{f / 1e9:.4f}'}" for c, f in sorted(tried.items())]
    if code not in tried or tried[code] is None or tried[code] > TARGET:
        raise BenchError(f"the DAC does not reach down to 5 GHz: code 0 gives {tried.get(0)}")
    if code + 1 >= CENTRE_CODES or tried.get(code + 1) is None:
        raise BenchError(f"the DAC does not reach up to 5 GHz: code {CENTRE_CODES - 1} is below it")
    if tried[code + 1] <= tried[code]:
        raise BenchError(f"the DAC is not monotonic at code {code}")
    if tried[code + 1] <= TARGET:
        raise BenchError(f"no step of the DAC crosses 5 GHz near code {code}: {tried}")
    lsb = tried[code + 1] - tried[code]
    if tried[code + 1] - TARGET < TARGET - tried[code]:
        code += 1
    log.append(f"centre code {code}: {tried[code] / 1e9:.4f} GHz; LSB there {lsb / 1e6:.1f} MHz")

    # 2. the coarse state at lock, and the DC tuning curve
    bits = code_bits(code)
    cmap = coarse_map(ctx)
    log.append("coarse map (tune alone): v(vcg) " + ", ".join(f"{cmap.node_v(d):.4f}" for d in (-0.3, -VLP_DV, 0.0, VLP_DV, 0.3))
               + f" V at vctl - vref = -0.3, -{VLP_DV}, 0, +{VLP_DV}, +0.3 V")
    # the DC tuning curve's range points (vco_range) run beside the coarse-state points and the lock point's
    # runs, which need none of them: one ngspice more than the bench's pool, for the chain's longest part
    if not with_lock:
        return range_only(ctx, log, code, bits, tried, lsb, vref)
    beside = ThreadPoolExecutor(max_workers=1)
    try:
        ranged = beside.submit(simulate, ctx, "vco_range",
                               runs_body("vco_range", [dict(dv=d, **coarse_hold(ctx, d), **bits) for d in RANGE_DV],
                                         CURVE_STOP, CURVE_STEP), len(RANGE_DV), True) if with_range else None
        body = runs_body("vco_curve", [dict(dv=0.0, **coarse_hold(ctx, d), **bits) for d in (-VLP_DV, 0.0, VLP_DV)],
                         FINE_STOP, FINE_STEP)
        _, plots, _ = simulate(ctx, "vco_curve", body, 3, hold_vlp=True)
        f_lp = [measure(p, FINE_SETTLE) for p in plots]
        if any(f is None for f in f_lp):
            raise BenchError(f"the VCO stopped in the tuning curve: {f_lp}")
        return _lock_point(ctx, log, code, bits, cmap, f_lp, vref, tried, lsb, ranged)
    finally:
        beside.shutdown(wait=True)


def range_curve(range_plots, log):
    """(curve, fmin, fmax) from the range points' plots (RANGE_DV's order): each one's frequency, their
    extremes; the table into log, with a note when the curve does not rise. A stopped ring raises BenchError."""
    curve = [measure(p, SEARCH_SETTLE, min_cycles=5) for p in range_plots]
    if any(f is None for f in curve):
        raise BenchError(f"the VCO stopped in the tuning curve: {curve}")
    fmin, fmax = span(curve)
    log.append("dv_V  f_GHz (DC tuning curve, vctl = vref + dv, the coarse state dv)")
    log += [f"{d:+.2f}  {f / 1e9:.4f}" for d, f in zip(RANGE_DV, curve)]
    if np.any(np.diff(curve) <= 0):
        log.append("note: the tuning curve is not monotonic")
    return curve, fmin, fmax


def range_only(ctx, log, code, bits, tried, lsb, vref):
    """characterise with_lock False: the DC tuning curve's range points at the centring code, no lock point;
    its dict with fmin, fmax, curve, centre_code, centre_f, centre_lsb, vref, tried and log (the lock point's
    figures None)."""
    _, range_plots, _ = simulate(ctx, "vco_range", runs_body("vco_range", [dict(dv=d, **coarse_hold(ctx, d), **bits)
                                                                           for d in RANGE_DV], CURVE_STOP, CURVE_STEP),
                                 len(RANGE_DV), True)
    curve, fmin, fmax = range_curve(range_plots, log)
    log.append("the lock point (Kvco, the coarse state at lock, the supplies): not run (range only)")
    return dict(fmin=fmin, fmax=fmax, kvco_fine=None, kvco_coarse=None, centre_code=code, centre_f=tried[code],
                centre_lsb=lsb, vlp_lock=None, vcg_lock=None, vref=vref, ivcc=None, ivdd=None, tried=tried,
                curve=list(zip(RANGE_DV, curve)), log=log)


def coarse_slope(f_lp, u):
    """d f / d u (Hz/V) at the coarse state u (V) of the quadratic through f_lp (Hz), the frequencies at the
    coarse states -VLP_DV, 0, +VLP_DV: for a quadratic, the secant between u - VLP_DV and u + VLP_DV.
    Three finite frequencies, rising with the coarse state, and u within VLP_DV of 0, or BenchError."""
    f = np.asarray(f_lp, dtype=float)
    if f.shape != (3,) or not np.all(np.isfinite(f)) or not (f[0] < f[1] < f[2]):
        raise BenchError(f"the coarse Kvco needs three frequencies rising with the coarse state: {f_lp}")
    if not abs(u) <= VLP_DV:
        raise BenchError(f"the coarse state at lock, {u * 1e3:+.1f} mV, is outside the runs' -+{VLP_DV * 1e3:.0f} mV")
    a = (f[2] - 2 * f[1] + f[0]) / (2 * VLP_DV ** 2)
    b = (f[2] - f[0]) / (2 * VLP_DV)
    return float(b + 2 * a * u)


def _lock_point(ctx, log, code, bits, cmap, f_lp, vref, tried, lsb, ranged):
    """characterise's steps 2 (the coarse state at lock, the curve's range points from the future `ranged`)
    and 3 (the lock point); its dict."""
    dvs = np.array([-VLP_DV, 0.0, VLP_DV])
    fit = np.polyfit(dvs, np.array(f_lp), 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, TARGET])) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if abs(r) < 0.3]
    if not roots:
        raise BenchError(f"no coarse state within 0.3 V gives 5 GHz: {f_lp}")
    u_lock = min(roots, key=abs)
    vlp_lock = vref + u_lock

    # 3. the lock point: fine Kvco, supply currents (the coarse Kvco from step 2's quadratic)
    hold = coarse_hold(ctx, u_lock)
    runs = [dict(dv=0.0, **hold, **bits),
            dict(dv=-KVCO_DV, **hold, **bits), dict(dv=KVCO_DV, **hold, **bits)]
    _, plots, _ = simulate(ctx, "vco_lock", runs_body("vco_lock", runs, FINE_STOP, FINE_STEP), len(runs),
                           hold_vlp=True)
    f_lock, f_lo, f_hi = (measure(p, FINE_SETTLE) for p in plots)
    if ranged is None:
        curve, fmin, fmax = [], None, None
        log.append("the DC tuning curve's range points: not run (the parameter set needs no fmin or fmax)")
    else:
        _, range_plots, _ = ranged.result()
        curve, fmin, fmax = range_curve(range_plots, log)
    if None in (f_lock, f_lo, f_hi):
        raise BenchError("the VCO stopped at the lock point")
    if abs(f_lock - TARGET) > 10e6:
        raise BenchError(f"the lock point gives {f_lock / 1e9:.4f} GHz, not 5 GHz")
    kvco_fine = slope(vref - KVCO_DV, f_lo, vref + KVCO_DV, f_hi) / 1e6
    kvco_coarse = coarse_slope(f_lp, u_lock) / 1e6
    lock = plots[0]
    ivcc = -window_mean(lock, "i(vccv)", FINE_SETTLE) * 1e3
    ivdd = -window_mean(lock, "i(vddv)", FINE_SETTLE) * 1e3
    sw, high = swing(lock, FINE_SETTLE)
    per = periods(lock["time"], lock["v(ip)"], lock["v(in)"], settle=FINE_SETTLE)
    vcg_drift = float(np.ptp(lock[f"v(xt.{COARSE_NODE})"])) / cmap.slope(u_lock)
    log += [f"lock: {f_lock / 1e9:.5f} GHz at vctl = vref = {vref:.4f} V, coarse state {u_lock * 1e3:+.2f} mV "
            f"(vlp_lock {vlp_lock:.4f} V; v(vcg) {hold['vcg0']:.4f} V, which moved by {vcg_drift * 1e3:.3f} mV of "
            f"vctl - vref in the run)",
            f"fine: {f_lo / 1e9:.5f} / {f_hi / 1e9:.5f} GHz at vctl = vref -+ {KVCO_DV} V: {kvco_fine:.1f} MHz/V",
            f"coarse: {' / '.join(f'{f / 1e9:.5f}' for f in f_lp)} GHz at the coarse state -{VLP_DV}, 0, +{VLP_DV} V, "
            f"their quadratic's slope at {u_lock * 1e3:+.2f} mV: {kvco_coarse:.1f} MHz/V (M = {kvco_coarse / kvco_fine:.2f})",
            f"ip single-ended swing {sw:.3f} V, high level {high:.3f} V (vcc - {ctx.vcc - high:.3f} V); "
            f"Q behind I by {quadrature_deg(lock, FINE_SETTLE):.1f} deg; period spread (numerical, no noise) "
            f"{np.std(per) * 1e15:.1f} fs rms over {len(per)} periods",
            f"supplies at lock: vcc {ivcc:.3f} mA, vdd {ivdd:.3f} mA (VCO, tune and DAC)"]
    return dict(fmin=fmin, fmax=fmax, kvco_fine=kvco_fine * 1e6, kvco_coarse=kvco_coarse * 1e6, centre_code=code,
                centre_f=tried[code], centre_lsb=lsb, vlp_lock=vlp_lock, vcg_lock=hold["vcg0"], vref=vref,
                ivcc=ivcc * 1e-3, ivdd=ivdd * 1e-3, tried=tried,
                curve=list(zip(RANGE_DV, curve)), log=log)
