#!/usr/bin/env python3
"""Plot the mismatch benches' seeds of one signoff run: the detector's lock point, the clock's I-to-Q error and
cki's duty-cycle error (each seed's own figure), one histogram each, with the samples' mean and three sigma.

    python3 benches/mismatch_plot.py RUN_SPEC_FOLDER --run "TEXT" [--out docs/mismatch-tt.png]

RUN_SPEC_FOLDER is a signoff run's spec folder (build/signoff/lane/spec), whose detector/tt_sample_N and
clock/tt_sample_N hold each seed's command.log; the figures are those the benches printed. --run names
the run in the title (the folder does not record it). A folder with no seeds, or a log without its
figure, fails with a message.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = (("detector", "lock_ui", "lock point on the detector bench's axis, UI"),
           ("clock", "quadrature_deg", "I-to-Q error, deg"),
           ("clock", "duty_skew_ui", "cki's duty-cycle error, UI"))


def seeds(folder, bench, name):
    """The figure of each seed's command.log under folder/bench/tt_sample_N, by seed; a log without it raises."""
    values = {}
    for log in sorted(Path(folder, bench).glob("tt_sample_*/command.log")):
        m = re.search(rf"^{name} = (\S+)$", log.read_text(), re.M)
        if not m:
            raise ValueError(f"{log}: no {name}")
        values[int(log.parent.name.rsplit("_", 1)[1])] = float(m[1])
    if len(values) < 2:
        raise ValueError(f"{folder}/{bench}: {len(values)} seeds with {name}, at least 2 are needed")
    return values


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--run", required=True)
    ap.add_argument("--out", default="docs/mismatch-tt.png")
    args = ap.parse_args(argv)
    try:
        got = [(bench, name, label, seeds(args.folder, bench, name)) for bench, name, label in FIGURES]
    except (OSError, ValueError) as error:
        print(f"mismatch_plot: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(10.5, 3.2))
    for ax, (bench, name, label, values) in zip(axes, got):
        v = list(values.values())
        mean, s3 = statistics.fmean(v), 3 * statistics.stdev(v)
        ax.hist(v, bins=10, color="C0", alpha=0.8)
        for x, style in ((mean, "-"), (mean - s3, "--"), (mean + s3, "--")):
            ax.axvline(x, color="C3", ls=style, lw=0.9)
        ax.set_title(f"{bench}.{name}: 3 sigma {s3:.3g} ({len(v)} seeds)", fontsize=8)
        ax.set_xlabel(label, fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("seeds", fontsize=8)
    fig.suptitle(f"Mismatch at tt, transistors (cml_latch and cml_xor extracted in the detector bench; vco, tune and clkbuf in the clock bench): {args.run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out, dpi=110)
    print(f"mismatch_plot: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
