# xschem netlister: a missing symbol still exits 0

Seen: a copy of lpf.sch that names a symbol that does not exist (capaXX.sym) netlisted with exit
status 0; the netlist had "*  CW -  capaXX  IS MISSING !!!!" in place of the capacitor and the log
"Symbol not found: capaXX.sym".

Cause: xschem in batch reports a missing symbol as a message and a comment, not as an error.

Fix: `make netlist` fails when the log or the netlist says "not found", "is missing" or "error",
and beryl/views/xschemcheck.py fails a netlist with an "IS MISSING" line (tests/test_xschem.py keeps such
a netlist as a case that must fail).
