#!/usr/bin/env python3
"""The logic bench: the SystemVerilog logic (rtl/) in Icarus Verilog under cocotb, closed around the
link model's analog side (beryl.analog) at parameters from block simulations.

    python3 benches/logic.py [--jobs 2] [--stated] [--only NAME,NAME]     (signoff runs it with no arguments)

1. For tt, slow and fast: beryl.charac.measure(parts term, vco, loop): transistor block simulations of
   the schematic at that corner (under signoff too: the bench has no corner of its own and makes the
   three). With --stated, the stated sets tests/cases/logic_{tt,slow,fast}.json instead (no ngspice;
   the figures then say so).
2. beryl.logicsim: every case (beryl.logicsim.bench_cases) in one Icarus run, each self-checking and
   bounded by a count of clock cycles: cold start to locked data at tt, slow and fast; calibration that
   can't succeed (both ways); acquisition that can't succeed; loss of lock and re-acquisition; idle and
   wake; the PRBS checker against injected errors; the registers.

Prints `failures = N` and `cases = N`, and '#' lines: the parameter sets, each case's result and
figures (from the model: bits are the model's, counted by the RTL's checker). Exits 1 with a message
and no figure when the bench can't run (a tool missing, a block simulation failing, the RTL not
building).
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl import logicsim  # noqa: E402
from beryl.kit import ROOT as KROOT, BenchError  # noqa: E402
from beryl.model import params as P  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def folder():
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else KROOT / "build" / "bench" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def nominal_sets(out, stated, jobs, notes):
    sets = {}
    for corner in CORNERS:
        if stated:
            path = logicsim.CASES / f"logic_{corner}.json"
            P.load(path)
            notes.append(f"{corner}: stated set {path.relative_to(ROOT)}")
        else:
            from beryl.charac import measure
            ctx = logicsim.CornerContext(corner, out / "charac")
            start = time.monotonic()
            log = []
            params = measure(ctx, parts=("term", "vco", "loop"), jobs=jobs, log=log)
            params.extra = {"source": f"transistor block simulations (schematic) at {corner}, beryl.charac "
                                      f"via benches/logic.py, {time.strftime('%Y-%m-%d')}"}
            path = out / f"params_{corner}.json"
            P.save(params, path)
            (ctx.dir / "charac_log.txt").write_text("\n".join(log) + "\n")
            notes.append(f"{corner}: block simulations {time.monotonic() - start:.0f} s, set {path}")
        sets[corner] = path
    return sets


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic bench")
    ap.add_argument("--jobs", type=int, default=2, help="concurrent ngspice processes of the block simulations")
    ap.add_argument("--stated", action="store_true", help="the stated sets of tests/cases/, not block simulations")
    ap.add_argument("--only", help="comma-separated case names (while working)")
    args = ap.parse_args(argv)
    start = time.monotonic()
    notes = []
    out = folder()
    try:
        logicsim.need_tools()
        sets = nominal_sets(out, args.stated, args.jobs, notes)
        cases = logicsim.bench_cases(sets)
        if args.only:
            names = args.only.split(",")
            unknown = set(names) - {c["name"] for c in cases}
            if unknown:
                raise logicsim.LogicSimError(f"no such case: {', '.join(sorted(unknown))}")
            cases = [c for c in cases if c["name"] in names]
        sim_start = time.monotonic()
        results = logicsim.run(cases, out / "sim")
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
    print(f"# logic simulation {time.monotonic() - sim_start:.0f} s, whole bench {time.monotonic() - start:.0f} s; "
          f"source: the RTL in Icarus Verilog against the model{' (stated sets)' if args.stated else ''}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
