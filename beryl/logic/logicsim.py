"""The logic bench's glue: the RTL in Icarus Verilog under cocotb, closed around beryl.logic.analog.

    from beryl.logic import logicsim
    cases = logicsim.bench_cases({"tt": tt, "slow": slow, "fast": fast})   # parameter files
    results = logicsim.run(cases, folder)        # one Icarus run for all the cases
    logicsim.summary(results)                    # (failures, cases)
    codes = logicsim.train(params_file, folder)  # the codes the logic settles on at one corner

The RTL (rtl/*.sv, top beryl_logic) is compiled with a small wrapper (beryl_logic_tb, written into
the build folder) that holds the `timescale (1 ps): Icarus takes its time precision from the
source, and the cocotb runner's timescale argument alone left it at 1 s. The cases are cocotb tests
in beryl.logic.logiccases; each writes a line of results, and a case without one (a crash, cocotb's
time-out, a simulator that stopped) counts as failed here. Every case is bounded by a count of
clock cycles (its max_cycles, cocotb's time-out in simulated time), so the whole run is too.
cocotb runs with COCOTB_TRUST_INERTIAL_WRITES=1: writes go to Icarus at once and the clock runs in
the simulator (the same results, about twice as fast).

A missing iverilog or vvp, a failed build or an unreadable results file raises LogicSimError.
"""

import contextlib
import json
import os
import shutil
import threading
import time
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
# the package first (Icarus needs it before its users), then leaves, the top last
RTL_FILES = ("beryl_pkg.sv", "beryl_sync2.sv", "beryl_rstsync.sv", "beryl_pulsesync.sv", "beryl_snapshot.sv",
             "beryl_pfdmon.sv", "beryl_wordmon.sv", "beryl_acq.sv", "beryl_lockdet.sv", "beryl_termcal.sv", "beryl_icp.sv",
             "beryl_demux12.sv", "beryl_prbs7chk.sv", "beryl_seq.sv", "beryl_regs.sv", "beryl_lanectl.sv", "beryl_refpwr.sv",
             "beryl_logic.sv",
             "beryl_logic2.sv")
TOP = "beryl_logic"
WRAPPER = "beryl_logic_tb"
# the two-lane slice's logic (top beryl_logic2) and its cases (beryl.logic.logiccases2)
TOP2 = "beryl_logic2"
WRAPPER2 = "beryl_logic2_tb"
CASES2_MODULE = "beryl.logic.logiccases2"
CASES = ROOT / "tests" / "cases"

# cycle budgets of each kind of case (clk cycles of 8 ns): cocotb's time-out
# (frequency acquisition takes about 41,000 cycles with the nine-bit centring code: beryl_acq's header)
MAX_CYCLES = {"cold_start": 130000, "cal_fail": 12000, "acq_fail": 100000, "lock_loss": 300000,
              "idle_wake": 160000, "wake_fallback": 280000, "prbs_inject": 40000, "registers": 40000,
              "code_refused": 40000, "ref_held": 200000, "mode_refused": 160000,
              # the two-lane slice's (beryl.logic.logiccases2): two acquisitions in turn, or one and a time-out
              "slice_cold": 200000, "slice_one_fails": 240000, "slice_reacquire": 330000,
              # both lanes asking at once, twice, and lane a alone between: five acquisitions
              "slice_both_ask": 360000}


class LogicSimError(RuntimeError):
    """The logic bench can't run: a missing tool, a failed build, unreadable results."""


def rtl_files():
    files = [RTL / f for f in RTL_FILES]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise LogicSimError(f"RTL files missing: {', '.join(missing)}")
    return files


def wrapper_text(top=TOP):
    """The bench's top: beryl_logic (or beryl_logic2, the two-lane slice's) with its default parameters,
    in a 1 ps time scale."""
    if top == TOP2:
        lane = lambda k: (f"    input  logic cmp_{k}, output logic calclk_{k}, output logic [4:0] trim_{k},\n"
                          f"    output logic [CENTRE_BITS-1:0] code_{k}, output logic [1:0] icp_{k},\n"
                          f"    output logic en_{k}, rstdiv_{k}, half_{k}, idle_{k}, locked_{k},\n"
                          f"    input  logic clk250_{k}, input logic [39:0] q_{k}, output logic [79:0] q80_{k}, "
                          f"output logic q80_valid_{k}")
        ports = ("    input  logic        clk, rst_n,\n"
                 "    input  logic [1:0]  reg_lane, input logic [4:0] reg_addr, input logic [15:0] reg_wdata,\n"
                 "    input  logic        reg_we, reg_re, output logic [15:0] reg_rdata, output logic [2:0] refused,\n"
                 "    input  logic        up, dn, output logic sel, refoff, rstref, output logic [1:0] grant,\n"
                 + lane("a") + ",\n" + lane("b"))
        name, title = WRAPPER2, "the two-lane logic bench's top, beryl_logic2"
    elif top == TOP:
        ports = """    input  logic        clk, rst_n,
    input  logic [4:0]  reg_addr, input logic [15:0] reg_wdata, input logic reg_we, reg_re,
    output logic [15:0] reg_rdata,
    input  logic        cmp, output logic calclk, output logic [4:0] trim,
    input  logic        up, dn, output logic [CENTRE_BITS-1:0] code, output logic [1:0] icp,
    output logic        en, rstdiv, half, idle, locked, refoff, rstref,
    input  logic        clk250, input logic [39:0] q, output logic [79:0] q80, output logic q80_valid"""
        name, title = WRAPPER, "the logic bench's top, beryl_logic"
    else:
        raise LogicSimError(f"no bench top for {top!r}")
    return f"""// Written by beryl/logic/logicsim.py: {title} in a 1 ps time scale.
`timescale 1ps/1ps
module {name}
  import beryl_pkg::*;
(
{ports}
);
  {top} u_logic (.*);
endmodule
"""


class Slots:
    """At most n processes at a time, and at most caps[kind] of one kind, handed out by priority
    (lower first, then in order of asking) among those whose kind has room:
    `with slots.take(priority, kind): ...`. The logic bench shares one between its three corners'
    ngspice runs and its Icarus runs."""

    def __init__(self, n, caps=None):
        caps = dict(caps or {})
        for value in [n, *caps.values()]:
            if isinstance(value, bool) or not (isinstance(value, int) and value >= 1):
                raise LogicSimError(f"a number of processes must be a whole number of at least 1, not {value!r}")
        self.free = n
        self.caps = caps
        self.busy = {}                   # kind: processes running
        self.waiting = []                # (priority, ticket, kind)
        self.ticket = 0
        self.cond = threading.Condition()

    def _room(self, kind):
        cap = self.caps.get(kind)
        return self.free > 0 and (cap is None or self.busy.get(kind, 0) < cap)

    @contextlib.contextmanager
    def take(self, priority=0, kind="any"):
        with self.cond:
            self.ticket += 1
            me = (priority, self.ticket, kind)
            self.waiting.append(me)
            while not (self._room(kind) and min(w for w in self.waiting if self._room(w[2])) == me):
                self.cond.wait()
            self.waiting.remove(me)
            self.free -= 1
            self.busy[kind] = self.busy.get(kind, 0) + 1
            self.cond.notify_all()
        try:
            yield
        finally:
            with self.cond:
                self.free += 1
                self.busy[kind] -= 1
                self.cond.notify_all()


class CornerContext(kit.Context):
    """A kit.Context for a named corner in a folder of this bench's own. Under signoff the logic bench
    has no corner of its own (no_corners), so it makes the three: the corner's model header
    (kit.header_text), the cells (signoff's $SIGNOFF_NETLIST when it gives one, else the leaf blocks
    of circuits/; parallel MOS units merged as kit.Context does under signoff, kit.merged_netlist), a
    .spiceinit (num_threads=1), as kit.Context does by hand. slots: a Slots that
    each ngspice run holds while it runs, taken at `priority` as kind 'ngspice' (None: no limit)."""

    def __init__(self, corner_name, folder, slots=None, priority=0):
        self.slots = slots
        self.priority = priority
        self.busy = 0.0                  # s that its ngspice runs took, and their count
        self.runs = 0
        self._count = threading.Lock()
        self.signoff = False
        self.corner = corner_name
        self.seed = None
        self.dir = Path(folder) / corner_name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = self.dir / "header.spice"
        self.header.write_text(kit.header_text(corner_name))
        self.netlist = self.dir / "cells.spice"
        given = os.environ.get("SIGNOFF_NETLIST")
        if given and Path(given).is_file() and Path(given).stat().st_size:
            self.netlist.write_text(Path(given).read_text())
        else:
            self.netlist.write_text("* the leaf blocks of circuits/\n" + "".join(f.read_text() + "\n" for f in kit.leaf_files()))
        self.given = self.netlist
        self.netlist = kit.merged_netlist(self.netlist, self.dir)      # parallel units of a drawn block as m
        (self.dir / ".spiceinit").write_text(kit.spiceinit_text())
        self.env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
            self.env.pop(name, None)
        self.values = kit.corner(corner_name)

    def run(self, name, deck, minutes=30):
        """kit.Context.run, holding one of `slots` (shared with the other corners and the Icarus runs,
        so that the bench keeps to its number of processes) while ngspice runs."""
        with self.slots.take(self.priority, "ngspice") if self.slots is not None else contextlib.nullcontext():
            start = time.monotonic()
            try:
                return super().run(name, deck, minutes)
            finally:
                with self._count:
                    self.busy += time.monotonic() - start
                    self.runs += 1


def need_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not installed (Icarus Verilog): the logic bench can't run")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError:
        raise LogicSimError("cocotb is not installed (pip install -r requirements.txt)") from None


def case(name, kind, params, **options):
    """One case: kind of beryl.logic.logiccases.KINDS, params a parameter file (JSON)."""
    if kind not in MAX_CYCLES:
        raise LogicSimError(f"unknown kind of case {kind!r}")
    if not Path(params).is_file():
        raise LogicSimError(f"case {name}: no parameter file {params}")
    return {"name": name, "kind": kind, "params": str(Path(params).resolve()), "max_cycles": MAX_CYCLES[kind], **options}


def slice_case(name, kind, params, **options):
    """One case of the two-lane slice (beryl.logic.logiccases2): params {"a": file, "b": file}, a parameter file
    (JSON) for each lane."""
    if kind not in MAX_CYCLES or not kind.startswith("slice_"):
        raise LogicSimError(f"unknown kind of two-lane case {kind!r}")
    if not isinstance(params, dict) or set(params) != {"a", "b"}:
        raise LogicSimError(f"case {name}: a parameter file for each of lanes a and b, not {params!r}")
    for lane, path in params.items():
        if not Path(path).is_file():
            raise LogicSimError(f"case {name}: no parameter file {path} for lane {lane}")
    return {"name": name, "kind": kind, "params": {k: str(Path(v).resolve()) for k, v in params.items()},
            "max_cycles": MAX_CYCLES[kind], **options}


def slice_cases(tt):
    """The two-lane logic bench's cases, on the parameter set tt (the block simulations' at tt) for both
    lanes but the failing one: lane a's data 300 ppm fast and lane b's 300 ppm slow in each."""
    ppm = {"a": 300.0, "b": -300.0}
    return [
        slice_case("slice_cold", "slice_cold", {"a": tt, "b": tt}, ppm=ppm, seeds={"a": 31, "b": 32}),
        slice_case("slice_one_fails", "slice_one_fails", {"a": CASES / "logic_vco_low.json", "b": tt}, ppm=ppm,
                   seeds={"a": 33, "b": 34}),
        slice_case("slice_reacquire", "slice_reacquire", {"a": tt, "b": tt}, ppm=ppm, seeds={"a": 35, "b": 36}),
        slice_case("slice_both_ask", "slice_both_ask", {"a": tt, "b": tt}, ppm=ppm, seeds={"a": 37, "b": 38}),
    ]


def bench_cases(nominal, trace=None):
    """The logic bench's cases. nominal: {"tt", "slow", "fast": parameter file}, the block
    simulations' sets (or stated ones); the off-nominal cases use the stated sets of tests/cases/.
    The cold starts' data are 300 ppm fast at tt and fast, 300 ppm slow at slow and in the 5 Gb/s
    case; each idle and wake case takes the other sign from its corner's cold start."""
    missing = [c for c in ("tt", "slow", "fast") if c not in nominal]
    if missing:
        raise LogicSimError(f"no parameter set for {', '.join(missing)}")
    cold_tt = {"trace": str(trace)} if trace else {}
    return [
        case("cold_start_tt", "cold_start", nominal["tt"], ppm=300.0, seed=11, **cold_tt),
        case("cold_start_slow", "cold_start", nominal["slow"], ppm=-300.0, seed=12),
        case("cold_start_fast", "cold_start", nominal["fast"], ppm=300.0, seed=13),
        case("cold_start_tt_half", "cold_start", nominal["tt"], ppm=-300.0, seed=21, half=True),
        case("cal_fail_above", "cal_fail", CASES / "logic_cal_above.json", seed=14),
        case("cal_fail_below", "cal_fail", CASES / "logic_cal_below.json", seed=15),
        case("acq_fail", "acq_fail", CASES / "logic_vco_low.json", seed=16),
        case("lock_loss", "lock_loss", nominal["tt"], ppm=300.0, seed=17),
        case("idle_wake", "idle_wake", nominal["tt"], ppm=-300.0, seed=18),
        case("idle_wake_slow", "idle_wake", nominal["slow"], ppm=300.0, seed=22),
        case("idle_wake_fast", "idle_wake", nominal["fast"], ppm=-300.0, seed=23),
        case("wake_fallback", "wake_fallback", nominal["tt"], ppm=300.0, seed=24),
        case("prbs_inject", "prbs_inject", nominal["tt"], ppm=0.0, seed=19),
        case("registers", "registers", nominal["tt"], seed=20, dead_vco=True),
        case("code_refused", "code_refused", nominal["tt"], ppm=0.0, seed=25),
        case("ref_held", "ref_held", nominal["tt"], ppm=300.0, seed=26),
        case("mode_refused", "mode_refused", nominal["tt"], ppm=-300.0, seed=27),
    ]


def build(folder, top=TOP):
    need_tools()
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = WRAPPER2 if top == TOP2 else WRAPPER
    wrapper = folder / f"{name}.sv"
    wrapper.write_text(wrapper_text(top))
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=[*rtl_files(), wrapper], hdl_toplevel=name, build_dir=folder / "sim",
                     timescale=("1ps", "1ps"), always=True, log_file=log)
    except (SystemExit, Exception) as error:  # the runner raises SystemExit or CalledProcessError
        raise LogicSimError(f"the RTL did not build under Icarus: {error}; see {log}") from None
    return runner


def run(cases, folder, top=TOP):
    """Build, run every case in one simulation, and return the results in the order of cases:
    [{"name", "passed", "message", "figures", ...}]. top beryl_logic2 runs the two-lane slice's cases
    (beryl.logic.logiccases2)."""
    folder = Path(folder)
    runner = build(folder, top)
    results_path = folder / "results.jsonl"
    if results_path.exists():
        results_path.unlink()
    job = folder / "job.json"
    module = CASES2_MODULE if top == TOP2 else "beryl.logic.logiccases"
    job.write_text(json.dumps({"results": str(results_path), "module": module, "cases": cases}, indent=1))
    log = folder / "sim.log"
    env = {"BERYL_LOGIC_JOB": str(job), "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
           "COCOTB_RANDOM_SEED": "1", "PYTHONDONTWRITEBYTECODE": "1",
           # writes go to Icarus at once (no extra read-write phase per write), and the clock runs in
           # the simulator, not as a Python task: about twice as fast; the cases' results are the same
           "COCOTB_TRUST_INERTIAL_WRITES": "1"}
    env.update({k: v for k, v in os.environ.items() if k == "COCOTB_ENABLE_PROFILING"})
    # the runner checks the results itself (and exits) only under pytest: hide that, so that it runs
    # alike everywhere and the results are read here
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    stopped = None
    try:
        runner.test(test_module=module,
                    hdl_toplevel=WRAPPER2 if top == TOP2 else WRAPPER, build_dir=folder / "sim",
                    test_dir=folder / "sim", extra_env=env, results_xml=str(folder / "results.xml"),
                    log_file=log)
    except SystemExit as error:       # the simulator's exit code was not 0
        stopped = f"the simulator exited with {error.code}"
    except Exception as error:  # noqa: BLE001 - whatever the runner raises, the bench can't run
        raise LogicSimError(f"the simulation did not run: {error}; see {log}") from None
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    found = {}
    if results_path.is_file():
        for n, line in enumerate(results_path.read_text().splitlines()):
            try:
                item = json.loads(line)
                found[item["name"]] = item
            except (json.JSONDecodeError, KeyError, TypeError):
                raise LogicSimError(f"{results_path}: line {n + 1} is not a case's result") from None
    elif stopped:
        raise LogicSimError(f"the simulation did not run: {stopped}, no case reported; see {log}")
    out = []
    for c in cases:
        if c["name"] in found:
            out.append(found[c["name"]])
        else:
            out.append({"name": c["name"], "kind": c["kind"], "params": c["params"], "passed": False,
                        "message": f"no result: the case crashed or ran past {c['max_cycles']} cycles"
                                   f"{' (' + stopped + ')' if stopped else ''}; see {log}",
                        "figures": {}})
    return out


def train(params, folder, half=False, ppm=0.0, seed=1):
    """The codes the logic settles on for one parameter set (a cold start on the model, checked as the
    bench's cold-start cases are): {"trim", "code", "icp", ...}. For the lane bench, which runs the
    transistor lane with the codes the real logic found on the model at its corner. A failed bring-up
    raises LogicSimError."""
    (result,) = run([case("train", "cold_start", params, ppm=ppm, seed=seed, half=half)], folder)
    if not result["passed"]:
        raise LogicSimError(f"the logic did not train on {params}: {result['message']}")
    return result["figures"]


def summary(results):
    """(failures, cases) of a list of results; an empty list is an error, not a pass."""
    if not results:
        raise LogicSimError("no case ran")
    return sum(1 for r in results if not r.get("passed")), len(results)
