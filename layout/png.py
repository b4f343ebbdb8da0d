"""Render a drawn block's GDS to a PNG for the docs (KLayout's Python module, no GUI).

    python3 layout/png.py build/layout/vco.gds docs/layout-vco.png

The kit's layer properties give the colours; the top cell is shown whole, 900 pixels wide, with the
port labels. A missing or unreadable GDS is an error (exit 1).
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900):
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ValueError(f"{gds}: no GDS")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no top cell")
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/png.py FILE.gds FILE.png", file=sys.stderr)
        return 2
    try:
        render(argv[1], argv[2])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"png: {error}", file=sys.stderr)
        return 1
    print(f"png: {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
