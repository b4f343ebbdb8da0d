#!/usr/bin/env python3
"""The training trace at tt: the logic's cold start (beryl.logic.logicsim's case cold_start_tt, the RTL in
Icarus Verilog closed around the model) with the model's state recorded every 20 ns, plotted.

    python3 benches/logic_plot.py [--params FILE] [--out docs/training-tt.png]

FILE is a parameter set: by default the stated tt set (tests/cases/logic_tt.json); the logic bench
leaves the block simulations' set in build/bench/logic/params_tt.json. Panels against time: the trim
code, the centring code, en and lock detect (the logic's pins), the model's VCO frequency from 5 GHz
and its sampling phase from the eye centre (with the eye's edges). The title names the run. Fails
with a clear message when the case fails or leaves no trace.
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.logic import logicsim  # noqa: E402
from beryl.model.params import load  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=str(logicsim.CASES / "logic_tt.json"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "training-tt.png"))
    args = ap.parse_args(argv)
    folder = ROOT / "build" / "bench" / "logic_plot"
    trace_path = folder / "trace_tt.json"
    try:
        p = load(args.params)
        case = logicsim.case("cold_start_tt", "cold_start", args.params, ppm=300.0, seed=11, trace=str(trace_path))
        (result,) = logicsim.run([case], folder / "sim")
        if not result["passed"]:
            raise logicsim.LogicSimError(f"the case failed: {result['message']}")
        trace = json.loads(trace_path.read_text())
        cols = trace["columns"]
        rows = trace["rows"]
        if not rows:
            raise logicsim.LogicSimError("the trace is empty")
    except (ValueError, OSError, logicsim.LogicSimError) as error:
        print(f"logic_plot: {error}", file=sys.stderr)
        return 1
    col = {name: [r[i] for r in rows] for i, name in enumerate(cols)}
    t = [x * 1e6 for x in col["t_s"]]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(5, 1, figsize=(7.0, 7.0), dpi=100, sharex=True)
    a = axes[0]
    a.step(t, col["trim"], where="post", color="C0", lw=1)
    a.set_ylabel("trim")
    a = axes[1]
    a.step(t, col["code"], where="post", color="C1", lw=1)
    a.set_ylabel("centring code")
    a = axes[2]
    a.step(t, col["en"], where="post", color="C2", lw=1, label="en")
    a.step(t, [x * 0.9 for x in col["locked"]], where="post", color="C3", lw=1, label="lock detect (x 0.9)")
    a.set_ylabel("en, lock")
    a.set_ylim(-0.1, 1.1)
    a.legend(fontsize=6, loc="upper left")
    a = axes[3]
    a.plot(t, [(f - 5e9) / 1e6 if f > 0 else float("nan") for f in col["f_hz"]], color="C4", lw=0.8)
    a.set_ylabel("f_VCO - 5 GHz (MHz)")
    a.set_ylim(-700, 150)
    a = axes[4]
    a.plot(t, col["phase_ui"], ",", color="C5")
    lo, hi = p.loop.full.eye_ui
    for edge in (lo, hi):
        a.axhline(edge, color="0.5", lw=0.6, ls="--")
    a.axhline(p.loop.full.lock_ui, color="0.5", lw=0.6, ls=":")
    a.set_ylabel("phase from eye centre (UI)")
    a.set_xlabel("time from reset (us)")
    for a in axes:
        a.tick_params(labelsize=7)
        a.yaxis.label.set_size(7)
    source = p.extra.get("source") or f"stated set {Path(args.params).name}"
    fig.suptitle(f"logic cold start at tt (benches/logic_plot.py): the RTL in Icarus Verilog under cocotb against "
                 f"the model, data PRBS7 300 ppm fast\nmodel parameters: {source}", fontsize=7)
    fig.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
