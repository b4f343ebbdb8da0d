#!/usr/bin/env python3
"""Plot a lane run: the loop's control voltage (vctl - vref, what the tuning sees) over the run, and the
eye at the CTLE output over the compared window, folded at the bit period.

    python3 benches/lane_plot.py [RAW] --source extracted|schematic [--corner tt] [--out docs/lane-tt.png]

RAW defaults to build/signoff/lane-CORNER/spec/lane/CORNER/lane.raw, which `make lane` (signoff sim of the
lane bench) leaves. The figure's title names the run and what was simulated, which the raw file does not
record, so --source is required: "extracted" for a run under signoff, `make lane` among them (the drawn
blocks as their capacitance extraction, the others as schematics), "schematic" for `python3 benches/model.py
--lane` by hand (every block from circuits/; it leaves build/bench/lane/CORNER/lane.raw). Fails with a
clear message on a missing or garbled raw file.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.lane.lanedeck import LOCK_NS  # noqa: E402
from beryl.measure import raw  # noqa: E402

UI = 100e-12
SOURCES = {"extracted": "transistors, vco, tune, ctle, cml_latch, cml_xor and clkbuf extracted (C), other blocks schematic",
           "schematic": "transistors, every block schematic"}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw", nargs="?")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out")
    ap.add_argument("--source", required=True, choices=sorted(SOURCES),
                    help="what the run simulated: extracted (under signoff, make lane) or schematic (benches/model.py by hand)")
    ap.add_argument("--from-ns", type=float, default=LOCK_NS, help="start of the eye window (the lane's LOCK_NS)")
    args = ap.parse_args(argv)
    path = Path(args.raw) if args.raw else ROOT / "build" / "signoff" / f"lane-{args.corner}" / "spec" / "lane" / args.corner / "lane.raw"
    out = Path(args.out) if args.out else ROOT / "docs" / f"lane-{args.corner}.png"
    try:
        p = raw.last_plot(path, "transient")
        t = p["time"]
        vctl = p["v(xlane.xrx.vctl)"] - p["v(xlane.xrx.vref)"]
        ctle = p["v(xlane.xrx.ctp)"] - p["v(xlane.xrx.ctn)"]
    except (raw.RawError, KeyError) as error:
        print(f"lane_plot: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a, b) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    # vctl averaged over one PRBS7 period (12.7 ns) shows the loop's slow motion under its ripple
    grid = np.arange(t[0], t[-1], 1e-12)
    v = np.interp(grid, t, vctl)
    n = int(round(127 * UI / 1e-12))
    smooth = np.convolve(v, np.ones(n) / n, mode="valid")
    a.plot(grid * 1e9, v * 1e3, lw=0.3, color="0.7", label="vctl - vref")
    a.plot(grid[n // 2: n // 2 + smooth.size] * 1e9, smooth * 1e3, lw=1.2, color="C0", label="mean over 127 bits")
    a.set_xlabel("time (ns)")
    a.set_ylabel("vctl - vref (mV)")
    a.set_title("loop control voltage", fontsize=8)
    a.legend(fontsize=6)
    # eye: fold the CTLE output at two UI (the half-rate clock period) from the window start
    w = t >= args.from_ns * 1e-9
    phase = ((t[w] - t[w][0]) % (2 * UI)) / UI
    b.plot(phase, ctle[w] * 1e3, ",", color="C0", alpha=0.5)
    b.set_xlabel("time mod 2 UI (UI)")
    b.set_ylabel("CTLE output, differential (mV)")
    b.set_title(f"CTLE output from {args.from_ns:g} ns", fontsize=8)
    fig.suptitle(f"lane at {args.corner}, benches/model.py --lane ({path.name})\n{SOURCES[args.source]}", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
