"""benches/detector.py and benches/clock.py print each netlist's own figure (the seed's under a seed), from one
run of their deck: no nominal run, no offset taken. Their measurements replaced by known answers."""

import importlib.util
from pathlib import Path

import pytest

from beryl.kit import BenchError

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeContext:
    corner = "tt"

    def __init__(self, seed):
        self.seed = seed

    def source(self):
        return "transistors (schematic)"


def figures(lines):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in lines if not line.startswith("#"))}


def test_the_detector_prints_the_seeds_own_lock_point(monkeypatch):
    det = bench("detector")
    calls = []

    def balance(ctx, name):
        calls.append((ctx.seed, name))
        return {None: 0.0723, 4: 0.0311, 7: 0.1105}[ctx.seed], [-2e-6, 1e-6, 3e-6]

    monkeypatch.setattr(det, "balance", balance)
    for seed, want in ((None, 0.0723), (4, 0.0311), (7, 0.1105)):
        calls.clear()
        lines = det.run(FakeContext(seed))
        assert figures(lines) == {"lock_ui": pytest.approx(want, abs=1e-6)}
        assert calls == [(seed, "detector")]                  # one run, the seed's: no nominal twin
        assert any("not less a nominal one" in line for line in lines if line.startswith("#"))


def test_the_clock_prints_the_seeds_own_quadrature_and_duty_skew(monkeypatch):
    clk = bench("clock")
    calls = []

    def quadrature(ctx, title):
        calls.append((ctx.seed, title))
        # (error deg, duty skew as a fraction of the period, period s, I periods)
        return {None: (-3.16, -0.005, 200e-12, 12), 3: (1.25, 0.0125, 200e-12, 12)}[ctx.seed]

    monkeypatch.setattr(clk, "quadrature", quadrature)
    got = figures(clk.run(FakeContext(None)))
    assert got == {"quadrature_deg": pytest.approx(-3.16), "duty_skew_ui": pytest.approx(-0.010)}
    got = figures(clk.run(FakeContext(3)))
    # a period is 2 UI: a skew of 1.25 % of the period is 0.025 UI, its sign kept
    assert got == {"quadrature_deg": pytest.approx(1.25), "duty_skew_ui": pytest.approx(0.025)}
    assert calls == [(None, "clock"), (3, "clock")]


@pytest.mark.parametrize("name, fn", (("detector", "balance"), ("clock", "quadrature")))
def test_a_failed_measurement_prints_no_figure_and_exits_1(monkeypatch, capsys, name, fn):
    module = bench(name)

    def broken(ctx, title):
        raise BenchError("the raw file is garbled")

    monkeypatch.setattr(module, fn, broken)
    monkeypatch.setattr(module, "yield_to_the_lane", lambda: None)
    monkeypatch.setattr(module, "Context", lambda bench, corner, seed: FakeContext(seed))
    assert module.main(["--seed", "2"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "garbled" in out.err
