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
    dir = Path("/nonexistent")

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
        return {None: 0.0723, 4: 0.0311, 7: 0.1105}[ctx.seed], [-0.0625, 0.0625, 0.1875], [-2e-6, 1e-6, 3e-6]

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


def test_a_zero_outside_the_phases_gets_one_more_phase_on_its_side():
    from beryl.mismatch import matching
    ph = list(matching.LOCK_PHASES)
    assert matching.next_lock_phase(ph, [0.3e-6, 4.4e-6, 7.9e-6]) == pytest.approx(ph[0] - matching.LOCK_STEP)
    assert matching.next_lock_phase(ph, [-7.9e-6, -4.4e-6, -0.3e-6]) == pytest.approx(ph[-1] + matching.LOCK_STEP)
    assert matching.next_lock_phase(ph, [-2e-6, 1e-6, 3e-6]) is None
    with pytest.raises(BenchError):
        matching.next_lock_phase(ph, [1e-6, float("nan"), 2e-6])


def test_the_detector_bench_extends_its_phases_until_the_zero_is_in(monkeypatch):
    """balance on known linear characteristics: a zero at -0.14 UI (below the phases, as seed 9's
    at 397b853): one more phase, the zero read between it and the lowest; at -0.25, two; above the phases at
    +0.30, one above; at -0.40 UI, beyond LOCK_EXTRA phases: it fails."""
    from beryl.charac import common, detector
    from beryl.mismatch import matching
    det = bench("detector")
    ran = []

    def characteristic(zero):
        def fake_deck(ctx, mode, code, phases, name, nodesets, bits):
            ran.append((name, tuple(phases)))
            fake_deck.last = [30e-6 * (p - zero) for p in phases]
        return fake_deck

    for zero, extra in ((-0.14, 1), (-0.25, 2), (0.30, 1), (-0.40, None)):
        ok = extra is not None
        ran.clear()
        deck = characteristic(zero)
        monkeypatch.setattr(detector, "detector_nodesets", lambda *a, **k: [])
        monkeypatch.setattr(common, "plots", lambda path, n: [None] * n)
        monkeypatch.setattr(common, "vector", lambda plot, name: None)
        values = iter(())

        def window_mean(t, i, a, b):
            nonlocal values
            return next(values)

        def run_deck(*args, deck=deck):
            nonlocal values
            deck(*args)
            values = iter(deck.last)
        monkeypatch.setattr(detector, "run_detector_deck", run_deck)
        monkeypatch.setattr(detector, "window_mean", window_mean)
        if ok:
            lock, phases, means = det.balance(FakeContext(9), "detector")
            assert lock == pytest.approx(zero, abs=1e-9)
            assert len(ran) == 1 + extra and ran[1][0] == "detector_more0" and len(phases) == 3 + extra
        else:
            with pytest.raises(BenchError, match="does not rise through zero"):
                det.balance(FakeContext(9), "detector")
            assert len(ran) == 1 + matching.LOCK_EXTRA
