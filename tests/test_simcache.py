"""beryl.simcache: the key of a deck is that of what ngspice reads, and a kept run is given back whole."""

import os
import shutil
from pathlib import Path

import pytest

from beryl import kit, simcache

CELLS = """* cells
.subckt inv a y vdd vss
r1 a y 1k
.ends
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv
.ends
.subckt other a y
r1 a y 2k
.ends
"""


def folder(tmp_path, name, header="* tt\n.option seed=1\n.temp 27\n", cells=CELLS):
    d = tmp_path / name
    d.mkdir()
    (d / "header.spice").write_text(header)
    (d / "cells.spice").write_text(cells)
    return d


def deck(d, body="xb in out vdd 0 buf\n"):
    return (f'* a deck\n.include "{d / "header.spice"}"\n.include "{d / "cells.spice"}"\n{body}'
            f"vin in 0 1\n.control\nop\nwrite t.raw v(out)\n.endc\n.end\n")


def k(d, text=None):
    return simcache.key(text or deck(d), d, [d / "cells.spice"])


def test_same_inputs_in_two_folders_share_a_key(tmp_path):
    a, b = folder(tmp_path, "a"), folder(tmp_path, "b", header="* tt, another comment\n.option seed=1   \n.temp 27\n")
    assert k(a) == k(b)


def test_seed_temperature_and_reached_cells_change_the_key(tmp_path):
    a = folder(tmp_path, "a")
    assert k(a) != k(folder(tmp_path, "s", header="* tt\n.option seed=2\n.temp 27\n"))
    assert k(a) != k(folder(tmp_path, "t", header="* tt\n.option seed=1\n.temp 75\n"))
    # inv is reached through buf: a changed resistor inside it is a changed run
    assert k(a) != k(folder(tmp_path, "c", cells=CELLS.replace("r1 a y 1k", "r1 a y 1.1k")))
    # a global line of the netlist counts too
    assert k(a) != k(folder(tmp_path, "g", cells=".param w=2\n" + CELLS))


def test_cells_the_deck_does_not_reach_and_comments_leave_the_key(tmp_path):
    a = folder(tmp_path, "a")
    assert k(a) == k(folder(tmp_path, "o", cells=CELLS.replace("r1 a y 2k", "r1 a y 3k")))
    assert k(a) == k(folder(tmp_path, "x", cells=CELLS + ".subckt more a\nr1 a 0 1\n.ends\n"))
    assert k(a) == k(folder(tmp_path, "m", cells=CELLS.replace(".subckt inv", "* a note\n.subckt inv")))
    text = deck(a)
    assert k(a, text.replace("vin in 0 1", "vin in 0 1\n* a comment\n\n")) == k(a)
    assert k(a, text.replace("vin in 0 1", "vin in 0 2")) != k(a)


def test_an_included_file_is_keyed_by_its_content(tmp_path):
    a, b = folder(tmp_path, "a"), folder(tmp_path, "b")
    for d, value in ((a, "1p"), (b, "1p")):
        (d / "load.spice").write_text(f"cl out 0 {value}\n")
    ka = k(a, deck(a, body=f'xb in out vdd 0 buf\n.include "{a / "load.spice"}"\n'))
    kb = k(b, deck(b, body=f'xb in out vdd 0 buf\n.include "{b / "load.spice"}"\n'))
    assert ka == kb
    (b / "load.spice").write_text("cl out 0 2p\n")
    assert k(b, deck(b, body=f'xb in out vdd 0 buf\n.include "{b / "load.spice"}"\n')) != ka


def test_unreadable_inputs_fail(tmp_path):
    a = folder(tmp_path, "a")
    with pytest.raises(simcache.CacheError):
        k(a, deck(a, body=f'.include "{a / "missing.spice"}"\n'))
    bad = folder(tmp_path, "bad", cells=".subckt inv a y\nr1 a y 1k\n")
    with pytest.raises(simcache.CacheError):
        k(bad)


def test_outputs_and_a_partial_entry(tmp_path, monkeypatch):
    monkeypatch.setattr(simcache, "CACHE", tmp_path / "cache")
    a, b = folder(tmp_path, "a"), folder(tmp_path, "b")
    assert simcache.outputs(deck(a)) == ["t.raw"]
    (a / "t.raw").write_bytes(b"12345")
    assert simcache.store("k1", a, deck(a), "log text\n")
    assert simcache.fetch("k1", b) == "log text\n" and (b / "t.raw").read_bytes() == b"12345"
    (tmp_path / "cache" / "k1" / "t.raw").write_bytes(b"12")          # a copy that left part of a file out
    assert simcache.fetch("k1", b) is None
    assert simcache.fetch("none", b) is None
    assert not simcache.store("k2", b, deck(b).replace("t.raw", "u.raw"), "log")   # a file it did not write


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_run_under_signoff_is_simulated_once(tmp_path, monkeypatch):
    monkeypatch.setattr(simcache, "CACHE", tmp_path / "cache")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("BERYL_SIMCACHE", raising=False)
    text = "* divider\nr1 in out 1k\nr2 out 0 3k\nvin in 0 1\n.control\nop\nprint v(out)\nwrite d.raw v(out)\n.endc\n.end\n"
    logs = []
    for name in ("a", "b"):
        ctx = kit.Context.__new__(kit.Context)
        ctx.dir = folder(tmp_path, name)
        ctx.netlist = ctx.given = ctx.dir / "cells.spice"
        ctx.env = dict(os.environ, SPICE_USERINIT_DIR=str(ctx.dir))
        logs.append(ctx.run("div", text))
        assert "7.500000e-01" in logs[-1] and (ctx.dir / "d.raw").stat().st_size > 0
    assert (tmp_path / "b" / "div.log").read_text().startswith("* beryl.simcache:")
    assert not (tmp_path / "a" / "div.log").read_text().startswith("* beryl.simcache:")
    # a deck that fails is never kept: the next run simulates and fails again
    ctx.dir = folder(tmp_path, "c")
    for _ in range(2):
        with pytest.raises(kit.BenchError):
            ctx.run("bad", "* bad\nr1 in out 1k\nvin in 0 1\nq1 a b c nosuchmodel\n.control\nop\nwrite b.raw v(out)\n.endc\n.end\n")
    monkeypatch.setenv("BERYL_SIMCACHE", "0")
    assert len(list((tmp_path / "cache").glob("*/entry.json"))) == 1    # the divider alone
    ctx.dir = folder(tmp_path, "d")
    ctx.run("div", text)
    assert not (tmp_path / "d" / "div.log").read_text().startswith("* beryl.simcache:")


def test_a_block_from_a_surrounding_file_keys_as_in_the_netlist(tmp_path):
    a = folder(tmp_path, "a")
    b = folder(tmp_path, "b", cells=CELLS.replace(".subckt other a y\nr1 a y 2k\n.ends\n", ""))
    (b / "other.spice").write_text("* the surrounding block\n.subckt other a y\nr1 a y 2k\n.ends\n")
    body = "xb in out vdd 0 buf\nxo out 0 other\n"
    ka = simcache.key(deck(a, body), a, [a / "cells.spice"])
    text_b = deck(b, body).replace(f'.include "{b / "cells.spice"}"\n', f'.include "{b / "cells.spice"}"\n.include "{b / "other.spice"}"\n')
    assert simcache.key(text_b, b, [b / "cells.spice", b / "other.spice"]) == ka
    (b / "other.spice").write_text(".subckt other a y\nr1 a y 5k\n.ends\n")
    assert simcache.key(text_b, b, [b / "cells.spice", b / "other.spice"]) != ka
    (b / "other.spice").write_text(".subckt inv a y vdd vss\nr1 a y 9k\n.ends\n")      # two differing definitions
    with pytest.raises(simcache.CacheError):
        simcache.key(text_b, b, [b / "cells.spice", b / "other.spice"])


def test_a_netlist_as_signoff_rewrites_it_keys_the_same(tmp_path):
    a = folder(tmp_path, "a")
    b = folder(tmp_path, "b", cells=CELLS.replace(".ends\n.subckt buf", ".ends inv\n.subckt buf")
               .replace("r1 a y 1k", "R1  a y   1K"))
    assert k(a) == k(b)


def test_canonical_instance_lines():
    assert simcache.canonical("XM1 d g s b sg13_lv_nmos w=1u l=0.13u m=1") == "xm1 d g s b sg13_lv_nmos l=0.13u w=1u"
    assert simcache.canonical("xm1 d g s b sg13_lv_nmos m=1 l=0.13u w=1u") == "xm1 d g s b sg13_lv_nmos l=0.13u w=1u"
    assert simcache.canonical("xm1 d g s b sg13_lv_nmos w=1u m=2") != simcache.canonical("xm1 d g s b sg13_lv_nmos w=1u")
    assert simcache.canonical(".ENDS  inv") == ".ends"
    assert simcache.canonical("r1 a b 1k") == "r1 a b 1k"
