"""Add the EXTBlock layer (111/0) that Magic leaves out of its GDS to every rppd it drew.

    python3 layout/extblock.py build/layout/vco.gds

Magic writes the kit's rppd without EXTBlock, and the kit's LVS and signoff then see no resistor
(signoff help drawn). The kit's own rppd cell (sg13g2_pr.gds) has EXTBlock over exactly its pSD
(14/0), so each cell whose name starts with rppd_ gets 111/0 equal to its 14/0. The file is
rewritten in place; a file with no rppd, or an rppd cell with no pSD, is an error (exit 1).
"""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    ext = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"{path}: rppd cell {cell.name} has no pSD (14/0) to copy")
        region = db.Region(cell.shapes(psd)).merged()
        cell.shapes(ext).clear()
        cell.shapes(ext).insert(region)
        count += 1
    if count == 0:
        raise ValueError(f"{path}: no rppd cell found")
    layout.write(path)
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/extblock.py FILE.gds", file=sys.stderr)
        return 2
    try:
        count = add_extblock(argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    print(f"extblock: {count} rppd cells given EXTBlock in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
