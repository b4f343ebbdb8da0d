#!/usr/bin/env python3
"""The model bench: the link model on parameters measured at this corner from transistor block benches.

    python3 benches/model.py [--corner tt] [--jobs 2]          (signoff runs it with $SIGNOFF_* set)

1. beryl.charac.measure: term, vco, loop (cp, lpf, tune, and hogge_pd with cp in both modes), the pulse
   response of transmitter, channel, pads, term, ctle and the detector's input, and the VCO's noise, all
   as ngspice runs of the schematic at this corner (jobs concurrent single-threaded ngspice processes).
2. beryl.model.evaluate: jitter transfer in both modes, static phase error, peak-distortion eye, random
   jitter, timing margin at 1e-12 with 300 ppm, wake time.

Prints exactly jtf_bw_full_mhz, jtf_peak_full_db, jtf_bw_half_mhz, jtf_peak_half_db, margin_ui, rj_rms_ui
and wake_us as 'name = number', and information lines starting with '#'. Writes params.json (the
parameter set, for `python3 -m beryl.model`) and model_summary.txt (the notes and the charac log) into
the run folder. Any failure prints its reason on stderr, no figure, and exits 1.
"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import measure  # noqa: E402
from beryl.kit import BenchError, Context  # noqa: E402
from beryl.model import params as P  # noqa: E402
from beryl.model.evaluate import FIGURES, evaluate  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model bench")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=2, help="concurrent ngspice processes (each one thread)")
    args = ap.parse_args(argv)
    start = time.monotonic()
    log = []
    try:
        ctx = Context("model", args.corner)
        params = measure(ctx, jobs=args.jobs, log=log)
        params.extra = {"source": f"transistor block benches (schematic) at {ctx.corner}, beryl.charac via "
                                  f"benches/model.py, {time.strftime('%Y-%m-%d')}",
                        "charac_s": round(time.monotonic() - start, 1)}
        P.save(params, ctx.dir / "params.json")
        result = evaluate(params)
    except (BenchError, ValueError) as error:
        if log:
            try:
                (ctx.dir / "model_summary.txt").write_text("\n".join(log) + f"\nFAILED: {error}\n")
            except (NameError, OSError):
                pass
        print(f"model: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    notes = result.notes + [f"wall time {wall:.0f} s (block simulations {params.extra['charac_s']:.0f} s), "
                            f"{args.jobs} ngspice at a time; run folder {ctx.dir}"]
    (ctx.dir / "model_summary.txt").write_text("\n".join(notes + ["", "block simulations:"] + log) + "\n")
    lines = [f"{name} = {result.figures[name]:.6g}" for name in FIGURES]
    lines += [f"# {line}" for line in notes]
    lines += [f"# {line.lstrip('# ')}" for line in log if line.startswith("# time")]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
