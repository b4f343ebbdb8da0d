#!/usr/bin/env python3
"""The detector bench: the Hogge detector's lock point with its pump, as transistors (beryl.matching).

    python3 benches/detector.py [--corner tt] [--seed N]      (signoff sets the corner and the seed)

hogge_pd and cp (the full-rate bench's code) at 10 Gb/s PRBS5 data and 5 GHz bench clocks, the pump's output
held at vref: the operating points of beryl.charac's detector deck (detector_nodesets), then one run a phase
of beryl.matching.LOCK_PHASES; the mean pump current over one PRBS5 period at each, and the phase where it
rises through zero; under a seed the same on the nominal netlist (the header's _mismatch sections as the
nominal ones; one run, the same for every seed, which beryl.simcache keeps). Prints `lock_ui = X`, the
seed's lock point less the nominal one (UI; 0 without a seed): signoff's statistic takes the samples' mean
plus and minus three sigma against the row's limit, so the figure is the offset that mismatch gives, and
'#' lines: each phase's mean current, both lock points on beryl.charac's axis of the clock's delay
against the data. signoff repeats it on fixed mismatch seeds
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


def balance(ctx, name):
    """(lock point in UI on charac's axis, the mean currents) of one context's detector and pump."""
    code = charac.PD_CODE[MODE]
    bits = matching.lock_bits()
    nodesets = charac.detector_nodesets(ctx, MODE, code, bits)
    charac.run_detector_deck(ctx, MODE, code, matching.LOCK_PHASES, name, nodesets, bits)
    plots = charac._plots(ctx.dir / f"{name}.raw", len(matching.LOCK_PHASES))
    ui = charac.MODES[MODE]["ui"]
    means = []
    for phase, plot in zip(matching.LOCK_PHASES, plots):
        a = (charac.PD_T0_UI + matching.LOCK_SETTLE_BITS + phase) * ui
        means.append(charac._window_mean(charac._vector(plot, "time"), charac._vector(plot, "i(vhold)"),
                                         a, a + matching.LOCK_PERIOD * ui))
    return matching.lock_point(matching.LOCK_PHASES, means), means


def run(ctx):
    nominal = ctx.nominal_twin()
    lock, means = balance(ctx, "detector")
    lock0, _ = balance(nominal, "detector_nominal") if nominal is not ctx else (lock, means)
    lines = [f"lock_ui = {lock - lock0:.6f}"]
    lines += [f"# phase {p:+.4f} UI: mean pump current {m * 1e6:+.4f} uA" for p, m in zip(matching.LOCK_PHASES, means)]
    lines.append(f"# the lock point {lock:+.5f} UI on charac's axis, the nominal netlist's {lock0:+.5f} UI: "
                 f"{lock - lock0:+.5f} UI of offset")
    lines.append(f"# corner {ctx.corner}, seed {ctx.seed}, pump code {charac.PD_CODE[MODE]}; {ctx.source()}")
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
