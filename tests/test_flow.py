"""The flow bench's report parsers (beryl/views/flow.py) on known texts, and its refusals: a missing or garbled
report, and RTL that does not synthesise (through the flow's own synthesis target, which stops within
seconds on it). The whole flow is not run here (benches/flow.py, the flow bench, does that)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from beryl.views import flow

ROOT = Path(__file__).resolve().parent.parent

# flow/sta.tcl's output at slow, cut to the lines the parser reads and a path of the report around them
# (the numbers as a run of the routed block printed them, the hold slack changed so that it differs)
STA_SLOW = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 19 layers, 70 vias
beryl_sta corner slow rc_factor 1.11
worst slack max 0.1043
worst slack min 0.2871
tns max 0.0000
Design area 109503 um^2 50% utilization.
beryl_sta cells 5985
beryl_sta max_slew_violations 0
beryl_sta max_capacitance_violations 0
beryl_sta max_fanout_violations 2
beryl_sta paths
Startpoint: u_prbs.part1[24]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk250)
Endpoint: u_prbs.sum2[5]$_DFF_PN0_
                                        0.1043   slack (MET)
beryl_sta end
"""


def corner_text(corner="slow", setup="0.1043", hold="0.2871"):
    text = STA_SLOW.replace("worst slack max 0.1043", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.2871", f"worst slack min {hold}")
    return text.replace("beryl_sta corner slow", f"beryl_sta corner {corner}")


# ---- slacks

def test_worst_slack_read_from_a_known_report():
    assert flow.parse_worst_slack(STA_SLOW, "max") == pytest.approx(0.1043, abs=1e-9)
    assert flow.parse_worst_slack(STA_SLOW, "min") == pytest.approx(0.2871, abs=1e-9)
    assert flow.parse_worst_slack("worst slack max -1.25e-1\n", "max") == pytest.approx(-0.125)


def test_corner_report_figures():
    got = flow.parse_corner_report(STA_SLOW, "slow")
    assert got == {"setup_ns": pytest.approx(0.1043), "hold_ns": pytest.approx(0.2871), "area_um2": 109503.0,
                   "utilisation_pct": 50.0, "cells": 5985, "max_slew_violations": 0,
                   "max_capacitance_violations": 0, "max_fanout_violations": 2}


def test_worst_of_two_corners_in_both_orders():
    # setup worse at slow, hold worse at fast, then each the other way round
    assert flow.worst({"slow": -0.20, "fast": 0.35}) == (-0.20, "slow")
    assert flow.worst({"slow": 0.35, "fast": -0.20}) == (-0.20, "fast")
    assert flow.worst({"fast": 0.11, "slow": 0.30}) == (0.11, "fast")
    assert flow.worst({"fast": 0.30, "slow": 0.11}) == (0.11, "slow")
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_bench_takes_the_worst_corner_for_each_slack(monkeypatch, tmp_path):
    """run_all's choice, with the flow itself stood in for by known corner reports: setup worst at slow
    and hold worst at fast, then the other way round."""
    def fake(reports):
        def time_corner(self, corner):
            return flow.parse_corner_report(reports[corner], corner), tmp_path / f"{corner}.txt"
        return time_corner

    monkeypatch.setattr(flow, "need_tools", lambda: None)
    monkeypatch.setattr(flow.Run, "synthesise", lambda self: None)
    monkeypatch.setattr(flow.Run, "place_and_route", lambda self: None)
    monkeypatch.setattr(flow.Run, "route_violations", lambda self: 0)
    cases = [({"slow": corner_text("slow", "-0.0500", "0.4000"), "fast": corner_text("fast", "0.7000", "0.0900")},
              -0.05, 0.09),
             ({"slow": corner_text("slow", "0.7000", "0.0900"), "fast": corner_text("fast", "-0.0500", "0.4000")},
              -0.05, 0.09)]
    for reports, setup, hold in cases:
        monkeypatch.setattr(flow.Run, "time_corner", fake(reports))
        got = flow.run_all(tmp_path / "out")
        assert got["setup_slack_ns"] == pytest.approx(setup)
        assert got["hold_slack_ns"] == pytest.approx(hold)
    assert got["setup_slack_fast_ns"] == pytest.approx(-0.05) and got["hold_slack_slow_ns"] == pytest.approx(0.09)


@pytest.mark.parametrize("text", [
    "",                                                    # nothing
    "worst slack min 0.2\n",                               # only the other kind
    "worst slack max INF\n",                               # nothing constrained
    "worst slack max 0.1\nworst slack max 0.2\n",          # two
    "worst slack max 0.1x\n",                              # garbled
    "worst slack max\n",                                   # no number
])
def test_missing_or_garbled_setup_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(text, "max")


def test_corner_report_refused_when_cut_short_or_of_another_corner():
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.parse_corner_report(STA_SLOW.replace("beryl_sta end\n", ""), "slow")
    with pytest.raises(flow.FlowError, match="fast corner's"):
        flow.parse_corner_report(corner_text("fast"), "slow")
    with pytest.raises(flow.FlowError, match="Design area"):
        flow.parse_corner_report(STA_SLOW.replace("Design area 109503 um^2 50% utilization.\n", ""), "slow")
    with pytest.raises(flow.FlowError, match="max_fanout_violations"):
        flow.parse_corner_report(STA_SLOW.replace("beryl_sta max_fanout_violations 2\n", ""), "slow")


# ---- routing

# the detailed router's DRC report at an intermediate iteration (5_route_drc.rpt-5.rpt of a run): four entries
DRC_FOUR = """\
violation type: Metal Spacing
\tsrcs: net:_2543_
\tbbox = (287.8600, 50.8150) - (287.9000, 51.0350) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_2543_
\tbbox = (287.8600, 51.0350) - (287.9000, 51.1400) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_2543_
\tbbox = (287.6250, 51.0150) - (287.6600, 51.0950) on Layer Metal2
violation type: Short
\tsrcs: net:_2543_ net:_2544_
\tbbox = (287.6250, 51.0950) - (287.6600, 51.3400) on Layer Metal2
"""
ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 1822.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_counted_from_report_and_log():
    assert flow.parse_route_violations(DRC_FOUR, ROUTE_LOG.format(last=4)) == 4
    assert flow.parse_route_violations("", ROUTE_LOG.format(last=0)) == 0


def test_route_violations_refused_on_disagreement_or_garbage():
    with pytest.raises(flow.FlowError, match="log ends with 0"):
        flow.parse_route_violations(DRC_FOUR, ROUTE_LOG.format(last=0))
    with pytest.raises(flow.FlowError, match="log ends with 3"):
        flow.parse_route_violations("", ROUTE_LOG.format(last=3))
    with pytest.raises(flow.FlowError, match="no 'violation type:'"):
        flow.parse_route_violations("garbled text\n", ROUTE_LOG.format(last=0))
    with pytest.raises(flow.FlowError, match="no 'Number of violations'"):
        flow.parse_route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_reports_fail(tmp_path):
    run = flow.Run(tmp_path)
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt"):
        run.route_violations()
    run.reports.mkdir(parents=True)
    (run.reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError, match="5_2_route.log"):
        run.route_violations()
    with pytest.raises(flow.FlowError, match="6_final.odb"):
        run.time_corner("slow")


# ---- RTL that does not synthesise

def test_bench_stops_on_rtl_that_does_not_synthesise(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--rtl",
                           str(ROOT / "tests" / "cases" / "flow_bad_rtl")], capture_output=True, text=True,
                          env=env, timeout=300, cwd=ROOT)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "synthesis failed" in done.stderr
    assert "beryl_logic.sv:7:20: error: expected expression" in done.stderr
    assert "slack" not in done.stdout and " = " not in done.stdout


def test_each_top_has_its_sdc_and_an_unknown_top_is_refused(tmp_path):
    for top in flow.TOPS:
        sdc = flow.sdc_for(top)
        assert sdc.name == f"{top}.sdc" and f"create_clock -name clk " in sdc.read_text()
        assert flow.Run(tmp_path, top=top).results.parts[-2] == top
    # the two-lane slice's SDC names both lanes' word clocks and no single-lane port
    text = flow.sdc_for("beryl_logic2").read_text()
    assert "clk250_a" in text and "clk250_b" in text and "[get_ports clk250]" not in text
    with pytest.raises(flow.FlowError, match="no flow for top"):
        flow.sdc_for("beryl_logic3")
    with pytest.raises(flow.FlowError, match="no flow for top"):
        flow.Run(tmp_path, top="nokit_logic")


def test_the_top_reaches_the_flow_s_config(monkeypatch):
    monkeypatch.setattr(flow, "flow_python", lambda: Path(sys.executable))
    assert flow.flow_env(flow.RTL)["BERYL_TOP"] == "beryl_logic"
    assert flow.flow_env(flow.RTL, "beryl_logic2")["BERYL_TOP"] == "beryl_logic2"
    text = flow.CONFIG.read_text()
    assert "export DESIGN_NAME     = $(BERYL_TOP)" in text and "$(BERYL_FLOW)/$(BERYL_TOP).sdc" in text
