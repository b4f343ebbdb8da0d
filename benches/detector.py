#!/usr/bin/env python3
"""The detector bench: the Hogge detector's lock point with its pump, as transistors (beryl.matching).

    python3 benches/detector.py [--corner tt] [--seed N]      (signoff sets the corner and the seed)

hogge_pd and cp (the full-rate bench's code) at 10 Gb/s PRBS5 data and 5 GHz bench clocks, the pump's output
held at vref: the operating points of beryl.charac's detector deck (detector_nodesets), then one run a phase
of beryl.matching.LOCK_PHASES; the mean pump current over one PRBS5 period at each, and the phase where it
rises through zero. Prints `lock_ui = X` (UI, on beryl.charac's axis of the clock's delay against the
data), and '#' lines: each phase's mean current and the slope. signoff repeats it on fixed mismatch seeds
(lock_offset_mismatch: three sigma about the mean). Exits 1 with a message and no figure on any failure,
a seed whose operating point is not found or whose current has no zero among the phases included.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl import charac, matching  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402

MODE = "full"


def run(ctx):
    code = charac.PD_CODE[MODE]
    bits = matching.lock_bits()
    nodesets = charac.detector_nodesets(ctx, MODE, code, bits)
    name = "detector"
    ctx.run(name, charac.detector_deck(ctx, MODE, code, matching.LOCK_PHASES, name, nodesets, bits), minutes=20)
    plots = charac._plots(ctx.dir / f"{name}.raw", len(matching.LOCK_PHASES))
    ui = charac.MODES[MODE]["ui"]
    means = []
    for phase, plot in zip(matching.LOCK_PHASES, plots):
        a = (charac.PD_T0_UI + matching.LOCK_SETTLE_BITS + phase) * ui
        means.append(charac._window_mean(charac._vector(plot, "time"), charac._vector(plot, "i(vhold)"),
                                         a, a + matching.LOCK_PERIOD * ui))
    lock = matching.lock_point(matching.LOCK_PHASES, means)
    lines = [f"lock_ui = {lock:.6f}"]
    lines += [f"# phase {p:+.4f} UI: mean pump current {m * 1e6:+.4f} uA" for p, m in zip(matching.LOCK_PHASES, means)]
    lines.append(f"# corner {ctx.corner}, seed {ctx.seed}, pump code {code}; {ctx.source()}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="the detector's lock point with its pump")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        lines = run(Context("detector", args.corner, args.seed))
    except (BenchError, ValueError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
