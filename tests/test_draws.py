"""beryl.mismatch.draws: each instance's mismatch draw read from ngspice's listing and written back as alter lines,
so that a deck is the same sample under any seed."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from beryl import kit
from beryl.mismatch import draws

CASE = Path(__file__).resolve().parent / "cases" / "draws_listing.txt"


def test_the_listing_gives_each_kind_its_draws():
    got = draws.read_listing(CASE.read_text())
    assert set(got) == {"n.xlane.xrx.xterm.xin0.nsg13_lv_nmos", "n.xlane.xrx.xterm.xin1.nsg13_lv_nmos",
                        "q.xlane.xrx.xctle.x30.qnpn13g2", "n.xlane.xrx.xbias.xrc1.nr1",
                        "c.xlane.xrx.xpadp.xcpad.c1"}     # the plain capacitor and the model card are left out
    m = got["n.xlane.xrx.xterm.xin0.nsg13_lv_nmos"]
    assert m["w"] == pytest.approx(5.013843103397318e-07, rel=1e-12)
    assert m["delvto"] == pytest.approx(-1.924085041463231e-02, rel=1e-12)
    assert m["factuo"] == pytest.approx(9.860423465372261e-01, rel=1e-12)
    assert got["q.xlane.xrx.xctle.x30.qnpn13g2"] == {"area": pytest.approx(1.016578827047448)}
    assert got["n.xlane.xrx.xbias.xrc1.nr1"]["nsmm_rsh"] == pytest.approx(1.533039372813785)
    assert got["c.xlane.xrx.xpadp.xcpad.c1"]["scale"] == pytest.approx(0.99875447159161)
    assert draws.kind("q.a.b.qnpn13g2") == "hbt" and draws.kind("n.a.nsg13_hv_pmos") == "mos"
    assert draws.kind("r.a.r1") is None


def test_a_garbled_or_short_listing_fails_with_the_instance_named():
    text = CASE.read_text()
    with pytest.raises(draws.DrawsError, match="x30.qnpn13g2 area"):
        draws.read_listing(text.replace("area=    1.016578827047448e+00", "area=    1.0165x"))
    with pytest.raises(draws.DrawsError, match="xin1.nsg13_lv_nmos no delvto"):
        draws.read_listing("\n".join(l.replace("delvto=", "dvt0=") if "xin1" in l else l for l in text.splitlines()))
    with pytest.raises(draws.DrawsError, match="no device"):
        draws.read_listing("* nothing here\n")


def test_nominal_values_and_renaming():
    got = draws.read_listing(CASE.read_text())
    nom_listing = {k: dict(v) for k, v in got.items()}
    nom_listing["n.xlane.xrx.xterm.xin0.nsg13_lv_nmos"].update(w=5e-7, l=1.3e-7)
    nom_listing["n.xlane.xrx.xterm.xin1.nsg13_lv_nmos"].update(w=5e-7, l=1.3e-7)
    nom = draws.nominal(got, nom_listing)
    assert nom["n.xlane.xrx.xterm.xin0.nsg13_lv_nmos"] == {"w": 5e-7, "l": 1.3e-7, "delvto": 0.0, "factuo": 1.0}
    assert nom["q.xlane.xrx.xctle.x30.qnpn13g2"] == {"area": 1.0}
    assert nom["n.xlane.xrx.xbias.xrc1.nr1"] == {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}
    with pytest.raises(draws.DrawsError, match="not in the nominal listing"):
        draws.nominal(got, {})
    moved = draws.rename(got, "xlane.xrx.xterm", "xt")
    assert set(moved) == {"n.xt.xin0.nsg13_lv_nmos", "n.xt.xin1.nsg13_lv_nmos"}
    assert draws.rename(got, "xlane.xrx.xter", "xt") == {}          # a path prefix, not a name prefix


def test_alters_go_before_the_analysis_and_after_each_reset():
    values = {"q.x1.qnpn13g2": {"area": 0.9}, "n.m1.nsg13_lv_nmos": {"delvto": 0.01, "factuo": 1.02}}
    deck = "* t\nv1 a 0 1\n.control\nop\nalterparam p=2\nreset\ntran 1p 1n\n.endc\n.end\n"
    out = draws.with_alters(deck, values)
    lines = out.splitlines()
    first = lines.index(".control") + 1
    assert lines[first:first + 3] == ["alter @n.m1.nsg13_lv_nmos[delvto]=0.01", "alter @n.m1.nsg13_lv_nmos[factuo]=1.02",
                                      "alter @q.x1.qnpn13g2[area]=0.9"]
    after = lines.index("reset") + 1
    assert lines[after:after + 3] == lines[first:first + 3] and lines.index("op") > first
    with pytest.raises(draws.DrawsError, match="no .control"):
        draws.with_alters("* t\nv1 a 0 1\n.end\n", values)
    listed = draws.listing_deck(deck, "x.lst")
    assert ".control\nlisting e > x.lst\nquit 0\n.endc" in listed and "tran" not in listed


CELLS = (".subckt pair a b vdd vss\n"
         "XM1 a g1 vss vss sg13_lv_nmos w=1u l=0.5u\nXM2 b g1 vss vss sg13_lv_nmos w=1u l=0.5u\n"
         "XQ1 vdd a vss vss npn13G2 Nx=1\nXQ2 vdd b vss vss npn13G2 Nx=1\n"
         "XR1 vdd a vss rppd w=1u l=5u b=0\nXR2 vdd b vss rppd w=1u l=5u b=0\n"
         "XC1 a vss cap_cmim w=5u l=5u\nVg g1 vss 0.6\n.ends\n")


def _deck(header):
    return (f"* draws check\n.include {header}\n.include cells.spice\nvdd vdd 0 1.2\nxp a b vdd 0 pair\n"
            ".control\nop\nlet d = v(a) - v(b)\necho \"dab = $&d\"\nlet ia = i(vdd)\necho \"idd = $&ia\"\n.endc\n.end\n")


def _run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_a_deck_with_its_draws_written_back_is_the_same_sample_under_another_seed(tmp_path):
    """Two MOS, two HBT, two rppd and a cap_cmim under seed 3: their draws read from the listing and written
    back as alter lines give the seed's own operating point under seed 11; the nominal values give the
    nominal one; and an instance altered alone moves only what it draws."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text(kit.spiceinit_text())
    (tmp_path / "cells.spice").write_text(CELLS)
    for seed in (3, 11):
        (tmp_path / f"h{seed}.spice").write_text(kit.header_text("tt", seed))
    (tmp_path / "hnom.spice").write_text(kit.header_text("tt"))
    _run(tmp_path, "list3", draws.listing_deck(_deck("h3.spice"), "seed3.lst"))
    _run(tmp_path, "listnom", draws.listing_deck(_deck("hnom.spice"), "nom.lst"))
    drawn = draws.read_listing((tmp_path / "seed3.lst").read_text())
    nom = draws.nominal(drawn, draws.read_listing((tmp_path / "nom.lst").read_text(), drawn=False))
    assert len(drawn) == 7
    assert drawn["q.xp.xq1.qnpn13g2"]["area"] != pytest.approx(1.0, abs=1e-6)

    def figures(name, text):
        return kit.measured(_run(tmp_path, name, text), ["dab", "idd"])

    own = figures("own3", _deck("h3.spice"))
    other = figures("own11", _deck("h11.spice"))
    nominal = figures("nominal", _deck("hnom.spice"))
    assert abs(own["dab"] - nominal["dab"]) > 1e-4          # the draws move the pair off balance
    assert abs(other["dab"] - own["dab"]) > 1e-4            # seed 11 is another sample
    # under another seed's header (the kit's _mismatch sections: under the nominal ones the resistors'
    # mismatch switch sw_mman is 0 and their nsmm draws do nothing)
    frozen11 = figures("frozen11", draws.with_alters(_deck("h11.spice"), drawn))
    assert frozen11["dab"] == pytest.approx(own["dab"], abs=1e-9)
    assert frozen11["idd"] == pytest.approx(own["idd"], rel=1e-9)
    back = figures("back", draws.with_alters(_deck("h3.spice"), nom))
    assert back["dab"] == pytest.approx(nominal["dab"], abs=1e-9)
    # only Q1 drawn: the pair's imbalance is Q1's alone, and not the seed's
    one = {d: (drawn[d] if d == "q.xp.xq1.qnpn13g2" else nom[d]) for d in drawn}
    q1 = figures("q1", draws.with_alters(_deck("h3.spice"), one))
    assert q1["dab"] != pytest.approx(own["dab"], abs=1e-5) and q1["dab"] != pytest.approx(nominal["dab"], abs=1e-5)
