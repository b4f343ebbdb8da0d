"""beryl.lane.lanestart, the lane's power-up start: which nodes are preset, the bias deck made from a lane deck
(only the bias blocks, supplies and pins at their levels after the ramp, an operating point), the presets'
lines and window, the shifted time axis, and the VCO-alone run's presets (beryl.lane.lanebench)."""

import re

import numpy as np
import pytest

from beryl.kit import CIRCUITS, BenchError
from beryl.lane import lanebench, lanestart
from model_support import write_raw


@pytest.mark.parametrize("node, rx, want", [
    ("xlane.xrx.vref", "xlane.xrx", True),
    ("xlane.xrx.vcm", "xlane.xrx", True),
    ("xlane.xrx.ctp", "xlane.xrx", False),             # the data path
    ("xlane.xrx.xtune.nb", "xlane.xrx", True),
    ("xlane.xrx.xtune.x11.1", "xlane.xrx", False),     # a cap_cmim's inner plate
    ("xlane.xrx.xcp.xea1.tp", "xlane.xrx", True),
    ("xlane.xrx.xvco.rf", "xlane.xrx", True),          # the VCO's bias side (SIDES below)
    ("xlane.xrx.xvco.net_7_5_2_5", "xlane.xrx", True),
    ("xlane.xrx.xvco.sia", "xlane.xrx", False),        # a sink's drain on a cascode's emitter
    ("xlane.xrx.xvco.ip", "xlane.xrx", False),         # the ring
    ("xlane.xrx.xctle.ng", "xlane.xrx", True),         # the CTLE's tail gate
    ("xlane.xrx.xctle.c1", "xlane.xrx", False),        # its signal nodes
    ("xlane.xrx.xvco.x865.t", "xlane.xrx", False),     # an HBT's thermal node
    ("xlane.xrx.xdme.b1p", "xlane.xrx", False),
    ("xs.xa.xtune.nb", "xs.xa", True),
    ("xs.xa.xtune.nb", "xs.xb", False),
    ("xlane.xrx2.vref", "xlane.xrx", False),
])
def test_which_nodes_are_preset(node, rx, want):
    assert lanestart.clamped(node, rx, SIDES) is want
    if "xvco" in node:
        assert lanestart.clamped(node, rx) is False        # without the VCO's bias side, none of its nodes


SIDES = {"xvco": {"r", "rf", "ef", "net_7_5_2_5"}}


def test_the_bias_side_is_every_net_that_touches_no_hbt_through_the_hierarchy():
    cells = (".subckt stage a b t vcc vss\nXq1 vcc a t vss npn13G2 Nx=1\nXq2 vcc b t vss npn13G2 Nx=1\n.ends\n"
             ".subckt osc ip in bias vcc vss\nxs ip in tl vcc vss stage\nXm1 tl g vss vss sg13_lv_nmos w=1u l=1u\n"
             "Xr bias g vss rppd w=1u l=5u\nXd bias bias vss vss sg13_lv_nmos w=1u l=1u\nC1 g vss 1p\n.ends\n")
    assert lanestart.bias_side(cells, "osc") == {"bias", "g"}
    assert lanestart.bias_side(cells, "stage") == set()
    with pytest.raises(BenchError, match="no subcircuit vco"):
        lanestart.bias_side(cells, "vco")


def test_the_reduced_receiver_keeps_the_bias_blocks_alone():
    text = lanestart.reduced_receiver((CIRCUITS / "lanerx.spice").read_text())
    inst = {l.split()[0] for l in text.splitlines() if l and l[0] in "xX"}
    assert inst == set(lanestart.KEPT)
    assert "xpd" not in inst and "xdme" not in inst and "xpadp" not in inst
    # the pump's inputs at its idle level, every port with nothing on it tied down, wire caps between kept nets
    for n, v in lanestart.PUMP_IDLE.items():
        assert re.search(rf"^Vstart_{n} {n} vss {v}$", text, re.M)
    assert re.search(r"^Rstart_rxp rxp vss 1e9$", text, re.M) and re.search(r"^Rstart_q_39 q_39 vss 1e9$", text, re.M)
    assert not re.search(r"^Rstart_vcc ", text, re.M) and "Cw_vctl" in text and "Cw_ctp" in text and "Cw_evp" not in text
    assert text.splitlines()[1].startswith(".subckt lanerx rxp rxn") and text.rstrip().endswith(".ends lanerx")
    with pytest.raises(BenchError, match="no instance"):
        lanestart.reduced_receiver((CIRCUITS / "lanerx.spice").read_text().replace("\nxdac ", "\nxdacx "))
    with pytest.raises(BenchError, match="subckt lanerx"):
        lanestart.reduced_receiver("* nothing\n")


def test_the_reduced_parents_keep_their_receivers():
    lane = lanestart.reduced_parent((CIRCUITS / "lane.spice").read_text(), "lane")
    assert [l.split()[0] for l in lane.splitlines() if l[:1] in "xX"] == ["xrx"]
    assert re.search(r"^Rstart_refclk refclk vss 1e9$", lane, re.M)
    two = lanestart.reduced_parent((CIRCUITS / "lanes2.spice").read_text(), "lanes2")
    assert [l.split()[0] for l in two.splitlines() if l[:1] in "xX"] == ["xa", "xb"]
    assert "refsel" not in two and "div40" not in two


@pytest.mark.parametrize("line, want", [
    ("Vcc vcc 0 PWL(0 0 1n {vcc})", "Vcc vcc 0 {vcc}"),
    ("Vrstdiv rstdiv 0 PWL(0 0 1n 1.2 2800p 1.2 2850p 0)", "Vrstdiv rstdiv 0 1.2"),
    ("Ven en 0 PWL(0 0 2600p 0 2650p 1.2)", "Ven en 0 0"),
    ("Vicp1 icp_1 0 PWL(0 0 1n 1.2 12500p 1.2 12550p 0.0)", "Vicp1 icp_1 0 1.2"),
    ("Vcal calclk 0 0", "Vcal calclk 0 0"),
    ("Vtxp txp_s txcm PWL(", "Vtxp txp_s txcm PWL("),          # a transmitter's PWL, over many lines: left
])
def test_the_bias_deck_takes_each_source_after_the_ramp(line, want):
    assert lanestart._after_ramp(line) == want


def test_a_garbled_pwl_fails_the_bias_deck():
    with pytest.raises(BenchError, match="PWL"):
        lanestart._after_ramp("Vx x 0 PWL(0 0 1q 1.2)")
    with pytest.raises(BenchError, match="PWL"):
        lanestart._after_ramp("Vx x 0 PWL(0 0 1n)")


DECK = (f'* lane\n.include "/h/header.spice"\n.include "{CIRCUITS / "lanerx.spice"}"\n.include "{CIRCUITS / "lane.spice"}"\n'
        "Vcc vcc 0 PWL(0 0 1n {vcc})\nxlane a b lane\n.ic v(xlane.xrx.xtune.vcg)=0.51\n"
        "Ihold_vco xlane.xrx.vin xlane.xrx.vip PWL(0 2.4m 1.2n 2.4m 1.3n 0)\nBstart_0 xlane.xrx.vref 0 I={1*(v(xlane.xrx.vref)-0.6)}\n"
        ".control\ntran 1p 3n 0 3p uic\nwrite lane.raw v(a)\n.endc\n.end\n")


def test_the_bias_deck_of_a_lane_deck(tmp_path):
    text = lanestart.bias_deck(DECK, tmp_path)
    assert f'.include "{tmp_path / "lanerx_start.spice"}"' in text and f'.include "{tmp_path / "lane_start.spice"}"' in text
    assert (tmp_path / "lanerx_start.spice").is_file() and (tmp_path / "lane_start.spice").is_file()
    assert "Ihold" not in text and "Bstart" not in text and "Vcc vcc 0 {vcc}" in text
    # the coarse state, held in its operating point by a source (an .ic does nothing to `op`)
    assert ".ic" not in text and "Vstart_ic_0_xlane_xrx_xtune_vcg xlane.xrx.xtune.vcg 0 0.51" in text
    with pytest.raises(BenchError, match=".ic line"):
        lanestart._held(".ic garbled")
    assert ".control\nop\nwrite start_op.raw all\n.endc" in text and "tran" not in text
    with pytest.raises(BenchError, match="not a lane's deck"):
        lanestart.bias_deck(DECK.replace("lanerx.spice", "other.spice"), tmp_path)


class _Ctx:
    def __init__(self, folder):
        self.dir = folder
        self.decks = {}
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(".subckt vco ip in rf vcc vss\nXq ip rf in vss npn13G2\nXm in rf vss vss sg13_lv_nmos\n.ends\n")

    def run(self, name, text, minutes=30):
        self.decks[name] = text
        write_raw(self.dir / "start_op.raw", "Operating Point",
                  {"v(vcc)": [2.5], "v(xlane.xrx.vref)": [0.6004], "v(xlane.xrx.xtune.nb)": [0.3192],
                   "v(xlane.xrx.xtune.x11.1)": [0.5], "v(xlane.xrx.ctp)": [2.1]})
        return "ok"


def test_the_presets_are_the_bias_decks_operating_point(tmp_path):
    ctx = _Ctx(tmp_path)
    got = lanestart.targets(ctx, DECK, ["xlane.xrx"], name="t_op")
    assert got == {"xlane.xrx.vref": pytest.approx(0.6004), "xlane.xrx.xtune.nb": pytest.approx(0.3192)}
    # the draws of the kept blocks only, written into the bias deck
    values = {"q.xlane.xrx.xvco.x1.qnpn13g2": {"area": 0.9}, "q.xlane.xrx.xdme.xb1.xqx1.qnpn13g2": {"area": 0.8}}
    lanestart.targets(ctx, DECK, ["xlane.xrx"], values, name="t_op2")
    deck = ctx.decks["t_op2"]
    assert "alter @q.xlane.xrx.xvco.x1.qnpn13g2[area]=0.9" in deck and "xdme" not in deck.split(".control", 1)[1]
    with pytest.raises(BenchError, match="no preset node"):
        lanestart.targets(ctx, DECK, ["xlane.xrx", "xs.xb"], name="t_op3")


class _OpFailsUnderKlu(_Ctx):
    """A run that fails as ngspice's KLU operating point did for a slow-corner start, `failure` its message."""

    def __init__(self, folder, failure):
        super().__init__(folder)
        self.failure = failure

    def run(self, name, text, minutes=30):
        if re.search(r"(?im)^\.options\b.*\bklu\b", text):
            self.decks[name] = text
            raise BenchError(f"{name}: ngspice failed: {self.failure}")
        return super().run(name, text, minutes)


KLU_DECK = DECK.replace("xlane a b lane\n", "xlane a b lane\n.options klu method=gear\n")


def test_an_operating_point_klu_misses_is_solved_under_sparse(tmp_path):
    ctx = _OpFailsUnderKlu(tmp_path, "Error: Transient op failed, timestep too small")
    got = lanestart.targets(ctx, KLU_DECK, ["xlane.xrx"], name="t_op")
    assert got == {"xlane.xrx.vref": pytest.approx(0.6004), "xlane.xrx.xtune.nb": pytest.approx(0.3192)}
    assert list(ctx.decks) == ["t_op", "t_op_sparse"]
    assert re.findall(r"(?m)^\.options.*$", ctx.decks["t_op_sparse"]) == [".options method=gear"]
    assert ".options klu method=gear" in ctx.decks["t_op"]
    assert len(ctx.lane_step_notes) == 1 and "Sparse 1.3 (t_op_sparse)" in ctx.lane_step_notes[0]


def test_a_failure_that_is_no_operating_point_is_not_retried(tmp_path):
    ctx = _OpFailsUnderKlu(tmp_path, "unknown subckt: vco")
    with pytest.raises(BenchError, match="unknown subckt"):
        lanestart.targets(ctx, KLU_DECK, ["xlane.xrx"], name="t_op")
    assert list(ctx.decks) == ["t_op"] and not hasattr(ctx, "lane_step_notes")


@pytest.mark.parametrize("message, want", [
    ("Error: Transient op failed, timestep too small", True), ("gmin stepping failed", True),
    ("doAnalyses: the operating point could not be simulated", True), ("timestep too small at 3.2 ns", False),
    ("", False)])
def test_which_failures_are_the_operating_points(message, want):
    assert lanestart.op_failed(message) is want


def test_the_sparse_fallback_takes_klu_alone_out_and_needs_it_there():
    assert lanestart.sparse_fallback("x\n.options klu method=gear\n.end\n") == "x\n.options method=gear\n.end\n"
    assert lanestart.sparse_fallback(".option reltol=1e-4 klu\n") == ".option reltol=1e-4\n"
    with pytest.raises(BenchError, match="no KLU"):
        lanestart.sparse_fallback(".options method=gear\n* klu in a comment\n")


def test_the_presets_lines_hold_until_the_clamp_and_are_gone_at_the_release():
    lines = lanestart.clamp_lines({"xlane.xrx.vref": 0.6, "xlane.xrx.vctl": 0.601}, tag="_a")
    assert len(lines) == 3 and lines[1].startswith("Bstart_a_0 xlane.xrx.vctl 0 I={1*(v(xlane.xrx.vctl)-(0.601))")

    def window(t):
        c, r = lanestart.CLAMP_NS * 1e-9, lanestart.RELEASE_NS * 1e-9
        return 1.0 if t < c else ((r - t) / (r - c) if t < r else 0.0)
    # the window in the line is that function: full until CLAMP_NS, half way at the middle, none after
    body = lines[2]
    assert f"time<{lanestart.CLAMP_NS:g}n ? 1" in body and f"time<{lanestart.RELEASE_NS:g}n ?" in body
    assert window(1e-9) == 1.0 and window(0.5 * (lanestart.CLAMP_NS + lanestart.RELEASE_NS) * 1e-9) == pytest.approx(0.5)
    assert window(lanestart.RELEASE_NS * 1e-9 + 1e-12) == 0.0
    assert lanestart.RELEASE_NS < lanestart.START_NS and lanestart.RAMP_NS < lanestart.CLAMP_NS


def test_the_read_plot_counts_time_from_the_start(tmp_path):
    write_raw(tmp_path / "x.raw", "Transient Analysis", {"time": [0.0, 2.5e-9, 3.0e-9], "v(a)": [0.0, 1.0, 2.0]})
    p = lanestart.shifted(tmp_path / "x.raw")
    assert np.allclose(p["time"], [-2.5e-9, 0.0, 0.5e-9]) and np.allclose(p["v(a)"], [0.0, 1.0, 2.0])
    assert "v(a)" in p and "v(b)" not in p


def test_the_vco_alone_takes_the_lanes_presets_under_its_own_names():
    presets = {"xlane.xrx.vref": 0.6, "xlane.xrx.vctl": 0.6, "xlane.xrx.xtune.nb": 0.32, "xlane.xrx.xcp.pg": 0.74,
               "xlane.xrx.xvco.rf": 0.57, "xlane.xrx.xdac.pgf": 0.41, "xlane.xrx.ifine": 0.57, "xs.xa.vref": 0.1}
    got = lanebench.alone_presets(presets)
    assert got == {"vref": 0.6, "xt.nb": 0.32, "xv.rf": 0.57, "xd.pgf": 0.41, "ifine": 0.57}
    assert lanebench.alone_presets(presets, rx="xs.xa") == {"vref": 0.1}
    with pytest.raises(BenchError, match="maps onto"):
        lanebench.alone_presets({"xlane.xrx.ctp": 2.1})


class _VcoCtx:
    """What lanebench.drift_deck reads of a Context."""
    corner, vdd, vcc, seed = "tt", 1.2, 2.5, None
    tune_coarse_map = None

    def includes(self, parents=()):
        return "* includes"


def test_the_vco_alone_run_has_the_lanes_start_and_draws():
    from beryl.charac import vcosearch
    ctx = _VcoCtx()
    ctx.tune_coarse_map = vcosearch.CoarseMap(u=(-0.35, 0.0, 0.35), v=(0.395, 0.5, 0.605))
    presets = {"xlane.xrx.vref": 0.6, "xlane.xrx.xtune.nb": 0.32, "xlane.xrx.xtune.vcg": 0.7, "xlane.xrx.xvco.rf": 0.57}
    text, title = lanebench.drift_deck(ctx, 256, 0.62, 40.0, presets)
    assert title == "lane_vco_drift" and "uic" in text and f"tran 1p {40 + lanestart.START_NS:g}n" in text
    assert re.search(r"^vccv vccv 0 PWL\(0 0 1n \{vcc\}\)$", text, re.M)
    assert re.search(r"^vc8 code_8 0 PWL\(0 0 1n 1\.2\)$", text, re.M) and re.search(r"^vc7 code_7 0 PWL\(0 0 1n 0\.0\)$", text, re.M)
    assert "\nop\n" not in text and "Ihold_vco in ip" in text
    # the coarse node's preset is the run's coarse state (the map at +20 mV), not the lane deck's
    assert re.search(r"Bstart_\d+ xt\.vcg 0 I=\{1\*\(v\(xt\.vcg\)-\(0\.506\)\)", text)
    assert re.search(r"Bstart_\d+ xv\.rf 0 ", text) and "alter" not in text
    # under a mismatch sample: the lane's own draws, under the deck's names
    ctx.seed = 3
    with pytest.raises(BenchError, match="lane's draws first"):
        lanebench.drift_deck(ctx, 256, 0.62, 40.0, presets)
    ctx.lane_draws_found = ({"q.xlane.xrx.xvco.x1.qnpn13g2": {"area": 0.93}, "q.xlane.xrx.xdme.x2.qnpn13g2": {"area": 1.1},
                             "n.xlane.xrx.xtune.xm1.nsg13_lv_nmos": {"delvto": 0.002}}, {})
    text, _ = lanebench.drift_deck(ctx, 256, 0.62, 40.0, presets)
    assert "alter @q.xv.x1.qnpn13g2[area]=0.93" in text and "alter @n.xt.xm1.nsg13_lv_nmos[delvto]=0.002" in text
    assert "xdme" not in text
