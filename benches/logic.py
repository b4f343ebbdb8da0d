#!/usr/bin/env python3
"""The logic bench: the SystemVerilog logic (rtl/) in Icarus Verilog under cocotb, closed around the
link model's analog side (beryl.logic.analog) at parameters from block simulations.

    python3 benches/logic.py [--jobs 4] [--ngspice 3] [--stated] [--only NAME,NAME]
    (signoff runs it with no arguments)

1. For tt, slow and fast: beryl.charac.corner.measure(parts term, vco, loop): transistor block simulations of
   the schematic at that corner (under signoff too: the bench has no corner of its own and makes the
   three), the three corners at once. With --stated, the stated sets tests/cases/logic_{tt,slow,fast}.json
   instead (no ngspice; the figures then say so).
2. beryl.logic.logicsim: every case (beryl.logic.logicsim.bench_cases), each self-checking and bounded by a count of
   clock cycles: cold start to locked data at tt, slow and fast and in the 5 Gb/s mode at tt;
   calibration that can't succeed (both ways); acquisition that can't succeed; loss of lock and
   re-acquisition; idle and wake at tt, slow and fast (held to the specification's 2 us); a wake that
   can't lock (fallback to acquisition); the PRBS checker against injected errors; the registers; a
   centring code outside the DAC's range, refused by the registers and the model; the reference loop
   asked for while it powers up (held, then served; the loop off in data); a mode change during
   acquisition, refused with a flag, and taken in data. They
   run in Icarus runs of at most GROUP_CASES cases, the stated sets' cases at once and each corner's as
   soon as its set is there.
All of it shares one pool of --jobs processes (4), of which at most --ngspice (3) are ngspice, handed
out by PRIORITY: the block simulations before the cases, tt's first, so that tt's set (whose cases
are the most) is there early and its cases run beside slow's and fast's block simulations, and the
last corner's cases, each in a run of its own, end the bench.

What each corner's detector measurement holds (beryl.charac's detector deck, hogge_pd with cp). The model
(beryl.logic.analog) takes from a detector only kpd, lock_ui and eye_ui: the pump current is Icp kpd (phase -
lock_ui), linear, and bits are wrong outside eye_ui. The grid is benches/model.py's own, charac.PD_PHASES
(-0.5 .. +0.625 UI in steps of 0.125), full rate at every corner and the 5 Gb/s mode at tt (its one
case, cold_start_tt_half, runs there), of which it runs the phases that kpd, lock_ui and eye_ui read
(beryl.charac.corner.measure_parts with whole=(): eight of the ten at full rate, seven at half rate, topped up
where the lock point or the eye asks for more), so that the cases
run on the figures those benches measure; the bench simulates them itself (benches share no results). slow and fast have no half-speed detector (no
half-speed case runs there); the set's loop.half is none, and beryl.logic.analog refuses the 5 Gb/s mode on
such a set.

Prints `failures = N` and `cases = N`, and '#' lines: the parameter sets, each case's result and
figures (from the model: bits are the model's, counted by the RTL's checker), and the times. Exits 1
with a message and no figure when the bench can't run (a tool missing, a block simulation failing,
the RTL not building).
"""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.kit import ROOT as KROOT, BenchError, yield_to_the_lane  # noqa: E402
from beryl.logic import logicsim  # noqa: E402
from beryl.model import params as P  # noqa: E402

CORNERS = ("tt", "slow", "fast")
# who takes a free process first: tt's block simulations (its cases are the most and the longest),
# then its cases, then slow's and fast's, then the stated sets' cases
GROUP_CASES = 1          # cases per Icarus run
PRIORITY = {"tt": 0, "slow": 1, "fast": 1, "stated": 2, "tt_cases": 2, "slow_cases": 2, "fast_cases": 2}


def folder():
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else KROOT / "build" / "bench" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def measurement(corner):
    """(modes, pd_phases) of beryl.charac.corner.measure at a corner (see the header)."""
    from beryl.charac.detector import PD_PHASES
    if corner == "tt":
        return ("full", "half"), {"full": PD_PHASES, "half": PD_PHASES}
    return ("full",), {"full": PD_PHASES}


def measure_corner(corner, out, slots, jobs):
    """Block simulations at one corner; the set's file and a note. Its ngspice runs take the shared
    slots at the corner's priority (tt first: its cases are the most)."""
    from beryl.charac.corner import measure
    ctx = logicsim.CornerContext(corner, out / "charac", slots=slots, priority=PRIORITY[corner])
    start = time.monotonic()
    log = []
    modes, phases = measurement(corner)
    try:
        params = measure(ctx, parts=("term", "vco", "loop"), jobs=jobs, log=log, pd_phases=phases, modes=modes,
                         whole=())
    finally:
        (ctx.dir / "charac_log.txt").write_text("\n".join(log) + "\n")
    params.extra = dict(params.extra, source=f"block simulations, {ctx.source()}, at {corner}, beryl.charac "
                                            f"via benches/logic.py, {time.strftime('%Y-%m-%d')}")
    path = out / f"params_{corner}.json"
    P.save(params, path)
    return path, (f"{corner}: block simulations {time.monotonic() - start:.0f} s of wall time, ngspice running "
                  f"{ctx.busy:.0f} s in {ctx.runs} runs (detector modes {', '.join(modes)}), set {path}")


def plan(only=None):
    """The cases (beryl.logic.logicsim.bench_cases, with the stated sets standing in for the nominal ones) and
    which corner's nominal set each needs: {case name: corner or None}."""
    stand_in = {c: logicsim.CASES / f"logic_{c}.json" for c in CORNERS}
    cases = logicsim.bench_cases(stand_in)
    if only:
        names = only.split(",")
        unknown = set(names) - {c["name"] for c in cases}
        if unknown:
            raise logicsim.LogicSimError(f"no such case: {', '.join(sorted(unknown))}")
        cases = [c for c in cases if c["name"] in names]
    by_path = {str(path.resolve()): c for c, path in stand_in.items()}
    return cases, {case["name"]: by_path.get(case["params"]) for case in cases}


def run_group(name, cases, out, slots):
    """A corner's cases (name a corner, or 'stated') in Icarus runs of at most GROUP_CASES cases each,
    concurrently (each holding a slot), so that tt's many cases don't run one after another at the
    end; the results in the cases' order, and a note of each run's wall time (a list)."""
    priority = PRIORITY[f"{name}_cases" if name in CORNERS else "stated"]
    n = -(-len(cases) // GROUP_CASES)
    parts = [cases[i::n] for i in range(n)]

    def one(i, part):
        with slots.take(priority, "icarus"):
            start = time.monotonic()
            results = logicsim.run(part, out / f"sim_{name}_{i}")
            return results, (f"logic simulation, {name} cases ({', '.join(c['name'] for c in part)}): "
                             f"{time.monotonic() - start:.0f} s of wall time")

    with ThreadPoolExecutor(max_workers=n) as pool:
        done = [f.result() for f in [pool.submit(one, i, part) for i, part in enumerate(parts)]]
    found = {r["name"]: r for results, _ in done for r in results}
    return [found[c["name"]] for c in cases], [note for _, note in done]


def run_all(out, stated, jobs, ngspice, only, notes):
    """Block simulations and cases, at most `jobs` processes at a time (ngspice and Icarus), of which at
    most `ngspice` ngspice; the results in the cases' order."""
    cases, corner_of = plan(only)
    slots = logicsim.Slots(jobs, {"ngspice": ngspice})
    group = {name: [c for c in cases if corner_of[c["name"]] == name] for name in (None, *CORNERS)}
    if stated:
        for c in CORNERS:
            notes.append(f"{c}: stated set {(logicsim.CASES / f'logic_{c}.json').relative_to(ROOT)}")

    def corner_job(corner):
        path, note = measure_corner(corner, out, slots, ngspice)
        for case in group[corner]:
            case["params"] = str(path.resolve())
        results, sim_notes = run_group(corner, group[corner], out, slots)
        return results, [note, *sim_notes]

    def group_job(name):
        return run_group(name or "stated", group[name], out, slots)

    futures = []
    with ThreadPoolExecutor(max_workers=1 + len(CORNERS)) as pool:
        for name in (None, *CORNERS):
            if group[name]:
                futures.append(pool.submit(corner_job if name and not stated else group_job, name))
        found = {}
        for fut in futures:
            results, lines = fut.result()
            notes.extend(lines)
            found.update({r["name"]: r for r in results})
    missing = [c["name"] for c in cases if c["name"] not in found]
    if missing:
        raise logicsim.LogicSimError(f"no result for {', '.join(missing)}")
    return [found[c["name"]] for c in cases]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic bench")
    ap.add_argument("--jobs", type=int, default=4, help="concurrent processes, ngspice and Icarus together")
    ap.add_argument("--ngspice", type=int, default=3, help="of which ngspice at most")
    ap.add_argument("--stated", action="store_true", help="the stated sets of tests/cases/, not block simulations")
    ap.add_argument("--only", help="comma-separated case names (while working)")
    args = ap.parse_args(argv)
    yield_to_the_lane()
    start = time.monotonic()
    notes = []
    out = folder()
    try:
        if args.jobs < 1 or not 1 <= args.ngspice <= args.jobs:
            raise logicsim.LogicSimError(f"--jobs {args.jobs} --ngspice {args.ngspice}: need 1 <= ngspice <= jobs")
        logicsim.need_tools()
        results = run_all(out, args.stated, args.jobs, args.ngspice, args.only, notes)
        failures, count = logicsim.summary(results)
    except (BenchError, ValueError, logicsim.LogicSimError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    for line in notes:
        print(f"# {line}")
    for r in results:
        status = "pass" if r["passed"] else f"FAIL: {r['message']}"
        print(f"# {r['name']}: {status}")
        if r.get("figures"):
            print(f"#   {json.dumps(r['figures'])}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# whole bench {time.monotonic() - start:.0f} s of wall time, {used.ru_utime + used.ru_stime:.0f} s of CPU in "
          f"its child processes (ngspice, Icarus), at most {args.jobs} at a time ({args.ngspice} ngspice); source: "
          f"the RTL in Icarus Verilog "
          f"against the model{' (stated sets)' if args.stated else ''}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
