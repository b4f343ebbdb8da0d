#!/usr/bin/env python3
"""The detector bench: the Hogge detector's lock point with its pump, as transistors (beryl.mismatch.matching).

    python3 benches/detector.py [--corner tt] [--seed N]      (signoff sets the corner and the seed)

hogge_pd and cp (the full-rate bench's code) at 10 Gb/s PRBS5 data and 5 GHz bench clocks, the pump's output
held at vref: the operating points of beryl.charac.detector's deck (detector_nodesets), then one run a phase
of beryl.mismatch.matching.LOCK_PHASES (and, when the current has no rising zero among them, one more phase at a time
beyond the end where the zero lies, up to beryl.mismatch.matching.LOCK_EXTRA); the mean pump current over one PRBS5
period at each, and the phase where it rises through zero. Prints `lock_ui = X`, this netlist's own lock point (UI, on beryl.charac.detector's axis of the
clock's delay against the data; the seed's, under a seed), and '#' lines: what is printed and why, each
phase's mean current, the corner, seed and source. signoff repeats it on fixed mismatch seeds
(lock_offset_mismatch): its statistic is three sigma about the samples' mean, which the nominal lock point,
the same constant in every seed, does not change, so no nominal run is made. Exits 1 with a message and
no figure on any failure, a seed whose operating point is not found or whose current has no zero among
the phases included.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import common, detector  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402
from beryl.mismatch import matching  # noqa: E402

MODE = "full"


def balance(ctx, name):
    """(lock point in UI on charac's axis, the mean currents) of one context's detector and pump."""
    code = detector.PD_CODE[MODE]
    bits = matching.lock_bits()
    nodesets = detector.detector_nodesets(ctx, MODE, code, bits)
    ui = detector.MODES[MODE]["ui"]

    def means_of(phases, deck):
        detector.run_detector_deck(ctx, MODE, code, phases, deck, nodesets, bits)
        plots = common.plots(ctx.dir / f"{deck}.raw", len(phases))
        got = []
        for phase, plot in zip(phases, plots):
            a = (detector.PD_T0_UI + matching.LOCK_SETTLE_BITS + phase) * ui
            got.append(detector.window_mean(common.vector(plot, "time"), common.vector(plot, "i(vhold)"),
                                             a, a + matching.LOCK_PERIOD * ui))
        return got

    points = dict(zip(matching.LOCK_PHASES, means_of(matching.LOCK_PHASES, name)))
    # a zero outside the phases (a seed's offset): one phase further on its side at a time
    for extra in range(matching.LOCK_EXTRA):
        phases = sorted(points)
        more = matching.next_lock_phase(phases, [points[p] for p in phases])
        if more is None:
            break
        points[more] = means_of((more,), f"{name}_more{extra}")[0]
    phases = sorted(points)
    means = [points[p] for p in phases]
    return matching.lock_point(phases, means), phases, means


def run(ctx):
    lock, phases, means = balance(ctx, "detector")
    lines = [f"lock_ui = {lock:.6f}",
             f"# lock_ui: the lock point of this netlist ({'seed ' + str(ctx.seed) if ctx.seed else 'no mismatch'}) "
             "on charac's axis (the clock's delay against the data, UI), not less a nominal one: the row's "
             "statistic, three sigma about the samples' mean, is the same either way"]
    lines += [f"# phase {p:+.4f} UI: mean pump current {m * 1e6:+.4f} uA" for p, m in zip(phases, means)]
    lines.append(f"# corner {ctx.corner}, seed {ctx.seed}, pump code {detector.PD_CODE[MODE]}; {ctx.source()}")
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
