"""Add the EXTBlock layer (111/0) that Magic leaves out of its GDS to every rppd and rhigh it drew,
and the nSD (7/0) that it leaves out of every rhigh.

    python3 layout/extblock.py build/layout/vco.gds

Magic writes the kit's rppd without EXTBlock, and the kit's LVS and signoff then see no resistor
(signoff help drawn). The kit's own rppd cell (sg13g2_pr.gds) has EXTBlock over its pSD (14/0),
so each cell whose name starts with rppd_ gets 111/0 equal to its 14/0. The kit's rhigh cell has
nSD (7/0) equal to its pSD and EXTBlock over it, so each cell whose name starts with rhigh_ gets
both 111/0 and 7/0 equal to its 14/0. The file is rewritten in place; a file with no rppd or
rhigh, or such a cell with no pSD, is an error (exit 1).
"""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
# the layers each resistor cell gets as copies of its pSD, by the start of its name
COPIES = {"rppd_": (EXTBLOCK,), "rhigh_": (EXTBLOCK, NSD)}


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    count, rhigh = 0, 0
    for cell in layout.each_cell():
        prefix = next((p for p in COPIES if cell.name.startswith(p)), None)
        if prefix is None:
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"{path}: {prefix[:-1]} cell {cell.name} has no pSD (14/0) to copy")
        region = db.Region(cell.shapes(psd)).merged()
        for target in COPIES[prefix]:
            shapes = cell.shapes(layout.layer(*target))
            shapes.clear()
            shapes.insert(region)
        count += 1
        rhigh += prefix == "rhigh_"
    if count == 0:
        raise ValueError(f"{path}: no rppd or rhigh cell found")
    layout.write(path)
    return count, rhigh


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/extblock.py FILE.gds", file=sys.stderr)
        return 2
    try:
        count, rhigh = add_extblock(argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    print(f"extblock: {count} resistor cells given EXTBlock, {rhigh} rhigh of them nSD too, in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
