"""The link model's parameters at one corner, from block simulations at that corner (transistors, schematic).

    params = measure(ctx, jobs=2)                      # CornerParams with pulse and noise (beryl.model.params)
    params = measure(ctx, parts=("term", "vco", "loop"))   # what the logic bench needs
    params = measure(ctx, parts=BASE, modes=("full",), pd_phases=detector.PD_PHASES_LIGHT)   # fewer detector runs

Every figure here comes from ngspice runs of the IP's own blocks at ctx's corner (ctx.includes(): the
corner's model header and the cells netlist; under signoff $SIGNOFF_HEADER and $SIGNOFF_NETLIST). Bench
parts are bench sources: supplies, clocks, data, the transmitter, holding sources. Benches share no
results and write no cache: each call runs its decks again. With jobs > 1, independent decks run as
concurrent ngspice processes, each single-threaded (the .spiceinit sets num_threads=1).

Parts, each a module of beryl.charac with its decks and their reading:

term   beryl.charac.term: term_cal's replica and term at the 32 trim codes
vco    beryl.charac.vco: the centring search, the tuning curve and Kvco (beryl.charac.vcosearch), and f0
       at the DAC's ends and between
loop   beryl.charac.cp (the pump's currents), beryl.charac.lpf (the loop node's impedance),
       beryl.charac.tune (the coarse low-pass), beryl.charac.tuning (AC from vctl into the VCO's fine and
       coarse pins at the centring code the vco part found: the tuning paths) and beryl.charac.detector
       (hogge_pd and cp together, per mode)
pulse  beryl.charac.pulse: the pulse response from the transmitter to the sampler's input
noise  the VCO's noise (beryl.charac.vconoise.measure_noise: the pins' .noise, the tails' gains, their
       conversion gains near 2 f0 and their .noise, and the ring's seeded transient with sources at its
       output nodes and at its pairs' bases, the base resistance from the kit's model file; its module
       docstring has the decks).
"""

import math

from . import common
from .cp import cp_deck, cp_from_log
from .detector import (MODES, PD_CHUNKS, PD_CODE, PD_NEAR_SPAN, PD_PHASES, PD_PHASES_FIRST, detector_nodesets, detector_params,
                       detector_phases_needed, run_detector_chunk)
from .lpf import lpf_deck, lpf_from_log
from .pulse import measure_pulse
from .term import calibrated_code, measure_term
from .tune import tune_deck, tune_from_log
from .tuning import measure_paths
from .vco import measure_vco, vco_codes_early
from .vconoise import measure_noise
from ..kit import BenchError
from ..model.params import CornerParams, LoopParams

PARTS = ("term", "vco", "loop", "pulse", "noise")
BASE = ("term", "vco", "loop")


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
    at the phases run. Every mode simulated then runs the fine grid about its lock point
    (beryl.charac.detector.fine_phases), from which its kpd and lock_ui are taken.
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
    first = len(common.run_times(ctx))
    out = {}
    with common.pool(jobs) as pool:
        futures = {}

        def chain_term():
            term = common.timed(log, "term", measure_term, ctx)
            pulse = common.timed(log, "pulse", measure_pulse, ctx, calibrated_code(term)) if "pulse" in parts else None
            return term, pulse

        def chain_vco():
            vlog = []
            vco = common.timed(vlog, "vco", measure_vco, ctx, vlog, early)
            paths = (common.timed(vlog, "tuning paths", measure_paths, ctx, vco.centre_code, vlog)
                     if "loop" in parts else None)
            noise = common.timed(vlog, "noise", measure_noise, ctx, vco, PD_CODE["full"], vlog) if "noise" in parts else None
            log.extend(vlog)
            return vco, noise, paths

        if "vco" in parts or "noise" in parts or "loop" in parts:
            # the codes that need no result of the search run beside it, on a second process (none with one job:
            # measure_vco runs them itself); submitted first, so that the chain never waits on a task queued behind it
            early = pool.submit(common.timed, log, "vco codes", vco_codes_early, ctx) if jobs > 1 else None
            futures["vco"] = pool.submit(chain_vco)
        if "term" in parts or "pulse" in parts:
            futures["term"] = pool.submit(chain_term)
        if "loop" in parts:
            futures["cp"] = pool.submit(lambda: cp_from_log(common.timed(log, "cp", ctx.run, "charac_cp", cp_deck(ctx), 10)))
            futures["lpf"] = pool.submit(lambda: lpf_from_log(common.timed(log, "lpf", ctx.run, "charac_lpf", lpf_deck(ctx), 10)))
            futures["tune"] = pool.submit(lambda: tune_from_log(common.timed(log, "tune", ctx.run, "charac_tune", tune_deck(ctx), 10)))
            starts = {mode: pool.submit(common.timed, log, f"detector {mode} operating points", detector_nodesets, ctx, mode,
                                        PD_CODE[mode]) for mode in modes}
            for mode in modes:
                for i, chunk in enumerate(common.chunks(firsts[mode], PD_CHUNKS)):
                    # FIFO: the operating-point task of this mode was taken before this chunk, so waiting
                    # on it here can't hold up the pool for good
                    futures[("pd", mode, i)] = pool.submit(
                        lambda mode=mode, i=i, chunk=chunk: common.timed(log, f"detector {mode} chunk {i}", run_detector_chunk,
                                                                   ctx, mode, PD_CODE[mode], chunk, str(i),
                                                                   starts[mode].result()))
        try:
            results = {key: fut.result() for key, fut in futures.items()}
        finally:
            log.extend(common.cpu_lines(ctx, first))

    paths = None
    if "vco" in results:
        vco, noise, paths = results["vco"]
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
        points = {mode: {} for mode in modes}
        for key, value in results.items():
            if isinstance(key, tuple) and key[0] == "pd":
                points[key[1]].update(value)
        # the fine grid about each mode's lock point, and a reduced mode's phases of PD_PHASES that its figures
        # read (detector_phases_needed), the modes' decks side by side, until no mode needs another phase
        more = 0
        while need := {m: n for m in modes if (n := detector_phases_needed(points[m], grids[m], up[PD_CODE[m]]))}:
            for mode, phases in need.items():
                log.append(f"detector {mode}: the points run read phases {', '.join(f'{p:+.5f}' for p in phases)} too: run")
            with common.pool(jobs) as pool:
                futs = [(mode, pool.submit(common.timed, log, f"detector {mode} more {more}.{i}", run_detector_chunk, ctx, mode,
                                           PD_CODE[mode], chunk, f"more{more}_{i}", starts[mode].result()))
                        for mode, phases in need.items()
                        for i, chunk in enumerate(common.chunks(phases, max(1, jobs // len(need))))]
                for mode, fut in futs:
                    points[mode].update(fut.result())
            more += 1
        for mode in modes:
            points_mode = points[mode]
            if mode in reduced:
                skipped = [p for p in grids[mode] if p not in points_mode]
                log.append(f"detector {mode}: phases {', '.join(f'{p:+.3f}' for p in skipped) or 'none'} of the grid not "
                           f"run: inside the eye and beyond {PD_NEAR_SPAN} UI of the lock point, so no figure (kpd, lock_ui, "
                           "eye_ui) reads them (beryl.charac.detector.detector_phases_needed)")
            ph = sorted(points_mode)
            det = detector_params(ph, [points_mode[p][0] for p in ph], [points_mode[p][1] for p in ph], up[PD_CODE[mode]])
            det.icp_code = PD_CODE[mode]
            dets[mode] = det
            log.append(f"detector {mode} (pump code {PD_CODE[mode]}, Icp {up[PD_CODE[mode]] * 1e6:.2f} uA): "
                       "phase_UI mean_uA bits_wrong/checked up_duty dn_duty")
            log += [f"  {p:+.5f} {points_mode[p][0] * 1e6:+8.3f} {points_mode[p][1]:3d}/{points_mode[p][2]} "
                    f"{points_mode[p][3]:.3f} {points_mode[p][4]:.3f}" for p in ph]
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
                                 half=dets["half"], i_idle=idle, paths=paths)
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
