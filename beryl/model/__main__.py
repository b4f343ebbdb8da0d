"""Run the link model on stated parameter sets and print its figures.

    python3 -m beryl.model PARAMS.json [PARAMS.json ...]

Each file is one corner's parameter set (beryl.model.params: benches/model.py writes one into its run
folder, tests/cases/ holds stated ones). For each: the figures as 'name = number' under a '# file' line,
then the notes as '#' lines. With several files, jtf_bw_spread = max / min of the jitter-transfer
bandwidths over the files and both modes (the issue's spread over the three corners). A missing, empty
or garbled file, or a set the model can't use, prints the reason on stderr and exits 1 with no figure.
"""

import argparse
import sys

from .evaluate import FIGURES, ModelError, evaluate, spread
from .params import ParamsError, load


def main(argv=None):
    ap = argparse.ArgumentParser(description="the link model on stated parameter sets")
    ap.add_argument("params", nargs="+", help="parameter set(s), JSON")
    args = ap.parse_args(argv)
    out, bws = [], []
    try:
        for path in args.params:
            p = load(path)
            r = evaluate(p)
            out.append(f"# {path} (corner {p.corner}; parameters from {p.extra.get('source', 'a stated set')})")
            out += [f"{name} = {r.figures[name]:.6g}" for name in FIGURES]
            out += [f"# {line}" for line in r.notes]
            bws += [r.figures["jtf_bw_full_mhz"], r.figures["jtf_bw_half_mhz"]]
        if len(args.params) > 1:
            out.append(f"jtf_bw_spread = {spread(bws):.6g}")
    except (ParamsError, ModelError, ValueError) as error:
        print(f"beryl.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
