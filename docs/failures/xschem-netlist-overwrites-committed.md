# make netlist in CI would overwrite what the rebuilt check judges

Seen (in the plan of the swap): `make netlist` writes the committed circuits/CELL.spice. Run before
signoff in CI, it would rewrite the committed files from the sheets, and signoff's rebuilt check
would then compare two copies of the same fresh netlist: a hand edit of a committed netlist, or a
sheet changed without `make netlist`, would pass.

Cause: one target both regenerated the committed files and produced the copy to compare with.

Fix: two targets. `make netlist` (for a developer after a sheet change) writes build/xschem/ and
circuits/; `make xschem-build` writes build/xschem/ only, and `make signoff` (so `make test` and
CI) depends on it, never on `make netlist`. `make xschem-check` also uses xschem-build.
