"""The model's plots for docs/: jitter transfer at the three corners in both modes, the bathtub at each
corner, the free-running VCO's phase noise at each corner with its parts, and the jitter tolerance at the
three corners in both modes (with --tables, the datasheet's JTOL and spread-spectrum tables as markdown on
stdout).

    python3 -m beryl.model.plots [--params DIR] [--out docs]

reads DIR/{tt,slow,fast}/params.json (default build/bench/model: the model bench's run folders, each
written by benches/model.py from transistor block simulations at its corner; under signoff
build/signoff/lane/spec/model/CORNER) and writes docs/model-jtf.png, docs/model-bathtub-CORNER.png,
docs/model-phase-noise.png and docs/model-jtol.png. Each figure's title names its source (what the block simulations simulated,
from the set) and run. A missing or garbled parameter file fails with its reason; no plot is written
from part of the corners.
"""

import argparse
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import budget, jtol, loop, ssc
from .evaluate import ModelError, evaluate, spread
from .params import ParamsError, load

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _wrap(*parts, width=105):
    """A title of PARTS, each begun on its own line and broken at WIDTH characters, so that none runs
    past the figure's edge."""
    return "\n".join(textwrap.fill(part, width) for part in parts)


def _runs(results):
    """'benches/model.py runs of DATE' from the sets' sources (or 'stated sets')."""
    dates = sorted({p.extra.get("source", "").rsplit(", ", 1)[-1] for p, _ in results.values() if p.extra.get("source")})
    return f"benches/model.py, {', '.join(dates)}" if dates else "stated sets"


def _source(results):
    """What the sets' block simulations simulated ('transistors (vco and tune extracted, ...)'), from their
    sources as benches/model.py writes them ('block benches, WHAT, at CORNER, ...')."""
    found = set()
    for p, _ in results.values():
        src = p.extra.get("source", "")
        found.add(src.split(", at ")[0].replace("block benches, ", "") if src.startswith("block benches, ")
                  else "transistors")
    return "; ".join(sorted(found))


def plot_phase_noise(results, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.2, 3.8), dpi=110)
    colours = {"tt": "C0", "slow": "C3", "fast": "C2"}
    styles = {"pins": ":", "tails": "--", "outputs": "-."}
    for corner, (p, r) in results.items():
        f = np.logspace(math.log10(max(p.noise.f_hz[0], 1e3)), math.log10(min(p.noise.f_hz[-1], 1e9)), 400)
        total = budget.phase_noise_dbc(p.noise, f)
        l1m = float(budget.phase_noise_dbc(p.noise, [1e6])[0])
        ax.semilogx(f, total, color=colours.get(corner, "k"), lw=1.2, label=f"{corner}: all, {l1m:.1f} dBc/Hz at 1 MHz")
        if corner == "tt":
            for part in budget.parts(p.noise, f):
                ax.semilogx(f, budget.phase_noise_dbc(p.noise, f, part), styles.get(part, ":"), color="0.35", lw=0.9,
                            label=f"tt: {part}")
    ax.axvline(1e6, color="0.6", lw=0.5, ls=":")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="lower left")
    ax.set_title(_wrap("Free-running VCO phase noise at 5 GHz, model on transistor noise benches (beryl.charac.vconoise):",
                       f"{_source(results)}; {_runs(results)}"), fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_jtf(results, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.2, 3.8), dpi=110)
    f = np.logspace(5, 9, 600)
    colours = {"tt": "C0", "slow": "C3", "fast": "C2"}
    bws = []
    for corner, (p, r) in results.items():
        for mode, style in (("full", "-"), ("half", "--")):
            d = r.detail[mode]
            mag = 20 * np.log10(loop.magnitude(d["h"], f))
            bws.append(d["bw"])
            ax.semilogx(f, mag, style, color=colours.get(corner, "k"), lw=1.1,
                        label=f"{corner} {mode}: {d['bw'] / 1e6:.2f} MHz, {d['peak']:.2f} dB, code {d['code']}")
    ax.axhline(-3, color="0.5", lw=0.6, ls=":")
    ax.axvspan(4e6, 12e6, color="0.92", zorder=0)
    ax.set_ylim(-20, 3)
    ax.set_xlabel("jitter frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="lower left")
    ax.set_title(_wrap(f"Jitter transfer, model on block simulations at each corner, {_source(results)}:",
                       f"{_runs(results)}; bandwidth spread max/min {spread(bws):.2f}; shaded: 4 to 12 MHz"), fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_jtol(results, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.2, 3.8), dpi=110)
    colours = {"tt": "C0", "slow": "C3", "fast": "C2"}
    for corner, (p, r) in results.items():
        for mode, style in (("full", "-"), ("half", "--")):
            c = r.detail["jtol"][mode]
            capped = sorted(set(c["by"]) - {"margin"})
            ax.loglog(c["f"], c["a_uipp"], style, color=colours.get(corner, "k"), lw=1.1,
                      label=f"{corner} {mode}: {c['at']['jtol_100mhz_uipp']:.2f} UIpp at 100 MHz, "
                            f"{c['at']['jtol_1mhz_uipp']:.2f} at 1 MHz" + (f" (capped: {', '.join(capped)})" if capped else ""))
    ax.plot([100e6], [0.3], "v", color="k", ms=5, label="rows: at least 0.3 UIpp at 100 MHz, 1.5 at 1 MHz")
    ax.plot([1e6], [1.5], "v", color="k", ms=5)
    ax.set_xlabel("sinusoidal jitter frequency (Hz)")
    ax.set_ylabel("tolerated amplitude (UIpp of the mode)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="upper right")
    ax.set_title(_wrap("Jitter tolerance at 1e-12, model estimate: 2 M0 / |1 - H| (M0 the timing margin at the worse "
                       "300 ppm sign, the stated random jitter; beryl.model.jtol), full rate (10 Gb/s, UI 100 ps) and "
                       "half (5 Gb/s, UI 200 ps)", f"{_source(results)}; {_runs(results)}"), fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


JTOL_TABLE_HZ = (1e5, 1e6, 10e6, 100e6, 200e6)


def tables(results):
    """The datasheet's two tables (markdown lines): the JTOL curve at JTOL_TABLE_HZ, every corner and mode;
    and the spread-spectrum analysis at full rate (beryl.model.ssc), every corner."""
    lines = ["| Corner | Mode | " + " | ".join(f"{f / 1e6:g} MHz" for f in JTOL_TABLE_HZ) + " | M0 (UI) | capped by |",
             "|---|---|" + "---|" * len(JTOL_TABLE_HZ) + "---|---|"]
    for corner, (p, r) in results.items():
        for mode in ("full", "half"):
            d = r.detail[mode]
            c = r.detail["jtol"][mode]
            at = jtol.jtol(p, mode, d["h"], c["margin"], c["e_static"], f=list(JTOL_TABLE_HZ))
            capped = sorted(set(c["by"]) - {"margin"})
            lines.append(f"| {corner} | {mode} | " + " | ".join(f"{a:.3g}" for a in at["a_uipp"])
                         + f" | {c['margin']:.4f} | {', '.join(capped) or 'none'} |")
    lines += ["", "| Corner | margin, no spread (UI) | error swing under the spread (UI) | margin under the spread (UI) | "
              "DAC step (MHz) | codes spanned | a step every (us) | error of one step (UI) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, (p, r) in results.items():
        e = r.detail["eye"]
        d = r.detail["full"]
        # a time response: the loop as its time-stepped uses take it (beryl.model.loop.reduced)
        h_t = loop.jitter_transfer(loop.reduced(p, "full", d["code"]))
        g = ssc.ssc(p, h_t, d["code"], (e["left"], e["right"]), e["rj"], p.loop.full.lock_ui)
        w = g["sides"][g["worst"]]
        t = g["tracking"]
        lines.append(f"| {corner} | {r.figures['margin_ui']:.4f} | {w['min']:+.4f} .. {w['max']:+.4f} at "
                     f"{g['worst'] * ssc.PPM:+.0f} ppm | {g['margin']:.4f} | {t['lsb_hz'] / 1e6:.2f} | {t['codes']:.1f} | "
                     f"{t['step_every_us']:.2f} | {t['step_error_ui']:.4f} |")
    return lines


def plot_bathtub(p, r, out):
    plt = _plt()
    e = r.detail["eye"]
    phi = np.linspace(e["left"] - 0.05, e["right"] + 0.05, 800)
    ber = np.maximum(budget.bathtub(phi, e["left"], e["right"], e["rj"]), 1e-30)
    fig, ax = plt.subplots(figsize=(6.2, 3.6), dpi=110)
    ax.semilogy(phi, ber, lw=1.2)
    ax.axhline(1e-12, color="0.4", lw=0.6, ls=":")
    ax.axvline(e["phi"], color="C3", lw=0.9, label=f"recovered phase {e['phi']:+.3f} UI (lock + static, worse offset)")
    lo, hi = e["left"] + budget.Q_1E12 * e["rj"], e["right"] - budget.Q_1E12 * e["rj"]
    if lo < hi:
        ax.axvspan(lo, hi, color="0.9", zorder=0, label=f"open at 1e-12: {lo:+.3f} .. {hi:+.3f} UI")
    else:
        ax.plot([], [], " ", label=f"closed at 1e-12 (edges {e['left']:+.3f}, {e['right']:+.3f} UI less 7.03 rj)")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling phase from the PRBS7 mean crossing + 0.5 UI (UI, 10 Gb/s)", fontsize=8)
    ax.set_ylabel("bit-error ratio")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="lower center")
    ax.set_title(_wrap(f"Bathtub at {p.corner}, model estimate: peak-distortion eye, rj {e['rj']:.4f} UI rms, margin "
                       f"{r.figures['margin_ui']:+.3f} UI", f"parameters from block simulations, {_source({p.corner: (p, r)})}, "
                       f"{_runs({p.corner: (p, r)})}"), fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model's plots")
    ap.add_argument("--params", type=Path, default=ROOT / "build" / "bench" / "model")
    ap.add_argument("--out", type=Path, default=ROOT / "docs")
    ap.add_argument("--tables", action="store_true", help="print the datasheet's JTOL and spread tables, no plot")
    args = ap.parse_args(argv)
    try:
        results = {}
        for c in CORNERS:
            p = load(args.params / c / "params.json")
            results[c] = (p, evaluate(p))
        if args.tables:
            print(f"<!-- generated by python3 -m beryl.model.plots --tables --params {args.params} "
                  f"({_runs(results)}) -->")
            print("\n".join(tables(results)))
            return 0
        args.out.mkdir(parents=True, exist_ok=True)
        plot_jtf(results, args.out / "model-jtf.png")
        plot_jtol(results, args.out / "model-jtol.png")
        for c in CORNERS:
            plot_bathtub(*results[c], args.out / f"model-bathtub-{c}.png")
        plot_phase_noise(results, args.out / "model-phase-noise.png")
    except (ParamsError, ModelError, jtol.JtolError, ssc.SscError, ValueError) as error:
        print(f"beryl.model.plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out / 'model-jtf.png'}, model-jtol.png, model-bathtub-{{{','.join(CORNERS)}}}.png and "
          f"model-phase-noise.png in "
          f"{args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
