"""benches/datapath.py: each block's figure from its deck's values (the worse of two in both orders), the
deck's includes replaced by signoff's, and a cell that did not come extracted, a missing figure or a garbled
deck failing."""

import importlib.util
from pathlib import Path

import pytest

import model_support
from beryl.kit import CIRCUITS, BenchError, Context

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datapath", ROOT / "benches" / "datapath.py")
datapath = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datapath)


def signoff_env(monkeypatch, tmp_path, netlist_text):
    """signoff's environment at slow (model_support.signoff_env) and the bench's Context in it."""
    model_support.signoff_env(monkeypatch, tmp_path, netlist_text, corner="slow")
    return Context("datapath_test")


def figure(block, values):
    return datapath.BLOCKS[block][3](values)


def test_each_block_prints_its_rows_figure_the_worse_of_two_in_both_orders():
    assert figure("ctle", {"ctle_gain_5g_db": 11.5}) == ("gain_5g_db", 11.5)
    assert figure("latch", {"latch_tcq_max_ps": 41.0, "latch_tcq_ps": 30.0}) == ("tcq_ps", 41.0)
    # the slower input, whichever it is
    assert figure("xor", {"xor_delay_a_ps": 12.0, "xor_delay_b_ps": 25.0}) == ("delay_ps", 25.0)
    assert figure("xor", {"xor_delay_a_ps": 25.0, "xor_delay_b_ps": 12.0}) == ("delay_ps", 25.0)
    # the smaller swing, I or Q
    assert figure("clkbuf", {"cki_vppd": 0.54, "ckq_vppd": 0.71}) == ("vppd_v", 0.54)
    assert figure("clkbuf", {"cki_vppd": 0.71, "ckq_vppd": 0.54}) == ("vppd_v", 0.54)


def test_the_latch_reads_the_largest_delay_not_the_mean():
    assert datapath.BLOCKS["latch"][2] == ("latch_tcq_max_ps",)


def test_deck_includes_become_signoffs(monkeypatch, tmp_path):
    ctx = signoff_env(monkeypatch, tmp_path, "* ctle, extracted by Magic\n.subckt ctle a\n.ends\n")
    deck = ("* a title\n.include header.spice\n.include cells.spice\n.include circuits/div2.spice\n"
            ".include circuits/hogge_pd.spice\nx1 a ctle\n.end\n")
    text = datapath.deck_text(ctx, deck)
    lines = text.splitlines()
    assert lines[0] == "* a title"
    assert f'.include "{tmp_path / "header.spice"}"' in lines
    assert f'.include "{tmp_path / "cells.spice"}"' in lines
    assert "header.spice\n" not in text.replace(str(tmp_path / "header.spice"), "")
    # the parents from circuits/, children first (hogge_pd before div2, as kit.PARENTS orders them)
    hogge = lines.index(f'.include "{CIRCUITS / "hogge_pd.spice"}"')
    div2 = lines.index(f'.include "{CIRCUITS / "div2.spice"}"')
    assert hogge < div2
    assert lines[-2:] == ["x1 a ctle", ".end"]


def test_a_garbled_deck_fails(monkeypatch, tmp_path):
    ctx = signoff_env(monkeypatch, tmp_path, "* x\n")
    with pytest.raises(BenchError, match="header.spice and cells.spice"):
        datapath.deck_text(ctx, "* t\n.include header.spice\nx1 a b\n")
    with pytest.raises(BenchError, match="not a level above"):
        datapath.deck_text(ctx, "* t\n.include header.spice\n.include cells.spice\n.include circuits/ctle.spice\n")


def test_a_cell_not_extracted_fails(monkeypatch, tmp_path):
    ctx = signoff_env(monkeypatch, tmp_path, "* ctle, extracted by Magic\n.subckt ctle a\n.ends\n"
                                             ".subckt cml_latch a\n.ends\n")
    with pytest.raises(BenchError, match="cml_latch not extracted"):
        datapath.check_extracted(ctx, ("ctle", "cml_latch"))
    datapath.check_extracted(ctx, ("ctle",))


def test_a_missing_figure_fails(monkeypatch, tmp_path):
    ctx = signoff_env(monkeypatch, tmp_path, "* cml_xor, extracted by Magic\n* cml_latch, extracted by Magic\n")
    monkeypatch.setattr(ctx, "run", lambda name, deck, minutes=30: "xor_delay_a_ps = 12.0\nno more\n")
    with pytest.raises(BenchError, match="xor_delay_b_ps"):
        datapath.run(ctx, "xor")
    monkeypatch.setattr(ctx, "run", lambda name, deck, minutes=30: "xor_delay_a_ps = 12.0\nxor_delay_b_ps = 31.5\n")
    lines = datapath.run(ctx, "xor")
    assert lines[0] == "delay_ps = 31.5"
    assert "# xor_delay_a_ps = 12" in lines


def test_the_loops_blocks_print_their_rows_figures():
    assert figure("cp", {"cp_updn_mismatch_pct": 1.9, "cp_mismatch_pct": 3.2}) == ("updn_mismatch_pct", 1.9)
    assert figure("lpf", {"lpf_pole_loaded_mhz": 72.0, "lpf_pole_mhz": 150.0}) == ("pole_mhz", 72.0)
    assert figure("dac", {"dac_step_min_lsb": 0.61}) == ("step_min_lsb", 0.61)
    assert figure("sa", {"sa_offset_mv": -2.8}) == ("offset_mv", -2.8)
    # the figures the rows read, not the wider or lighter ones beside them
    assert datapath.BLOCKS["cp"][2] == ("cp_updn_mismatch_pct",)
    assert datapath.BLOCKS["lpf"][2] == ("lpf_pole_loaded_mhz",)
    # the loop node's pole is taken with the pump and tune on it, both extracted under signoff
    assert set(datapath.BLOCKS["lpf"][1]) == {"lpf", "cp", "tune"}


def test_a_loop_block_missing_its_figure_fails(monkeypatch, tmp_path):
    ctx = signoff_env(monkeypatch, tmp_path, "* cp, extracted by Magic\n* lpf, extracted by Magic\n")
    monkeypatch.setattr(ctx, "run", lambda name, deck, minutes=30: "cp_mismatch_pct = 3.2\n")
    with pytest.raises(BenchError, match="cp_updn_mismatch_pct"):
        datapath.run(ctx, "cp")


UNITS = ("* centre_dac, extracted by Magic\n* cp, extracted by Magic\n* lpf, extracted by Magic\n"
         ".subckt centre_dac a b vdd\nX0 a b vdd vdd sg13_lv_pmos w=0.3u l=8u\nX1 a b vdd vdd sg13_lv_pmos w=0.3u l=8u\n.ends\n"
         ".subckt cp a b vss\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\nX1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
         ".subckt lpf a\n.ends\n")


def test_the_mismatch_blocks_take_the_units_as_drawn(monkeypatch, tmp_path):
    ctx = signoff_env(monkeypatch, tmp_path, UNITS)
    assert ctx.netlist != ctx.given                      # the merged copy differs from signoff's netlist
    decks = {}
    monkeypatch.setattr(ctx, "run", lambda name, deck, minutes=30: decks.setdefault(name, deck) and
                        "dac_step_min_lsb = 0.8\ncp_updn_mismatch_pct = 1.0\n")
    datapath.run(ctx, "dac")
    datapath.run(ctx, "cp")
    assert f'.include "{ctx.given}"' in decks["dac"] and f'.include "{ctx.netlist}"' not in decks["dac"]
    assert f'.include "{ctx.netlist}"' in decks["cp"]
    assert datapath.AS_GIVEN == {"dac", "sa"}
