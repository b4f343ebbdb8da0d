"""Run one plain ngspice block deck at one corner, outside signoff.

    python3 -m beryl.bench benches/ctle.sp [--corner tt] [--seed N]

The deck includes header.spice and cells.spice (made here in its run folder,
build/bench/NAME/CORNER/) and any parent block as circuits/NAME.spice, which ngspice finds
through the project root on its source path. Prints the deck's 'name = number' lines;
exits non-zero on any ngspice error, a missing deck, or a deck that printed no figure.
"""

import argparse
import sys
from pathlib import Path

from .kit import BenchError, Context, _VALUE


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[1])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    ap.add_argument("--minutes", type=float, default=30)
    args = ap.parse_args(argv)
    deck = Path(args.deck)
    try:
        if not deck.is_file():
            raise BenchError(f"no deck {deck}")
        text = deck.read_text()
        if ".include cells.spice" not in text or ".include header.spice" not in text:
            raise BenchError(f"{deck} must include header.spice and cells.spice")
        ctx = Context(deck.stem, args.corner, args.seed)
        log = ctx.run(deck.stem, text, args.minutes)
    except BenchError as error:
        print(f"bench {deck.stem}: {error}", file=sys.stderr)
        return 1
    figures = [line.strip() for line in log.splitlines() if _VALUE.match(line)]
    if not figures:
        print(f"bench {deck.stem}: the deck printed no figure; see {ctx.dir}", file=sys.stderr)
        return 1
    print(f"# {deck.stem} at {ctx.corner}; run folder {ctx.dir}")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
