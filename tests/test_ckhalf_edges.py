"""benches/ckhalf.sp's measurement blocks run by ngspice on known inputs: the edge-time block (between
'* begin edges' and '* end edges': 20-80 % rise and fall of voi) and the load block (between '* begin
load' and '* end load': the 5 GHz fundamental of each clock source's current, ckq's over cki's); a flat
input fails either."""

import os
import shutil
from pathlib import Path

import pytest

from beryl import kit

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ckhalf.sp"


def block(name):
    text = BENCH.read_text()
    start, end = text.index(f"* begin {name}"), text.index(f"* end {name}")
    return text[start:end]


def edge_deck(i_source):
    """voi from i_source; the known one a 5 GHz trapezoid, 0-100 % rise 20 ps and fall 50 ps (20-80 %: 12
    and 30 ps)."""
    return "\n".join([
        "* ckhalf edge block on known edges", i_source, "r1 a 0 1k",
        ".control", "tran 1p 8n 0 1p", "let voi = v(a)",
        block("edges"),
        'echo "tr_i = $&tr_i"', 'echo "tf_i = $&tf_i"',
        ".endc", ".end", ""])


def load_deck(cips):
    """Sources straight at the block's nodes: each clock source's current is (v(source) - v(pin)) / 30,
    the pins held at 0 V. cki_p 0.3 V peak (10 mA), ckq_p 0.15 V 90 degrees on (5 mA, ratio 0.5); cki_n
    0.2 V (6.67 mA), ckq_n 0.05 V 30 degrees on (1.67 mA, ratio 0.25)."""
    return "\n".join([
        "* ckhalf load block on known currents", cips,
        "vcqp cqps 0 SIN(0 0.15 5e9 0 0 90)", "vcin cins 0 SIN(0 -0.2 5e9)", "vcqn cqns 0 SIN(0 -0.05 5e9 0 0 30)",
        "vpi cki_p 0 0", "vpq ckq_p 0 0", "vni cki_n 0 0", "vnq ckq_n 0 0",
        "r1 cips 0 1k", "r2 cqps 0 1k", "r3 cins 0 1k", "r4 cqns 0 1k",
        ".control", "tran 1p 8n 0 2p",
        block("load"),
        'echo "ldi = $&ldi"', 'echo "ldq = $&ldq"', 'echo "lfi = $&lfi"',
        ".endc", ".end", ""])


def context(folder):
    folder.mkdir(parents=True, exist_ok=True)
    ctx = kit.Context.__new__(kit.Context)
    ctx.dir = folder
    ctx.env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return ctx


def test_known_edges(tmp_path):
    log = context(tmp_path / "a").run("edges", edge_deck("vi a 0 PULSE(-0.3 0.3 10p 20p 50p 65p 200p)"))
    got = kit.measured(log, ("tr_i", "tf_i"))
    assert got["tr_i"] == pytest.approx(12.0, abs=0.5)
    assert got["tf_i"] == pytest.approx(30.0, abs=0.5)


def test_a_flat_clock_fails_the_edges(tmp_path):
    with pytest.raises(kit.BenchError, match="failed"):
        context(tmp_path / "b").run("flat", edge_deck("vi a 0 0.1"))


def test_known_load_currents(tmp_path):
    log = context(tmp_path / "c").run("load", load_deck("vcip cips 0 SIN(0 0.3 5e9)"))
    got = kit.measured(log, ("ldi", "ldq", "lfi"))
    assert got["ldi"] == pytest.approx(0.5, rel=0.01)
    assert got["ldq"] == pytest.approx(0.25, rel=0.01)
    assert got["lfi"] == pytest.approx(10.0, rel=0.01)


def test_no_current_from_cki_fails_the_load(tmp_path):
    with pytest.raises(kit.BenchError, match="failed"):
        context(tmp_path / "d").run("noload", load_deck("vcip cips 0 0"))
