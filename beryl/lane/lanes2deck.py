"""The two-lane slice's transistor deck at one corner (circuits/lanes2.spice, every block as transistors):
two bench transmitters, each through its own channel into its own lane, the shared reference loop on the
125 MHz reference, the bench supplies (one vcc, one vdd), and each lane's codes as CMOS levels; its
open-loop runs and its closed loop, the words of both lanes compared.

    start = open_loop(ctx, codes, vlp, kc)          # codes, vlp: {"a": ..., "b": ...}
    out = run(ctx, codes, vlp, kc)                  # the lanes2 bench's transistor part
    out["errors"], out["bits_min"], out["energy"], out["lanes"]["a"]["errors"], out["info"]

The start: each lane as the single lane starts (the power-up start of beryl.lane.lanestart on both receivers at
once: the supplies and every pin ramped from zero, each receiver's bias networks preset at the operating
point of the slice's own bias deck and released, each ring and data path kicked during the ramp, each pump
off until EN_NS and each lane's dividers held until RSTDIV_NS after the start; every time here counts from
the start's end); the shared loop is off in every run (refoff = 1, div40's CML rail vsw_f clamped to vss,
and rstref = 1, div40 held: beryl.lane.lanedeck, item 9): the closed loop stands for the slice with both lanes
handed over (each lane's en rising at EN_NS), when the logic holds the shared loop off, and the open-loop
runs, which set the closed loop's start, carry the same loads. refsel's sel is static at SEL, the lane that the logic acquired last (lane b after both cold
starts: beryl.logic.logiccases2), so the shared loop runs on lane b's clock while both lanes carry data, and lane
a's clock goes to refsel's dump side. The slice's supplies come first in its port list (instance()): with
them last, ngspice's parameter pass read vdd as a parameter inside the slice and the lanes had no supply
(docs/failures/lanes2-operating-point.md).

1. Open-loop runs (the pumps off, PRE_NS each, both transmitters at the nominal rate from t = 0): each
   lane's VCO frequency from FREQ_FROM_NS and the data's phase at its detector from PHASE_FROM_NS, each
   lane's coarse state moved to 5 GHz (MAX_OPEN_RUNS in all; both lanes move in the same runs). Beside
   them, the VCO alone for each lane with the same start, its own presets and (under a mismatch sample) its
   own draws (beryl.lane.lanebench.drift_deck): its self-heating drift, which each lane's closed-loop start takes
   out, as the single lane's bench does.
2. The closed loop, STOP_NS: lane a's transmitter PPM["a"] off the nominal 10 Gb/s and lane b's
   PPM["b"], lane a's first bit where its data meet its detector's lock phase, lane b's PHASE_B_UI later
   (lane b's loop pulls that in); each lane's pump at the pull-in gear's code until GEAR_NS, then its
   table's code. Each lane's words from LOCK_NS on are compared with the bits its transmitter sent
   (aligned once: beryl.measure.prbs.compare; a stream it can't align is errors, and no word clock or a word
   clock at another rate raises, beryl.lane.words).
3. Energy per bit: the vcc and vdd power over the window in which both lanes' words were compared, over
   the slice's 2 x 10 Gb/s (the bench's channels, transmitters and sources draw nothing from them), with
   the shared loop off after both lanes are handed over (an information line gives vsw_f and fdiv).
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import lanestart
from .lanebench import GEAR_BEFORE_NS, START_CHECK_NS, drift_deck, thermal_drift
from .lanedeck import (EN_NS, LOCK_PHASE, MAX_OPEN_RUNS, MAX_STEP_PS, MAX_TRIM_V, OPTIONS, SUPPLIES,
                       ROOT, F_TOL, TARGET_HZ, UI, code_sources, en_source, lane_draws, level_source, prepared,
                       refclk_source, refloop_sources, rstdiv_source, rx_vectors, tran_control, transmitter)
from .lanedeck import initial_conditions as single_initial_conditions
from .phase import PhaseError, data_phase, tx_delay
from .words import sample_words
from ..kit import BenchError
from ..measure.energy import energy_per_bit
from ..measure.freq import frequency
from ..measure.prbs import compare, prbs7
from ..model.params import CENTRE_BITS

LANES = ("a", "b")
RX = {"a": "xs.xa", "b": "xs.xb"}       # each receiver's instance path in the deck
K_RAIL = {"a": "xs.vsw_k_a", "b": "xs.vsw_k_b"}   # each receiver's vsw_k (a port of lanerx), in the deck
REF_RAIL = "xs.vsw_f"  # the shared div40's switched rail, off with refoff = 1
SEL = 1               # refsel's sel: lane b, the lane the logic acquired last
PPM = {"a": 300.0, "b": -300.0}         # each transmitter's offset from 10 Gb/s in the closed loop
PHASE_B_UI = 0.25     # lane b's first bit this much after the delay that puts its data at the lock phase
PRE_NS = 3.0          # each open-loop run (the single lane's)
FREQ_FROM_NS = 1.0    # its VCO frequency from here
PHASE_FROM_NS = 1.5
LOCK_NS = 10.0        # words read from here on
STOP_NS = 39.5        # seven words of each lane at least after LOCK_NS
WORD_NS = 4.0
GEAR_NS = LOCK_NS - GEAR_BEFORE_NS
CLOSED_MINUTES = 90   # the closed loop's guard (kit.Context.run multiplies it by its load factor)


def _pins(lane):
    return (f"rxp_{lane} rxn_{lane} rext_{lane} calclk_{lane} " + " ".join(f"trim_{lane}_{k}" for k in range(5)) + " "
            + " ".join(f"code_{lane}_{k}" for k in range(CENTRE_BITS))
            + f" icp_{lane}_0 icp_{lane}_1 en_{lane} rstdiv_{lane} half_{lane} idle_{lane}")


def instance():
    """The slice's instance line, its ports in circuits/lanes2.spice's order."""
    q = {lane: " ".join(f"q_{lane}_{i}" for i in range(40)) for lane in LANES}
    return (f"xs vcc vdd 0 {_pins('a')} {_pins('b')} refclk sel rstref refoff {q['a']} clk250_a {q['b']} clk250_b "
            "cmp_a cmp_b up dn lanes2")


def deck(ctx, lanes, n_bits, stop_ns, closed=True, name="lanes2", max_step_ps=MAX_STEP_PS, sel=SEL):
    """(deck text, {lane: bits sent}). lanes: {lane: dict(trim, code, icp, rext, ic, tx_delay, ppm and, in
    the closed loop, gear_ns)}; every lane in full-rate mode (half low), idle low."""
    if set(lanes) != set(LANES):
        raise BenchError(f"the slice has lanes {', '.join(LANES)}, not {', '.join(sorted(lanes))}")
    if sel not in (0, 1):
        raise BenchError(f"refsel's sel is 0 or 1, not {sel!r}")
    vdd = ctx.vdd
    presets = {lane: lanes[lane].get("start") for lane in LANES}
    lines = [f"* the two-lane slice at {ctx.corner}", ctx.includes(), f'.include "{ROOT / "channel" / "channel.spice"}"',
             *SUPPLIES, refclk_source(vdd),
             "* the shared loop: refsel's selection (static); div40 off and held (both lanes handed over)",
             level_source("Vsel", "sel", vdd if sel else 0.0), *refloop_sources(vdd)]
    sent = {}
    for lane in LANES:
        c = lanes[lane]
        ppm = float(c.get("ppm", 0.0))
        if not abs(ppm) < 1e4:
            raise BenchError(f"lane {lane}'s transmitter offset {ppm!r} ppm is not a small number")
        bits = prbs7(n_bits)
        sent[lane] = bits
        tag = f"_{lane}"
        lines += [f"* ---- lane {lane}: transmitter at {ppm:+.0f} ppm, channel, codes, pins"]
        vcm = (presets[lane] or {}).get(f"{RX[lane]}.vcm", 0.458 * ctx.vcc)
        lines += transmitter(bits, UI / (1 + ppm * 1e-6), c["tx_delay"], tag, vcm=vcm)
        lines += [f"Rext{tag} rext{tag} vdd {c['rext']}", f"Vcal{tag} calclk{tag} 0 0",
                  en_source(vdd, closed, tag), rstdiv_source(vdd, node=f"rstdiv{tag}", source=f"Vrstdiv{tag}")]
        lines += code_sources(vdd, c, closed, stop_ns, tag)
        lines += [level_source(f"Vhalf{tag}", f"half{tag}", 0.0), level_source(f"Vidle{tag}", f"idle{tag}", 0.0)]
        lines += c["ic"]
    lines += [instance()]
    for lane in LANES:
        if presets[lane]:
            lines += lanestart.kick_lines(RX[lane], tag=f"_{lane}") + lanestart.clamp_lines(presets[lane], tag=f"_{lane}")
    lines += ["* solver and integration: beryl.lane.lanedeck's, items 2 and 3", OPTIONS]
    vectors = ["i(Vcc)", "i(Vdd)", "v(xs.fdiv)", f"v({REF_RAIL})"]
    for lane in LANES:
        vectors += [f"v(q_{lane}_{i})" for i in range(40)] + [f"v(clk250_{lane})"]
        vectors += rx_vectors(RX[lane], pads=(f"v(rxp_{lane})", f"v(rxn_{lane})"))
    lines += tran_control(stop_ns, max_step_ps, name, vectors)
    return "\n".join(lines) + "\n", sent


def off_loop_line(plot, t0, t1, vdd):
    """An information line: the shared loop off over [t0, t1] s: vsw_f's and fdiv's least and largest voltage
    (fdiv static: no edge crosses vdd / 2). A missing vector or an empty window raises BenchError."""
    try:
        t = np.asarray(plot["time"])
        rail = np.asarray(plot[f"v({REF_RAIL})"])
        fdiv = np.asarray(plot["v(xs.fdiv)"])
    except (KeyError, IndexError) as error:
        raise BenchError(f"the slice's run holds no {error}") from None
    inside = (t >= t0) & (t <= t1)
    if not inside.any():
        raise BenchError(f"no sample between {t0 * 1e9:g} and {t1 * 1e9:g} ns")
    r, f = rail[inside], fdiv[inside]
    edges = int(np.count_nonzero(np.diff(np.sign(f - 0.5 * vdd)) != 0))
    return (f"the shared loop off (refoff = 1, rstref = 1) over {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns: vsw_f "
            f"{r.min() * 1e3:.1f} to {r.max() * 1e3:.1f} mV, fdiv {f.min():.3f} to {f.max():.3f} V "
            f"({edges} crossings of vdd / 2)")


def initial_conditions(ctx, vlp, lane):
    """A lane's coarse state: beryl.lane.lanedeck's (the coarse node at the coarse state vlp) on the lane's
    receiver."""
    return single_initial_conditions(ctx, vlp, rx=RX[lane])


def build(ctx, lanes, n_bits, stop_ns, closed=True, name="lanes2"):
    """deck() with the power-up start's presets (beryl.lane.lanestart) of both receivers, each lane's in its codes'
    'start' (beryl.lane.lanedeck.prepared, on both receivers at once)."""

    def make(c):
        per = {lane: dict(lanes[lane], start=None if c["start"] is None else
                          {k: v for k, v in c["start"].items() if k.startswith(RX[lane] + ".")}) for lane in LANES}
        return deck(ctx, per, n_bits, stop_ns, closed=closed, name=name)

    return prepared(ctx, dict(start=None), make, receivers=[RX[lane] for lane in LANES], name=name)


def lane_plot(plot, lane):
    """The plot's vectors of one lane under the single lane's names (v(q_0), v(clk250), v(ctp), ...)."""
    rx = RX[lane]
    out = {"time": plot["time"]}
    for i in range(40):
        out[f"v(q_{i})"] = plot[f"v(q_{lane}_{i})"]
    out["v(clk250)"] = plot[f"v(clk250_{lane})"]
    for n in ("vctl", "vref", "ctp", "ctn", "vip", "vin", "pdi_p", "pdi_n"):
        out[f"v({n})"] = plot[f"v({rx}.{n})"]
    return out


def open_loop(ctx, codes, vlp, kc):
    """The open-loop runs (the module's item 1): dict(vlp {lane: coarse state for 5 GHz}, f {lane: Hz, the
    last run's}, runs [{lane: (vlp, f)}], phase {lane}, coherence {lane}, tx_delay {lane: s, the delay that
    puts the lane's data at LOCK_PHASE})."""
    runs = []
    vlp = dict(vlp)
    for k in range(MAX_OPEN_RUNS):
        lanes = {lane: dict(codes[lane], ic=initial_conditions(ctx, vlp[lane], lane), tx_delay=0.0, ppm=0.0)
                 for lane in LANES}
        name = f"lanes2_open{k + 1}"
        text, _ = build(ctx, lanes, int(round(PRE_NS * 1e-9 / UI)) + 2, PRE_NS, closed=False, name=name)
        ctx.run(name, text, minutes=40)
        p = lanestart.shifted(ctx.dir / f"{name}.raw")
        f = {lane: frequency(p["time"], p[f"v({RX[lane]}.vip)"], p[f"v({RX[lane]}.vin)"], settle=FREQ_FROM_NS * 1e-9)[0]
             for lane in LANES}
        runs.append({lane: (vlp[lane], f[lane]) for lane in LANES})
        new = {lane: vlp[lane] + (TARGET_HZ - f[lane]) / kc for lane in LANES}
        for lane in LANES:
            if abs(new[lane] - runs[0][lane][0]) > MAX_TRIM_V:
                raise BenchError(f"lane {lane} runs open-loop at {f[lane] / 1e9:.4f} GHz at {vlp[lane]:.4f} V, "
                                 f"{abs(new[lane] - runs[0][lane][0]) * 1e3:.0f} mV of coarse voltage from the start: "
                                 "the centring search does not describe this lane")
        if all(abs(f[lane] - TARGET_HZ) <= F_TOL for lane in LANES):
            break
        if k + 1 == MAX_OPEN_RUNS:
            raise BenchError(f"after {MAX_OPEN_RUNS} open-loop runs the slice's lanes are at "
                             + ", ".join(f"{lane} {f[lane] / 1e9:.4f} GHz" for lane in LANES)
                             + f": the coarse Kvco given ({kc / 1e6:.0f} MHz/V) does not describe them")
        vlp = new
    phase, coherence, delay = {}, {}, {}
    for lane in LANES:
        q = lane_plot(p, lane)
        phase[lane], coherence[lane] = data_phase(q["time"], q["v(ctp)"], q["v(ctn)"], q["v(pdi_p)"], q["v(pdi_n)"],
                                                  UI, PHASE_FROM_NS * 1e-9, PRE_NS * 1e-9,
                                                  drift=2 * (f[lane] - TARGET_HZ))
        delay[lane] = tx_delay(phase[lane], 0.0, UI, LOCK_PHASE)
    return dict(vlp=new, f=f, runs=runs, phase=phase, coherence=coherence, tx_delay=delay)


def run(ctx, codes, vlp, kc, stop_ns=STOP_NS):
    """The slice's transistor runs at ctx's corner (the module's items 1 to 3). codes: {lane: dict(trim,
    code, icp, rext)}; vlp: {lane: the coarse state's start, V in volts of vctl}; kc the coarse Kvco (Hz/V).
    Returns dict(errors (both lanes), bits_min, energy (J/bit over 20 Gb/s), power (W), lanes {lane:
    dict(errors, bits, offset, words)}, info)."""
    info = [f"two lanes at 10 Gb/s: lane a's transmitter {PPM['a']:+.0f} ppm, lane b's {PPM['b']:+.0f} ppm and "
            f"{PHASE_B_UI:g} UI after its lock phase; refsel's sel = {SEL} (lane b's clock to the shared div40)"]
    # the VCO alone once for each distinct centring code and coarse start (both lanes' when they agree)
    keys = {lane: (codes[lane]["code"], round(vlp[lane], 6)) for lane in LANES}
    start_lanes = {lane: dict(codes[lane], ic=initial_conditions(ctx, vlp[lane], lane), tx_delay=0.0, ppm=0.0)
                   for lane in LANES}
    start_text, _ = deck(ctx, start_lanes, 4, START_CHECK_NS, closed=False, name="lanes2_drift_start")
    values = lane_draws(ctx, start_text)[0] if ctx.seed else None
    presets = lanestart.targets(ctx, start_text, [RX[lane] for lane in LANES], values, name="lanes2_drift_start_op")
    # the VCO alone once a lane (each lane's own presets, and draws under a mismatch sample)
    drift_text = {lane: drift_deck(ctx, keys[lane][0], keys[lane][1], stop_ns, presets,
                                   title=f"lanes2_vco_drift_{lane}", rx=RX[lane]) for lane in LANES}
    with ThreadPoolExecutor(max_workers=2) as beside:
        jobs = [beside.submit(ctx.run, title, text, 40) for text, title in drift_text.values()]
        start = open_loop(ctx, codes, vlp, kc)
        for job in jobs:
            job.result()
    lanes, closed_vlp = {}, {}
    for lane in LANES:
        title = drift_text[lane][1]
        drift = thermal_drift(lanestart.shifted(ctx.dir / f"{title}.raw"), (FREQ_FROM_NS * 1e-9, PRE_NS * 1e-9),
                              (LOCK_NS * 1e-9, stop_ns * 1e-9))
        closed_vlp[lane] = start["vlp"][lane] - drift["df"] / kc
        delay = start["tx_delay"][lane] + (PHASE_B_UI * UI if lane == "b" else 0.0)
        runs = ", ".join(f"{r[lane][1] / 1e9:.4f} GHz at {r[lane][0]:.4f} V" for r in start["runs"])
        info.append(f"lane {lane}: open-loop runs {runs}; VCO alone {drift['df'] / 1e6:+.2f} MHz of self-heating "
                    f"drift to the words' window; closed loop from {closed_vlp[lane]:.4f} V; data phase in the last "
                    f"open-loop run {start['phase'][lane]:.3f} UI (coherence {start['coherence'][lane]:.2f}); "
                    f"transmitter delay {delay * 1e12:.1f} ps")
        lanes[lane] = dict(codes[lane], ic=initial_conditions(ctx, closed_vlp[lane], lane), tx_delay=delay,
                           ppm=PPM[lane], gear_ns=GEAR_NS)
    info.append(f"pumps at the pull-in gear's code until {GEAR_NS:g} ns (the logic's LOCK state), then each lane's "
                f"table code; en rises at {EN_NS:g} ns")
    n_bits = int(round(stop_ns * 1e-9 / UI * (1 + max(abs(v) for v in PPM.values()) * 1e-6))) + 4
    text, sent = build(ctx, lanes, n_bits, stop_ns)
    ctx.run("lanes2", text, minutes=CLOSED_MINUTES)
    plot = lanestart.shifted(ctx.dir / "lanes2.raw")
    out, windows = {}, []
    for lane in LANES:
        q = lane_plot(plot, lane)
        words, times = sample_words(q, ctx.vdd, LOCK_NS * 1e-9, word_ns=WORD_NS)
        result = compare(words.reshape(-1), sent[lane])
        out[lane] = dict(errors=result["errors"], bits=result["bits"], offset=result["offset"], words=len(words))
        windows.append((times[0] - WORD_NS * 1e-9, times[-1]))
        info.append(f"lane {lane}: {len(words)} words from {times[0] * 1e9:.2f} ns to {times[-1] * 1e9:.2f} ns, "
                    f"aligned at bit {result['offset']} of its stream; {result['errors']} errors in {result['bits']} bits")
        try:
            x, r = data_phase(q["time"], q["v(ctp)"], q["v(ctn)"], q["v(pdi_p)"], q["v(pdi_n)"], UI, LOCK_NS * 1e-9,
                              q["time"][-1])
            info.append(f"lane {lane}: data {x:.4f} UI after pdi's crossing over the compared words (coherence {r:.2f})")
        except PhaseError as error:
            info.append(f"lane {lane}: no settled sampling phase over the compared words: {error}")
    t0, t1 = max(w[0] for w in windows), min(w[1] for w in windows)
    if not t1 > t0:
        raise BenchError("the two lanes' compared windows do not overlap: no window for the slice's energy")
    energy = energy_per_bit(plot["time"], [(ctx.vcc, -plot["i(vcc)"]), (ctx.vdd, -plot["i(vdd)"])], t0, t1,
                            len(LANES) / UI)
    info.append(f"energy over {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns: {energy * 1e12:.3f} pJ/bit at 2 x 10 Gb/s "
                f"({energy * len(LANES) / UI * 1e3:.2f} mW)")
    info.append(off_loop_line(plot, t0, t1, ctx.vdd))
    return dict(errors=sum(o["errors"] for o in out.values()), bits_min=min(o["bits"] for o in out.values()),
                energy=energy, power=energy * len(LANES) / UI, lanes=out, info=info, start=start)
