"""The lane bench's transistor part: the whole lane at one corner with the codes the logic found on the
model, the words compared with the bits sent, the energy, and the eye at the CTLE's output against the
model's (benches/model.py --lane runs it after the block simulations and the logic).

    vlp, dv = lock_start(params, code, vref)   # the coarse state's start: the model's lock point
    out = run(ctx, codes, vlp, kc, lane_mode="full")   # codes: trim, code, icp, rext; vlp (V) the coarse
                                                        # state's start in volts of vctl; lane_mode "full" or "half"
    out["errors"], out["bits"], out["energy"], out["eye"], out["info"]
    pct, model_h = eye_agreement(params, out)   # the model's eye on the same bits, and the agreement

1. One or two open-loop runs of the whole lane (pump off, 3 ns each after the power-up start of
   beryl.lane.lanestart) from the coarse node's start (beryl.lane.lanedeck.open_loop): the coarse state (tune's coarse
   node) moved to where the lane's own simulation runs the VCO at 5 GHz, and the data's phase at the
   detector, from which the transmitter's start delay that puts the data at the lock phase follows. Beside
   them, the VCO alone with the same start (drift_deck: the same supplies' ramp, the lane's own presets and,
   under a mismatch sample, the lane's own draws) for the closed loop's length: the devices start cold and
   heat once the ring runs, so its frequency drifts over the first tens of ns
   (docs/failures/vco-self-heating-search.md; docs/failures/lane-vco-drift-slip.md); the closed loop's
   coarse start takes out that run's drift from the open-loop runs' reading (1 ns to their end) to the
   compared words' window (thermal_drift), so the VCO sits at 5 GHz on average over the words, as a lane
   that has run for microseconds through acquisition would.
2. The closed-loop run (the same start) for the mode's stop_ns; the 40-bit words read at clk250's rising
   edges from the mode's lock_ns on (the stream q_0..q_39 of successive words, aligned once against the
   PRBS7 sent) are compared with the bits sent, bit by bit for every bit sent from the logic's DATA state
   on (gear_ns, GEAR_BEFORE_NS before lock_ns: the bits after lock; beryl.measure.prbs.compare_after places each
   recovered bit at its time of sending from the words' own times). A word read at lock_ns holds bits
   sent some 4.5 ns before it (the demultiplexers' latency), so the words read from 12 ns began with bits
   sent from 3.3 ns, during the start, until CI's run at 48ade75 counted one of those at slow
   (docs/failures/lane-slow-start-bit.md). The word clock must run at the mode's word time (4 ns at
   full rate, 8 ns at half rate). Every time here counts from the start's end (beryl.lane.lanestart.START_NS).

The mode (beryl.lane.lanedeck.MODES) sets the bit time, the word time, the runs' lengths and the half pin:
full is the 10 Gb/s lane, half the 5 Gb/s lane with ckhalf dividing the detector's clock by 2.
3. Energy per bit from the vcc and vdd currents over the compared window (the bench's channel,
   transmitter and sources draw nothing from them).
4. The eye at the CTLE's output (v(ctp) - v(ctn), the detector's input), from LOCK_NS to the end, with
   the bits sent (beryl.measure.eye: the inner height at the best phase), and the model's eye for the same bits
   through the pulse response of the corner (beryl.model.pda.sequence_eye).
5. How settled the loop is: vctl - vref averaged over each 5 ns, and the data's phase at the detector
   over each 5 ns, as information lines.
6. The reference loop off: every run has refoff = 1 and rstref = 1 (beryl.lane.lanedeck, item 9). The closed
   loop starts at the logic's handover (en), so the loop is already off there, as the logic holds it
   after the handover: div40's CML draws nothing and the energy is the lane's in LOCK and DATA. The
   open-loop runs take the same pins, so they see ckq loaded as the closed loop does. An information line
   gives div40's rail vsw_f over the compared words (clamped near vss).
"""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import lanestart
from .lanedeck import (MAX_STEP_PS, REF_RAIL, RX, UI, deck, initial_conditions, lane_draws, mode, open_loop, prepared,
                       run_stepped)
from .phase import PhaseError, data_phase, window_means
from . import sjphase
from .words import sample_words
from ..charac import vcosearch
from ..charac.termsearch import R_EXT
from ..kit import BenchError
from ..measure import raw
from ..measure.energy import energy_per_bit
from ..measure.eye import eye
from ..measure.freq import FreqError, rising_crossings
from ..measure.prbs import PrbsError, compare_after
from ..mismatch import draws
from ..model import pda
from ..model.icp import PULL_IN_CODE
from ..model.params import CENTRE_CODES


TARGET_HZ = 5.0e9
# the pull-in gear's end in the closed loop: the logic pumps at its largest code in LOCK and hands over to
# the table's code in DATA (rtl/beryl_icp.sv); the bench stands for that handover GEAR_BEFORE_NS before the
# compared words (scaled with the bit time at half rate), after the ring's fastest drift (8 ns at full rate)
GEAR_BEFORE_NS = 2.0
DRIFT_STEP = 2e-12      # the VCO-alone drift run's largest step: the drift is a difference of two windows of one run
DRIFT_MAX_HZ = 40e6     # a larger drift over the run means the VCO alone does not describe the lane's
DRIFT_MIN_CYCLES = 8    # whole periods in each window


# the lane's receiver paths and the VCO-alone deck's (beryl.charac.vcosearch's instance names)
ALONE = {"xtune": "xt", "xdac": "xd", "xvco": "xv", "xckb": "xb", "xbias": "xbias"}
ALONE_NETS = ("vref", "vcm", "ifine", "icoarse", "icentre")


def alone_presets(presets, rx=RX):
    """The lane's start presets (beryl.lane.lanestart.targets) on the VCO-alone deck's nodes: the receiver's tune,
    centring DAC, VCO and bias under the deck's instance names, and its nets between them; vctl (a bench
    source there) and the blocks the deck lacks (lpf, cp) left out."""
    out = {}
    for node, v in presets.items():
        if not node.startswith(rx + "."):
            continue
        rest = node[len(rx) + 1:]
        head, _, tail = rest.partition(".")
        if not tail and head in ALONE_NETS:
            out[head] = v
        elif tail and head in ALONE:
            out[f"{ALONE[head]}.{tail}"] = v
    if not out:
        raise BenchError(f"no preset of the receiver {rx} maps onto the VCO-alone deck")
    return out


def drift_deck(ctx, code, vlp, stop_ns, presets, title="lane_vco_drift", rx=RX):
    """The VCO alone (tune, centre_dac, the VCO, clkbuf's load and the bias block, as beryl.charac.vcosearch's decks
    and with its instance names) at the centring code and the coarse state vlp (V in volts of vctl), with the
    lane's power-up start (beryl.lane.lanestart: supplies and code pins ramped from zero, the ring kicked during
    the ramp, the bias networks preset at the lane's own operating point, `presets`, and released; cold
    devices), for the start and the lane's closed-loop length; under a mismatch sample its devices take the
    lane's own draws (lanedeck.lane_draws, renamed). (deck text, title: the run's name)."""
    u = vlp - 0.5 * ctx.vdd
    vcg = vcosearch.coarse_map(ctx).node_v(u)
    bits = vcosearch.code_bits(code)
    vdd = ctx.vdd
    alone = alone_presets(presets, rx)
    alone[f"xt.{vcosearch.COARSE_NODE}"] = vcg
    ramp = lanestart.ramp
    w = vcosearch.WIRE_F
    lines = [f"* lane bench: the VCO alone at centring code {code} and coarse state {u * 1e3:+.2f} mV, from the lane's "
             "power-up start", ctx.includes(parents=()),
             f"vccv vccv 0 {ramp('{vcc}')}", f"vddv vddv 0 {ramp('{vdd}')}", f"vccl vccl 0 {ramp('{vcc}')}",
             f"vddl vddl 0 {ramp('{vdd}')}", "xbias vcm vref vccl vddl 0 bias", "vctl vctl vref dc 0"]
    lines += [f"vc{k} code_{k} 0 {ramp(vdd if bits[f'b{k}'] else 0.0)}" for k in range(vcosearch.BITS)]
    lines += ["xt vctl vref ifine icoarse vddv 0 tune", f"xd {vcosearch.code_pins()} icentre vddv 0 centre_dac",
              "xv ifine icoarse icentre ip in qp qn vccv vddv 0 vco",
              "xb ip in qp qn cki_p cki_n ckq_p ckq_n vccl 0 clkbuf",
              *(f"xw{n} {n} 0 cparasitic c={w}" for n in ("ip", "in", "qp", "qn")),
              f".ic v(xt.{vcosearch.COARSE_NODE})={vcg:.5f}",
              f"Ihold_vco in ip PWL(0 {lanestart.HOLD_VCO} {lanestart.HOLD_NS:g}n {lanestart.HOLD_VCO} "
              f"{lanestart.HOLD_NS + 0.1:g}n 0)"]
    lines += lanestart.clamp_lines(alone)
    lines += [".options method=gear", ".control", "set filetype=binary",
              f"tran 1p {stop_ns + lanestart.START_NS:g}n 0 {DRIFT_STEP:.3g} uic",
              f"write {title}.raw v(ip) v(in) v(qp) v(qn) v(vctl) v(vref) v(xt.{vcosearch.COARSE_NODE}) i(vccv) i(vddv)",
              ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    if ctx.seed:
        drawn = getattr(ctx, "lane_draws_found", None)
        if drawn is None:
            raise BenchError("the VCO-alone run of a mismatch sample needs the lane's draws first (lanedeck.lane_draws)")
        values = {}
        for old, new in ALONE.items():
            values.update(draws.rename(drawn[0], f"{rx}.{old}", new))
        text = draws.with_alters(text, values)
    return text, title


def window_frequency(times, a, b):
    """The mean frequency (Hz) over the rising crossings times within [a, b] s: whole periods from the first
    to the last; fewer than DRIFT_MIN_CYCLES periods raise BenchError."""
    k = times[(times >= a) & (times <= b)]
    if k.size < DRIFT_MIN_CYCLES + 1:
        raise BenchError(f"the VCO alone gave {max(k.size - 1, 0)} periods between {a * 1e9:g} and {b * 1e9:g} ns, "
                         f"fewer than {DRIFT_MIN_CYCLES}")
    return (k.size - 1) / (k[-1] - k[0])


def thermal_drift(plot, early, window):
    """The VCO's frequency drift from its power-up start (its devices' self-heating settling once it
    oscillates: docs/failures/vco-self-heating-search.md), from one VCO-alone run: the mean frequency over
    the window `window` (s, the lane's compared words) less that over `early` (s, the window in which the
    open-loop lane runs read the frequency). Returns dict(df, f_early, f_window). A run with too few
    crossings, or a drift beyond DRIFT_MAX_HZ, raises BenchError."""
    try:
        times = rising_crossings(plot["time"], plot["v(ip)"], plot["v(in)"], 0.0)
    except (FreqError, KeyError) as error:
        raise BenchError(f"the VCO-alone drift run: {error}") from None
    f_early = window_frequency(times, *early)
    f_window = window_frequency(times, *window)
    df = f_window - f_early
    if not np.isfinite(df) or abs(df) > DRIFT_MAX_HZ:
        raise BenchError(f"the VCO alone drifts {df / 1e6:+.1f} MHz from {early[0] * 1e9:g}..{early[1] * 1e9:g} ns to "
                         f"{window[0] * 1e9:g}..{window[1] * 1e9:g} ns, beyond {DRIFT_MAX_HZ / 1e6:.0f} MHz")
    return dict(df=df, f_early=f_early, f_window=f_window)


START_CHECK_NS = 0.5    # the start check's run after the start
OP_CHECK_TRIM = 15      # mid-range termination trim (five bits) for the check


def start_check(ctx, lane_mode="full"):
    """The whole lane's power-up start first (beryl.lane.lanestart), with the termination trim at mid-range, the
    centring code at the DAC's mid-scale and the coarse state at vref, the pump off and the dividers held, to
    START_CHECK_NS after the start: the lane bench runs it before the block simulations, so that a lane that
    can't start fails in a minute or two rather than after them. The same for the nominal netlist and every
    mismatch sample. Raises BenchError with ngspice's message when it fails; returns the run's log text."""
    m = mode(lane_mode)
    codes = dict(trim=OP_CHECK_TRIM, code=CENTRE_CODES // 2, icp=0, rext=R_EXT, half=m.half,
                 ic=initial_conditions(ctx, 0.5 * ctx.vdd))
    text, _ = prepared(ctx, codes, lambda c: deck(ctx, c, 4, START_CHECK_NS, closed=False, name="lane_start",
                                                  lane_mode=m), name="lane_start")
    return ctx.run("lane_start", text, minutes=20)


def lock_start(params, code, vref, target=TARGET_HZ):
    """The loop-filter voltages of the model's lock point at a centring code: at DC the coarse state (in volts
    of vctl - vref) follows vctl - vref, so vctl - vref = u = dv = (target - f_code(code)) / (Kvco_fine +
    Kvco_coarse). Returns (vref + dv, dv): the coarse state in volts of vctl, and dv. A dv beyond the tuning
    paths' range (the model's v_range) raises BenchError."""
    vco = params.vco
    dv = (target - vco.f_code(code)) / (vco.kvco_fine + vco.kvco_coarse)
    if abs(dv) > vco.v_range:
        raise BenchError(f"the model's lock point at centring code {code} needs {dv * 1e3:.0f} mV on the tuning "
                         f"paths, beyond their {vco.v_range * 1e3:.0f} mV")
    return vref + dv, dv


def settling(plot, window=5e-9, ui=UI):
    """Information lines: vctl - vref (mV) averaged over each window from 0, and the data's phase at the
    detector (UI after the crossing of the detector's clock pdi) over each window from 2.5 ns, where the
    data has arrived."""
    t = plot["time"]
    dv = window_means(t, plot["v(xlane.xrx.vctl)"] - plot["v(xlane.xrx.vref)"], window)
    lines = ["vctl - vref (mV, time-averaged): " + "; ".join(f"{a * 1e9:.0f}-{b * 1e9:.0f} ns {m * 1e3:+.1f}"
                                                           for a, b, m in dv)]
    ph, a = [], 2.5e-9
    while a + window <= t[-1] + 1e-15:
        try:
            p, _ = data_phase(t, plot["v(xlane.xrx.ctp)"], plot["v(xlane.xrx.ctn)"], plot["v(xlane.xrx.pdi_p)"],
                              plot["v(xlane.xrx.pdi_n)"], ui, a, a + window)
            ph.append(f"{a * 1e9:.1f}-{(a + window) * 1e9:.1f} ns {p:.3f}")
        except PhaseError as error:
            ph.append(f"{a * 1e9:.1f}-{(a + window) * 1e9:.1f} ns none ({error})")
        a += window
    lines.append("data phase at the detector (UI after pdi's crossing): " + "; ".join(ph))
    return lines


def ctle_eye(plot, bits, tx_delay, start, ui=UI):
    """The transistor eye at the CTLE's output: beryl.measure.eye on v(ctp) - v(ctn) from `start` to the end with
    the bits sent (bit k leaves the transmitter at tx_delay + k ui). Returns the eye's dict and the
    indices (first, last) of the bits it measured at its best phase, for the model's eye on the same
    bits."""
    t = plot["time"]
    v = plot["v(xlane.xrx.ctp)"] - plot["v(xlane.xrx.ctn)"]
    got = eye(t, v, ui, bits=bits, t_bits=tx_delay, start=start, stop=t[-1])
    d = got["delay"]
    first = max(0, math.ceil((start - tx_delay - d) / ui - 1e-9))
    last = min(len(bits), math.floor((t[-1] - tx_delay - d) / ui + 1e-9) + 1)
    if last - first != got["bits"]:
        raise BenchError(f"the CTLE eye measured {got['bits']} bits, but bits {first}..{last - 1} lie in its window")
    return got, first, last


def run(ctx, codes, vlp, kc, stop_ns=None, max_step_ps=MAX_STEP_PS, lane_mode="full", sj=None):
    """The transistor lane at ctx's corner in lane_mode ("full" or "half") from codes (trim, code, icp,
    rext) and the coarse state's start vlp (V in volts of vctl; beryl.lane.lanedeck.initial_conditions), with the
    coarse Kvco kc (Hz/V) for the open-loop trim;
    stop_ns defaults to the mode's. Returns dict(errors, bits, offset, energy (J/bit), words, eye (the
    CTLE eye's dict), eye_bits (first, last), bits_sent, info, start). Raises BenchError (or the readers'
    errors) when a run fails or a figure can't be read, or the mode is not one of the lane's."""
    m = mode(lane_mode)
    stop_ns = m.stop_ns if stop_ns is None else stop_ns
    codes = dict(codes, half=m.half)
    info = [f"lane mode {m.name}: {1e-9 / m.ui:.0f} Gb/s (UI {m.ui * 1e12:.0f} ps), half = {m.half}, words of 40 "
            f"bits every {m.word_ns:g} ns, read from {m.lock_ns:g} ns to {stop_ns:g} ns"]
    # the VCO alone for the closed loop's length beside the open-loop runs: its self-heating drift between
    # the open-loop runs' reading and the compared words, which the closed loop's coarse start takes out
    start_text, _ = deck(ctx, dict(codes, ic=initial_conditions(ctx, vlp)), 4, START_CHECK_NS, closed=False,
                         name="lane_drift_start", lane_mode=m)
    if ctx.seed:
        lane_draws(ctx, start_text)
    presets = lanestart.targets(ctx, start_text, [RX], ctx.seed and lane_draws(ctx, start_text)[0],
                                name="lane_drift_start_op")
    text_d, title_d = drift_deck(ctx, codes["code"], vlp, stop_ns, presets)
    with ThreadPoolExecutor(max_workers=1) as beside:
        drift_run = beside.submit(ctx.run, title_d, text_d, 40)
        start = open_loop(ctx, codes, vlp, kc, lane_mode=m)
        drift_run.result()
    drift = thermal_drift(lanestart.shifted(ctx.dir / f"{title_d}.raw"), (1e-9, m.pre_ns * 1e-9),
                          (m.lock_ns * 1e-9, stop_ns * 1e-9))
    vlp_closed = start["vlp"] - drift["df"] / kc
    runs = ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in start["runs"])
    info.append(f"open-loop lane runs: {runs}; coarse state for 5 GHz there {start['vlp']:.4f} V")
    info.append(f"VCO alone from the power-up start (self-heating): {drift['f_early'] / 1e9:.5f} GHz over 1 to "
                f"{m.pre_ns:g} ns, {drift['f_window'] / 1e9:.5f} GHz over {m.lock_ns:g} to {stop_ns:g} ns "
                f"({drift['df'] / 1e6:+.2f} MHz); the closed loop starts at {vlp_closed:.4f} V "
                f"({-drift['df'] / kc * 1e3:+.2f} mV, coarse Kvco {kc / 1e6:.0f} MHz/V)")
    info.append(f"data phase at the detector in the last open-loop run {start['phase']:.3f} UI (coherence "
                f"{start['coherence']:.2f}, taken to a 5 GHz clock); transmitter delay {start['tx_delay'] * 1e12:.1f} ps")
    start = dict(start, drift=drift, vlp_closed=vlp_closed)
    gear_ns = m.lock_ns - GEAR_BEFORE_NS * m.ui / UI
    closed = dict(codes, ic=initial_conditions(ctx, vlp_closed), gear_ns=gear_ns, sj=sj)
    info.append(f"pump at the pull-in gear's code {PULL_IN_CODE} until {gear_ns:g} ns (the logic's LOCK state), then "
                f"the table's code {codes['icp']} (DATA)")
    n_bits = int(round(stop_ns * 1e-9 / m.ui)) + 2
    made = {}

    def closed_deck(step):
        made["text"], made["bits"] = prepared(ctx, closed, lambda c: deck(ctx, c, n_bits, stop_ns, step,
                                                                          tx_delay=start["tx_delay"], lane_mode=m))
        return made["text"]

    run_stepped(ctx, "lane", closed_deck, minutes=75 if m.half else 55, max_step_ps=max_step_ps)
    bits = made["bits"]
    info += getattr(ctx, "lane_step_notes", [])
    plot = lanestart.shifted(ctx.dir / "lane.raw")
    words, times = sample_words(plot, ctx.vdd, m.lock_ns * 1e-9, word_ns=m.word_ns)
    try:
        result = compare_after(words, times, bits, m.ui, start["tx_delay"], gear_ns * 1e-9)
    except PrbsError as err:
        raise BenchError(f"the lane's words do not line up with the bits sent: {err}") from None
    t0, t1 = times[0] - m.word_ns * 1e-9, times[-1]
    energy = energy_per_bit(plot["time"], [(ctx.vcc, -plot["i(vcc)"]), (ctx.vdd, -plot["i(vdd)"])], t0, t1,
                            1 / m.ui)
    info.append(f"{len(words)} words from {times[0] * 1e9:.2f} ns to {times[-1] * 1e9:.2f} ns, aligned at bit "
                f"{result['offset']} of the stream sent (latency {result['latency_s'] * 1e9:.2f} ns from a word's last "
                f"bit sent to its sampling); compared: the {result['bits']} bits sent from "
                f"{result['first_s'] * 1e9:.2f} ns (the logic's DATA state from {gear_ns:g} ns), "
                f"{result['errors']} in error")
    info.append(ref_rail_line(plot, t0, t1))
    got, first, last = ctle_eye(plot, bits, start["tx_delay"], m.lock_ns * 1e-9, ui=m.ui)
    info.append(f"CTLE output eye (transistors): {got['height'] * 1e3:.1f} mV inner height, {got['width_ui']:.3f} UI "
                f"wide, over bits {first}..{last - 1} sent ({got['bits']} bits) from {m.lock_ns:g} ns")
    info += settling(plot, ui=m.ui)
    try:
        x, r = data_phase(plot["time"], plot["v(xlane.xrx.ctp)"], plot["v(xlane.xrx.ctn)"], plot["v(xlane.xrx.pdi_p)"],
                          plot["v(xlane.xrx.pdi_n)"], m.ui, m.lock_ns * 1e-9, plot["time"][-1])
    except PhaseError as error:
        # a loop that does not hold one phase (seen under mismatch: a slipping lane) has no sampling phase;
        # its words are still compared and printed, and the phase figures are left out with this line
        phase = None
        info.append(f"no settled sampling phase over the compared words ({m.lock_ns:g} ns to the end): {error}")
    else:
        phase = sampling_phase(x)
        info.append(f"settled over the compared words ({m.lock_ns:g} ns to the end): data {x:.4f} UI after pdi's "
                    f"crossing (coherence {r:.2f}), the clock sampling at {phase:+.4f} UI on the detector bench's axis")
    sj_fit = None
    if sj is not None:
        sj_fit = sj_phases(plot, float(sj["hz"]), m.ui, m.lock_ns * 1e-9)
        info.append(f"under sinusoidal jitter {float(sj['uipp']):.4f} UIpp at {float(sj['hz']) / 1e6:g} MHz: the data at "
                    f"the detector {sj_fit['data']['amp_s'] / m.ui:.4f} UI, the recovered clock "
                    f"{sj_fit['clock']['amp_s'] / m.ui:.4f} UI (amplitudes of their phase, fitted over "
                    f"{m.lock_ns:g} ns to the end: {len(sj_fit['data']['n'])} data and {len(sj_fit['clock']['n'])} "
                    f"clock crossings, residuals {sj_fit['data']['resid_s'] * 1e12:.2f} and "
                    f"{sj_fit['clock']['resid_s'] * 1e12:.2f} ps rms)")
    return dict(errors=result["errors"], bits=result["bits"], offset=result["offset"], energy=energy,
                words=len(words), eye=got, eye_bits=(first, last), bits_sent=bits, info=info, start=start,
                sampling_phase=phase, sj=sj_fit, plot=plot if sj is not None else None)


def sj_phases(plot, f_sj, ui, t_from):
    """The data's phase at the detector (the CTLE output's crossings, a bit boundary each) and the recovered
    clock's (pdi's rising crossings, one a VCO period of 2 UI at full rate) from t_from to the run's end, each
    fitted to a line and a sinusoid at f_sj (beryl.lane.sjphase). Returns dict(data, clock, t_data, t_clock)."""
    t = np.asarray(plot["time"])
    keep = t >= t_from
    try:
        td = sjphase.crossings(t[keep], np.asarray(plot["v(xlane.xrx.ctp)"])[keep] - np.asarray(plot["v(xlane.xrx.ctn)"])[keep])
        tc = sjphase.crossings(t[keep], np.asarray(plot["v(xlane.xrx.pdi_p)"])[keep]
                               - np.asarray(plot["v(xlane.xrx.pdi_n)"])[keep], rising_only=True)
        period = float(np.median(np.diff(tc)))
        return {"data": sjphase.fit_crossings(td, f_sj, ui), "clock": sjphase.fit_crossings(tc, f_sj, period),
                "t_data": td, "t_clock": tc}
    except (sjphase.SjError, KeyError, ValueError) as error:
        raise BenchError(f"the lane's phases under sinusoidal jitter can't be read: {error}") from None


def ref_rail_line(plot, t0, t1, node=REF_RAIL):
    """An information line: div40's switched rail (refoff = 1) over [t0, t1] s, its least and largest voltage.
    A run without the vector, or a window with no sample, raises BenchError."""
    try:
        t = np.asarray(plot["time"])
        v = np.asarray(plot[f"v({node})"])
    except (KeyError, IndexError) as error:
        raise BenchError(f"the lane's run holds no v({node}): {error}") from None
    inside = (t >= t0) & (t <= t1)
    if not inside.any():
        raise BenchError(f"no sample of v({node}) between {t0 * 1e9:g} and {t1 * 1e9:g} ns")
    w = v[inside]
    return (f"the reference loop off (refoff = 1, rstref = 1): div40's rail vsw_f {w.min() * 1e3:.1f} to "
            f"{w.max() * 1e3:.1f} mV over {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns")


def sampling_phase(x):
    """The sampling phase on beryl.charac's detector axis (the clock's delay in UI against the data, 0 where
    the clock's crossing falls on the bit's centre, the axis of the model's lock point) of data whose
    crossings come x UI after the clock's crossing before each (beryl.lane.phase.data_phase, the lane's reading):
    the clock's next crossing comes 1 - x UI after the data's, 0.5 - x UI after the bit's centre. Wrapped
    into [-0.5, 0.5); x outside [0, 1) raises BenchError."""
    if not 0.0 <= x < 1.0:
        raise BenchError(f"a data phase of {x} UI is not in [0, 1)")
    p = 0.5 - x
    return p - 1.0 if p >= 0.5 else p


def model_sampling_phase(params):
    """The model's sampling phase of the lane on the same axis: the full-rate detector's eye centre plus its
    lock point from it, and no static error (the lane's transmitter sends at the VCO's 10 Gb/s with the
    coarse path preset to 5 GHz, so the fine path holds no offset: beryl.model.loop.static_error_ui at 0)."""
    det = params.loop.full
    return float(det.eye_centre_ui + det.lock_ui)


def phase_difference(a, b):
    """a - b (UI), wrapped into [-0.5, 0.5)."""
    return (a - b + 0.5) % 1.0 - 0.5


def eye_agreement(params, out):
    """(eye_error_pct, the model's eye height in V): the model's eye at the CTLE's output for the bits
    that the transistor eye measured (the same bits sent before them make the ISI), against the
    transistor eye's height."""
    pr = pda.PulseResponse.from_params(params.pulse)
    first, last = out["eye_bits"]
    model = pda.sequence_eye(pr, out["bits_sent"], first=first, last=last)["height"]
    return pda.eye_error_pct(model, out["eye"]["height"]), model
