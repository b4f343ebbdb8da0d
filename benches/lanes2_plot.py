#!/usr/bin/env python3
"""Plot a two-lane slice run (beryl.lane.lanes2deck's closed loop): each lane's loop control voltage (vctl -
vref, its mean over one PRBS7 period) and each lane's data phase at its detector over 2.5 ns windows
(beryl.lane.phase.data_phase: the data's crossings after the detector clock's, UI), over the run.

    python3 benches/lanes2_plot.py RAW --run "TEXT" [--out docs/lanes2-tt.png]

RAW is the lanes2 bench's lanes2.raw (signoff's run folder, spec/lanes2/tt/). The title names the run
(--run, required: the raw file does not record it). A missing or garbled raw file, or one without a lane's
vectors, fails with its reason (exit 1).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.lane.lanes2deck import LANES, LOCK_NS, PPM, RX  # noqa: E402
from beryl.lane.phase import PhaseError, data_phase  # noqa: E402
from beryl.measure import raw  # noqa: E402

UI = 100e-12
WINDOW = 2.5e-9


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw")
    ap.add_argument("--run", required=True, help="the run that made the raw file, for the title")
    ap.add_argument("--out", default=str(ROOT / "docs" / "lanes2-tt.png"))
    args = ap.parse_args(argv)
    try:
        p = raw.last_plot(Path(args.raw), "transient")
        t = p["time"]
        lanes = {k: {n: p[f"v({RX[k]}.{n})"] for n in ("vctl", "vref", "ctp", "ctn", "pdi_p", "pdi_n")} for k in LANES}
    except (raw.RawError, KeyError) as error:
        print(f"lanes2_plot: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a, b) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    grid = np.arange(t[0], t[-1], 1e-12)
    n = int(round(127 * UI / 1e-12))
    for k, colour in zip(LANES, ("C0", "C1")):
        v = np.interp(grid, t, lanes[k]["vctl"] - lanes[k]["vref"])
        smooth = np.convolve(v, np.ones(n) / n, mode="valid")
        a.plot(grid[n // 2: n // 2 + smooth.size] * 1e9, smooth * 1e3, lw=1.2, color=colour,
               label=f"lane {k} ({PPM[k]:+.0f} ppm)")
        mid, ph = [], []
        start = 2.5e-9
        while start + WINDOW <= t[-1] + 1e-15:
            try:
                x, _ = data_phase(t, lanes[k]["ctp"], lanes[k]["ctn"], lanes[k]["pdi_p"], lanes[k]["pdi_n"], UI,
                                  start, start + WINDOW)
                mid.append((start + WINDOW / 2) * 1e9)
                ph.append(x)
            except PhaseError:
                pass
            start += WINDOW
        b.plot(mid, ph, "o-", ms=3, color=colour, label=f"lane {k}")
    for ax in (a, b):
        ax.axvline(LOCK_NS, color="0.6", lw=0.8, ls="--")
        ax.set_xlabel("time (ns)")
        ax.legend(fontsize=6)
    a.set_ylabel("vctl - vref, 127-bit mean (mV)")
    a.set_title("each lane's loop control voltage", fontsize=8)
    b.set_ylabel("data crossing after pdi's (UI)")
    b.set_title(f"each lane's data phase ({WINDOW * 1e9:g} ns windows)", fontsize=8)
    fig.suptitle(f"two-lane slice at tt, {args.run}\ntransistors, the drawn cells extracted (C), other blocks "
                 "schematic", fontsize=8)
    fig.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
