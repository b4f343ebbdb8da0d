# tune layout: rppd not extracted as a device (no EXTBlock)

Seen: lvs said that no resistor was a device ('the resistor ... has no EXTBlock (111/0)';
rppd: 0 in the layout, 5 in the schematic), and the nets through the rppd were merged.

Cause: build/layout/tune.gds came from a plain Magic run of layout/tune.tcl in build/layout,
outside make, which then took the file as up to date, so layout/extblock.py never ran on it:
Magic leaves EXTBlock out of its rppd.

Fix: delete build/layout/tune.gds and build it only through `make build/layout/tune.gds`, which
runs layout/extblock.py after Magic (it reports '3 rppd cells given EXTBlock').
