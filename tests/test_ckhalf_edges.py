"""benches/ckhalf.sp's edge-time block (between '* begin edges' and '* end edges'), run by ngspice on
known trapezoids: 20-80 % rise and fall of voi and the mean edge of voq; a flat input fails the run."""

import os
import shutil
from pathlib import Path

import pytest

from beryl import kit

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ckhalf.sp"


def edge_block():
    text = BENCH.read_text()
    start, end = text.index("* begin edges"), text.index("* end edges")
    return text[start:end]


def deck(q_source):
    """voi: a 5 GHz trapezoid, 0-100 % rise 20 ps and fall 50 ps (20-80 %: 12 and 30 ps); voq from q_source."""
    return "\n".join([
        "* ckhalf edge block on known edges",
        "vi a 0 PULSE(-0.3 0.3 10p 20p 50p 65p 200p)",
        q_source,
        "r1 a 0 1k", "r2 b 0 1k",
        ".control", "tran 1p 8n 0 1p",
        "let voi = v(a)", "let voq = v(b)",
        edge_block(),
        'echo "tr_i = $&tr_i"', 'echo "tf_i = $&tf_i"', 'echo "t_q = $&t_q"',
        ".endc", ".end", ""])


def context(folder):
    folder.mkdir(parents=True, exist_ok=True)
    ctx = kit.Context.__new__(kit.Context)
    ctx.dir = folder
    ctx.env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return ctx


def test_known_edges(tmp_path):
    # voq: 0-100 % edges of 40 ps both ways (20-80 %: 24 ps)
    log = context(tmp_path / "a").run("edges", deck("vq b 0 PULSE(-0.3 0.3 60p 40p 40p 60p 200p)"))
    got = kit.measured(log, ("tr_i", "tf_i", "t_q"))
    assert got["tr_i"] == pytest.approx(12.0, abs=0.5)
    assert got["tf_i"] == pytest.approx(30.0, abs=0.5)
    assert got["t_q"] == pytest.approx(24.0, abs=0.5)


def test_a_flat_input_fails(tmp_path):
    with pytest.raises(kit.BenchError, match="failed"):
        context(tmp_path / "b").run("flat", deck("vq b 0 0.1"))
