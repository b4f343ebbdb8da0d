"""beryl.kit.Context's surroundings: the leaf blocks that a drawn block's own bench takes from circuits/."""

import pytest

from beryl.kit import CIRCUITS, BenchError, Context
from model_support import signoff_env


def test_surroundings_are_included_from_circuits(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, ".subckt vco a b\n.ends vco\n.subckt tune c d\n.ends tune\n")
    ctx = Context("vco", surroundings=["centre_dac", "bias"])
    text = ctx.includes(())
    assert f'.include "{CIRCUITS / "centre_dac.spice"}"' in text
    assert f'.include "{CIRCUITS / "bias.spice"}"' in text
    assert "clkbuf" not in text
    # the header and signoff's netlist come first, the surroundings after them
    assert text.index("cells.spice") < text.index("centre_dac.spice")


def test_a_block_in_the_netlist_cannot_be_a_surrounding(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "* x\n.SUBCKT bias vcm vref vcc vdd vss\n.ends bias\n")
    ctx = Context("vco", surroundings=["bias"])
    with pytest.raises(BenchError, match="already"):
        ctx.includes(())


def test_unknown_or_parent_surroundings_fail(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "* x\n")
    for name in ("nokit_block", "lane", "div40"):
        with pytest.raises(BenchError, match="no leaf block"):
            Context("vco", surroundings=[name]).includes(())


def test_no_surroundings_and_outside_signoff_add_nothing(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "* x\n")
    assert "circuits" not in Context("vco").includes(())
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key)
    ctx = Context("vco_surroundings_test", surroundings=["bias"])
    assert ctx.surrounding_includes() == ""


def test_a_context_made_without_the_base_init_has_no_surroundings(monkeypatch, tmp_path):
    """Subclasses that set their own fields (the logic bench's CornerContext) still make decks."""
    from beryl.logic.logicsim import CornerContext
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    ctx = CornerContext("tt", tmp_path)
    text = ctx.includes(())
    assert "cells.spice" in text and "header.spice" in text
    assert ctx.surrounding_includes() == ""
