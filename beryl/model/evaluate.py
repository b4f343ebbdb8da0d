"""The link model on one corner's parameter set: the figures the model bench prints, and its notes.

    result = evaluate(params)
    result.figures      {name: number}: jtf_bw_full_mhz, jtf_peak_full_db, jtf_bw_half_mhz, jtf_peak_half_db,
                        margin_ui, rj_rms_ui, wake_us, vco_pn_1mhz_dbc, margin_half_ui, jtol_100mhz_uipp,
                        jtol_1mhz_uipp
    result.notes        information lines (parameters used, pump codes, static errors, jitter terms)
    result.detail       the pieces, for plots

Pump codes: beryl.model.icp's rule at the corner's centring code, for each mode. Timing margin, random
jitter and wake are at full rate (10 Gb/s), the rate the specification's margin row binds;
margin_half_ui is the half-speed mode's margin (5 Gb/s: the 10 Gb/s pulse response widened to two UI, the
half-speed loop and detector), computed the same way. vco_pn_1mhz_dbc is the free-running VCO's phase
noise L(1 MHz) = S_f / (2 f^2), every part of its noise (beryl.model.budget). jtol_100mhz_uipp and
jtol_1mhz_uipp are the full rate's jitter tolerance at 100 MHz and 1 MHz (beryl.model.jtol: the sinusoidal
jitter, UIpp, at which the 1e-12 margin at the worse 300 ppm sign reaches zero); detail["jtol"] holds both
modes' curves from 100 kHz to 200 MHz. fine_path_mhz is the fine tuning path's -3 dB frequency, from vctl into
the VCO's fine pin (beryl.charac.tuning's AC, the transfer the loop takes: beryl.model.paths). kpd_span_ui is
how far apart, in UI, the two phases of the detector bench's characteristic that bracket its lock point lie,
the wider of the two modes: Kpd is the slope between them (beryl.charac.detector), the characteristic's
slope at the lock point when they are close. Every figure is
the model's, from parameters measured on transistor block benches at the corner (beryl.charac); the margin is
an estimate with the jitter and eye it states.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import budget, jtol, loop, paths, pda, wake
from .icp import icp_code
from ..measure.prbs import prbs7

FIGURES = ("jtf_bw_full_mhz", "jtf_peak_full_db", "jtf_bw_half_mhz", "jtf_peak_half_db", "margin_ui", "rj_rms_ui",
           "wake_us", "vco_pn_1mhz_dbc", "margin_half_ui", "jtol_100mhz_uipp", "jtol_1mhz_uipp", "fine_path_mhz",
           "kpd_span_ui")
JTOL_AT_HZ = {"jtol_100mhz_uipp": 100e6, "jtol_1mhz_uipp": 1e6}
PN_OFFSET_HZ = 1e6
PPM = 300.0
WAKE_HORIZON_US = 20.0


class ModelError(ValueError):
    pass


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    detail: dict = field(default_factory=dict)


def kpd_span(det):
    """The distance (UI) between the two phases of a detector's characteristic (phase_ui) that bracket its lock
    point: the span its Kpd is the slope over. ModelError for a set with no characteristic about the lock point."""
    ph = np.asarray(det.phase_ui, dtype=float)
    k = int(np.searchsorted(ph, det.lock_ui, side="right"))
    if ph.size < 2 or not 0 < k < ph.size:
        raise ModelError(f"the detector's characteristic holds no phases either side of its lock point {det.lock_ui:+.4f} UI")
    return float(ph[k] - ph[k - 1])


def jtf(params, mode, code):
    g = loop.open_loop(params, mode, code)
    h = loop.jitter_transfer(g)
    bw, peak = loop.bandwidth_peaking(h)
    return h, bw, peak


def evaluate(params, wake_phases=wake.START_PHASES):
    """Result for one CornerParams (module docstring). Raises ModelError (or the pieces' errors) on a set
    that can't give a figure: no pulse response, no noise, no centring code, no half-speed detector."""
    if params.pulse is None or params.noise is None:
        raise ModelError("the parameter set lacks the pulse response or the VCO noise (beryl.charac's pulse and "
                         "noise parts)")
    if params.vco.centre_code is None:
        raise ModelError("the parameter set names no centring code")
    if params.loop.half is None:
        raise ModelError("the parameter set holds no half-speed detector (beryl.charac measured the full-rate one "
                         "alone): the half-speed rows can't be given")
    if params.loop.paths is None:
        raise ModelError("the parameter set holds no measured tuning paths (beryl.charac.tuning): the loop can't be "
                         "given")
    r = Result()
    n = r.notes
    centre = params.vco.centre_code
    lp, vco = params.loop, params.vco
    n.append(f"corner {params.corner}: vdd {params.vdd:g} V, vcc {params.vcc:g} V, {params.temp:g} C")
    n.append(f"vco: centring code {centre}, f_code {vco.f_code(centre) / 1e9:.5f} GHz, Kvco fine "
             f"{vco.kvco_fine / 1e6:.1f} MHz/V, coarse {vco.kvco_coarse / 1e6:.1f} MHz/V, M {lp.m:.3f}")
    n.append(f"loop node: R {lp.r:.1f} ohm, C_ripple {lp.c_ripple * 1e12:.4f} pF (pole "
             f"{1 / (2 * math.pi * lp.r * lp.c_ripple) / 1e6:.1f} MHz); coarse tau {lp.tau * 1e6:.4f} us "
             f"(zero (M+1)/tau at {(lp.m + 1) / (2 * math.pi * lp.tau) / 1e3:.0f} kHz)")
    n.append("pump UP per code " + ", ".join(f"{u * 1e6:.2f}" for u in lp.icp_up) + " uA; DN "
             + ", ".join(f"{d * 1e6:.2f}" for d in lp.icp_dn) + " uA")
    try:
        tun = paths.Tuning(params)
    except paths.PathError as error:
        raise ModelError(f"the tuning paths: {error}") from None
    r.figures["fine_path_mhz"] = tun.fine_pole_hz / 1e6
    at = [1e6, 1e7, 3e7, 1e8]
    n.append(f"tuning paths (measured, vctl into the VCO's pins): fine -3 dB at {tun.fine_pole_hz / 1e6:.3f} MHz, coarse "
             f"-3 dB at {tun.coarse_pole_hz / 1e3:.2f} kHz; T = Hf + M Hc at " + ", ".join(
                 f"{x / 1e6:g} MHz {abs(v):.4f} at {math.degrees(math.atan2(v.imag, v.real)):+.1f} deg"
                 for x, v in zip(at, tun(np.array(at)))) + " (ideal paths: "
             + ", ".join(f"{abs(v):.4f} at {math.degrees(math.atan2(v.imag, v.real)):+.1f} deg" for v in
                         ((lp.m + 1 + 2j * math.pi * x * lp.tau) / (1 + 2j * math.pi * x * lp.tau) for x in at)) + ")")

    offs = loop.offsets(params, PPM)
    for mode in ("full", "half"):
        code = icp_code(centre, mode == "half")
        det = getattr(lp, mode)
        h, bw, peak = jtf(params, mode, code)
        r.figures[f"jtf_bw_{mode}_mhz"] = bw / 1e6
        r.figures[f"jtf_peak_{mode}_db"] = peak
        k = loop.loop_gain(params, mode, code)
        errs = {s: loop.static_error_ui(params, mode, code, d) for s, d in offs.items()}
        r.detail[mode] = {"code": code, "h": h, "bw": bw, "peak": peak, "static": errs, "kpd_span": kpd_span(det)}
        n.append(f"{mode}: pump code {code} (Icp {lp.icp_up[code] * 1e6:.2f} uA), Kpd {det.kpd:.4f} Icp/UI "
                 f"(bench at code {det.icp_code}), lock {det.lock_ui:+.4f} UI from the detector's eye centre, "
                 f"eye {det.eye_ui[0]:+.3f}..{det.eye_ui[1]:+.3f} UI; K = {k:.4g} 1/s "
                 f"({k / (2 * math.pi) / 1e6:.2f} MHz), bandwidth {bw / 1e6:.3f} MHz, peaking {peak:.3f} dB; Kpd the slope "
                 f"over the {r.detail[mode]['kpd_span']:.5f} UI about the lock point")
        for s, d in offs.items():
            n.append(f"{mode}: data at {s * PPM:+.0f} ppm: VCO offset {d / 1e6:+.3f} MHz from f_code, vctl - vref "
                     f"{loop.vctl_at(params, d) * 1e3:+.2f} mV at DC, static phase error {errs[s]:+.4f} UI")

    r.figures["kpd_span_ui"] = max(r.detail[m]["kpd_span"] for m in ("full", "half"))

    # eye and jitter at full rate
    pr = pda.PulseResponse.from_params(params.pulse)
    bits = prbs7(127)
    det = lp.full
    h = r.detail["full"]["h"]
    e_l, e_r, info = budget.eye_edges(pr, bits)
    vj = budget.vco_jitter_ui(params.noise, h, "full")
    tx = budget.tx_jitter_ui(h, "full")
    rj = math.hypot(vj["total"], tx)
    r.figures["rj_rms_ui"] = rj
    phis = {s: det.lock_ui + e for s, e in r.detail["full"]["static"].items()}
    margins = {s: budget.margin_ui(phi, e_l, e_r, rj) for s, phi in phis.items()}
    worst = min(margins, key=margins.get)
    r.figures["margin_ui"] = margins[worst]
    r.detail["eye"] = {"left": e_l, "right": e_r, "rj": rj, "phi": phis[worst], "info": info, "pr": pr}
    noise = params.noise
    l1m = float(budget.phase_noise_dbc(noise, [PN_OFFSET_HZ])[0])
    r.figures["vco_pn_1mhz_dbc"] = l1m
    n.append(f"pulse response: peak {pr.v.max() * 1e3:.1f} mV, low level {pr.v_low * 1e3:.1f} mV, trim code "
             f"{params.pulse.trim_code}; peak-distortion eye {info['height_v'] * 1e3:.1f} mV inner height, edges "
             f"{e_l:+.4f} .. {e_r:+.4f} UI at {budget.H_MIN_V * 1e3:.0f} mV about 0 V, from the PRBS7 mean crossing "
             f"+ 0.5 UI ({info['crossings']} crossings); best phase there {info['best_ui']:+.4f} UI")
    pn = {p: float(budget.phase_noise_dbc(noise, [PN_OFFSET_HZ], p)[0])
          for p in ("pins", "tails", "tails_qs", "tails_2f0", "outputs")}
    n.append(f"VCO noise: L(1 MHz) {l1m:.1f} dBc/Hz free-running (pins {pn['pins']:.1f}, ring's tails "
             f"{pn['tails']:.1f}: quasi-static {pn['tails_qs']:.1f}, near 2 f0 {pn['tails_2f0']:.1f}; ring's output "
             f"nodes and bases {pn['outputs']:.1f}); output-node and base period jitter {noise.sigma_t_out_s * 1e15:.2f} fs rms "
             f"({noise.ring_periods} periods); tails' gains "
             + ", ".join(f"{t} {k / 1e12:+.3f}" for t, k in noise.k_tails_hz_a.items()) + " MHz/uA")
    if noise.ring_bases:
        rbs = [v[0] for v in noise.ring_bases.values()]
        ibs = [v[1] * 1e6 for v in noise.ring_bases.values()]
        n.append(f"the ring pairs' base noise in that period jitter ({len(rbs)} transistors): 4kT rb with rb "
                 f"{min(rbs):.2f} to {max(rbs):.2f} ohm a transistor (rbx + rbi at zero bias from the kit's VBIC "
                 f"parameters), 2q Ib with Ib {min(ibs):.3f} to {max(ibs):.3f} uA (balanced operating point)")
    n.append("tails' conversion gains near 2 f0 (MHz/uA, degrees): " + "; ".join(
        f"{side} " + ", ".join(f"{t} {math.hypot(*k) / 1e12:.3f} at {math.degrees(math.atan2(k[1], k[0])):+.1f}"
                               for t, k in table.items()) for side, table in noise.k2_tails_hz_a.items()))
    n.append(f"jitter at full rate through 1 - H: VCO {vj['total']:.5f} UI rms (ring {vj['ring']:.5f}: output nodes and bases "
             f"{vj['outputs']:.5f}, tails {vj['tails']:.5f} (quasi-static {vj['tails_qs']:.5f}, near 2 f0 "
             f"{vj['tails_2f0']:.5f}); pins {vj['pins']:.5f}), transmitter {tx:.5f} UI "
             f"({budget.TX_RJ_S * 1e12:.1f} ps rms, stated); total {rj:.5f} UI; Q(1e-12) = {budget.Q_1E12}")
    shares = budget.shares_ui(noise, h, "full")
    for part, label in (("tails_qs", "the ring's tails (quasi-static) by device group"),
                        ("tails_2f0", "the ring's tails (near 2 f0) by device group"), ("pins", "the pins by block")):
        n.append(f"jitter at full rate, {label}: " + ", ".join(
            f"{name} {ui:.5f}" for name, ui in sorted(shares[part].items(), key=lambda kv: (-kv[1], kv[0]))) + " UI")
    for s in (+1, -1):
        n.append(f"margin at {s * PPM:+.0f} ppm: sampling phase {phis[s]:+.4f} UI, margin {margins[s]:+.4f} UI"
                 + (" (the worse)" if s == worst else ""))

    # the half-speed mode's margin: the same lane, a two-UI pulse of the 10 Gb/s response
    pr2 = pr.widened(2)
    h2 = r.detail["half"]["h"]
    e_l2, e_r2, _ = budget.eye_edges(pr2, bits)
    vj2 = budget.vco_jitter_ui(noise, h2, "half")
    rj2 = math.hypot(vj2["total"], budget.tx_jitter_ui(h2, "half"))
    margins2 = {s: budget.margin_ui(lp.half.lock_ui + e, e_l2, e_r2, rj2) for s, e in r.detail["half"]["static"].items()}
    worst2 = min(margins2, key=margins2.get)
    r.figures["margin_half_ui"] = margins2[worst2]
    n.append(f"half speed (5 Gb/s): eye {e_l2:+.4f} .. {e_r2:+.4f} UI, rj {rj2:.5f} UI (VCO {vj2['total']:.5f}: ring "
             f"{vj2['ring']:.5f}, pins {vj2['pins']:.5f}), margin {margins2[worst2]:+.4f} UI at {worst2 * PPM:+.0f} ppm")

    # jitter tolerance in both modes: the margin at the worse offset sign, about that sign's static error
    r.detail["jtol"] = {}
    for mode, m0, side in (("full", margins[worst], worst), ("half", margins2[worst2], worst2)):
        d = r.detail[mode]
        curve = jtol.jtol(params, mode, d["h"], m0, d["static"][side])
        points = jtol.jtol(params, mode, d["h"], m0, d["static"][side], f=list(JTOL_AT_HZ.values()))
        curve["at"] = dict(zip(JTOL_AT_HZ, points["a_uipp"]))
        curve["at_by"] = dict(zip(JTOL_AT_HZ, points["by"]))
        r.detail["jtol"][mode] = curve
        g = "none" if curve["gain"] is None else f"{curve['gain']:.3f} Kpd"
        n.append(f"jitter tolerance, {mode}: {curve['at']['jtol_100mhz_uipp']:.3f} UIpp at 100 MHz, "
                 f"{curve['at']['jtol_1mhz_uipp']:.3f} UIpp at 1 MHz, {curve['a_uipp'][0]:.2f} UIpp at "
                 f"{curve['f'][0] / 1e3:.0f} kHz, {curve['a_uipp'][-1]:.3f} at {curve['f'][-1] / 1e6:.0f} MHz "
                 f"(2 M0 / |1 - H|: M0 {m0:+.4f} UI at {side * PPM:+.0f} ppm, static error {d['static'][side]:+.4f} UI; "
                 f"error amplitude {curve['eps']:.4f} UI set by the {curve['eps_by']}, the detector's describing-"
                 f"function gain there {g}; the loop node's swing at most {curve['vctl_mv'].max():.1f} mV of "
                 f"{jtol.VCTL_SWING_V * 1e3:.0f}; capped by " + ", ".join(sorted(set(curve["by"]))) + ")")
    r.figures["jtol_100mhz_uipp"] = r.detail["jtol"]["full"]["at"]["jtol_100mhz_uipp"]
    r.figures["jtol_1mhz_uipp"] = r.detail["jtol"]["full"]["at"]["jtol_1mhz_uipp"]

    # wake at full rate
    window = (e_l + budget.Q_1E12 * rj + wake.MARGIN_ROW_UI, e_r - budget.Q_1E12 * rj - wake.MARGIN_ROW_UI)
    code = r.detail["full"]["code"]
    w_long = wake.wake(params, "full", code, window, PPM, math.inf, phases=wake_phases, horizon=WAKE_HORIZON_US * 1e-6)
    w_short = wake.wake(params, "full", code, window, PPM, 0.0, phases=wake_phases, horizon=WAKE_HORIZON_US * 1e-6)
    r.figures["wake_us"] = w_long["wake_s"] * 1e6 if math.isfinite(w_long["wake_s"]) else WAKE_HORIZON_US
    r.detail["wake"] = {"long": w_long, "short": w_short, "window": window}
    n.append(f"wake window (margin at least {wake.MARGIN_ROW_UI} UI): {window[0]:+.4f} .. {window[1]:+.4f} UI")
    for tag, w in (("after a long idle (vlp at vref)", w_long), ("after a short idle (vlp held)", w_short)):
        txt = f"{w['wake_s'] * 1e6:.3f} us" if math.isfinite(w["wake_s"]) else f"not inside within {WAKE_HORIZON_US:g} us"
        rl = f"{w['relock_s'] * 1e6:.3f} us" if math.isfinite(w["relock_s"]) else "not settled"
        n.append(f"wake {tag}: {txt} over {w['runs']} runs (start phases x both offsets); worst from "
                 f"{w['worst']['e0']:+.3f} UI at {w['worst']['df'] / 1e6:+.3f} MHz; the loop within "
                 f"{wake.RELOCK_UI} UI of its settled phase after {rl}")
    if not math.isfinite(w_long["wake_s"]):
        n.append(f"wake_us is printed as the horizon, {WAKE_HORIZON_US:g} us: some run never entered the window")
    for name in FIGURES:
        if not math.isfinite(r.figures[name]):
            raise ModelError(f"{name} is not a number: {r.figures[name]!r}")
    return r


def spread(bandwidths):
    """max / min of the bandwidths given (the issue's spread over corners and modes)."""
    b = [float(x) for x in bandwidths]
    if not b or min(b) <= 0:
        raise ModelError("a spread needs positive bandwidths")
    return max(b) / min(b)
