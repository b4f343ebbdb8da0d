"""The xschem leaf cells: each schematic netlisted by xschem in batch and compared by netgen with the
hand-written circuits/CELL.spice (beryl/xschemcheck.py), and the compare itself on deliberately
changed copies of the hand-written files, each of which must fail.

vco and tune compare with whatever circuits/vco.spice and circuits/tune.spice are at test time:
their schematics follow the drawn versions (the cells whose layouts are compared with them).
"""

import re
import tomllib
from pathlib import Path

import pytest

from beryl import xschemcheck as xc

ROOT = Path(__file__).resolve().parent.parent
CELLS = xc.leaf_cells()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Every leaf cell netlisted once into a temporary folder: {cell: path}."""
    out = tmp_path_factory.mktemp("xschem")
    return {cell: xc.netlist(cell, out) for cell in CELLS}


def _make_cells():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    found = re.search(r"^LEAF_CELLS\s*:=\s*(.*)$", text, re.M)
    assert found, "Makefile has no LEAF_CELLS"
    return found.group(1).split()


def test_cell_lists_agree():
    lane = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())["library"]["cells"]
    assert CELLS == lane
    assert _make_cells() == lane
    for cell in CELLS:
        assert (ROOT / "xschem" / f"{cell}.sch").is_file(), cell
        assert (ROOT / "xschem" / f"{cell}.sym").is_file(), cell


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_a_bare_subckt(netlists, cell):
    text = netlists[cell].read_text()
    assert xc.lint(text) == []
    assert "IS MISSING" not in text
    heads = xc.subckt_headers(text)
    ref = xc.subckt_headers((ROOT / "circuits" / f"{cell}.spice").read_text())
    assert heads[cell][0] == ref[cell][0], "port order"


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_circuits(netlists, cell, tmp_path):
    res = xc.compare(cell, netlists[cell], ROOT / "circuits" / f"{cell}.spice", tmp_path)
    assert res.ok, "\n".join(res.problems)


# Deliberately changed copies of the hand-written files: (cell, pattern, replacement, what changed).
# Each pattern must occur exactly once, so a test can't pass by changing nothing.
CHANGES = [
    ("cml_xor", r"^(Ccw5 m1 vss \{)3e-15", r"\g<1>4e-15", "a wire capacitor's value"),
    ("cml_xor", r"^Ccw1 yp vss", "Ccw1 yn vss", "a wire capacitor moved to another node"),
    ("lpf", r"^(CW vctl vss \{)2f", r"\g<1>2.01f", "a wire capacitor's value by 0.5 %"),
    ("pad_esd", r"^(Rw pad core \{)0\.1", r"\g<1>0.2", "the wire resistor's value"),
    ("cml_xor", r"^(xqtail tail nbias vss vss npn13G2 )Nx=8", r"\g<1>Nx=4", "an HBT's Nx"),
    ("cml_latch", r"^xqt1 qn dp et vss", "xqt1 qn dp ex vss", "an emitter moved"),
    ("sa_comp", r"^(xm1 dip inp tail vss sg13_lv_nmos w=32e-6 l=1e-6 )ng=16", r"\g<1>ng=8",
     "a MOS's fingers"),
    ("cp", r"^(XSB1 vctl dnp tb vss sg13_lv_nmos )w=6u", r"\g<1>w=6.05u", "a MOS's width by 0.8 %"),
    ("cp", r"^(XTA2 ta rb2 sa2 vss sg13_lv_nmos w=4u l=1u) m=2", r"\g<1>", "a MOS's multiplier"),
    ("cp", r"^(XND2O de dd2 vss vss sg13_lv_nmos w=2u) l=1u", r"\g<1> l=2u",
     "a length inside the nested cp_ea"),
    ("lpf", r"^(XR vctl vref vss rppd w=1u l=12.6u) b=0", r"\g<1> b=1", "a resistor's bends"),
    ("term", r"^(xrp3 inp np3 vss rppd w=0\.5e-6 l=)7\.89e-6", r"\g<1>7.95e-6",
     "a resistor's length by 0.8 %"),
    ("bias", r"^(xcc vcm vss cap_cmim w=58e-6 l=58e-6) m=4", r"\g<1> m=3", "a MIM capacitor's m"),
    ("cml_latch", r"^\.subckt cml_latch dp dn ckp ckn qp qn", ".subckt cml_latch dp dn ckp ckn qn qp",
     "the port order"),
    ("centre_dac", r"^(xb2 code_2 pg icentre vdd vss centre_dac_bit) n=4", r"\g<1> n=5",
     "a subcircuit instance's parameter"),
    ("demux15", r"^(xl1_3 s1_3 ld q_35 vdd vss demux15_dff) wp=1e-6", r"\g<1> wp=2e-6",
     "a load flop's output PMOS"),
    ("demux15", r"^(xl2_3 s2_3 ld l2_3 vdd vss demux15_dff)$", r"\g<1> wn=0.4e-6",
     "a default parameter given another value"),
    ("demux15", r"^(\.subckt demux15_dff d ck qb vdd vss) wp=0\.5e-6", r"\g<1> wp=0.6e-6",
     "a subcircuit's default parameter"),
    ("pfd", r"^XNAN n0 upi nm vss", "XNAN n0 dni nm vss", "a gate moved"),
]


@pytest.mark.parametrize("cell,pattern,repl,what", CHANGES, ids=[c[3] for c in CHANGES])
def test_changed_copy_fails(netlists, tmp_path, cell, pattern, repl, what):
    text = (ROOT / "circuits" / f"{cell}.spice").read_text()
    changed, count = re.subn(pattern, repl, text, flags=re.M)
    assert count == 1, f"{what}: the pattern matched {count} times"
    ref = tmp_path / f"{cell}.spice"
    ref.write_text(changed)
    res = xc.compare(cell, netlists[cell], ref, tmp_path / "work")
    assert not res.ok, f"{what} was not caught"


def test_unchanged_copy_passes(netlists, tmp_path):
    # The control for the changed copies: the same file, copied without a change.
    ref = tmp_path / "cml_xor.spice"
    ref.write_text((ROOT / "circuits" / "cml_xor.spice").read_text())
    assert xc.compare("cml_xor", netlists["cml_xor"], ref, tmp_path / "work").ok


def test_model_lines_in_the_netlist_fail(netlists, tmp_path):
    bad = tmp_path / "lpf.spice"
    bad.write_text(".include /nowhere/models.lib\n" + netlists["lpf"].read_text())
    res = xc.compare("lpf", bad, ROOT / "circuits" / "lpf.spice", tmp_path / "work")
    assert not res.ok
    assert any(".include" in p for p in res.problems)


def test_missing_symbol_fails(netlists, tmp_path):
    bad = tmp_path / "lpf.spice"
    bad.write_text(netlists["lpf"].read_text().replace(
        "CW vctl vss", "*  CW -  capa  IS MISSING !!!!\n*CW vctl vss"))
    res = xc.compare("lpf", bad, ROOT / "circuits" / "lpf.spice", tmp_path / "work")
    assert not res.ok


def test_missing_files_raise(tmp_path):
    with pytest.raises(xc.CheckError):
        xc.compare("lpf", tmp_path / "none.spice", ROOT / "circuits" / "lpf.spice", tmp_path)
    with pytest.raises(xc.CheckError):
        xc.netlist("no_such_cell", tmp_path)


def test_defaults_written_out():
    text = (".subckt s a b w0=1 w1=2\n.ends\n"
            "x1 a b s\nx2 a b s w1=3\nxm d g s b sg13_lv_nmos w=1u l=1u\n"
            "xn d g s b sg13_lv_nmos w=1u l=1u ng=2\n")
    out = xc.with_defaults(text).splitlines()
    assert out[2] == "x1 a b s w0=1 w1=2"
    assert out[3] == "x2 a b s w1=3 w0=1"
    assert out[4].endswith("ng=1")
    assert out[5].endswith("ng=2")
