#!/usr/bin/env python3
"""The loop's own blocks against the stated loop: the pump, the loop node and tune simulated at tt, their
jitter transfer with the stated VCO and detector, judged against the stated set's own (beryl.charac.loopcheck
has the simulation, the judgement and its tolerances).

    python3 benches/loop_check.py [--corner tt] [--stated SET.json]    (make loop-check)

The model bench measures the whole loop (the VCO's search and lock point, the detector's characteristic in
both modes, the VCO's noise) at every corner, most of an hour each; the jitter-transfer rows read it. A
slip in one of the loop's passive blocks (signoff/lane.toml's planted fault lpf_resistor_long: the loop
node's resistor drawn twice as long) moves the jitter transfer through R, C, the pump's currents or tune's
low-pass alone, which three short decks measure in seconds.

The stated set (default the corner's own, tests/cases/lane_CORNER.json: beryl.model.params.stated_path, which
the model bench holds to its block simulations at that corner and the lane bench trains on) gives the VCO's
gains and centring code, the detector's gain and the tuning paths; this bench reads no other bench's run. Each block's figures and the two
loops' are printed. A block whose deck fails, a figure that can't be read, or a stated set that can't be
read fails with 'loop check failed: ' and the reason, as does a loop outside the tolerances (exit 1).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac.loopcheck import judge, simulate  # noqa: E402
from beryl.kit import BenchError, Context  # noqa: E402
from beryl.model import params as P  # noqa: E402

SAYS = "loop check failed"


def main(argv=None):
    ap = argparse.ArgumentParser(description="the loop's pump, node and tune against the stated loop")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stated", help="the stated parameter set (JSON, beryl.model.params; default the corner's, "
                                     "beryl.model.params.stated_path)")
    args = ap.parse_args(argv)
    try:
        stated = P.load(args.stated or P.stated_path(args.corner))
        ctx = Context("loop_check", args.corner)
        ok, lines = judge(stated, simulate(ctx))
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"{SAYS}: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"# {line}" for line in lines))
    if not ok:
        print(f"{SAYS}: " + "; ".join(lines[4:]), file=sys.stderr)
        return 1
    print(f"loop check passed at {ctx.corner} ({ctx.source()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
