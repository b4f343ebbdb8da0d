"""The logic through Yosys and the kit's stock OpenROAD flow, and its timing at slow and fast: the code
behind benches/flow.py. The top is the single lane's logic, beryl_logic (the signoff row's), or the
two-lane slice's, beryl_logic2 (`make flow-lanes2`, not a row), each with its own SDC, flow/TOP.sdc.

1. synthesis, then the rest of the stock flow (OpenROAD-flow-scripts for ihp-sg13g2 under $FLOW_HOME,
   with the project's flow/config.mk and flow/beryl_logic.sdc; nothing of the flow is copied), every
   output under WORK_HOME = OUT/orfs;
2. the detailed router's violations, from its report (5_route_drc.rpt) and its log (5_2_route.log),
   which must agree;
3. at the slow and then the fast corner: parasitics extracted from the routed wires with the platform's
   rules and scaled to the corner (flow/extract.tcl), then OpenSTA in openroad (flow/sta.tcl) on the
   routed block with only that corner's Liberty loaded and the SDC's 5% derates.

Each step that fails raises FlowError with what failed and where its log is; no slack is returned then.
"""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "beryl_logic.sdc"          # the single lane's; a top's own is flow/TOP.sdc (sdc_for)
STA_TCL = FLOW_DIR / "sta.tcl"
EXTRACT_TCL = FLOW_DIR / "extract.tcl"
RTL = ROOT / "rtl"
DESIGN = "beryl_logic"
TOPS = ("beryl_logic", "beryl_logic2")
PLATFORM = "ihp-sg13g2"

# The corners the flow repairs (flow/config.mk's SLOW_LIB_FILES and FAST_LIB_FILES: the kit's own slow and
# fast Liberty) and the scale of the extracted R and C at each: the worst RC at slow and the best at fast,
# 11% from the platform's nominal rules (the spread of the kits' RC corners that the signoff help's timing
# page gives).
CORNERS = {
    "slow": {"lib": "sg13g2_stdcell_slow_1p08V_125C.lib", "rc_factor": 1.11},
    "fast": {"lib": "sg13g2_stdcell_fast_1p32V_m40C.lib", "rc_factor": 0.89},
}

FLOW_MINUTES = 80      # the whole stock flow (about 40 min in CI's run at bfab982); the bench's own limit in signoff/lane.toml is 100
# the two-lane slice's logic, about twice the cells: twice the single lane's limit
FLOW_MINUTES_BY_TOP = {"beryl_logic": FLOW_MINUTES, "beryl_logic2": 2 * FLOW_MINUTES}
STA_MINUTES = 10       # one corner's timing


class FlowError(RuntimeError):
    """The flow or its timing can't give a figure: a tool missing, a stage failing, a report missing or
    unreadable."""


# ---- report parsers

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_worst_slack(text, kind):
    """The slack in ns of report_worst_slack's one line 'worst slack max|min N' (kind 'max' for setup,
    'min' for hold). A missing, repeated or non-numeric line (INF when nothing is constrained) fails."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind!r}")
    lines = re.findall(rf"^\s*worst slack {kind}\s+(.*?)\s*$", text, re.M)
    if len(lines) != 1:
        raise FlowError(f"the timing report has {len(lines)} 'worst slack {kind}' lines, not one")
    if not re.fullmatch(_NUMBER, lines[0]):
        raise FlowError(f"the timing report's worst {kind} slack is {lines[0]!r}, not a number")
    value = float(lines[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"the timing report's worst {kind} slack {lines[0]} is no path's")
    return value


def parse_design_area(text):
    """(area in um^2, utilisation in %) from report_design_area's 'Design area A um^2 U% utilization.'"""
    found = re.findall(rf"^\s*Design area ({_NUMBER}) (?:um|u)\^2 ({_NUMBER})% utilization\.?\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing report has {len(found)} 'Design area' lines, not one")
    return float(found[0][0]), float(found[0][1])


def _tagged_int(text, tag):
    found = re.findall(rf"^beryl_sta {tag} (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing report has {len(found)} 'beryl_sta {tag}' lines, not one")
    return int(found[0])


def parse_corner_report(text, corner):
    """One corner's figures from flow/sta.tcl's output: setup_ns, hold_ns (worst slacks), area_um2,
    utilisation_pct, cells and the electrical violation counts. The report must name the corner and be
    complete (its last line 'beryl_sta end')."""
    head = re.findall(r"^beryl_sta corner (\S+) rc_factor (\S+)\s*$", text, re.M)
    if len(head) != 1:
        raise FlowError(f"the {corner} timing report does not name its corner once")
    if head[0][0] != corner:
        raise FlowError(f"the {corner} timing report is the {head[0][0]} corner's")
    if not re.search(r"^beryl_sta end\s*$", text, re.M):
        raise FlowError(f"the {corner} timing report is cut short (no 'beryl_sta end')")
    area, util = parse_design_area(text)
    return {
        "setup_ns": parse_worst_slack(text, "max"),
        "hold_ns": parse_worst_slack(text, "min"),
        "area_um2": area,
        "utilisation_pct": util,
        "cells": _tagged_int(text, "cells"),
        "max_slew_violations": _tagged_int(text, "max_slew_violations"),
        "max_capacitance_violations": _tagged_int(text, "max_capacitance_violations"),
        "max_fanout_violations": _tagged_int(text, "max_fanout_violations"),
    }


def worst(values):
    """(the smallest value, its key) of {corner: value}; an empty mapping fails."""
    if not values:
        raise FlowError("no corner's slack to take the worst of")
    key = min(values, key=lambda k: values[k])
    return values[key], key


def parse_route_violations(report_text, log_text):
    """The detailed router's violations left at its end: the entries of its DRC report (one
    'violation type:' line each) and the last 'Number of violations = N' of its log, which must agree.
    A report with text but no entry, or a log with no count, fails."""
    entries = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if entries == 0 and report_text.strip():
        raise FlowError("the detailed router's DRC report holds text but no 'violation type:' entry")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no 'Number of violations'")
    last = int(counts[-1])
    if last != entries:
        raise FlowError(f"the detailed router's log ends with {last} violations, its DRC report lists {entries}")
    return entries


# ---- running the flow

def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts flow with the {PLATFORM} platform at {home} (set FLOW_HOME)")
    return home


def flow_python():
    """A python3 with PyYAML for the flow's own scripts: $PYTHON_EXE, else /usr/bin/python3. The project's
    venv has no PyYAML, so it must not come first on the flow's PATH (docs/failures/flow-venv-python-yaml.md)."""
    for candidate in (os.environ.get("PYTHON_EXE"), "/usr/bin/python3"):
        if candidate and Path(candidate).is_file():
            done = subprocess.run([candidate, "-c", "import yaml"], capture_output=True)
            if done.returncode == 0:
                return Path(candidate)
    raise FlowError("no python3 with PyYAML for the flow's scripts ($PYTHON_EXE or /usr/bin/python3)")


def need_tools():
    missing = [t for t in ("make", "yosys", "openroad", "klayout") if shutil.which(t) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")


def check_top(top):
    if top not in TOPS:
        raise FlowError(f"no flow for top {top!r}: the tops are {', '.join(TOPS)}")
    return top


def sdc_for(top):
    """The SDC of a top: flow/TOP.sdc, which must be there."""
    path = FLOW_DIR / f"{check_top(top)}.sdc"
    if not path.is_file():
        raise FlowError(f"no SDC for {top}: {path}")
    return path


def flow_env(rtl, top=DESIGN):
    python = flow_python()
    env = dict(os.environ)
    env["PATH"] = f"{python.parent}{os.pathsep}{env.get('PATH', '')}"
    env["PYTHON_EXE"] = str(python)
    env["BERYL_RTL"] = str(Path(rtl).resolve())
    # flow/config.mk's top (DESIGN_NAME and its SDC)
    env["BERYL_TOP"] = check_top(top)
    env.setdefault("TMPDIR", "/tmp")
    return env


class Run:
    """One run of the flow in OUT: WORK_HOME is OUT/orfs; the make logs are OUT/make_*.log."""

    def __init__(self, out, rtl=RTL, top=DESIGN):
        self.out = Path(out).resolve()
        self.work = self.out / "orfs"
        self.rtl = Path(rtl).resolve()
        self.top = check_top(top)
        self.sdc = sdc_for(top)
        tail = Path(PLATFORM) / top / "base"
        self.results = self.work / "results" / tail
        self.reports = self.work / "reports" / tail
        self.logs = self.work / "logs" / tail

    @property
    def home(self):
        return flow_home()

    def make(self, target, log_name, minutes):
        if not any(self.rtl.glob("*.sv")):
            raise FlowError(f"no SystemVerilog files in {self.rtl}")
        cmd = ["make", "-C", str(self.home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}"] + ([target] if target else [])
        log = self.out / log_name
        with log.open("w") as fh:
            fh.write("# " + " ".join(cmd) + "\n")
            fh.flush()
            try:
                done = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=flow_env(self.rtl, self.top),
                                      timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                raise FlowError(f"the flow's {target or 'whole'} run took more than {minutes} minutes; see {log}")
        return done.returncode, log

    def synthesise(self):
        """Yosys through the flow's synth target; fails with the first errors of the Yosys log."""
        rc, log = self.make("synth", "make_synth.log", 10)
        netlist = self.results / "1_2_yosys.v"
        if rc != 0 or not netlist.is_file():
            ylog = self.logs / "1_1_yosys_canonicalize.log"
            if not ylog.is_file():
                ylog = self.logs / "1_2_yosys.log"
            errors = slang_errors(self.rtl, self.out, self.top)
            for path in (ylog, log):
                if path.is_file():
                    errors += [ln.strip() for ln in path.read_text(errors="replace").splitlines()
                               if re.search(r"\berror\b|ERROR", ln)]
            detail = "; ".join(errors[:3]) or "no error line found"
            raise FlowError(f"synthesis failed (make exit {rc}): {detail}; see {ylog if ylog.is_file() else log}")
        return netlist

    def place_and_route(self):
        """The rest of the stock flow, to 6_final.odb and 6_final.gds."""
        rc, log = self.make("", "make_flow.log", FLOW_MINUTES_BY_TOP[self.top])
        if rc != 0:
            stage = last_log(self.logs)
            raise FlowError(f"the flow failed (make exit {rc}) at {stage.name if stage else 'an unknown stage'}; "
                            f"see {stage or log}")
        for name in ("6_final.odb", "6_final.gds"):
            if not (self.results / name).is_file():
                raise FlowError(f"the flow ended without {name}; see {log}")

    def route_violations(self):
        report = self.reports / "5_route_drc.rpt"
        log = self.logs / "5_2_route.log"
        for path in (report, log):
            if not path.is_file():
                raise FlowError(f"no {path.name}: the detailed router's report is missing ({path})")
        return parse_route_violations(report.read_text(errors="replace"), log.read_text(errors="replace"))

    def _openroad(self, script, env, report, what):
        cmd = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
        with report.open("w") as fh:
            try:
                done = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=report.parent,
                                      timeout=STA_MINUTES * 60)
            except subprocess.TimeoutExpired:
                raise FlowError(f"{what} took more than {STA_MINUTES} minutes; see {report}")
        text = report.read_text(errors="replace")
        if done.returncode != 0:
            errors = [ln.strip() for ln in text.splitlines() if re.search(r"error|ERROR|Signal \d+", ln)]
            raise FlowError(f"{what} failed (openroad exit {done.returncode}): "
                            f"{'; '.join(errors[:3]) or 'no error line'}; see {report}")
        return text

    def time_corner(self, corner):
        """flow/extract.tcl then flow/sta.tcl at one corner, each an openroad session of its own; the
        figures (parse_corner_report) and the timing report's path."""
        spec = CORNERS[corner]
        lib = self.home / "platforms" / PLATFORM / "lib" / spec["lib"]
        rules = self.home / "platforms" / PLATFORM / "rcx_patterns.rules"
        odb = self.results / "6_final.odb"
        for path in (lib, rules, odb):
            if not path.is_file():
                raise FlowError(f"timing at {corner}: no {path}")
        sta_dir = self.out / "sta"
        sta_dir.mkdir(parents=True, exist_ok=True)
        spef = sta_dir / f"{corner}.spef"
        env = dict(os.environ, BERYL_CORNER=corner, BERYL_LIB=str(lib), BERYL_ODB=str(odb), BERYL_SDC=str(self.sdc),
                   BERYL_RCX_RULES=str(rules), BERYL_RC_FACTOR=str(spec["rc_factor"]), BERYL_SPEF=str(spef))
        text = self._openroad(EXTRACT_TCL, env, sta_dir / f"{corner}_extract.txt", f"extraction at {corner}")
        if "beryl_extract done" not in text or not spef.is_file():
            raise FlowError(f"extraction at {corner} wrote no parasitics; see {sta_dir / (corner + '_extract.txt')}")
        report = sta_dir / f"{corner}.txt"
        text = self._openroad(STA_TCL, env, report, f"timing at {corner}")
        return parse_corner_report(text, corner), report


def slang_errors(rtl, folder, top=DESIGN):
    """The SystemVerilog front end's own error lines for the RTL in RTL (the flow's Yosys log keeps only
    'Design elaboration failed'): read_slang alone, in a Yosys of its own."""
    files = " ".join(str(f) for f in sorted(Path(rtl).glob("*.sv")))
    try:
        done = subprocess.run(["yosys", "-p", f"read_slang {files} --top {top}"], capture_output=True, text=True,
                              cwd=folder, timeout=120)
    except (OSError, subprocess.TimeoutExpired):
        return []
    return [ln.strip() for ln in (done.stdout + done.stderr).splitlines() if re.search(r":\d+:\d+: error:", ln)]


def last_log(logs):
    """The flow's most recently written stage log (where a failed run stopped)."""
    found = sorted(Path(logs).glob("*.log"), key=lambda p: p.stat().st_mtime) if Path(logs).is_dir() else []
    return found[-1] if found else None


def run_all(out, rtl=RTL, notes=None, top=DESIGN):
    """The whole bench in OUT for the logic under top (beryl_logic or beryl_logic2) (its own parts of OUT emptied first: orfs/, sta/, make_*.log): synthesis, place
    and route, route violations, slow and fast timing. Returns {figure name: value}; raises FlowError on
    any failure."""
    notes = notes if notes is not None else []
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("orfs", "sta"):
        shutil.rmtree(out / name, ignore_errors=True)
    for log in out.glob("make_*.log"):
        log.unlink()
    need_tools()
    run = Run(out, rtl, top)
    start = time.monotonic()
    run.synthesise()
    notes.append(f"synthesis {time.monotonic() - start:.0f} s")
    mark = time.monotonic()
    run.place_and_route()
    notes.append(f"floorplan to final {time.monotonic() - mark:.0f} s")
    figures = {"route_violations": run.route_violations()}
    setup, hold, per = {}, {}, {}
    for corner in CORNERS:
        mark = time.monotonic()
        per[corner], report = run.time_corner(corner)
        setup[corner], hold[corner] = per[corner]["setup_ns"], per[corner]["hold_ns"]
        notes.append(f"timing at {corner} {time.monotonic() - mark:.0f} s, report {report}")
    figures["setup_slack_ns"], where_setup = worst(setup)
    figures["hold_slack_ns"], where_hold = worst(hold)
    notes.append(f"worst setup slack at {where_setup}, worst hold slack at {where_hold}")
    slow = per["slow"]
    figures["cells"] = slow["cells"]
    figures["area_um2"] = slow["area_um2"]
    figures["utilisation_pct"] = slow["utilisation_pct"]
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
        for kind in ("max_slew", "max_capacitance", "max_fanout"):
            figures[f"{kind}_violations_{corner}"] = per[corner][f"{kind}_violations"]
    figures["gds"] = run.results / "6_final.gds"
    return figures
