#!/usr/bin/env python3
"""The two-lane slice's bench (signoff/lanes2.toml, bench lanes2): two receiver lanes sharing one reference
loop (circuits/lanes2.spice), trained by the two-lane logic (rtl/beryl_logic2.sv) on the model, then the
whole slice as transistors with those codes.

    python3 benches/lanes2.py [--corner tt] [--jobs 2]

1. No block simulation: the parameter set is the stated set of the corner, tests/cases/lane_CORNER.json,
   the lane bench's (the model bench holds it to its own block simulations at that corner; the set's
   term, vco and loop are what this bench measured itself until then, the same to every digit at tt in
   the runs of 2026-12-22), written to params.json.
2. The two-lane logic on the model (beryl.logic.logicsim with top beryl_logic2: the RTL in Icarus under cocotb
   around beryl.logic.analog2.Slice, both lanes at this parameter set, lane a's data 300 ppm fast and lane b's
   300 ppm slow): its four cases (beryl.logic.logiccases2: slice_cold, slice_one_fails, slice_reacquire,
   slice_both_ask), each
   in its own Icarus run, at once. slice_cold's codes for each lane go to the transistor slice, which starts
   when slice_cold has ended; the other cases run on beside it.
3. Each lane's coarse start from the model's lock point at its centring code (beryl.lane.lanebench.lock_start).
4. beryl.lane.lanes2deck.run: the transistor slice (each lane's open-loop runs, then the closed loop with lane
   a's transmitter at +300 ppm and lane b's at -300 ppm and a quarter UI late), both lanes' words compared,
   the slice's energy per bit over 2 x 10 Gb/s.
Prints logic_failures and logic_cases (the two-lane logic's cases) once every case and the transistor
slice have ended (or the slice has failed), then prbs_errors (both lanes' errors summed), bits_compared_min (the lane that compared fewer),
energy_pj_bit, and '#' information lines; writes params.json, lanes2_summary.txt and the logic's run folders
(logic/CASE/) into the run folder.

Any failure prints its reason on stderr and exits 1, with no figure after it (the logic's, printed before a
failure of the transistor slice is raised, stand).
"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import termcal  # noqa: E402
from beryl.charac.termsearch import R_EXT  # noqa: E402
from beryl.kit import BENCH_NICE, BenchError, Context, yield_to_the_lane  # noqa: E402
from beryl.lane import lanebench, lanes2deck  # noqa: E402
from beryl.logic import logicsim  # noqa: E402
from beryl.model import params as P  # noqa: E402

LANES = lanes2deck.LANES


def bench(ctx, jobs, start, emit):
    """The bench; emit(lines) prints its figures at its end (the logic cases but the cold start run beside
    the transistor slice)."""
    # the stated set of the corner (beryl.model.params.stated_path), as the lane bench: no block simulation
    stated = P.stated_path(ctx.corner)
    if not stated.is_file():
        raise BenchError(f"no stated set {stated} for the two-lane slice at {ctx.corner}")
    params = P.load(stated)
    (ctx.dir / "lanes2_charac.txt").write_text(f"no block simulation: the stated set {stated.name} "
                                               f"({params.extra.get('note', 'no note')})\n")
    params.extra = {"source": f"stated set {stated} (no block simulation)"}
    P.save(params, ctx.dir / "params.json")
    t_charac = time.monotonic() - start
    cases = logicsim.slice_cases(ctx.dir / "params.json")
    # each case in its own Icarus run, all at once; the transistor slice needs only the cold start's codes,
    # so it starts as soon as that case has ended, and the other cases (the longest, slice_reacquire and
    # slice_both_ask, simulate 1.1 ms and more of the model against the cold start's 0.7 ms) go on beside
    # it: their figures are printed with the slice's, at the end
    pool = ThreadPoolExecutor(max_workers=len(cases))
    # the cases the slice does not wait for run at BENCH_NICE (beryl.kit): on Linux a thread's nice value is
    # its own, and the Icarus process it starts takes it, so the cold start and the transistor slice keep the
    # top priority (the slice is CI's longest chain)
    runs = [pool.submit(logicsim.run if k == 0 else side_case, [c], ctx.dir / "logic" / c["name"], logicsim.TOP2)
            for k, c in enumerate(cases)]
    try:
        cold_results = runs[0].result()
    except BaseException:
        pool.shutdown(wait=True)
        raise
    cold = cold_results[0]
    t_logic = time.monotonic() - start
    info = [case_line(cold), f"block simulations {t_charac:.0f} s, the cold start's logic case "
                             f"{t_logic - t_charac:.0f} s"]
    (ctx.dir / "lanes2_summary.txt").write_text("\n".join(info) + "\n")
    if not cold["passed"]:
        pool.shutdown(wait=True)
        raise logicsim.LogicSimError(f"the two-lane logic did not bring both lanes up: {cold['message']}")
    fig = cold["figures"]
    codes = {k: dict(trim=int(fig[f"trim_{k}"]), code=int(fig[f"code_{k}"]), icp=int(fig[f"icp_{k}"]), rext=R_EXT)
             for k in LANES}
    vref = ctx.vdd / 2
    vlp = {}
    for k in LANES:
        vlp[k], dv = lanebench.lock_start(params, codes[k]["code"], vref)
        info.append(f"lane {k}: codes from the two-lane logic on the model (slice_cold, data "
                    f"{'+300' if k == 'a' else '-300'} ppm): trim {codes[k]['trim']}, centre {codes[k]['code']}, "
                    f"pump {codes[k]['icp']}; coarse start {vlp[k]:.4f} V ({dv * 1e3:+.2f} mV from vref)")
    (ctx.dir / "lanes2_summary.txt").write_text("\n".join(info) + "\n")
    # the logic's figures are printed whether or not the transistor slice ends (as they were when the cases
    # ran before it): a failure of the slice is raised after them
    try:
        out, slice_error = lanes2deck.run(ctx, codes, vlp, params.vco.kvco_coarse), None
    except (BenchError, ValueError, KeyError) as error:
        out, slice_error = None, error
    finally:
        pool.shutdown(wait=True)
    results = [r for run in runs for r in run.result()]
    failures, n = logicsim.summary(results)
    info += [case_line(r) for r in results[1:]]
    emit([f"# {line}" for line in info] + [f"logic_failures = {failures}", f"logic_cases = {n}"])
    if slice_error is not None:
        raise slice_error
    info += out["info"]
    wall = time.monotonic() - start
    info.append(f"wall time {wall:.0f} s: block simulations {t_charac:.0f} s, the cold start's logic case "
                f"{t_logic - t_charac:.0f} s, transistor slice {wall - t_logic:.0f} s (the other logic cases "
                f"beside it); run folder {ctx.dir}")
    (ctx.dir / "lanes2_summary.txt").write_text("\n".join(info) + "\n")
    emit([f"# {line}" for line in out["info"] + info[-1:]]
         + [f"prbs_errors = {out['errors']}", f"bits_compared_min = {out['bits_min']}",
            f"energy_pj_bit = {out['energy'] * 1e12:.3f}"])


def side_case(cases, folder, top):
    """logicsim.run at BENCH_NICE, in this thread and the simulator it starts (see bench)."""
    yield_to_the_lane(BENCH_NICE)
    return logicsim.run(cases, folder, top)


def case_line(r):
    """One logic case's line of the summary."""
    return (f"logic case {r['name']}: {'passed' if r['passed'] else 'FAILED: ' + r['message']} "
            f"({r.get('sim_us', '?')} us simulated; the loop served {r.get('figures', {}).get('served', '?')})")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the two-lane slice's bench")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=2, help="concurrent ngspice processes (each one thread)")
    args = ap.parse_args(argv)
    start = time.monotonic()
    def emit(lines):
        print("\n".join(lines), flush=True)

    try:
        ctx = Context("lanes2", args.corner)
        bench(ctx, args.jobs, start, emit)
    except (BenchError, ValueError, logicsim.LogicSimError, termcal.CalError, KeyError) as error:
        print(f"lanes2: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
