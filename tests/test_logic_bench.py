"""The logic bench (beryl.logic.logicsim, benches/logic.py): a model that can't converge makes its case
fail; a case that crashes counts as failed; a missing tool or an empty run is an error; the bench
prints its two figures. These run the real RTL in Icarus Verilog under cocotb."""

import json
import subprocess
import sys

import pytest

from beryl.logic import logicsim
from beryl.logic.logicsim import CASES, ROOT, LogicSimError


def test_a_loop_that_never_locks_fails_its_case(tmp_path):
    """Cold start with a loop too weak to pull the centring residual (tests/cases/logic_noloop.json):
    calibration and acquisition succeed; lock detect's windows, which count slips against the
    reference, pass (acquisition leaves the free-running VCO 2.5 MHz from 5 GHz, within their 0.1 %:
    docs/failures/logic-lock-detect-within-residual.md), so the sequencer declares data, and the
    PRBS check of the words fails: the case must fail, never pass."""
    cases = [logicsim.case("cold_start_noloop", "cold_start", CASES / "logic_noloop.json", seed=3)]
    results = logicsim.run(cases, tmp_path)
    assert logicsim.summary(results) == (1, 1)
    assert "PRBS" in results[0]["message"], results[0]["message"]


def test_a_case_that_crashes_counts_as_failed(tmp_path):
    bad = tmp_path / "garbled.json"
    bad.write_text(json.dumps({"corner": "tt"}))
    cases = [logicsim.case("registers_garbled", "registers", bad)]
    results = logicsim.run(cases, tmp_path / "run")
    assert logicsim.summary(results) == (1, 1)
    assert results[0]["message"].startswith("no result")


def test_bad_requests_are_errors(tmp_path, monkeypatch):
    with pytest.raises(LogicSimError):
        logicsim.summary([])
    with pytest.raises(LogicSimError):
        logicsim.case("x", "no_such_kind", CASES / "logic_tt.json")
    with pytest.raises(LogicSimError):
        logicsim.case("x", "registers", tmp_path / "missing.json")
    with pytest.raises(LogicSimError):
        logicsim.bench_cases({"tt": CASES / "logic_tt.json"})
    monkeypatch.setattr(logicsim.shutil, "which", lambda tool: None)
    with pytest.raises(LogicSimError, match="iverilog is not installed"):
        logicsim.need_tools()


def test_bench_prints_its_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--stated", "--only", "registers"],
                          capture_output=True, text=True, timeout=600, env={"SIGNOFF_DIR": str(tmp_path),
                                                                            "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if not line.startswith("#")]
    assert figures == ["failures = 0", "cases = 1"]


def test_bench_fails_without_its_inputs(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--stated", "--only", "no_such_case"],
                          capture_output=True, text=True, timeout=600, env={"SIGNOFF_DIR": str(tmp_path),
                                                                            "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 1
    assert "no such case" in done.stderr
    assert "failures =" not in done.stdout


# ---- the bench's plan, its process slots, and beryl.charac.corner.measure's keywords (no ngspice)
import importlib.util  # noqa: E402
import threading  # noqa: E402
import time  # noqa: E402

import numpy as np  # noqa: E402

from beryl.charac import corner as C  # noqa: E402
from beryl.charac import detector as D  # noqa: E402
from beryl.kit import BenchError  # noqa: E402
from beryl.model.params import DetectorParams, load  # noqa: E402


def bench_module():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plan_puts_each_case_with_the_corner_set_it_needs():
    bench = bench_module()
    cases, corner_of = bench.plan()
    assert {c["name"] for c in cases} >= {"idle_wake", "idle_wake_slow", "idle_wake_fast", "wake_fallback"}
    assert corner_of["cold_start_slow"] == "slow" and corner_of["idle_wake_fast"] == "fast"
    assert corner_of["cal_fail_above"] is None and corner_of["acq_fail"] is None
    for case in cases:
        # a half-speed case only where the corner's measurement holds the half-speed detector
        if case.get("half"):
            modes, phases = bench.measurement(corner_of[case["name"]])
            assert "half" in modes and set(phases) == set(modes)
    for corner in ("slow", "fast"):
        assert bench.measurement(corner)[0] == ("full",)
    # the model bench's own grid, so that its detector figures are the model and lane benches'
    for corner in ("tt", "slow", "fast"):
        modes, phases = bench.measurement(corner)
        assert phases == {m: D.PD_PHASES for m in modes}
    with pytest.raises(LogicSimError, match="no such case"):
        bench.plan("idle_wake,no_such_case")


def test_slots_keep_to_their_count_and_hand_out_by_priority():
    slots = logicsim.Slots(1)
    order, running, peak = [], [0], [0]
    lock = threading.Lock()

    def job(priority, tag, pool=slots):
        with pool.take(priority):
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
                order.append(tag)
            time.sleep(0.02)
            with lock:
                running[0] -= 1

    with slots.take(0):                      # hold the one slot while three ask, lowest priority first
        threads = [threading.Thread(target=job, args=(p, t)) for p, t in ((2, "c"), (0, "a"), (1, "b"))]
        for t in threads:
            t.start()
            time.sleep(0.02)
    for t in threads:
        t.join()
    assert order == ["a", "b", "c"] and peak[0] == 1
    two = logicsim.Slots(2)
    peak[0] = 0
    threads = [threading.Thread(target=job, args=(0, str(k), two)) for k in range(5)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert peak[0] == 2
    for bad in (0, -1, 1.5, True):
        with pytest.raises(LogicSimError):
            logicsim.Slots(bad)
    with pytest.raises(LogicSimError):
        logicsim.Slots(4, {"ngspice": 0})


def test_slots_cap_one_kind_without_holding_up_another():
    """Three processes, at most two ngspice: with two ngspice running and a third waiting first in
    priority, an Icarus run behind it still starts."""
    slots = logicsim.Slots(3, {"ngspice": 2})
    started, release = [], threading.Event()

    def job(priority, kind, tag):
        with slots.take(priority, kind):
            started.append(tag)
            release.wait(5)

    threads = []
    for priority, kind, tag in ((0, "ngspice", "n1"), (0, "ngspice", "n2"), (0, "ngspice", "n3"), (5, "icarus", "i1")):
        threads.append(threading.Thread(target=job, args=(priority, kind, tag)))
        threads[-1].start()
        time.sleep(0.05)
    assert started == ["n1", "n2", "i1"]          # n3 waits for an ngspice slot, i1 took the third
    release.set()
    for t in threads:
        t.join()
    assert sorted(started) == ["i1", "n1", "n2", "n3"]


class FakeCtx:
    corner, vdd, vcc, temp = "tt", 1.2, 2.5, 27.0
    dir = ROOT / "build"

    def run(self, name, deck, minutes=30):
        return ""


def fake_blocks(monkeypatch, calls):
    """beryl.charac's decks replaced by known answers in beryl.charac.corner: a detector whose mean current is
    0.7 Icp (phase - 0.0875 UI) at full rate and 0.5 Icp (phase - 0.1) at half speed, no bit wrong."""
    tt = load(CASES / "logic_tt.json")
    up = [2.5e-5, 5e-5, 7.5e-5, 1e-4]
    monkeypatch.setattr(C, "measure_term", lambda ctx: tt.term)
    monkeypatch.setattr(C, "measure_vco", lambda ctx, log, early=None: tt.vco)
    monkeypatch.setattr(C, "vco_codes_early", lambda ctx: {})
    monkeypatch.setattr(C, "measure_paths", lambda ctx, code, log=None: tt.loop.paths)
    for name in ("cp_deck", "lpf_deck", "tune_deck"):
        monkeypatch.setattr(C, name, lambda ctx: "")
    monkeypatch.setattr(C, "cp_from_log", lambda text: (up, [0.62 * u for u in up], [0.0] * 4))
    monkeypatch.setattr(C, "lpf_from_log", lambda text: (3300.0, 0.5e-12))
    monkeypatch.setattr(C, "tune_from_log", lambda text: (1e-6, 5.0))
    monkeypatch.setattr(C, "detector_nodesets", lambda ctx, mode, code: [])
    slope = {"full": (0.7, 0.0875), "half": (0.5, 0.1)}

    def chunk(ctx, mode, code, phases, tag, nodesets):
        calls.append((mode, tuple(phases)))
        k, zero = slope[mode]
        return {p: (k * (p - zero) * up[code], 0, 126, 0.5, 0.5) for p in phases}
    monkeypatch.setattr(C, "run_detector_chunk", chunk)


def test_measure_simulates_only_the_modes_and_phases_asked(monkeypatch):
    calls = []
    fake_blocks(monkeypatch, calls)
    grid = (-0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.5)
    p = C.measure(FakeCtx(), parts=C.BASE, modes=("full",), pd_phases={"full": grid})
    assert {m for m, _ in calls} == {"full"}
    # the grid, then the fine grid about the lock point (+0.0875 UI on the bench's axis), each phase once
    assert sorted(x for _, ph in calls for x in ph) == sorted(set(grid) | set(D.fine_phases(0.0875)))
    assert p.loop.half is None
    assert p.loop.full.kpd == pytest.approx(0.7)
    # the eye is the grid's error-free run, -0.375 .. +0.5 about +0.0625; the lock point 0.0875 on the axis
    assert p.loop.full.eye_ui == pytest.approx([-0.4375, 0.4375])
    assert p.loop.full.lock_ui == pytest.approx(0.025)
    calls.clear()
    both = C.measure(FakeCtx(), parts=C.BASE, pd_phases=D.PD_PHASES_LIGHT)        # the default modes
    assert {m for m, _ in calls} == {"full", "half"} and both.extra == {}
    assert both.loop.half.kpd == pytest.approx(0.5) and both.loop.full.kpd == pytest.approx(0.7)
    assert both.loop.half.eye_ui == pytest.approx([-0.5625, 0.5625])              # -0.5 .. +0.625 all clean here
    calls.clear()
    mixed = C.measure(FakeCtx(), parts=C.BASE, modes=("half", "full"),
                      pd_phases={"full": grid, "half": D.PD_PHASES_LIGHT})
    assert sorted(x for m, ph in calls if m == "half" for x in ph) == sorted(set(D.PD_PHASES_LIGHT) | set(D.fine_phases(0.1)))
    assert mixed.loop.half.kpd == pytest.approx(0.5) and mixed.extra == {}


@pytest.mark.parametrize("zero, wrong", [
    ({"full": 0.0875, "half": 0.1}, ()),                   # the lock points of every corner so far
    ({"full": -0.05, "half": 0.2}, ()),                    # lock points that bring -0.25, -0.125 and +0.375 in
    ({"full": 0.0875, "half": 0.1}, (-0.375,)),            # an eye that ends at -0.25
    ({"full": 0.0875, "half": 0.1}, (-0.375, 0.5)),        # ... and at +0.375
])
def test_a_mode_without_its_whole_characteristic_gives_the_whole_grids_figures(monkeypatch, zero, wrong):
    """whole=(): each mode runs PD_PHASES_FIRST and then the phases its figures read, and its kpd, lock_ui and
    eye_ui are those of the whole grid PD_PHASES; with whole (the default, the full-rate mode) every phase."""
    calls = []
    fake_blocks(monkeypatch, calls)
    slope = {"full": 0.7, "half": 0.5}
    up = [2.5e-5, 5e-5, 7.5e-5, 1e-4]

    def chunk(ctx, mode, code, phases, tag, nodesets):
        calls.append((mode, tuple(phases)))
        bad = set(wrong) | {-0.5, 0.625}
        return {p: (slope[mode] * (p - zero[mode]) * up[code], 64 if p in bad else 0, 126, 0.5, 0.5) for p in phases}
    monkeypatch.setattr(C, "run_detector_chunk", chunk)
    some = C.measure(FakeCtx(), parts=C.BASE, whole=())
    run = {m: sorted(x for n, ph in calls if n == m for x in ph) for m in ("full", "half")}
    calls.clear()
    every = C.measure(FakeCtx(), parts=C.BASE, whole=("full", "half"))
    assert all(sorted(x for n, ph in calls if n == m for x in ph) == sorted(set(D.PD_PHASES) | set(D.fine_phases(zero[m])))
               for m in ("full", "half"))
    for mode in ("full", "half"):
        a, b = getattr(some.loop, mode), getattr(every.loop, mode)
        assert (a.kpd, a.lock_ui, *a.eye_ui, a.eye_centre_ui) == pytest.approx((b.kpd, b.lock_ui, *b.eye_ui, b.eye_centre_ui))
        fine = set(D.fine_phases(zero[mode]))
        assert len(run[mode]) == len(set(run[mode])) and set(run[mode]) <= set(D.PD_PHASES) | fine
        assert set(D.PD_PHASES_FIRST[mode]) | fine <= set(run[mode])
        if not wrong and zero == {"full": 0.0875, "half": 0.1}:
            # eight and seven phases of the grid, not ten, and the fine grid
            assert run[mode] == sorted(set(D.PD_PHASES_FIRST[mode]) | fine)
    if zero["full"] < 0:
        assert {-0.25, -0.125} <= set(run["full"]) and 0.375 not in run["full"]
    if zero["half"] > 0.15:
        assert 0.375 in run["half"]
    if wrong == (-0.375,):
        assert {-0.25, -0.125} <= set(run["full"]) and a.eye_ui == pytest.approx([-0.375, 0.375])
    # the default: the full-rate mode's whole characteristic (the model's wake), the half-rate one's figures
    calls.clear()
    C.measure(FakeCtx(), parts=C.BASE)
    assert sorted(x for n, ph in calls if n == "full" for x in ph) == sorted(set(D.PD_PHASES) | set(D.fine_phases(zero["full"])))
    with pytest.raises(BenchError, match="whole characteristic"):
        C.measure(FakeCtx(), parts=C.BASE, whole=("quarter",))


def test_measure_rejects_bad_modes_and_phase_tables(monkeypatch):
    fake_blocks(monkeypatch, [])
    ctx = FakeCtx()
    for modes in ((), ("full", "full"), ("quarter",), ("full", "nokit")):
        with pytest.raises(BenchError, match="modes"):
            C.measure(ctx, parts=C.BASE, modes=modes)
    with pytest.raises(BenchError, match="phase table"):
        C.measure(ctx, parts=C.BASE, modes=("full", "half"), pd_phases={"full": D.PD_PHASES})
    with pytest.raises(BenchError, match="phase table"):
        C.measure(ctx, parts=C.BASE, modes=("full",), pd_phases={"full": D.PD_PHASES, "third": D.PD_PHASES})
    for grid in ((0.0, 0.1, 0.2), (0.0, 0.2, 0.1, 0.3), (0.0, 0.1, 0.2, 0.9), ("a", 0.1, 0.2, 0.3)):
        with pytest.raises(BenchError, match="phases"):
            C.measure(ctx, parts=C.BASE, modes=("full",), pd_phases=grid)


def test_a_wake_path_slower_than_the_bound_fails_its_case(tmp_path, monkeypatch):
    """The idle and wake case holds WAKECYCLES to the specification's 2 us: on a copy of the RTL whose
    wake window is 256 cycles (wake near 2.8 us) the case must fail on that bound."""
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for f in logicsim.rtl_files():
        (rtl / f.name).write_text(f.read_text())
    top = rtl / "beryl_logic.sv"
    text = top.read_text()
    assert "parameter int WAKE_WIN     = 128" in text
    top.write_text(text.replace("parameter int WAKE_WIN     = 128", "parameter int WAKE_WIN     = 256"))
    monkeypatch.setattr(logicsim, "RTL", rtl)
    cases = [logicsim.case("idle_wake_slow_rtl", "idle_wake", CASES / "logic_tt.json", ppm=-300.0, seed=18)]
    results = logicsim.run(cases, tmp_path / "run")
    assert logicsim.summary(results) == (1, 1)
    assert "wake took 352 cycles" in results[0]["message"], results[0]["message"]


def test_a_stated_detector_is_taken_as_given_and_not_simulated(monkeypatch):
    """measure(..., modes=(), stated={'full': D}): no detector run, the set's loop.full is D and loop.half none;
    a mode both simulated and stated, an unknown stated mode, and no detector at all are refused."""
    calls = []
    fake_blocks(monkeypatch, calls)
    det = DetectorParams(kpd=0.7149, lock_ui=0.0133, eye_ui=[-0.4375, 0.4375], icp_code=1, eye_centre_ui=0.0625)
    p = C.measure(FakeCtx(), parts=C.BASE, modes=(), whole=(), stated={"full": det})
    assert calls == [] and p.loop.full is det and p.loop.half is None
    assert p.loop.r == pytest.approx(3300.0)                       # the pump, node and tune still simulated
    half = C.measure(FakeCtx(), parts=C.BASE, modes=("half",), whole=(), stated={"full": det})
    assert {m for m, _ in calls} == {"half"} and half.loop.full is det and half.loop.half.kpd == pytest.approx(0.5)
    for modes, stated in ((("full",), {"full": det}), ((), {"third": det}), ((), {})):
        with pytest.raises(BenchError):
            C.measure(FakeCtx(), parts=C.BASE, modes=modes, whole=(), stated=stated)
