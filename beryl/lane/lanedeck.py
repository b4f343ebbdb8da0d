"""The lane's transistor deck at one corner: bench transmitter, channel, the lane subcircuit with every
block as transistors, bench supplies, the 125 MHz reference, the precision resistor, and the codes as
CMOS levels; its start procedure; and the open-loop runs that put the start at the lock point.

    text, bits = deck(ctx, codes, n_bits, stop_ns, tx_delay=d)   # codes: trim, code, icp, rext, ic (lines)
    codes["ic"] = initial_conditions(ctx, vlp)
    start = open_loop(ctx, codes, vlp, kc)     # runs the open-loop deck in ctx.dir: a dict (below)

Used by the lane bench (benches/model.py --lane, through beryl.lane.lanebench), which compares the words, measures
the energy and the CTLE output's eye.

The start, the same at every corner and for the nominal lane and every mismatch sample: the power-up
start of beryl.lane.lanestart (the supplies and pins ramped from zero, the bias networks preset at their
operating point and released, the transient from there with no operating point of the whole lane;
docs/failures/lane-mismatch-operating-point.md has why). On it, as before:

1. The ring and the data path are kicked off balance by two bench currents during the ramp
   (beryl.lane.lanestart.kick_lines), so that each clock starts from a defined side.
2. KLU solves the matrix (`.options klu`), and the integration is Gear's (`method=gear`): with the
   trapezoidal rule the fast lane stopped at 0.40 ns ("timestep too small") under either solver.
3. Largest time step MAX_STEP_PS = 3 ps: with 5 ps or 4 ps the fast lane stopped within its first 0.5 ns
   ("timestep too small"); 3 ps and 2 ps ran. The tolerances are ngspice's defaults. A run that stops
   with ngspice's "timestep too small" is run again at the next of STEPS_PS (3, 2.5, 2 ps: run_stepped),
   and the sample's later runs start from the step that ran, so that the open-loop runs that set the
   coarse state and the closed loop see the same simulated ring where they can; the bench's summary lists
   each run that stopped. Two of the lane's three mismatch samples at tt stopped so at 3 ps (at 1.0 ns,
   the supplies' ramp's end, and at 2.8 ns, the dividers' reset falling: breakpoints of the bench's PWL
   sources) once the drawn centre_dac's extraction had moved the kit's draws; at 2.5 ps and at 2 ps both
   starts ran, and at 2 ps both closed loops stopped at a transmitter edge at 16.6 ns
   (docs/failures/lane-mismatch-samples-rerolled-by-extraction.md).
4. tune's coarse node (xtune.vcg, the filtered gate of its coarse output mirror) starts where the lane's
   own open-loop runs put the VCO at 5 GHz (open_loop): the preset of its node (and its .ic, which the
   bias deck's operating point holds) is the coarse map's voltage for the coarse state u (vlp = vdd/2 + u,
   u = vctl - vref at DC; beryl.charac.vcosearch's coarse map).
5. The transmitter starts after a delay that puts its data crossings half a UI from the clock's crossings
   at the detector (the eye centre, LOCK_PHASE) from the first bit, measured in the open-loop run.
6. The charge pump is off (en = 0) through the start and, standing for the logic's handover, en rises at
   EN_NS in the closed loop (the pump's enable transient, about 20 mV on vctl for about 10 ns, which the
   loop takes out before the words are read). The closed loop's pump code pins start at the pull-in
   gear's code.
7. The clock dividers (xd25, xd125 and ckhalf's) are held in reset through the start (rstdiv
   high, as the logic holds it through power-up) and start dividing from it when rstdiv falls at
   RSTDIV_NS (docs/failures/lane-divider-reset-operating-point.md). xd125 makes the one 1.25 GHz clock k2
   that both demux14 and demux15 take, so no relative phase of the dividers can go wrong.
8. The idle state's five rail switches (railsw) power up with the lane (idle low).
9. The reference loop is off in every run (refoff = 1 and rstref = 1, ramped with vdd: REFOFF): the closed
   loop stands for the lane from the logic's handover (en) on, and the logic holds the loop off from the
   handover (LOCK, DATA, idle), so div40's CML rail vsw_f is clamped to vss and div40 held in reset; the
   open-loop runs, which put the closed loop's start at the lock point, carry the same loads (ckq into
   div40's clock pairs with their rail off), so they read the VCO and the data's phase as the closed loop
   has them; the start check and the idle bench's runs likewise (the idle bench's active state stands for
   DATA). The start needs no div40: no operating point of the whole lane is solved, and the bias deck of
   the presets keeps only lanerx (beryl.lane.lanestart.reduced_parent).
Every time above (EN_NS, RSTDIV_NS, the transmitter's first bit, the runs' lengths and the readers'
windows) counts from the start's end, beryl.lane.lanestart.START_NS: the decks add it and the readers take the
plot through beryl.lane.lanestart.shifted().
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import lanestart
from .phase import data_phase, tx_delay
from ..charac import vcosearch
from ..kit import BenchError
from ..measure.freq import frequency
from ..measure.prbs import prbs7, pwl
from ..mismatch import draws
from ..model.icp import PULL_IN_CODE
from ..model.params import CENTRE_BITS, CENTRE_CODES, centre_code_valid

ROOT = Path(__file__).resolve().parents[2]

UI = 100e-12          # 10 Gb/s
EDGE = 25e-12         # transmitter edges, 0 to 100%
TX_SWING = 0.4        # open-circuit amplitude per side: +-0.4 V behind 50 ohm gives 800 mVppd into 100 ohm
LOCK_NS = 10.0        # words read from here on
STOP_NS = 42.5        # run length: the words read from LOCK_NS hold at least 254 bits sent from the DATA state's
                      # start (LOCK_NS - 2 ns) at any phase of the word clock: the last word read is sampled after
                      # STOP_NS - 4 ns and holds bits sent up to some 4.9 ns before (the latency), 38.5 - 4.9 - 8.0 =
                      # 25.6 ns of bits (39.5 ns until the bits compared began at the DATA state: beryl.lane.lanebench)
WORD_NS = 4.0         # 40 bits at 10 Gb/s
ICP_CODE = 1          # charge-pump code at full rate (50 uA)
PRE_NS = 4.0          # each open-loop run (3 ns until CI's run at e437c2b: see PHASE_FROM_NS)
TARGET_HZ = 5.0e9
MAX_STEP_PS = 3       # largest time step (ps): item 3 of the start
STEPS_PS = (3, 2.5, 2)  # the steps a run takes in turn after "timestep too small" (item 3, run_stepped)
OPTIONS = ".options klu method=gear"
F_TOL = 10e6          # an open-loop run within this of 5 GHz needs no second run
MAX_OPEN_RUNS = 2
MAX_TRIM_V = 0.06     # a larger coarse move means the centring search does not describe this lane
LOCK_PHASE = 0.5      # data crossings half a UI after the clock's: the detector's lock point
EN_NS = 0.1           # en rises here in the closed loop (item 6): the pump off through the start
RSTDIV_NS = 0.3       # rstdiv falls here (item 7): the ring has run since the ramp; the dividers start
                      # about 0.9 ns later
RAILS = ("vsw_d", "vsw_e", "vsw_o", "vsw_k", "vsw_h")
REF_RAIL = "xlane.vsw_f"   # div40's switched rail in the single lane, off with refoff = 1 (item 9)
REFOFF = 1            # refoff and rstref in every run: the loop off, div40 held (item 9)
RX = "xlane.xrx"      # the receiver (lanerx) in the lane's deck: the lane subcircuit xlane's xrx
PHASE_FROM_NS = 2.0   # the open-loop run's phase window: the PRBS7's first seven bits are ones, and
                      # its first transitions reach the detector near 1.2 ns after the transmitter's first;
                      # from the power-up start the CTLE's output swings fully only from about 1.9 ns at
                      # slow (CI's run at e437c2b: 1.5 to 3 ns held 3 data crossings there, 4 at tt and fast,
                      # and the open-loop run failed at slow), so the window is 2 to 4 ns, about 10 crossings


@dataclass(frozen=True)
class Mode:
    """One of the lane's two modes: the bit time, the word time (40 bits), where the words are read from
    and how long the closed loop runs, the open-loop runs' length and phase window, the level of the
    lane's half pin, and the divide ratio from the VCO (5 GHz) to the detector's clock."""
    name: str
    ui: float          # s
    word_ns: float     # 40 bits
    lock_ns: float     # words read from here on
    stop_ns: float     # closed-loop run length
    pre_ns: float      # each open-loop run
    phase_from_ns: float
    half: int          # the lane's half pin
    clock_div: int     # VCO frequency / detector clock frequency


# full: the lane bench as it was (10 Gb/s; words of 40 bits read from LOCK_NS to STOP_NS, the bits sent from
# the DATA state's start compared).
# half: 5 Gb/s, ckhalf dividing the detector's clock by 2: a word of 40 bits takes 8 ns (clk250 at
# 125 MHz). Words read from 16 ns (two words after the dividers' release near 1.2 ns) to 81.5 ns, the bits
# sent from the DATA state's start (12 ns) compared: at least 254 of 200 ps at a latency up to 10 ns (73.5 ns,
# seven words, until the bits compared began there); each open-loop run lasts 5 ns with the phase window from 2 ns
# (the first transitions reach the detector near 1.9 ns, seven bits of 200 ps after the first;
# 3 ns hold about 15 bits, seven or so crossings).
MODES = {
    "full": Mode("full", UI, WORD_NS, LOCK_NS, STOP_NS, PRE_NS, PHASE_FROM_NS, 0, 1),
    "half": Mode("half", 2 * UI, 2 * WORD_NS, 16.0, 81.5, 5.0, 2.0, 1, 2),
}


def mode(name):
    """The Mode of a name ('full' or 'half'); anything else raises BenchError."""
    if isinstance(name, Mode):
        return name
    try:
        return MODES[name]
    except (KeyError, TypeError):
        raise BenchError(f"no lane mode {name!r}: the lane has {', '.join(MODES)}") from None


def sinusoidal_jitter(sj, ui, t0):
    """The edge shift of sinusoidal jitter sj = {"uipp": A, "hz": f, "phase_deg": p} (A UIpp, f Hz, p the phase
    at t0): t -> (A / 2) ui sin(2 pi f (t - t0) + p). None gives None; an amplitude below zero, a frequency
    that is not positive or a missing key fails."""
    if sj is None:
        return None
    try:
        a, f, p = float(sj["uipp"]), float(sj["hz"]), float(sj.get("phase_deg", 0.0))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"sinusoidal jitter needs uipp, hz (and phase_deg): {sj!r} ({error})") from None
    if not (a >= 0 and f > 0 and math.isfinite(a) and math.isfinite(f)):
        raise BenchError(f"sinusoidal jitter of {a!r} UIpp at {f!r} Hz: the amplitude must be at least 0 and the "
                         "frequency positive")
    w, ph = 2 * math.pi * f, math.radians(p)
    return lambda t: 0.5 * a * ui * math.sin(w * (t - t0) + ph)


def transmitter(bits, ui, tx_delay, tag="", vcm=None, sj=None):
    """The bench transmitter's lines for bits of ui seconds, its first bit at tx_delay after the start: two
    PWL sources, Thevenin +-TX_SWING behind 50 ohm a side about a common mode vcm (a bench source ramped with
    the supplies: beryl.lane.lanestart, item 5), into the channel, DC-coupled to the pads rxp{tag}/rxn{tag}.
    sj (sinusoidal_jitter's dict) moves every edge of both sources by the same sinusoid, seeded by its
    stated phase at the first bit."""
    if vcm is None or not 0.5 < vcm < 2.0:
        raise BenchError(f"the transmitter's common mode {vcm!r} V is not the receiver's (0.5 to 2 V)")
    t0 = tx_delay + lanestart.START_NS * 1e-9
    jit = sinusoidal_jitter(sj, ui, t0)
    txp = pwl(bits, ui=ui, edge=EDGE, high=TX_SWING, low=-TX_SWING, t0=t0, idle=0.0, jitter=jit)
    txn = pwl(1 - bits, ui=ui, edge=EDGE, high=TX_SWING, low=-TX_SWING, t0=t0, idle=0.0, jitter=jit)
    said = "" if sj is None else (f"; sinusoidal jitter {float(sj['uipp']):.4f} UIpp at {float(sj['hz']) / 1e6:g} MHz, "
                                  f"{float(sj.get('phase_deg', 0.0)):g} deg at the first bit, on every edge")
    return [f"* bench transmitter, Thevenin: +-0.4 V behind 50 ohm a side, its first bit at {tx_delay * 1e12:.2f} ps "
            f"after the start, about a common mode of {vcm:.4f} V (the receiver's vcm), DC-coupled{said}",
            f"Vtxcm{tag} txcm{tag} 0 {lanestart.ramp(f'{vcm:.5f}')}",
            f"Vtxp{tag} txp{tag}_s txcm{tag} PWL(", txp, "+ )", f"Vtxn{tag} txn{tag}_s txcm{tag} PWL(", txn, "+ )",
            f"Rtxp{tag} txp{tag}_s txp{tag} 50", f"Rtxn{tag} txn{tag}_s txn{tag} 50",
            f"xch{tag} txp{tag} txn{tag} rxp{tag} rxn{tag} channel"]


def level_source(name, node, level):
    """A CMOS pin held at level (V) by the bench, ramped with the supplies through the start."""
    return f"{name} {node} 0 {lanestart.ramp(level)}"


def code_sources(vdd, codes, closed, stop_ns, tag=""):
    """A lane's code pins as CMOS levels ramped with vdd: trim{tag}_k, code{tag}_k and icp{tag}_k (the
    pull-in gear's code until codes' gear_ns, if given, then the table's)."""

    def level(bit):
        return f"{vdd if bit else 0.0}"

    trim = codes["trim"]
    code = codes["code"]
    if not centre_code_valid(code):
        raise BenchError(f"centring code {code!r} is outside the DAC's range 0..{CENTRE_CODES - 1}")
    if "gear_from_ps" in codes:
        raise BenchError("the closed loop's second try at an operating point is gone with the power-up start")
    lines = [level_source(f"Vtrim{tag}{k}", f"trim{tag}_{k}", level((trim >> k) & 1)) for k in range(5)]
    lines += [level_source(f"Vcode{tag}{k}", f"code{tag}_{k}", level((code >> k) & 1)) for k in range(CENTRE_BITS)]
    gear_ns = codes.get("gear_ns")
    if gear_ns is None:
        lines += [level_source(f"Vicp{tag}{k}", f"icp{tag}_{k}", level((codes['icp'] >> k) & 1)) for k in range(2)]
    else:
        # the logic's pull-in gear (rtl/beryl_icp.sv: the largest code while its sequencer is in LOCK, the
        # table's code in DATA), standing for the handover: PULL_IN_CODE until gear_ns, then the table's code
        if not (closed and 0 < gear_ns < stop_ns):
            raise BenchError(f"the pull-in gear's end {gear_ns!r} ns must fall inside a closed-loop run of {stop_ns} ns")
        lines += ["* icp: the pull-in gear's code until the bench's handover to data, then the table's code"]
        for k in range(2):
            g, c = level((PULL_IN_CODE >> k) & 1), level((codes["icp"] >> k) & 1)
            lines.append(f"Vicp{tag}{k} icp{tag}_{k} 0 PWL(0 0 {lanestart.RAMP_NS:g}n {g} {lanestart.at(gear_ns)} {g} "
                         f"{lanestart.at(gear_ns + 0.05)} {c})")
    return lines


def en_source(vdd, closed, tag="", at_ns=EN_NS):
    """en{tag}: 0 through the start, rising at at_ns (EN_NS) after it in the closed loop; 0 throughout in the
    open loop."""
    return (f"Ven{tag} en{tag} 0 PWL(0 0 {lanestart.at(at_ns)} 0 {lanestart.at(at_ns + 0.05)} {vdd})" if closed
            else f"Ven{tag} en{tag} 0 0")


def rstdiv_source(vdd, idling=False, node="rstdiv", source="Vrstdiv", at_ns=RSTDIV_NS):
    """The dividers' reset (node): ramped high with vdd through the start, falling at at_ns (RSTDIV_NS) after
    it; held high when idling."""
    return (level_source(source, node, vdd) if idling else
            f"{source} {node} 0 PWL(0 0 {lanestart.RAMP_NS:g}n {vdd} {lanestart.at(at_ns)} {vdd} "
            f"{lanestart.at(at_ns + 0.05)} 0)")


def refloop_sources(vdd):
    """The reference loop's pins refoff and rstref, both held at REFOFF (high: div40's CML off and its reset
    held, item 9), ramped with vdd."""
    level = f"{vdd if REFOFF else 0.0}"
    return ["* the reference loop off (item 9): refoff = 1 (div40's CML rail clamped to vss), rstref = 1 (div40 held),",
            "* as the logic holds them from the handover on",
            level_source("Vrefoff", "refoff", level), level_source("Vrstref", "rstref", level)]


def refclk_source(vdd):
    """The 125 MHz reference (CMOS), its first edge 1 ns after the start."""
    return f"Vref refclk 0 PULSE(0 {vdd} {lanestart.at(1.0)} 50p 50p 3.95n 8n)"


SUPPLIES = ["* bench supplies, ramped from zero (beryl.lane.lanestart, item 1)",
            f"Vcc vcc 0 {lanestart.ramp('{vcc}')}", f"Vdd vdd 0 {lanestart.ramp('{vdd}')}"]


def deck(ctx, codes, n_bits, stop_ns, max_step_ps=MAX_STEP_PS, closed=True, name="lane", tx_delay=0.0,
         save=(), lane_mode="full"):
    """The deck's text and the bits sent. The mode sets the transmitter's bit time and the half pin;
    codes['half'], if given, must agree with it. codes['start'] holds the power-up start's presets
    (beryl.lane.lanestart.targets: {node: V}) and the transmitter's common mode (vcm); without it the deck has
    no presets, which only the start's bias deck may take (prepared() makes both)."""
    m = mode(lane_mode)
    if codes.get("half", m.half) != m.half:
        raise BenchError(f"codes give half = {codes['half']}, but the {m.name} mode drives half = {m.half}")
    bits = prbs7(n_bits)
    vdd = ctx.vdd

    def level(bit):
        return f"{vdd if bit else 0.0}"

    presets = codes.get("start") or {}
    vcm = codes.get("vcm", presets.get(f"{RX}.vcm", 0.458 * ctx.vcc))
    idle_at = codes.get("idle_at_ns")
    idling = bool(codes.get("idle", 0)) or idle_at is not None
    # the netlist with the drawn blocks' parallel units merged (beryl.kit.merge_parallel), as the block
    # decks take it: the same circuit (docs/failures/lane-fast-op-merged-netlist.md)
    lines = [f"* lane at {ctx.corner}", ctx.includes(), f'.include "{ROOT / "channel" / "channel.spice"}"']
    lines += SUPPLIES
    lines += transmitter(bits, m.ui, tx_delay, vcm=vcm, sj=codes.get("sj"))
    lines += [refclk_source(vdd),
              f"* the bench precision resistor, Kelvin-tied to the vdd that term_cal uses",
              f"Rext rext vdd {codes['rext']}",
              "Vcal calclk 0 0",
              "* en: 0 through the start and rising at EN_NS after it in the closed loop (item 6), 0 throughout",
              "* (the pump off, as during frequency acquisition) in the open loop",
              en_source(vdd, closed),
              "* rstdiv: the logic's release of the clock dividers' reset (item 7): high through the start,",
              "* falling at RSTDIV_NS after it; held high in idle (codes' idle = 1 or idle_at_ns given), as the",
              "* logic holds the dividers in its IDLE state",
              rstdiv_source(vdd, idling)]
    lines += code_sources(vdd, codes, closed, stop_ns)
    lines += refloop_sources(vdd)
    lines += [f"* half: the {m.name} mode (1 = 5 Gb/s, ckhalf divides the detector's clock by 2)",
              level_source("Vhalf", "half", level(m.half))]
    if idle_at is None:
        lines += [level_source("Vidle", "idle", level(codes.get("idle", 0)))]
    else:
        lines += ["* idle: the logic's idle pin rising at idle_at_ns after the start (the idle bench: into idle)",
                  f"Vidle idle 0 PWL(0 0 {lanestart.at(idle_at)} 0 {lanestart.at(idle_at + 0.05)} {vdd})"]
    q = " ".join(f"q_{i}" for i in range(40))
    lines += [f"xlane rxp rxn refclk rext calclk " + " ".join(f"trim_{k}" for k in range(5)) + " "
              + " ".join(f"code_{k}" for k in range(CENTRE_BITS)) + f" icp_0 icp_1 en rstdiv half idle refoff rstref {q} clk250 cmp up dn vcc vdd 0 lane"]
    lines += codes["ic"]
    if presets:
        lines += lanestart.kick_lines(RX) + lanestart.clamp_lines(presets)
    lines += ["* solver and integration: items 2 and 3 (beryl/lane/lanedeck.py)", OPTIONS]
    vectors = ([f"v(q_{i})" for i in range(40)] + ["v(clk250)", "i(Vcc)", "i(Vdd)", f"v({REF_RAIL})"] + rx_vectors(RX)
               + list(save))
    lines += tran_control(stop_ns, max_step_ps, name, vectors)
    return "\n".join(lines) + "\n", bits


def run_stepped(ctx, name, build, minutes, max_step_ps=MAX_STEP_PS):
    """Run the deck build(step_ps) gives (its text) as NAME (item 3). The steps tried, in turn: the one that
    last ran for this context (ctx.lane_step_ps), then STEPS_PS's others of at most max_step_ps in their
    order. A run that stops with ngspice's "timestep too small" goes on to the next step, and the context
    keeps the step that ran and a line for each run that stopped (ctx.lane_step_notes). Any other failure,
    or the last step's, raises. Returns the step that ran, in ps."""
    steps = [s for s in STEPS_PS if s <= max_step_ps] or [max_step_ps]
    kept = getattr(ctx, "lane_step_ps", None)
    if kept in steps:
        steps.remove(kept)
        steps.insert(0, kept)
    notes = ctx.__dict__.setdefault("lane_step_notes", [])
    for k, step in enumerate(steps):
        try:
            ctx.run(name, build(step), minutes=minutes * max(1.0, MAX_STEP_PS / step))
        except BenchError as error:
            if k + 1 == len(steps) or "timestep too small" not in str(error).lower():
                raise
            where = re.search(r"time = ([0-9.eE+-]+)", str(error))
            at = f" at {float(where[1]) * 1e9:.2f} ns of the deck" if where else ""
            notes.append(f"{name}: ngspice stopped with 'timestep too small'{at} with steps of up to {step:g} ps; "
                         f"run again with up to {steps[k + 1]:g} ps")
            continue
        ctx.lane_step_ps = step
        return step


def prepared(ctx, codes, build, receivers=(RX,), name="lane"):
    """A deck with its power-up start: build(codes) -> (text, bits) is first made without presets, its bias
    deck's operating point (beryl.lane.lanestart.targets, at the lane's own draws under a mismatch sample:
    lane_draws) gives the presets, and build is called again with them in codes['start']. Returns (text,
    bits)."""
    text, _ = build(dict(codes, start=None))
    values = lane_draws(ctx, text)[0] if ctx.seed else None
    presets = lanestart.targets(ctx, text, list(receivers), values, name=f"{name}_start_op")
    return build(dict(codes, start=presets))


def lane_draws(ctx, text):
    """(drawn, nominal) of the lane's devices under ctx's mismatch sample (beryl.mismatch.draws.capture on a lane
    deck's text), captured once for a Context and kept on it: every lane deck of one sample has the same
    instances in the same order, so the same draws, and the start's bias deck and the VCO-alone run take
    theirs from it."""
    found = getattr(ctx, "lane_draws_found", None)
    if found is None:
        found = draws.capture(ctx, text, name="lane_draws")
        ctx.lane_draws_found = found
    return found


def rx_vectors(rx, pads=("v(rxp)", "v(rxn)")):
    """The receiver's nodes that the lane benches read (and its pads'), for a receiver at instance path rx."""
    return ([f"v({rx}.{n})" for n in ("vctl", "vref", "ctp", "ctn")] + list(pads)
            + [f"v({rx}.{n})" for n in ("vip", "vin", "pdi_p", "pdi_n", f"xtune.{vcosearch.COARSE_NODE}", "ck25p",
                                         "ck25n", "k2p", "k2n", "ck1g25")])


def tran_control(stop_ns, max_step_ps, name, vectors):
    """The deck's control block: the power-up start and then stop_ns, with steps of at most max_step_ps and
    no operating point (uic), into name.raw."""
    return [".control", "set filetype=binary", f"tran 1p {stop_ns + lanestart.START_NS:g}n 0 {max_step_ps}p uic",
            "rusage totiter traniter tranpoints time", f"write {name}.raw {' '.join(vectors)}", ".endc", ".end"]


def rail_nodes(rx=RX, outer=None):
    """The deck's paths of the five switched rails of the receiver at rx. vsw_k leaves the receiver through
    its port (the single lane's div40 sits on it), so its node is the level above's: outer, or by default
    the parent's vsw_k (the single lane's xlane.vsw_k); the others are the receiver's own."""
    outer = f"{rx.rsplit('.', 1)[0]}.vsw_k" if outer is None else outer
    return tuple(outer if r == "vsw_k" else f"{rx}.{r}" for r in RAILS)


def initial_conditions(ctx, vlp, rx=RX, outer=None):
    """The lane's coarse state (item 4): tune's coarse node at the coarse state vlp (V in volts of vctl: vdd/2
    plus the state u in volts of vctl - vref), the coarse map's voltage at u (beryl.charac.vcosearch.coarse_map,
    tune alone at ctx's corner): an .ic, which the start's bias deck holds in its operating point and so
    in the node's preset. Its RC is near 2 us, so the loop moves it little within the run. rx is the
    receiver's instance path; outer is kept for the callers of the earlier start (unused)."""
    u = vlp - 0.5 * ctx.vdd
    node = vcosearch.coarse_map(ctx).node_v(u)
    return [f"* tune's coarse node at the coarse state {u * 1e3:+.2f} mV of vctl - vref (the coarse map)",
            f".ic v({rx}.xtune.{vcosearch.COARSE_NODE})={node:.5f}"]


def open_loop(ctx, codes, vlp, kc, lane_mode="full"):
    """The open-loop runs: the whole lane with the pump off (en = 0), so vctl sits at vref, for PRE_NS
    each after the power-up start, the same start as the closed-loop run's. From each: the VCO's frequency f (ip - in after
    1 ns) and the coarse state moved by (5 GHz - f) / kc. The centring search ran the VCO
    alone with 1 to 2 ps steps; the lane runs with up to 3 ps, and the simulated ring's frequency
    moves with the step and the load (a simulator effect, benches/vco.py at tt: code 30 gave 4.991 GHz
    with 2 ps steps and 5.027 GHz with 5 ps), which can be more than the fine path holds. A run more
    than F_TOL from 5 GHz is followed by a second at the moved voltage (MAX_OPEN_RUNS in all).

    The last run also gives the data's phase at the detector (the CTLE's output against the detector's
    clock pdi, ckhalf's output: cki at full rate, cki divided by 2 at half rate; from the mode's
    phase_from_ns to the end, with the transmitter starting at 0), taken back to what it would be
    against a VCO at exactly 5 GHz that started with this one (that run's clock is off by its
    f - 5 GHz, divided by the mode's clock_div at the detector, which the last move of the coarse state
    takes out),
    and the transmitter delay that puts it at LOCK_PHASE. The mode sets the bit time, the runs' length
    and the phase window.

    Returns dict(vlp, f (the last run's), runs [(vlp, f)], phase, coherence, tx_delay); vlp is the coarse
    state in volts of vctl, as initial_conditions takes it."""
    m = mode(lane_mode)
    runs = []
    for k in range(MAX_OPEN_RUNS):
        pre = dict(codes, ic=initial_conditions(ctx, vlp))
        name = f"lane_open{k + 1}"
        run_stepped(ctx, name, lambda step, pre=pre, name=name: prepared(
            ctx, pre, lambda c: deck(ctx, c, int(round(m.pre_ns * 1e-9 / m.ui)) + 2, m.pre_ns, step, closed=False,
                                     name=name, lane_mode=m), name=name)[0], minutes=20)
        p = lanestart.shifted(ctx.dir / f"{name}.raw")
        f, _ = frequency(p["time"], p["v(xlane.xrx.vip)"], p["v(xlane.xrx.vin)"], settle=1e-9)
        runs.append((vlp, f))
        new = vlp + (TARGET_HZ - f) / kc
        if abs(new - runs[0][0]) > MAX_TRIM_V:
            raise BenchError(f"the open-loop lane runs at {f / 1e9:.4f} GHz at {vlp:.4f} V, "
                             f"{abs(new - runs[0][0]) * 1e3:.0f} mV of coarse voltage from the centring search's: "
                             "the search does not describe this lane")
        if abs(f - TARGET_HZ) <= F_TOL:
            break
        if k + 1 == MAX_OPEN_RUNS:
            raise BenchError(f"after {MAX_OPEN_RUNS} open-loop runs the lane is still at {f / 1e9:.4f} GHz "
                             f"({vlp:.4f} V): the coarse Kvco given ({kc / 1e6:.0f} MHz/V) does not describe it")
        vlp = new
    phase, r = data_phase(p["time"], p["v(xlane.xrx.ctp)"], p["v(xlane.xrx.ctn)"], p["v(xlane.xrx.pdi_p)"],
                          p["v(xlane.xrx.pdi_n)"], m.ui, m.phase_from_ns * 1e-9, m.pre_ns * 1e-9,
                          drift=2 * (f - TARGET_HZ) / m.clock_div)
    return dict(vlp=new, f=f, runs=runs, phase=phase, coherence=r,
                tx_delay=tx_delay(phase, 0.0, m.ui, LOCK_PHASE))
