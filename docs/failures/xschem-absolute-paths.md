# xschem netlists: absolute paths in the committed files

Seen: the first `make netlist` into circuits/ wrote `** sch_path: /work/.../xschem/pfd.sch` and, for each
nested sub-schematic, `** sym_path:` and `** sch_path:` comments with the folder of the clone that ran
it. A committed netlist from one clone then differs from a fresh netlist in any other clone (CI's clean
clone), so signoff's rebuilt check would fail there with no change to a schematic.

Cause: xschem writes the absolute path of each schematic and symbol it expands as a comment.

Fix: beryl/views/xschemcheck.py (generated_text) writes xschem's own output to build/xschem/raw/ and then
the committed form: the generated-file header, then xschem's text with the project's xschem folder
replaced by `xschem/`. tests/test_xschem.py checks that no committed leaf netlist holds the clone's
folder name and that each equals a fresh netlist.
