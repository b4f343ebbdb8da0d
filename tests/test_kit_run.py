"""beryl.kit.Context.run: every deck is simulated in its own run folder, its log kept, its CPU time recorded;
a failing deck, a garbled one and a hung one raise."""

import os
import shutil

import pytest

from beryl import kit

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

DIVIDER = "* divider\nr1 in out 1k\nr2 out 0 3k\nvin in 0 1\n.control\nop\nprint v(out)\nwrite d.raw v(out)\n.endc\n.end\n"


def context(folder):
    folder.mkdir(parents=True, exist_ok=True)
    ctx = kit.Context.__new__(kit.Context)
    ctx.dir = folder
    ctx.env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return ctx


def test_each_run_is_simulated_in_its_own_folder(tmp_path):
    """The same deck in two folders is simulated twice: each folder gets its own log and raw file, and each
    context its own record of the runs' CPU time."""
    a, b = context(tmp_path / "a"), context(tmp_path / "b")
    for ctx in (a, b, a):
        log = ctx.run("div", DIVIDER)
        assert "7.500000e-01" in log and (ctx.dir / "d.raw").stat().st_size > 0
        assert (ctx.dir / "div.log").read_text() == log
    assert [name for name, _, _ in a.times()] == ["div", "div"] and [name for name, _, _ in b.times()] == ["div"]
    for _, cpu, wall in a.times() + b.times():
        assert 0.0 <= cpu < 60.0 and 0.0 < wall < 60.0
    assert not (tmp_path / "build").exists() and not list(tmp_path.glob("**/entry.json"))


def test_a_failing_or_garbled_deck_raises(tmp_path):
    ctx = context(tmp_path / "c")
    with pytest.raises(kit.BenchError, match="failed"):
        ctx.run("bad", "* bad\nr1 in out 1k\nvin in 0 1\nq1 a b c nosuchmodel\n.control\nop\nwrite b.raw v(out)\n.endc\n.end\n")
    with pytest.raises(kit.BenchError, match="failed"):
        ctx.run("garbled", "* garbled\nr1 in out\n.control\nop\nnosuchcommand 3\n.endc\n.end\n")
    assert [name for name, _, _ in ctx.times()] == ["bad", "garbled"]      # recorded though they failed


def test_a_hung_run_is_stopped_at_its_guard(tmp_path):
    """A transient far longer than its guard (minutes x LOAD_FACTOR) is killed and raises a time-out."""
    ctx = context(tmp_path / "d")
    deck = ("* long\nr1 in out 1k\nc1 out 0 1p\nvin in 0 sin(0 1 1g)\n.control\ntran 1f 1u 0 1f\n.endc\n.end\n")
    with pytest.raises(kit.BenchError, match="timed out"):
        ctx.run("long", deck, minutes=1.0 / (60 * kit.LOAD_FACTOR))    # a guard of one second
    (_, _, wall), = ctx.times()
    assert wall < 30.0
