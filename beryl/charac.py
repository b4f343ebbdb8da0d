"""The link model's parameters at one corner, from block simulations at that corner (transistors, schematic).

    params = measure(ctx, jobs=2)                      # CornerParams with pulse and noise (beryl.model.params)
    params = measure(ctx, parts=("term", "vco", "loop"))   # what the logic bench needs
    params = measure(ctx, parts=BASE, modes=("full",), pd_phases=PD_PHASES_LIGHT)   # fewer detector runs

Every figure here comes from ngspice runs of the IP's own blocks at ctx's corner (ctx.includes(): the
corner's model header and the cells netlist; under signoff $SIGNOFF_HEADER and $SIGNOFF_NETLIST). Bench
parts are bench sources: supplies, clocks, data, the transmitter, holding sources. Benches share no
results and write no cache: each call runs its decks again. With jobs > 1, independent decks run as
concurrent ngspice processes, each single-threaded (the .spiceinit sets num_threads=1).

Parts and their decks:

term   one deck, operating points at the 32 trim codes: term_cal's replica and term (inputs held by
       a +-0.1 mA differential test current, as beryl.termsearch does).
         r_rep[c] = R_EXT (vdd - v(rep)) / (vdd - v(rext)): the replica as term_cal's comparator sees
                    it through the matched sinks, so r_rep[c] > R_EXT exactly when v(rep) < v(rext),
                    i.e. when the StrongARM decides cmp = 1 at zero offset
         rdiff[c] = (vd(+0.1 mA) - vd(-0.1 mA)) / 0.2 mA
         cmp_offset = 0: the StrongARM's offset at nominal (no mismatch) is 2 to 4 uV in its bench
                    (benches/sa_comp.sp, docs/block-benches.md), under 1e-5 of the 0.24 to 0.39 V that
                    the replica drops, against a code step near 0.9 %; its hysteresis (about +-0.3 mV,
                    0.1 %) is left out too. Mismatch draws are the term bench's business.
vco    beryl.vcosearch.characterise (the centring search, the tuning curve, fine and coarse Kvco at
       the 5 GHz lock point), plus one deck at EXTRA_CODES (0, 64, 384 and the top code 511; vctl = vref):
       f0 at every code tried, so that f_code interpolates over the whole DAC.
loop   cp       operating points, vctl held at vdd/2: UP on, DN on and idle at codes 0..3 (inputs at
                level L, common mode 0.7 V, 0.2 V single-ended swing, as benches/cp.sp):
                icp_up = I(UP on) - I(idle), icp_dn = I(idle) - I(DN on), i_idle
       lpf      AC impedance of the loop node as the lane draws it: lpf, cp (code 1, en = 1, inputs
                idle), tune's input and 6 fF of wire (lane.spice): r = |Z(1 kHz)|, c_ripple =
                1 / (2 pi r f_-3dB)
       tune     AC from vctl to the coarse current (tune's low-pass sits behind its coarse V-to-I, on
                the output mirror's gate): tau = 1 / (2 pi f_-3dB) of |i(icoarse) / vctl|; tune's own
                current ratio M is logged, while m = kvco_coarse / kvco_fine is the VCO's as measured
       detector hogge_pd and cp together: hogge_pd (transistors) driven by PRBS7 data at level D and
                bench clocks at level C (40 ps edges, ckq a quarter period after cki), its up/dn into
                the real cp, whose output is held at vdd/2 (vref) by a bench source: that source's
                current is the pump current. Per mode (full: 5 GHz clocks, 10 Gb/s; half: 2.5 GHz
                clocks, 5 Gb/s, as the divide-by-2 gives the detector in the half-speed mode) at
                the pump code of that mode (PD_CODE), at the phases PD_PHASES (clock delay in UI of
                that mode from edges on the bit centres; a mode whose whole characteristic the caller
                does not need, only the phases that kpd, lock_ui and eye_ui read: measure_parts'
                whole): the mean pump current over one PRBS7 period (127 UI) and the ev/od bits
                against those sent. The operating point starts
                from each block's own as .nodeset (docs/failures/charac-detector-operating-point.md).
                The model applies kpd, in units of the bench code's UP current, at the pump code
                the rule picks, as if the characteristic scaled with Icp.
                eye      the widest run of phases with no bit wrong; eye_ui its ends from its centre
                lock_ui  where the mean current rises through zero inside the eye, from the eye centre
                kpd      the least-squares slope of mean current / icp_up[code] against phase there
                         (per UI), over the grid points within 0.2 UI of the lock point
pulse  transmitter (800 mVppd: +-0.4 V behind 50 ohm a side, 25 ps edges, DC-coupled at the
       receiver's common mode 0.46 vcc), channel/channel.spice, pad_esd, 4 fF, term at the code the
       calibration keeps (the highest code whose r_rep is above R_EXT), ctle, 10 fF, and hogge_pd's
       data input (the block itself, clocked by bench clocks, its outputs loaded as in the detector
       deck): the lane's chain and wire loads. Two copies in one transient, one sent a one-UI pulse
       from the steady low level, the other held low; the pulse response is the difference of their
       differential CTLE outputs (the sampler's input), so the clocks' feed-through, the same in
       both, drops out. Sampled every PULSE_DT from PULSE_LEAD before the pulse is sent.
noise  the VCO's noise (beryl.vconoise.measure_noise: the pins' .noise, the tails' gains, their
       conversion gains near 2 f0 and their .noise, and the ring's seeded transient with sources at its
       output nodes and at its pairs' bases, the base resistance from the kit's model file; its module
       docstring has the decks).
"""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import vcosearch
from .kit import BenchError, measured
from .model.params import (CENTRE_CODES, ICP_CODES, TRIM_CODES, CornerParams, DetectorParams, LoopParams,
                           PulseParams, TermParams, VcoParams)
from .prbs import prbs7, pwl
from .raw import RawError, read
from .termsearch import R_EXT

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.spice"

PARTS = ("term", "vco", "loop", "pulse", "noise")
BASE = ("term", "vco", "loop")

# ---- term
I_TEST = 1e-4                 # small-signal differential test current (beryl.termsearch.I_SMALL)

# ---- vco: codes measured besides the search's, vctl = vref: both ends of the DAC and two between
# (the six-bit DAC's 0, 8, 48, 63 at the same currents: the nine-bit code 8 c is the six-bit code c)
EXTRA_CODES = (0, 64, 384, CENTRE_CODES - 1)

# ---- cp: input levels as benches/cp.sp (level L, minimum swing)
L_CM, L_SW = 0.7, 0.1

# ---- detector
MODES = {"full": {"ui": 100e-12, "clock": 5e9}, "half": {"ui": 200e-12, "clock": 2.5e9}}
PD_CODE = {"full": 1, "half": 3}      # pump code of each mode's bench (Kpd is per unit of that code's Icp)
PD_PHASES = tuple(-0.5 + 0.125 * k for k in range(10))   # -0.5 .. +0.625 UI: the eye and one whole period
# The phases of PD_PHASES that kpd, lock_ui and eye_ui read, for each mode: the eye's ends (-0.375, +0.5)
# and the phases beyond them, where bits are wrong (-0.5, +0.625), and those within PD_SLOPE_SPAN of the
# lock point. On this axis the lock points were +0.0748 and +0.0756 UI at full rate, +0.1073 and +0.1176 at
# half rate (the model bench at tt and fast, signoff sim, before this grid was used), so the slope reads
# -0.125 (at tt, 0.1998 UI from the lock point), 0, 0.125, 0.25 at full rate and 0, 0.125, 0.25 at half
# rate. A mode whose whole characteristic is not needed (the model's wake runs on the full-rate one alone)
# runs these first, then any other phase of PD_PHASES that its figures would read (detector_phases_needed),
# so its kpd, lock_ui and eye_ui are those of the whole grid (see measure_parts).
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
PD_SLOPE_SPAN = 0.2           # UI either side of the lock point used for the slope
PD_CHUNKS = 3                 # decks per mode (run concurrently when jobs > 1)

# ---- pulse
PULSE_UI = 100e-12
PULSE_AT = 1.0e-9             # the pulse is sent over [PULSE_AT, PULSE_AT + UI)
PULSE_LEAD = 0.2e-9           # samples start this long before the pulse is sent
PULSE_STOP = 6.0e-9           # transient length
PULSE_DT = 1e-12
TX_SWING = 0.4                # EMF a side, behind 50 ohm



# ---------------------------------------------------------------------------------------------------------
# running decks, concurrently when asked


def _pool(jobs):
    if not (isinstance(jobs, int) and jobs >= 1):
        raise BenchError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    return ThreadPoolExecutor(max_workers=jobs)


def _timed(log, name, fn, *args):
    start = time.monotonic()
    out = fn(*args)
    log.append(f"# time {name}: {time.monotonic() - start:.1f} s")
    return out


def _runs(ctx):
    """kit.Context.times() of a context; none for a stand-in context without it (the tests')."""
    return ctx.times() if hasattr(ctx, "times") else []


def cpu_lines(ctx, first=0):
    """'# cpu' log lines of ctx's ngspice runs (kit.Context.times) from the first-th on: each run's own CPU
    time and wall time, and their sum; the wall time of concurrent runs overlaps, their CPU time does not."""
    runs = _runs(ctx)[first:]
    lines = [f"# cpu {name}: {cpu:.1f} s (wall {wall:.1f} s)" for name, cpu, wall in runs]
    lines.append(f"# cpu all {len(runs)} ngspice runs: {sum(c for _, c, _ in runs):.1f} s")
    return lines


def _bits(code, count):
    return [(code >> k) & 1 for k in range(count)]


def _plots(path, count, kind="tran"):
    """The plots of one raw file whose name holds kind; exactly count of them, or BenchError."""
    try:
        plots = [p for p in read(path) if kind in p.name.lower()]
    except RawError as error:
        raise BenchError(str(error)) from None
    if len(plots) != count:
        raise BenchError(f"{path}: {len(plots)} {kind} plots where {count} were run")
    return plots


def _vector(plot, name):
    try:
        return plot[name]
    except KeyError as error:
        raise BenchError(str(error)) from None


# ---------------------------------------------------------------------------------------------------------
# term


def term_deck(ctx):
    lines = ["* charac term: term_cal's replica and term at every trim code (operating points)",
             ctx.includes(("term_cal",)),
             "vsup vdd 0 {vdd}", "vsupc vcc 0 {vcc}", f"rext vdd rext {R_EXT}", "vclk clk 0 0"]
    lines += [f"vt{k} t{k} 0 0" for k in range(5)]
    lines += ["xcal rext t0 t1 t2 t3 t4 clk cmp vdd 0 term_cal", "xbias vcm vref vcc vdd 0 bias",
              "xterm inp inn vcm t0 t1 t2 t3 t4 vdd 0 term", "itest inn inp dc 0", ".control"]
    for code in range(TRIM_CODES):
        lines += [f"alter vt{k} dc = {bit}*{ctx.vdd}" for k, bit in enumerate(_bits(code, 5))]
        for sign, tag in ((1, "p"), (-1, "m")):
            lines += [f"alter itest dc = {sign * I_TEST:.4e}", "op", "let vd = v(inp) - v(inn)",
                      f'echo "term_vd{tag}_{code} = $&vd"']
        lines += ["let drep = v(vdd) - v(xcal.rep)", "let dext = v(vdd) - v(rext)",
                  f'echo "term_drep_{code} = $&drep"', f'echo "term_dext_{code} = $&dext"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def term_from_log(text):
    """TermParams from the term deck's log."""
    names = [f"term_{n}_{c}" for c in range(TRIM_CODES) for n in ("vdp", "vdm", "drep", "dext")]
    got = measured(text, names)
    r_rep, rdiff = [], []
    for c in range(TRIM_CODES):
        dext, drep = got[f"term_dext_{c}"], got[f"term_drep_{c}"]
        if not (dext > 0.05 and drep > 0.05):
            raise BenchError(f"term_cal's sinks carry no current at code {c}: drops {drep:.3g} V, {dext:.3g} V")
        r_rep.append(R_EXT * drep / dext)
        rdiff.append((got[f"term_vdp_{c}"] - got[f"term_vdm_{c}"]) / (2 * I_TEST))
    if not all(20 < r < 500 for r in rdiff):
        raise BenchError(f"term's rdiff is not a termination: {[round(r, 1) for r in rdiff]}")
    return TermParams(r_ext=R_EXT, r_rep=r_rep, rdiff=rdiff, cmp_offset=0.0)


def calibrated_code(term):
    """The code term_cal's search keeps: the highest whose replica is still above R_ext (cmp = 1)."""
    above = [c for c in range(TRIM_CODES) if term.decide(c)]
    if not above:
        raise BenchError("no trim code puts the replica above R_ext: calibration can't succeed")
    return max(above)


def measure_term(ctx):
    return term_from_log(ctx.run("charac_term", term_deck(ctx), minutes=10))


# ---------------------------------------------------------------------------------------------------------
# vco


# EXTRA_CODES that the centring search can't try before its third trial (its first is the DAC's middle
# code, its second the middle of the upper or the lower half), so that no run of the search gives them at
# the corners seen so far: their deck runs beside the search (vco_codes_early); the others after it, if the
# search did not try them.
_SEARCH_FIRST = {1 << (vcosearch.BITS - 1), 3 << (vcosearch.BITS - 2), 1 << (vcosearch.BITS - 2)}
EARLY_CODES = tuple(c for c in EXTRA_CODES if c not in _SEARCH_FIRST)


def vco_codes(ctx, codes, title):
    """{code: Hz} of the VCO at each code, vctl = vref, the coarse node at its DC (the search's own runs, 2.8
    ns at 2 ps steps), from one deck TITLE; a code at which it does not oscillate raises BenchError."""
    body = vcosearch.runs_body(title, [dict(dv=0.0, **vcosearch.code_bits(c)) for c in codes],
                               vcosearch.SEARCH_STOP, vcosearch.SEARCH_STEP)
    _, plots, _ = vcosearch.simulate(ctx, title, body, len(codes), hold_vlp=False)
    found = {}
    for c, plot in zip(codes, plots):
        f = vcosearch.measure(plot, vcosearch.SEARCH_SETTLE, min_cycles=5)
        if f is None:
            raise BenchError(f"the VCO does not oscillate at code {c}")
        found[c] = f
    return found


def vco_codes_early(ctx):
    """vco_codes at EARLY_CODES, which need no result of the search (measure_parts runs it beside it); at every
    one of EXTRA_CODES where the search starts from a stated guess (beryl.vcosearch.stated_guess), which tries
    none of them."""
    codes = EXTRA_CODES if vcosearch.stated_guess(ctx.corner) is not None else EARLY_CODES
    return vco_codes(ctx, codes, "charac_vco_codes")


def measure_vco(ctx, log, early=None):
    """VcoParams at ctx's corner: vcosearch.characterise, and the frequency at every code it tried and at
    EXTRA_CODES. early: a future of vco_codes_early run beside the search, or None to run it here after
    it. A code that the search tried keeps the search's own reading."""
    got = vcosearch.characterise(ctx, with_range=False)     # fmin and fmax: the vco bench's, not the model's
    log += got["log"]
    tried = {c: f for c, f in got["tried"].items() if f is not None}
    for c, f in (early.result() if early is not None else vco_codes_early(ctx)).items():
        tried.setdefault(c, f)
    need = [c for c in EXTRA_CODES if c not in tried]
    if need:
        tried.update(vco_codes(ctx, need, "charac_vco_codes_more"))
    codes = sorted(tried)
    f0 = [tried[c] for c in codes]
    if any(b <= a for a, b in zip(f0, f0[1:])):
        raise BenchError(f"f0 does not rise with the centring code: {dict(zip(codes, f0))}")
    log.append("f0 at codes: " + ", ".join(f"{c}: {f / 1e9:.4f} GHz" for c, f in zip(codes, f0)))
    return VcoParams(codes=codes, f0=f0, kvco_fine=got["kvco_fine"], kvco_coarse=got["kvco_coarse"],
                     centre_code=int(got["centre_code"]), vlp_lock=got["vlp_lock"] - got["vref"],
                     fmin=got["fmin"], fmax=got["fmax"])


# ---------------------------------------------------------------------------------------------------------
# loop: cp, lpf, tune


def _l_levels(up, dn):
    hi, lo = L_CM + L_SW, L_CM - L_SW
    return {"upp": hi if up else lo, "upn": lo if up else hi, "dnp": hi if dn else lo, "dnn": lo if dn else hi}


def cp_deck(ctx):
    lines = ["* charac cp: the pump's currents at every code, vctl held at vdd/2", ctx.includes(()),
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", "vi0 icp_0 0 0", "vi1 icp_1 0 0",
             "vupp upp 0 0", "vupn upn 0 0", "vdnp dnp 0 0", "vdnn dnn 0 0",
             "xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp", "vhold vctl 0 {vdd/2}", ".control"]
    for code in range(ICP_CODES):
        b0, b1 = _bits(code, 2)
        lines += [f"alter vi0 dc = {b0 * ctx.vdd}", f"alter vi1 dc = {b1 * ctx.vdd}"]
        for tag, up, dn in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            lines += [f"alter v{n} dc = {v}" for n, v in _l_levels(up, dn).items()]
            lines += ["op", "let ip = i(vhold)", f'echo "cp_{tag}_{code} = $&ip"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cp_from_log(text):
    got = measured(text, [f"cp_{t}_{c}" for c in range(ICP_CODES) for t in ("idle", "up", "dn")])
    up = [got[f"cp_up_{c}"] - got[f"cp_idle_{c}"] for c in range(ICP_CODES)]
    dn = [got[f"cp_idle_{c}"] - got[f"cp_dn_{c}"] for c in range(ICP_CODES)]
    idle = [got[f"cp_idle_{c}"] for c in range(ICP_CODES)]
    if not all(u > 0 for u in up) or not all(d > 0 for d in dn):
        raise BenchError(f"the pump does not pump: UP {up}, DN {dn}")
    if any(b <= a for a, b in zip(up, up[1:])):
        raise BenchError(f"the pump's UP current does not rise with the code: {up}")
    return up, dn, idle


def lpf_deck(ctx):
    up = _l_levels(0, 0)
    return f"""* charac lpf: the loop node's impedance as the lane draws it (lpf, cp, tune's input, wire)
{ctx.includes(())}
vsup vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
iac 0 vctl dc 0 ac 1
xlpf vctl vref 0 lpf
cw vctl 0 {{6e-15*cap_cpara}}
vupp upp 0 {up['upp']}
vupn upn 0 {up['upn']}
vdnp dnp 0 {up['dnp']}
vdnn dnn 0 {up['dnn']}
ven en 0 {{vdd}}
vi0 icp_0 0 {{vdd}}
vi1 icp_1 0 0
xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp
vf ifine 0 0.45
vc icoarse 0 0.45
xt vctl vref ifine icoarse vdd 0 tune
.control
ac dec 100 1e3 1e10
let z = abs(v(vctl))
meas ac lpf_r find z at=1e3
let lim = lpf_r / sqrt(2)
meas ac lpf_f3 when z=lim fall=1
.endc
.end
"""


def tune_deck(ctx):
    return f"""* charac tune: the coarse low-pass from vctl to the coarse current, and tune's own current ratio
{ctx.includes(())}
vsup vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
vd vctl vref dc 0 ac 1
vf ifine 0 0.45
vc icoarse 0 0.45
xt vctl vref ifine icoarse vdd 0 tune
.control
dc vd -0.05 0.05 0.05
let gf = (i(vf)[2] - i(vf)[0]) / 0.1
let gc = (i(vc)[2] - i(vc)[0]) / 0.1
let mt = gc / gf
echo "tune_m = $&mt"
ac dec 100 1e3 1e8
let h = abs(i(vc)) / abs(i(vc)[0])
meas ac tune_f3 when h=0.70710678 fall=1
.endc
.end
"""


def lpf_from_log(text):
    got = measured(text, ["lpf_r", "lpf_f3"])
    r, f3 = got["lpf_r"], got["lpf_f3"]
    if not (500 < r < 50e3 and 1e6 < f3 < 1e10):
        raise BenchError(f"the loop node is not an RC: R {r:.4g} ohm, pole {f3:.4g} Hz")
    return r, 1.0 / (2 * math.pi * r * f3)


def tune_from_log(text):
    got = measured(text, ["tune_f3", "tune_m"])
    if not 1e3 < got["tune_f3"] < 1e7:
        raise BenchError(f"tune's low-pass corner {got['tune_f3']:.4g} Hz is not a low-pass")
    return 1.0 / (2 * math.pi * got["tune_f3"]), got["tune_m"]


# ---------------------------------------------------------------------------------------------------------
# loop: the detector and the pump together


def _clock_sources(ui, per, ph_expr):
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
    lines += _clock_sources(ui, per, "ph") + _data_sources(prbs7(PD_BITS) if bits is None else bits, ui)
    lines += ["x1 dp dn cki_p cki_n ckq_p ckq_n upp upn dnp dnn evp evn odp odn vcc 0 hogge_pd",
              "* ev and od: one demux14 input and its wire each (as benches/hogge_pd.sp)",
              "xce1 evp 0 cparasitic c=30f", "xce2 evn 0 cparasitic c=30f",
              "xco1 odp 0 cparasitic c=30f", "xco2 odn 0 cparasitic c=30f"]
    return lines


def _pump_lines(ctx, code, inputs=None):
    """The pump with its output held at vref = vdd/2 by a bench source (i(vhold) > 0: sourced current);
    inputs: {node: volts} to drive its inputs from bench sources instead of the detector."""
    b0, b1 = _bits(code, 2)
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


def _window_mean(t, y, a, b):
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
    t = _vector(plot, "time")
    shift = phase * ui
    a = t0 + PD_SETTLE_BITS * ui + shift
    mean_i = _window_mean(t, _vector(plot, "i(vhold)"), a, a + PD_WINDOW_BITS * ui)
    bits = prbs7(PD_BITS)
    ev = _vector(plot, "v(evp)") - _vector(plot, "v(evn)")
    od = _vector(plot, "v(odp)") - _vector(plot, "v(odn)")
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
    up = _vector(plot, "v(upp)") - _vector(plot, "v(upn)")
    dn = _vector(plot, "v(dnp)") - _vector(plot, "v(dnn)")
    keep = (t >= a) & (t <= a + PD_WINDOW_BITS * ui)
    return mean_i, wrong, checked, float(np.mean(up[keep] > 0)), float(np.mean(dn[keep] > 0))


def detector_params(phases, current, errors, icp):
    """DetectorParams from the mean pump current (A) and the bits wrong at each phase (UI, rising).

    eye      the widest run of phases with no bit wrong (at least three); centre its middle
    lock     the phase inside the eye where current / icp rises through zero (linear between the
             grid points), nearest the centre if there are several
    kpd      least-squares slope of current / icp against phase over the grid points within
             PD_SLOPE_SPAN of the lock point (at least the two that bracket it), per UI
    Raises BenchError when there is no eye, no rising zero inside it, or a slope that is not positive."""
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
            zeros.append(ph[k] + (ph[k + 1] - ph[k]) * (-y[k]) / (y[k + 1] - y[k]))
    if not zeros:
        raise BenchError("the mean pump current does not rise through zero inside the samplers' eye: no lock "
                         f"point (current / Icp at {ph.tolist()}: {np.round(y, 4).tolist()})")
    lock = min(zeros, key=lambda z: abs(z - centre))
    near = np.abs(ph - lock) <= PD_SLOPE_SPAN + 1e-9
    k = int(np.searchsorted(ph, lock))
    near[max(k - 1, 0)] = near[min(k, ph.size - 1)] = True
    slope = float(np.polyfit(ph[near], y[near], 1)[0])
    if not slope > 0:
        raise BenchError(f"the detector's slope at the lock point is {slope:.4g} Icp per UI: no stable lock")
    return DetectorParams(kpd=slope, lock_ui=float(lock - centre), eye_ui=[float(first - centre), float(last - centre)],
                          icp_code=None, phase_ui=[float(p - centre) for p in ph], i_icp=[float(v) for v in y],
                          eye_centre_ui=float(centre))


def detector_phases_needed(points, grid, icp):
    """The phases of grid (rising) not among points ({phase: detector_point}) that detector_params would read
    on the whole grid, as the points run so far place the lock point and the eye: the grid's phases within
    PD_SLOPE_SPAN of the lock point and the two about it (kpd, lock_ui), and the grid's phases just outside
    the eye's two ends (where bits must be wrong for the eye to end there: eye_ui and its centre). A grid
    phase inside the eye that is not run is taken as error-free, as those on either side of it are (the
    samplers fail at the eye's ends, not within it), and the mean current as rising through zero once
    inside the eye, as at every corner so far. Where the points run give no eye or no lock point, every
    grid phase not run."""
    g = [float(p) for p in grid]
    left = [p for p in g if p not in points]
    ph = sorted(points)
    try:
        det = detector_params(ph, [points[p][0] for p in ph], [points[p][1] for p in ph], icp)
    except BenchError:
        return left
    lock = det.lock_ui + det.eye_centre_ui
    first, last = det.eye_centre_ui + det.eye_ui[0], det.eye_centre_ui + det.eye_ui[1]
    need = {p for p in g if abs(p - lock) <= PD_SLOPE_SPAN + 1e-9}
    below, above = [p for p in g if p <= lock], [p for p in g if p > lock]
    need |= set(below[-1:]) | set(above[:1])
    need |= set([p for p in g if p < first - 1e-9][-1:]) | set([p for p in g if p > last + 1e-9][:1])
    return sorted(p for p in left if p in need)


def _chunks(seq, n):
    n = max(1, min(n, len(seq)))
    return [list(seq[i::n]) for i in range(n)]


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
    plots = _plots(ctx.dir / f"{name}.raw", len(phases))
    return {p: detector_point(plot, mode, p) for p, plot in zip(phases, plots)}


# ---------------------------------------------------------------------------------------------------------
# pulse response


def pulse_deck(ctx, trim):
    ui = PULSE_UI
    per = 2 * ui
    n = int(round((PULSE_STOP - 0.0) / ui)) + 2
    k = int(round(PULSE_AT / ui))
    pulse = np.zeros(n, dtype=np.uint8)
    pulse[k] = 1
    low = np.zeros(n, dtype=np.uint8)
    trim_nodes = " ".join("vdd" if b else "0" for b in _bits(trim, 5))
    lines = [f"* charac pulse: transmitter, channel, pads, term (code {trim}), ctle, hogge_pd's input; two copies",
             ctx.includes(("hogge_pd",)), f'.include "{CHANNEL}"', "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
             "vtcm tcm 0 {0.46*vcc}", "xbias vcm vref vcc vdd 0 bias"]
    # one set of bench clocks for both copies' detectors (5 GHz, level C), edges on the bit centres at the pad
    lines += _clock_sources(ui, per, "0")
    for tag, bits in (("a", pulse), ("b", low)):
        lines += [f"* copy {tag}: " + ("a one-UI pulse from the steady low level" if tag == "a" else "held low"),
                  f"vt{tag}p te{tag}p tcm PWL(", pwl(bits, ui=ui, edge=D_EDGE, high=TX_SWING, low=-TX_SWING, t0=0.0), "+ )",
                  f"vt{tag}n te{tag}n tcm PWL(", pwl(bits, ui=ui, edge=D_EDGE, high=-TX_SWING, low=TX_SWING, t0=0.0), "+ )",
                  f"rt{tag}p te{tag}p tx{tag}p 50", f"rt{tag}n te{tag}n tx{tag}n 50",
                  f"xch{tag} tx{tag}p tx{tag}n rx{tag}p rx{tag}n channel",
                  f"xpad{tag}p rx{tag}p c{tag}p vcc 0 pad_esd", f"xpad{tag}n rx{tag}n c{tag}n vcc 0 pad_esd",
                  f"cw{tag}1 c{tag}p 0 {{4e-15*cap_cpara}}", f"cw{tag}2 c{tag}n 0 {{4e-15*cap_cpara}}",
                  f"xterm{tag} c{tag}p c{tag}n vcm {trim_nodes} vdd 0 term",
                  f"xctle{tag} c{tag}p c{tag}n ct{tag}p ct{tag}n vcc 0 ctle",
                  f"cw{tag}3 ct{tag}p 0 {{10e-15*cap_cpara}}", f"cw{tag}4 ct{tag}n 0 {{10e-15*cap_cpara}}",
                  f"xpd{tag} ct{tag}p ct{tag}n cki_p cki_n ckq_p ckq_n up{tag}p up{tag}n dn{tag}p dn{tag}n "
                  f"ev{tag}p ev{tag}n od{tag}p od{tag}n vcc 0 hogge_pd"]
        lines += [f"xl{tag}{i} {node} 0 cparasitic c={c}" for i, (node, c) in enumerate(
            [(f"up{tag}p", "20f"), (f"up{tag}n", "20f"), (f"dn{tag}p", "20f"), (f"dn{tag}n", "20f"),
             (f"ev{tag}p", "30f"), (f"ev{tag}n", "30f"), (f"od{tag}p", "30f"), (f"od{tag}n", "30f")])]
    save = "v(ctap) v(ctan) v(ctbp) v(ctbn)"
    lines += [f".save {save}", ".options reltol=1e-3", ".control", "set filetype=binary",
              f"tran 1p {PULSE_STOP:.4e} 0 2p", f"write charac_pulse.raw {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_from_raw(path, trim):
    """PulseParams from the pulse deck's raw file: the difference of the two copies' CTLE outputs."""
    plot = _plots(path, 1)[0]
    t = _vector(plot, "time")
    va = _vector(plot, "v(ctap)") - _vector(plot, "v(ctan)")
    vb = _vector(plot, "v(ctbp)") - _vector(plot, "v(ctbn)")
    if t[-1] < PULSE_STOP * 0.999:
        raise BenchError(f"{path}: the run stops at {t[-1]:.4g} s, before {PULSE_STOP:.4g} s")
    grid = np.arange(PULSE_AT - PULSE_LEAD, t[-1] - PULSE_DT / 2, PULSE_DT)
    p = np.interp(grid, t, va - vb)
    low = float(np.mean(np.interp(grid, t, vb)))
    return PulseParams(ui_s=PULSE_UI, dt_s=PULSE_DT, t_first_s=-PULSE_LEAD, v=[float(x) for x in p], v_low=low,
                       trim_code=trim)


def measure_pulse(ctx, trim):
    if not CHANNEL.is_file():
        raise BenchError(f"no channel netlist {CHANNEL}: run python3 -m beryl.channel")
    ctx.run("charac_pulse", pulse_deck(ctx, trim), minutes=20)
    return pulse_from_raw(ctx.dir / "charac_pulse.raw", trim)


# ---------------------------------------------------------------------------------------------------------
# all parts


def measure_parts(ctx, parts=PARTS, jobs=1, log=None, pd_phases=PD_PHASES, modes=tuple(MODES), whole=("full",),
                  stated=None):
    """{part: result} for the parts asked, from block simulations at ctx's corner. log: a list that gets
    the runs' notes and each piece's wall time. pd_phases: the detector's phase grid (UI, rising), or a
    table {mode: grid} with a grid for each mode simulated; a sparser grid than PD_PHASES
    (PD_PHASES_LIGHT) costs less but bounds the eye only to its own points.
    modes: the detector modes simulated (both by default; the full-rate one always when the loop is
    asked). A half-speed detector left out is None in the set's LoopParams, and whatever needs it
    (the model's half-speed rows, a half-speed case on the model) refuses the set.
    whole: the modes whose whole characteristic (every phase of the grid) the caller needs: the model's
    wake runs on the full-rate one. Any other mode on the grid PD_PHASES runs PD_PHASES_FIRST, then the
    phases of PD_PHASES that its kpd, lock_ui and eye_ui would read (detector_phases_needed), until none
    is left: the same three figures as on the whole grid, with the characteristic (phase_ui, i_icp)
    at the phases run.
    stated: {mode: DetectorParams} of detectors not simulated but given (a caller whose figures read no
    detector: the lane bench under a seed, whose logic's model needs one for its loop); a mode may not be
    both simulated and stated."""
    parts = tuple(parts)
    stated = dict(stated or {})
    if any(m not in MODES for m in stated) or set(stated) & set(modes if not isinstance(modes, str) else (modes,)):
        raise BenchError(f"the stated detectors {sorted(stated)} must be modes of {', '.join(MODES)} not simulated too")
    unknown = [p for p in parts if p not in PARTS]
    if unknown or not parts:
        raise BenchError(f"unknown parts {unknown}; the parts are {', '.join(PARTS)}")
    if isinstance(modes, str):
        modes = (modes,)
    modes = tuple(modes)
    whole = (whole,) if isinstance(whole, str) else tuple(whole)
    if any(m not in MODES for m in whole):
        raise BenchError(f"the modes whose whole characteristic is asked must be some of {', '.join(MODES)}: {whole!r}")
    if (not modes and not stated) or len(set(modes)) != len(modes) or any(m not in MODES for m in modes):
        raise BenchError(f"the detector modes must be some of {', '.join(MODES)}, each once: {modes!r}")
    if "loop" in parts and "full" not in modes and "full" not in stated:
        raise BenchError(f"the loop needs the full-rate detector; the modes asked are {modes!r}")
    if isinstance(pd_phases, dict):
        lacking = [m for m in modes if m not in pd_phases]
        if lacking or any(m not in MODES for m in pd_phases):
            raise BenchError(f"the detector's phase table {sorted(pd_phases)} must hold a grid for each mode simulated "
                             f"({', '.join(modes)}) and no other key")
        grids = dict(pd_phases)
    else:
        grids = {m: pd_phases for m in modes}
    for mode in modes:
        try:
            grid = tuple(float(p) for p in grids[mode])
        except (TypeError, ValueError):
            raise BenchError(f"the detector's phases for {mode} are not numbers: {grids[mode]!r}") from None
        if len(grid) < 4 or any(b <= a for a, b in zip(grid, grid[1:])) or max(grid) > max(PD_PHASES):
            raise BenchError(f"the detector's phases must be at least four, rising, up to {max(PD_PHASES)} UI: {grid}")
        grids[mode] = grid
    # the phases each mode runs first: its whole grid, or PD_PHASES_FIRST of the grid PD_PHASES (then topped up)
    reduced = {m for m in modes if m not in whole and grids[m] == PD_PHASES}
    firsts = {m: (PD_PHASES_FIRST[m] if m in reduced else grids[m]) for m in modes}
    log = [] if log is None else log
    first = len(_runs(ctx))
    out = {}
    with _pool(jobs) as pool:
        futures = {}

        def chain_term():
            term = _timed(log, "term", measure_term, ctx)
            pulse = _timed(log, "pulse", measure_pulse, ctx, calibrated_code(term)) if "pulse" in parts else None
            return term, pulse

        def chain_vco():
            from .vconoise import measure_noise      # here: beryl.vconoise takes its deck helpers from this module
            vlog = []
            vco = _timed(vlog, "vco", measure_vco, ctx, vlog, early)
            noise = _timed(vlog, "noise", measure_noise, ctx, vco, PD_CODE["full"], vlog) if "noise" in parts else None
            log.extend(vlog)
            return vco, noise

        if "vco" in parts or "noise" in parts or "loop" in parts:
            # the codes that need no result of the search run beside it, on a second process (none with one job:
            # measure_vco runs them itself); submitted first, so that the chain never waits on a task queued behind it
            early = pool.submit(_timed, log, "vco codes", vco_codes_early, ctx) if jobs > 1 else None
            futures["vco"] = pool.submit(chain_vco)
        if "term" in parts or "pulse" in parts:
            futures["term"] = pool.submit(chain_term)
        if "loop" in parts:
            futures["cp"] = pool.submit(lambda: cp_from_log(_timed(log, "cp", ctx.run, "charac_cp", cp_deck(ctx), 10)))
            futures["lpf"] = pool.submit(lambda: lpf_from_log(_timed(log, "lpf", ctx.run, "charac_lpf", lpf_deck(ctx), 10)))
            futures["tune"] = pool.submit(lambda: tune_from_log(_timed(log, "tune", ctx.run, "charac_tune", tune_deck(ctx), 10)))
            starts = {mode: pool.submit(_timed, log, f"detector {mode} operating points", detector_nodesets, ctx, mode,
                                        PD_CODE[mode]) for mode in modes}
            for mode in modes:
                for i, chunk in enumerate(_chunks(firsts[mode], PD_CHUNKS)):
                    # FIFO: the operating-point task of this mode was taken before this chunk, so waiting
                    # on it here can't hold up the pool for good
                    futures[("pd", mode, i)] = pool.submit(
                        lambda mode=mode, i=i, chunk=chunk: _timed(log, f"detector {mode} chunk {i}", run_detector_chunk,
                                                                   ctx, mode, PD_CODE[mode], chunk, str(i),
                                                                   starts[mode].result()))
        try:
            results = {key: fut.result() for key, fut in futures.items()}
        finally:
            log.extend(cpu_lines(ctx, first))

    if "vco" in results:
        vco, noise = results["vco"]
        out["vco"] = vco
        if noise is not None:
            out["noise"] = noise
    if "term" in results:
        term, pulse = results["term"]
        out["term"] = term
        if pulse is not None:
            out["pulse"] = pulse
    if "loop" in parts:
        up, dn, idle = results["cp"]
        r, c = results["lpf"]
        tau, m_tune = results["tune"]
        dets = {}
        for mode in modes:
            points = {}
            for key, value in results.items():
                if isinstance(key, tuple) and key[0] == "pd" and key[1] == mode:
                    points.update(value)
            more = 0
            while mode in reduced and (need := detector_phases_needed(points, grids[mode], up[PD_CODE[mode]])):
                log.append(f"detector {mode}: the points run read phases {', '.join(f'{p:+.3f}' for p in need)} too: run")
                points.update(_timed(log, f"detector {mode} more {more}", run_detector_chunk, ctx, mode, PD_CODE[mode],
                                     need, f"more{more}", starts[mode].result()))
                more += 1
            if mode in reduced:
                skipped = [p for p in grids[mode] if p not in points]
                log.append(f"detector {mode}: phases {', '.join(f'{p:+.3f}' for p in skipped) or 'none'} of the grid not "
                           "run: inside the eye and beyond 0.2 UI of the lock point, so no figure (kpd, lock_ui, eye_ui) reads "
                           "them (beryl.charac.detector_phases_needed)")
            ph = sorted(points)
            det = detector_params(ph, [points[p][0] for p in ph], [points[p][1] for p in ph], up[PD_CODE[mode]])
            det.icp_code = PD_CODE[mode]
            dets[mode] = det
            log.append(f"detector {mode} (pump code {PD_CODE[mode]}, Icp {up[PD_CODE[mode]] * 1e6:.2f} uA): "
                       "phase_UI mean_uA bits_wrong/checked up_duty dn_duty")
            log += [f"  {p:+.3f} {points[p][0] * 1e6:+8.3f} {points[p][1]:3d}/{points[p][2]} {points[p][3]:.3f} "
                    f"{points[p][4]:.3f}" for p in ph]
            log.append(f"  eye {det.eye_ui[0]:+.3f} .. {det.eye_ui[1]:+.3f} UI about {det.eye_centre_ui:+.4f}; "
                       f"lock {det.lock_ui:+.4f} UI from the centre; Kpd {det.kpd:.4f} Icp/UI")
        for mode, det in stated.items():
            dets[mode] = det
            log.append(f"detector {mode}: stated, not simulated (Kpd {det.kpd:.4f} Icp/UI, lock {det.lock_ui:+.4f} UI, "
                       f"eye {det.eye_ui[0]:+.3f} .. {det.eye_ui[1]:+.3f} UI)")
        for mode in MODES:
            if mode not in dets:
                dets[mode] = None
                log.append(f"detector {mode}: not simulated; the set holds none")
        vco = out["vco"]
        m = vco.kvco_coarse / vco.kvco_fine
        log.append(f"loop: R {r:.1f} ohm, C_ripple {c * 1e12:.4f} pF (pole {1 / (2 * math.pi * r * c) / 1e6:.2f} MHz), "
                   f"tau {tau * 1e6:.4f} us ({1 / (2 * math.pi * tau) / 1e3:.2f} kHz), M {m:.3f} (VCO), "
                   f"{m_tune:.3f} (tune's currents); pump UP {[round(u * 1e6, 2) for u in up]} uA, "
                   f"DN {[round(d * 1e6, 2) for d in dn]} uA, idle {[round(i * 1e6, 3) for i in idle]} uA")
        out["loop"] = LoopParams(icp_up=up, icp_dn=dn, r=r, c_ripple=c, tau=tau, m=m, full=dets["full"],
                                 half=dets["half"], i_idle=idle)
    return out


def measure(ctx, parts=PARTS, jobs=1, log=None, pd_phases=PD_PHASES, modes=tuple(MODES), whole=("full",), stated=None):
    """CornerParams at ctx's corner from the parts asked (term, vco and loop always; pulse and noise when
    asked). pd_phases: the detector's phase grid; modes: the detector modes simulated (see measure_parts:
    a half-speed detector left out is None); whole: the modes whose whole characteristic is needed (see
    measure_parts); stated: detectors given, not simulated (see measure_parts). Raises BenchError on any failure."""
    parts = tuple(parts)
    missing = [p for p in BASE if p not in parts]
    if missing:
        raise BenchError(f"a parameter set needs the parts {', '.join(BASE)}; {', '.join(missing)} not asked")
    got = measure_parts(ctx, parts, jobs, log, pd_phases, modes, whole, stated)
    extra = {}
    return CornerParams(corner=ctx.corner, vdd=ctx.vdd, vcc=ctx.vcc, temp=ctx.temp, term=got["term"], vco=got["vco"],
                        loop=got["loop"], pulse=got.get("pulse"), noise=got.get("noise"), extra=extra)
