"""term bench: termination calibration with term_cal's transistors, then term's differential
resistance at the code found (beryl.charac.termsearch holds the search and the measurement).

    python3 benches/term.py [--corner tt] [--seed N]       (signoff sets the corner and seed)

Prints on stdout only `rdiff_ohm = R` and `trim_code = N`; ngspice decks, raw files and logs, and a
summary (term_bench.log: trials, decisions, currents, the chord) stay in the run folder. Exits
non-zero with a message on any failure.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import termcal  # noqa: E402
from beryl.charac.termsearch import R_EXT, TermBench, need_cells  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="termination calibration and rdiff")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        ctx = Context("term", args.corner, args.seed)
        need_cells(ctx, ("term", "sa_comp", "bias"))
        bench = TermBench(ctx)
        try:
            code = bench.calibrate()
            rdiff = bench.rdiff(code)
        finally:
            (ctx.dir / "term_bench.log").write_text(
                f"term bench, corner {ctx.corner}, seed {ctx.seed}, R_ext {R_EXT} ohm\n" + "\n".join(bench.log) + "\n")
    except (BenchError, termcal.CalError) as error:
        print(f"term bench: {error}", file=sys.stderr)
        return 1
    print(f"rdiff_ohm = {rdiff:.4f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
