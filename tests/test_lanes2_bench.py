"""The two-lane bench's order (benches/lanes2.py): the transistor slice starts on the cold start's codes
while the other logic cases run beside it, and the logic's figures are printed whether the slice ends or
fails. The logic runs and the slice are fakes here (no Icarus, no ngspice)."""
import importlib.util
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from beryl.kit import BenchError

ROOT = Path(__file__).resolve().parents[1]


def _bench_module():
    spec = importlib.util.spec_from_file_location("lanes2_bench", ROOT / "benches" / "lanes2.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _rig(monkeypatch, tmp_path, cold_passes=True, slice_fails=False):
    mod = _bench_module()
    released = threading.Event()        # the long cases end only once the slice has started
    seen = {}
    names = ["slice_cold", "slice_one_fails", "slice_reacquire", "slice_both_ask"]
    fig = {f"{q}_{k}": v for k in "ab" for q, v in (("trim", 15), ("code", 289), ("icp", 0))}

    def run(cases, folder, top):
        name = cases[0]["name"]
        if name != "slice_cold" and cold_passes:
            assert released.wait(10), "a long case ended before the slice started"
        ok = cold_passes or name != "slice_cold"
        return [dict(name=name, passed=ok, message="" if ok else "no lock", figures=fig, sim_us=1.0)]

    def slice_run(ctx, codes, vlp, kc):
        seen["codes"] = codes
        released.set()
        if slice_fails:
            raise BenchError("the slice's deck did not converge")
        return dict(errors=0, bits_min=280, energy=14.237e-12, info=["slice ran"])

    monkeypatch.setattr(mod.logicsim, "slice_cases", lambda p: [dict(name=n) for n in names])
    monkeypatch.setattr(mod.logicsim, "run", run)
    monkeypatch.setattr(mod.lanes2deck, "run", slice_run)
    monkeypatch.setattr(mod.lanebench, "lock_start", lambda params, code, vref: (0.5997, -0.0003))
    params = SimpleNamespace(extra={}, vco=SimpleNamespace(kvco_coarse=1e9))
    monkeypatch.setattr(mod.P, "stated_path", lambda corner: tmp_path / "stated.json")
    (tmp_path / "stated.json").write_text("{}")
    monkeypatch.setattr(mod.P, "load", lambda p: params)
    monkeypatch.setattr(mod.P, "save", lambda p, path: None)
    ctx = SimpleNamespace(corner="tt", vdd=1.2, dir=tmp_path)
    lines = []
    return mod, ctx, lines, seen


def test_slice_beside_the_long_cases(monkeypatch, tmp_path):
    mod, ctx, lines, seen = _rig(monkeypatch, tmp_path)
    mod.bench(ctx, 2, 0.0, lines.extend)
    assert seen["codes"]["a"]["code"] == 289 and seen["codes"]["b"]["trim"] == 15
    text = "\n".join(lines)
    assert "logic_failures = 0" in text and "logic_cases = 4" in text
    assert "prbs_errors = 0" in text and "energy_pj_bit = 14.237" in text
    assert text.index("logic_cases = 4") < text.index("prbs_errors = 0")


def test_slice_failure_keeps_the_logic_figures(monkeypatch, tmp_path):
    mod, ctx, lines, seen = _rig(monkeypatch, tmp_path, slice_fails=True)
    with pytest.raises(BenchError, match="did not converge"):
        mod.bench(ctx, 2, 0.0, lines.extend)
    text = "\n".join(lines)
    assert "logic_cases = 4" in text and "prbs_errors" not in text


def test_cold_start_failure_runs_no_slice(monkeypatch, tmp_path):
    mod, ctx, lines, seen = _rig(monkeypatch, tmp_path, cold_passes=False)
    with pytest.raises(mod.logicsim.LogicSimError, match="no lock"):
        mod.bench(ctx, 2, 0.0, lines.extend)
    assert "codes" not in seen
