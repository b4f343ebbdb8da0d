"""The drawn blocks' helper scripts (layout/extblock.py, layout/png.py) and the layout scripts' refusal
of a wrong kit: a known answer for EXTBlock, and a missing, empty or garbled input failing."""

import functools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KPY = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGIC_RC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"



def needs_klayout(test):
    """A missing Python with KLayout's module fails the test (never a skip)."""
    @functools.wraps(test)
    def run(*args, **kw):
        assert Path(KPY).exists(), f"no Python with klayout at {KPY}"
        return test(*args, **kw)
    return run


def kpy(*args, cwd=None):
    return subprocess.run([KPY, *map(str, args)], capture_output=True, text=True, cwd=cwd, timeout=120)


def write_gds(path, cells):
    """A GDS with a top cell holding one instance of each {name: [(layer, datatype, box um)]}."""
    code = f"""
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("top")
for name, shapes in {cells!r}.items():
    c = ly.create_cell(name)
    for (l, d, b) in shapes:
        c.shapes(ly.layer(l, d)).insert(db.DBox(*b))
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans()))
ly.write({str(path)!r})
"""
    got = subprocess.run([KPY, "-c", code], capture_output=True, text=True, timeout=60)
    assert got.returncode == 0, got.stderr


def layer_boxes(path, cell, layer):
    code = f"""
import klayout.db as db
ly = db.Layout(); ly.read({str(path)!r})
c = ly.cell({cell!r}); li = ly.find_layer({layer[0]}, {layer[1]})
r = db.Region() if li is None else db.Region(c.shapes(li))
print(";".join(str(p.bbox().to_dtype(ly.dbu)) for p in r.each()))
"""
    got = subprocess.run([KPY, "-c", code], capture_output=True, text=True, timeout=60)
    assert got.returncode == 0, got.stderr
    return got.stdout.strip()


@needs_klayout
def test_extblock_copies_psd_of_each_rppd(tmp_path):
    gds = tmp_path / "a.gds"
    write_gds(gds, {"rppd_AAA": [(14, 0, (-0.68, -5.61, 0.68, 5.61)), (5, 0, (-0.5, -5.43, 0.5, 5.43))],
                    "rppd_BBB": [(14, 0, (0, 0, 2, 30))],
                    "sg13_lv_nmos_X": [(14, 0, (0, 0, 1, 1))]})
    got = kpy(ROOT / "layout/extblock.py", gds)
    assert got.returncode == 0, got.stderr
    assert "2 resistor cells given EXTBlock, 0 rhigh" in got.stdout
    assert layer_boxes(gds, "rppd_AAA", (111, 0)) == "(-0.68,-5.61;0.68,5.61)"
    assert layer_boxes(gds, "rppd_BBB", (111, 0)) == "(0,0;2,30)"
    assert layer_boxes(gds, "sg13_lv_nmos_X", (111, 0)) == ""


@needs_klayout
def test_extblock_gives_rhigh_extblock_and_nsd(tmp_path):
    gds = tmp_path / "h.gds"
    write_gds(gds, {"rhigh_AAA": [(14, 0, (-3.86, -2.01, 3.86, 2.01)), (5, 0, (-0.74, -1.83, -0.24, -1.4))],
                    "rppd_BBB": [(14, 0, (0, 0, 2, 30))],
                    "sg13_lv_pmos_X": [(14, 0, (0, 0, 1, 1))]})
    got = kpy(ROOT / "layout/extblock.py", gds)
    assert got.returncode == 0, got.stderr
    assert "2 resistor cells given EXTBlock, 1 rhigh of them nSD too" in got.stdout
    assert layer_boxes(gds, "rhigh_AAA", (111, 0)) == "(-3.86,-2.01;3.86,2.01)"
    assert layer_boxes(gds, "rhigh_AAA", (7, 0)) == "(-3.86,-2.01;3.86,2.01)"
    assert layer_boxes(gds, "rppd_BBB", (7, 0)) == ""
    assert layer_boxes(gds, "sg13_lv_pmos_X", (7, 0)) == ""
    write_gds(gds, {"rhigh_C": [(5, 0, (0, 0, 1, 10))]})
    got = kpy(ROOT / "layout/extblock.py", gds)
    assert got.returncode == 1 and "no pSD" in got.stderr


@needs_klayout
def test_extblock_refuses_no_rppd_no_psd_missing_and_garbled(tmp_path):
    gds = tmp_path / "b.gds"
    write_gds(gds, {"sg13_lv_nmos_X": [(14, 0, (0, 0, 1, 1))]})
    assert kpy(ROOT / "layout/extblock.py", gds).returncode == 1
    write_gds(gds, {"rppd_C": [(5, 0, (0, 0, 1, 10))]})
    got = kpy(ROOT / "layout/extblock.py", gds)
    assert got.returncode == 1 and "no pSD" in got.stderr
    assert kpy(ROOT / "layout/extblock.py", tmp_path / "missing.gds").returncode == 1
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds at all")
    assert kpy(ROOT / "layout/extblock.py", bad).returncode == 1
    assert kpy(ROOT / "layout/extblock.py").returncode == 2


@needs_klayout
def test_png_renders_and_refuses_missing(tmp_path):
    gds = tmp_path / "c.gds"
    write_gds(gds, {"a": [(8, 0, (0, 0, 10, 5))]})
    png = tmp_path / "c.png"
    got = kpy(ROOT / "layout/png.py", gds, png)
    assert got.returncode == 0, got.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert kpy(ROOT / "layout/png.py", empty, tmp_path / "d.png").returncode == 1
    assert not (tmp_path / "d.png").exists()
    assert kpy(ROOT / "layout/png.py", tmp_path / "missing.gds", tmp_path / "e.png").returncode == 1


@pytest.mark.parametrize("cell", ["vco", "tune", "ctle", "cml_latch", "cml_xor", "clkbuf", "cp", "lpf", "centre_dac", "term", "sa_comp"])
@pytest.mark.parametrize("kit", ["wrong-root", "no-cells"])
def test_layout_script_refuses_a_wrong_kit(tmp_path, cell, kit):
    """With PDK_ROOT at a folder that is not the kit (or a kit tree without its cell library), the
    script stops with an error, a non-zero exit and no GDS."""
    assert shutil.which("magic"), "magic is not installed"
    assert MAGIC_RC.is_file(), f"no kit: {MAGIC_RC} is missing"
    if kit == "wrong-root":
        root = tmp_path / "nokit"
        root.mkdir()
    else:
        root = tmp_path / "kit"
        (root / "ihp-sg13g2/libs.ref/sg13g2_pr/gds").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(root))
    got = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(ROOT / f"layout/{cell}.tcl")],
                         capture_output=True, text=True, cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, timeout=300)
    assert got.returncode != 0
    assert f"{cell}.tcl:" in got.stderr
    assert not list(tmp_path.glob("*.gds"))
