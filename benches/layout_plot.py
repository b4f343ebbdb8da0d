"""Draws a routed block's GDS into a small PNG with KLayout's Python module (run with $PYTHON_EXE, which
has it; benches/flow.py --png calls it on the flow's 6_final.gds), in the platform's layer colours.

    $PYTHON_EXE benches/layout_plot.py GDS PNG [--size 900]
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    ap = argparse.ArgumentParser(description="a GDS into a PNG")
    ap.add_argument("gds", type=Path)
    ap.add_argument("png", type=Path)
    ap.add_argument("--size", type=int, default=560, help="width and height in pixels")
    args = ap.parse_args(argv)
    if not args.gds.is_file():
        print(f"layout_plot: no {args.gds}", file=sys.stderr)
        return 1
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    layers = flow_home / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    top = view.cellview(index).layout().top_cell()
    if top is None:
        print(f"layout_plot: {args.gds} has no top cell", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.size, args.size, 0, 1, 0, db.DBox(), False)
    print(f"layout_plot: {top.name} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um) into {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
