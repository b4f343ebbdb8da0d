# vco layout: the GDS lost EXTBlock, and LVS found no load resistors

Seen: lvs of vco failed with "the resistor at (19.9,61.4) has no EXTBlock (111/0), so it is no device
... rppd: 0 in the layout, 6 in the schematic", right after a clean run.

Cause: layout/vco.tcl had been run by hand in build/layout (to read Magic's messages), which rewrote
build/layout/vco.gds without the EXTBlock layer that layout/extblock.py adds; make then took the GDS as
up to date and did not run extblock.py again.

Fix: the GDS is built only by `make build/layout/vco.gds` (Magic, then extblock.py); after running the
script by hand, remove build/layout/vco.gds first so that make rebuilds it whole.
