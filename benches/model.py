#!/usr/bin/env python3
"""The model bench and the lane bench: one script, two benches of signoff/lane.toml.

    python3 benches/model.py [--corner tt] [--jobs 2]           the model bench
    python3 benches/model.py --lane [--corner tt] [--jobs 2]    the lane bench
    python3 benches/model.py --lane --half [--corner tt]        the half-speed lane bench (lane_half)

(signoff runs both at every corner with $SIGNOFF_* set.)

The model bench:
1. beryl.charac.corner.measure: term, vco, loop (cp, lpf, tune, and hogge_pd with cp in both modes), the pulse
   response of transmitter, channel, pads, term, ctle and the detector's input, and the VCO's noise, all
   as ngspice runs of the schematic at this corner (jobs concurrent single-threaded ngspice processes);
   on the nominal netlist, the stated set of the corner (tests/cases/lane_CORNER.json, which the lane bench
   trains on) held to them: the bench fails when a figure of the set moved (beryl.model.params.
   stated_differences).
2. beryl.model.evaluate: jitter transfer in both modes, static phase error, peak-distortion eye, random
   jitter, timing margin at 1e-12 with 300 ppm in both modes, wake time, the VCO's phase noise, and the
   jitter tolerance in both modes (beryl.model.jtol).
Prints exactly jtf_bw_full_mhz, jtf_peak_full_db, jtf_bw_half_mhz, jtf_peak_half_db, margin_ui, rj_rms_ui,
wake_us, vco_pn_1mhz_dbc (the free-running VCO's L(1 MHz), every part of its noise), margin_half_ui (the
5 Gb/s mode's margin), jtol_100mhz_uipp and jtol_1mhz_uipp (the full rate's jitter tolerance at 100 MHz and
1 MHz, UIpp; both modes' curves are in the '#' lines), fine_path_mhz (the fine tuning path's -3 dB frequency) and
kpd_span_ui (the width of the detector characteristic's bracket about its lock point that Kpd is the slope over,
the wider mode's) as 'name = number', and information lines starting with '#' (among them the random
jitter by part: the ring's output nodes (with its pairs' base noise) and tails (quasi-static and near 2 f0), the tails' two parts by
device group, the pins by block; and each block simulation's wall time). Writes params.json (the parameter set, for `python3 -m beryl.model`) and
model_summary.txt (the notes and the charac log) into the run folder.

The lane bench, at full rate, trains on the stated set of its corner and simulates the transistor lane:
1. No block simulation: the parameter set is the stated set tests/cases/lane_CORNER.json (the lane bench's
   own set of a named run at that corner, nominal netlist; the model bench holds it to its block
   simulations), under a seed too (the comment at SEED_DETECTOR says why).
2. The logic on the model (beryl.logic.logicsim.train: the real RTL in Icarus under cocotb, its analog side the
   stated parameter set, a cold start with the data 300 ppm fast): the trim, centring and pump
   codes it settles on.
3. The loop-filter voltages for those codes from the model's lock point: at DC the coarse state follows
   vctl - vref, so vctl - vref = u = (5 GHz - f_code(code)) / (Kvco_fine + Kvco_coarse); the lane holds
   tune's coarse node at the coarse map's voltage for u (beryl.lane.lanedeck.initial_conditions).
4. beryl.lane.lanebench.run: the whole lane as transistors at this corner with those codes and that start
   (open-loop runs, then the closed loop through pads and channel), the words compared with the bits
   sent, the energy, the eye at the CTLE's output; and the model's eye for the same bits
   (beryl.lane.lanebench.eye_agreement). Every transistor run holds the reference loop off (refoff = 1,
   rstref = 1): the closed loop starts at the logic's handover (en), after which the logic holds div40's
   CML rail off, so the energy is the lane's in LOCK and DATA (beryl.lane.lanedeck, item 9).
5. Where the transistor lane's recovered clock samples: the data's phase at the detector over the compared
   words, on the detector bench's axis (beryl.lane.lanebench.sampling_phase), against the model's sampling
   phase there (the detector's eye centre plus its lock point; no static error at 0 ppm).
Prints prbs_errors, bits_compared, eye_error_pct, energy_pj_bit, sampling_phase_ui and phase_error_ui (the
lane's sampling phase less the model's, UI; left out, with a '#' line saying so, when the lane holds no one
phase over the compared words, as a slipping loop does), and '#' information lines; writes params.json and
lane_summary.txt into the run folder.

The lane bench under sinusoidal jitter (--lane --sj-mhz F, lane_sj in sweeps/lane_sj.toml, outside CI) is the
lane bench at full rate with every edge of the transmitter moved by (A / 2) UI sin(2 pi F t), A = SJ_OF_JTOL of
the model's jitter tolerance at F (beryl.model.jtol on the stated set, at the logic's pump code), its phase
stated; it also fits the data's and the recovered clock's phase at F over the compared words
(beryl.lane.sjphase) against the model's H and 1 - H, prints sj_uipp, sj_clock_ui, sj_clock_model_ui,
sj_error_ui and sj_error_model_ui beside the PRBS7 figures, and draws lane_sj.png in its run folder.

The half-speed lane bench (--lane --half, lane_half in signoff/lane.toml) is the same at 5 Gb/s:
1. beryl.charac.corner.measure of term, vco, the loop with the detector in both modes (the half-rate one with
   2.5 GHz clocks and the half mode's pump code) and the pulse response.
2. beryl.logic.logicsim.train(..., half=True, ppm=300): the logic's half mode, its codes and its pump code.
3. The lock start as above (the VCO still locks at 5 GHz).
4. beryl.lane.lanebench.run(..., lane_mode="half"): the whole lane with half = 1 (ckhalf divides the detector's
   clock by 2), bits of 200 ps from the bench transmitter, words of 40 bits every 8 ns read from 16 ns.
Prints prbs_errors and bits_compared, and '#' information lines (the energy per bit among them); no eye
agreement (the model's pulse response is the 10 Gb/s one).

Any failure prints its reason on stderr, no figure, and exits 1.
"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import termcal  # noqa: E402
from beryl.charac.corner import BASE, measure  # noqa: E402
from beryl.charac.termsearch import R_EXT  # noqa: E402
from beryl.kit import LANE_NICE, MODEL_NICE, BenchError, Context, yield_to_the_lane  # noqa: E402
from beryl.lane import lanebench  # noqa: E402
from beryl.logic import logicsim  # noqa: E402
from beryl.model import params as P  # noqa: E402
from beryl.model import jtol  # noqa: E402
from beryl.model.evaluate import FIGURES, evaluate, jtf  # noqa: E402
from beryl.lane import sjphase  # noqa: E402

LANE_PARTS = BASE + ("pulse",)
# The lane bench at full rate runs no block simulation: its logic trains on the stated set of its corner,
# tests/cases/lane_CORNER.json (beryl.model.params.stated_path), the model bench's parameter set (its block
# simulations) of a named run at that corner on the nominal netlist (copied by `python3 benches/model.py --state-from RUN/params.json`,
# whose note names the run), and the model bench at that corner, which simulates every block the set holds,
# fails when its own figures and the set's part company (beryl.model.params.stated_differences: within a
# millionth), so the set cannot go stale unseen. The lane's own figures come from the transistor lane with the
# codes the logic finds; the set gives the logic's model (the termination's replica, the VCO's frequency at
# its codes, the pump's table: the codes; the loop's gains and the detector: the model loop's timing and lock
# detect) and the model's eye for eye_error_pct. Under a seed the same set: ngspice draws each instance's
# mismatch in the order of the deck, so a block deck under seed N is another sample than the whole lane's
# under seed N (seed 1 in the lane bench's run of 2026-12-22: its block decks put code 293 at 5001.8 MHz, the
# lane's own VCO ran at 5092.6 MHz there), and the lane's own open-loop runs then move the coarse node to
# where the seed's own VCO runs at 5 GHz, as its loop would after acquisition. The half-speed lane bench
# (lane_half, a sweep outside CI) simulates its blocks: no stated set holds a half-rate detector.
# The half-speed lane bench under a seed simulates no full-rate detector: this one, the lane bench's at tt
# (its stated set's loop.full), stated.
# The lane bench's transistor point under sinusoidal jitter (--sj-mhz, lane_sj in sweeps/lane_sj.toml): the
# amplitude a fraction of the model's jitter tolerance at that frequency (the "less 20 %"), and the
# sinusoid's phase at the first bit, stated so that the run is repeatable.
SJ_OF_JTOL = 0.8
SJ_PHASE_DEG = 0.0
SEED_DETECTOR = dict(kpd=0.8024, lock_ui=-0.0039, eye_ui=[-0.4375, 0.4375], icp_code=1, eye_centre_ui=0.0625)


def model_bench(ctx, jobs, start):
    log = []
    try:
        params = measure(ctx, jobs=jobs, log=log)
    finally:
        (ctx.dir / "model_summary.txt").write_text("\n".join(log) + "\n")
    # this run's parameter set, saved first, so that a run whose figures moved leaves the set to state again
    params.extra = {"source": f"block benches, {ctx.source()}, at {ctx.corner}, beryl.charac via "
                              f"benches/model.py, {time.strftime('%Y-%m-%d')}",
                    "charac_s": round(time.monotonic() - start, 1)}
    P.save(params, ctx.dir / "params.json")
    # the stated set of this corner, which the lane bench trains on, held to this bench's own block simulations
    # (under a seed, none: the set is the nominal netlist's)
    stated = P.stated_path(ctx.corner)
    if not ctx.seed:
        if not stated.is_file():
            raise BenchError(f"no stated set {stated} for the lane bench at {ctx.corner}")
        moved = P.stated_differences(params, P.load(stated))
        log.append(f"stated set {stated.name}: " + ("every figure it holds agrees with this bench's own"
                                                     if not moved else f"{len(moved)} figures moved"))
        if moved:
            (ctx.dir / "model_summary.txt").write_text("\n".join(log + moved) + "\n")
            raise BenchError(f"the stated set {stated} no longer matches the blocks at {ctx.corner} ({len(moved)} "
                             f"figures, first {moved[0]}): write it again with `python3 benches/model.py --state-from "
                             f"{ctx.dir / 'params.json'}` (this run's own block simulations)")
    result = evaluate(params)
    wall = time.monotonic() - start
    notes = result.notes + [f"wall time {wall:.0f} s (block simulations {params.extra['charac_s']:.0f} s), "
                            f"{jobs} ngspice at a time; run folder {ctx.dir}"]
    (ctx.dir / "model_summary.txt").write_text("\n".join(notes + ["", "block simulations:"] + log) + "\n")
    lines = [f"{name} = {result.figures[name]:.6g}" for name in FIGURES]
    lines += [f"# {line}" for line in notes]
    lines += [f"# {line.lstrip('# ')}" for line in log if line.startswith(("# time", "# cpu"))]
    return lines


def sj_point(params, f_hz, icp):
    """The sinusoidal jitter of the lane bench's transistor point (--sj-mhz): SJ_OF_JTOL of the model's
    jitter tolerance at f_hz at full rate (beryl.model.jtol, the stated set's loop at the pump code icp the
    logic chose), its phase SJ_PHASE_DEG at the first bit; and the jitter transfer H there."""
    r = evaluate(params)
    h, _, _ = jtf(params, "full", icp)
    c = r.detail["jtol"]["full"]
    a = jtol.jtol(params, "full", h, c["margin"], c["e_static"], f=[f_hz])["a_uipp"][0]
    return {"uipp": SJ_OF_JTOL * float(a), "hz": f_hz, "phase_deg": SJ_PHASE_DEG}, h, float(a)


def lane_bench(ctx, jobs, start, half=False, sj_mhz=None):
    lane_mode = "half" if half else "full"
    log = []
    # at half rate, the whole lane's power-up start first (beryl.lane.lanebench.start_check): a lane that can't start
    # fails here, before the block simulations (at full rate there are none to save: the stated set)
    if half:
        t_op = time.monotonic()
        lanebench.start_check(ctx, lane_mode)
        log.append(f"# time the whole lane's power-up start check (mid-range codes): {time.monotonic() - t_op:.1f} s")
    try:
        # the loop needs the full-rate detector in either mode; half adds the half-rate one. The lane reads kpd,
        # lock_ui and eye_ui of each (the logic's model, the lock start, the sampling phase) and no detector's
        # whole characteristic (which only the model's wake needs): whole=()
        # under a seed no pulse response: it gives only the model's eye for eye_error_pct, a row of the nominal
        # netlist alone (signoff's mismatch rows read prbs_errors and bits_compared)
        # and no detector (SEED_DETECTOR, stated)
        if not half:
            stated = P.stated_path(ctx.corner)
            if not stated.is_file():
                raise BenchError(f"no stated set {stated} for the lane bench at {ctx.corner}")
            params = P.load(stated)
            log.append(f"{f'under seed {ctx.seed}' if ctx.seed else 'nominal netlist'}: no block simulation; the "
                       f"stated set {stated.name} ({params.extra.get('note', 'no note')})")
        elif ctx.seed:
            params = measure(ctx, parts=BASE, jobs=jobs, log=log, modes=("half",), whole=(),
                             stated={"full": P.DetectorParams(**SEED_DETECTOR)})
        else:
            params = measure(ctx, parts=LANE_PARTS, jobs=jobs, log=log, modes=("full", "half") if half else ("full",),
                             whole=())
    finally:
        (ctx.dir / "lane_charac.txt").write_text("\n".join(log) + "\n")
    if not half:
        params.extra = {"source": f"stated set {P.stated_path(ctx.corner)} (no block simulation)"}
    else:
        params.extra = {"source": f"block benches, {ctx.source()}, at {ctx.corner}, beryl.charac via "
                                  f"benches/model.py --lane{' --half' if half else ''}, {time.strftime('%Y-%m-%d')}"}
    P.save(params, ctx.dir / "params.json")
    t_charac = time.monotonic() - start
    got = logicsim.train(ctx.dir / "params.json", ctx.dir / "logic", half=half, ppm=300.0)
    codes = dict(trim=int(got["trim"]), code=int(got["code"]), icp=int(got["icp"]), rext=R_EXT)
    vref = ctx.vdd / 2
    vlp, dv = lanebench.lock_start(params, codes["code"], vref)
    t_logic = time.monotonic() - start
    info = [f"codes the logic found on the model at {ctx.corner} (beryl.logic.logicsim.train, RTL under cocotb, data "
            f"+300 ppm, {lane_mode} mode): trim {codes['trim']}, centre {codes['code']}, pump {codes['icp']}; the model's best "
            f"trim {got.get('best_trim')}, centre {got.get('best_code')}; f_code {got.get('f_code_mhz')} MHz",
            f"loop-filter start from the model's lock point: vctl - vref = coarse state = {dv * 1e3:+.2f} mV, "
            f"{vlp:.4f} V in volts of vctl (vref = vdd/2 = {vref:.4f} V)"]
    sj, h_sj = None, None
    if sj_mhz is not None:
        sj, h_sj, a_model = sj_point(params, sj_mhz * 1e6, codes["icp"])
        info.append(f"sinusoidal jitter on the transmitter's edges: {sj['uipp']:.4f} UIpp at {sj_mhz:g} MHz, "
                    f"{SJ_OF_JTOL:.0%} of the model's jitter tolerance there ({a_model:.4f} UIpp at pump code "
                    f"{codes['icp']}), {sj['phase_deg']:g} deg at the first bit (stated)")
    before_lane = len(ctx.times())
    out = lanebench.run(ctx, codes, vlp, params.vco.kvco_coarse, lane_mode=lane_mode, sj=sj)
    info += out["info"]
    sj_got = None
    if sj is not None:
        sj_got = sjphase.against_model(out["sj"]["data"], out["sj"]["clock"], h_sj, sj["hz"], lanebench.UI)
        info.append(f"under that jitter: the recovered clock's phase {sj_got['clock_ui']:.4f} UI at "
                    f"{sj_got['clock_deg']:+.1f} deg from the data's (model H: {sj_got['model_clock_ui']:.4f} UI at "
                    f"{sj_got['model_clock_deg']:+.1f} deg); the sampling error {sj_got['error_ui']:.4f} UI (model "
                    f"|1 - H| x the data's {sj_got['data_ui']:.4f}: {sj_got['model_error_ui']:.4f} UI)")
        sjphase.plot(ctx.dir / "lane_sj.png", out["sj"], sj_got, sj["hz"], lanebench.UI,
                     f"The transistor lane at {ctx.corner} under sinusoidal jitter, {sj['uipp']:.3f} UIpp at "
                     f"{sj['hz'] / 1e6:g} MHz ({out['errors']} errors in {out['bits']} bits): phases at the detector "
                     f"against the model's H at pump code {codes['icp']}\n{ctx.source()}; the lane_sj bench "
                     f"(sweeps/lane_sj.toml), {time.strftime('%Y-%m-%d')}")
    cpu = [c for _, c, _ in ctx.times()]
    before = (f"{sum(cpu[:before_lane]):.0f} s before the transistor lane (its start check and the block simulations: "
              "lane_charac.txt has each run's)" if before_lane else "none before the transistor lane (the stated set)")
    info.append(f"ngspice CPU: {before}, {sum(cpu[before_lane:]):.0f} s in its {len(cpu) - before_lane} transistor "
                "lane runs")
    pct = None
    if not half and params.pulse is None:
        info.append(f"CTLE output eye: transistors {out['eye']['height'] * 1e3:.1f} mV over {out['eye']['bits']} bits; "
                    "no model eye under a seed (no pulse response run: eye_error_pct is the nominal netlist's row), so "
                    "eye_error_pct is not printed")
    elif not half:
        pct, model_h = lanebench.eye_agreement(params, out)
        info.append(f"CTLE output eye: model {model_h * 1e3:.1f} mV, transistors {out['eye']['height'] * 1e3:.1f} mV "
                    f"(the same {out['eye']['bits']} bits sent): {pct:.2f} % apart")
    phase_error = None
    if not half and ctx.seed:
        info.append("sampling phase: " + ("none held (above)" if out["sampling_phase"] is None else
                                          f"transistor lane {out['sampling_phase']:+.4f} UI on the detector bench's axis")
                    + "; no model sampling phase under a seed (its detector is stated, not simulated), so phase_error_ui is "
                    "not printed")
    elif not half:
        model_phase = lanebench.model_sampling_phase(params)
        if out["sampling_phase"] is None:
            phase_error = None
            info.append(f"sampling phase: the model's {model_phase:+.4f} UI; the transistor lane holds none (above), so "
                        "sampling_phase_ui and phase_error_ui are not printed")
        else:
            phase_error = lanebench.phase_difference(out["sampling_phase"], model_phase)
            info.append(f"sampling phase on the detector bench's axis: transistor lane {out['sampling_phase']:+.4f} UI, "
                        f"model {model_phase:+.4f} UI (the detector's eye centre {params.loop.full.eye_centre_ui:+.4f} plus "
                        f"its lock point {params.loop.full.lock_ui:+.4f}, no static error at 0 ppm): {phase_error:+.4f} UI apart")
    else:
        info.append(f"energy {out['energy'] * 1e12:.3f} pJ/bit at 5 Gb/s (vcc and vdd over the words compared; "
                    "information: no row)")
    wall = time.monotonic() - start
    info.append(f"wall time {wall:.0f} s: block simulations {t_charac:.0f} s, logic {t_logic - t_charac:.0f} s, "
                f"transistor lane {wall - t_logic:.0f} s; run folder {ctx.dir}")
    (ctx.dir / "lane_summary.txt").write_text("\n".join(info) + "\n")
    lines = [f"# {line}" for line in info]
    lines += [f"prbs_errors = {out['errors']}", f"bits_compared = {out['bits']}"]
    if sj_got is not None:
        lines += [f"sj_uipp = {sj['uipp']:.4f}", f"sj_clock_ui = {sj_got['clock_ui']:.5f}",
                  f"sj_clock_model_ui = {sj_got['model_clock_ui']:.5f}", f"sj_error_ui = {sj_got['error_ui']:.5f}",
                  f"sj_error_model_ui = {sj_got['model_error_ui']:.5f}"]
    if not half:
        lines += ([f"eye_error_pct = {pct:.3f}"] if pct is not None else []) + [f"energy_pj_bit = {out['energy'] * 1e12:.3f}"]
        if out["sampling_phase"] is not None:
            lines.append(f"sampling_phase_ui = {out['sampling_phase']:.4f}")
        if phase_error is not None:
            lines.append(f"phase_error_ui = {phase_error:.4f}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model bench, or with --lane the lane bench")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=2, help="concurrent ngspice processes (each one thread)")
    ap.add_argument("--lane", action="store_true", help="go on to the logic on the model and the transistor lane")
    ap.add_argument("--half", action="store_true", help="with --lane: the 5 Gb/s half-speed lane (lane_half)")
    ap.add_argument("--sj-mhz", type=float, help="with --lane (full rate): sinusoidal jitter at this frequency on the "
                    "transmitter, at SJ_OF_JTOL of the model's tolerance there (lane_sj)")
    ap.add_argument("--state-from", metavar="PARAMS_JSON",
                    help="write tests/cases/lane_CORNER.json, the stated set the lane bench trains on at that "
                         "corner, from a model bench run's params.json there (its block simulations), and stop")
    args = ap.parse_args(argv)
    if args.state_from:
        corner = P.load(args.state_from).corner
        P.state_from(args.state_from, P.stated_path(corner), purpose=f"benches/model.py --lane at {corner}")
        return 0
    if args.half and not args.lane:
        print("model: --half is the half-speed lane bench and needs --lane", file=sys.stderr)
        return 1
    if args.sj_mhz is not None and (not args.lane or args.half or not 0.1 <= args.sj_mhz <= 200):
        print("model: --sj-mhz needs --lane at full rate and a frequency of 0.1 to 200 MHz", file=sys.stderr)
        return 1
    # CPU priority (beryl.kit): the lane bench gives up LANE_NICE, the model bench MODEL_NICE; the model's chain
    # (search, lock point, noise decks, the ring's 23 ns transient last) at the lowest priority, BENCH_NICE,
    # was left at its third step at 65 minutes of CI's run at 48ade75 and would have ended that run last
    yield_to_the_lane(LANE_NICE if args.lane else MODEL_NICE)
    start = time.monotonic()
    name = ("lane_half" if args.half else ("lane_sj" if args.sj_mhz is not None else "lane")) if args.lane else "model"
    try:
        ctx = Context(name, args.corner)
        if args.lane:
            lines = lane_bench(ctx, args.jobs, start, half=args.half, sj_mhz=args.sj_mhz)
        else:
            lines = model_bench(ctx, args.jobs, start)
    except (BenchError, ValueError, logicsim.LogicSimError, termcal.CalError, KeyError) as error:
        # every reader's error (raw, eye, words, phase, freq, pda, params, model) is a ValueError
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
