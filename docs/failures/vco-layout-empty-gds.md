# vco layout: a Magic spike wrote an empty GDS

Seen: a scratch test script that placed an npn13G2, a fingered sg13_lv_nmos gencell and an rppd gencell,
then ran `save t` and `gds write t.gds` in a fresh directory, left a 0-byte t.gds with "Failure to read
entire subtree of the cell. Failed on cell sg13_lv_nmos_SVQWNR. I/O error in writing file t.gds".

Cause: not isolated. The same script with `save` before `gds write` wrote a whole GDS in a second clean
directory; the failing run had also put port labels on no top-cell metal.

Fix: layout/vco.tcl saves no .mag (none is needed) and only writes the GDS, with every port label on
metal drawn in the top cell; make's `test -s` refuses an empty GDS.
