"""term bench: termination calibration with term_cal's transistors, then term's differential
resistance at the code found (beryl.charac.termsearch holds the search and the measurement).

    python3 benches/term.py [--corner tt] [--seed N] [--surroundings bias]   (signoff sets the corner and seed)

--surroundings names leaf blocks that the bench takes as schematics from circuits/ rather than from
signoff's netlist (signoff/loop.toml: the bias around the drawn term and sa_comp, whose row is on the drawn
cells alone), as benches/vco.py's does.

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
    ap.add_argument("--surroundings", default="",
                    help="leaf blocks taken from circuits/ around the blocks under test (signoff/loop.toml: bias)")
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        around = [n for n in args.surroundings.split(",") if n]
        ctx = Context("term", args.corner, args.seed, surroundings=around)
        need_cells(ctx, tuple(n for n in ("term", "sa_comp", "bias") if n not in around))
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
