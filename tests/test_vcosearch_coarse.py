"""beryl.charac.vcosearch's coarse map: tune's coarse node (the filtered gate of its coarse output mirror) against
the coarse state u = vctl - vref at DC, and the hold that writes a coarse state as that node's voltage.
Known answers on stated maps, maps that are not maps, and the map deck's log, whole, short and garbled."""

import re

import pytest

from beryl.charac import vcosearch
from beryl.kit import BenchError


def linear_map(a=0.5, b=0.3, points=vcosearch.MAP_DV):
    return vcosearch.CoarseMap(u=tuple(points), v=tuple(a + b * u for u in points))


class FakeContext:
    def __init__(self, cmap=None, log=None):
        self.runs = []
        self.log = log
        if cmap is not None:
            self.tune_coarse_map = cmap

    def includes(self, parents=()):
        return "* includes"

    def run(self, name, deck, minutes=30):
        self.runs.append((name, deck))
        return self.log


def map_log(values, count=None):
    """A log as the map deck prints it: its point count and ngspice's table of index, dv, v(xt.vcg)."""
    lines = [f"map_points = {len(values) if count is None else count}", "Index   v-sweep         v(xt.vcg)",
             "-" * 40]
    lines += [f"{k}\t{u:.9e}\t{v:.10e}\t" for k, (u, v) in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_node_voltage_interpolates_with_its_sign():
    m = linear_map()
    assert m.node_v(0.1) == pytest.approx(0.53, abs=1e-9)
    assert m.node_v(-0.2) == pytest.approx(0.44, abs=1e-9)
    assert m.node_v(0.0) == pytest.approx(0.5, abs=1e-9)
    assert m.slope(0.0) == pytest.approx(0.3, rel=1e-6)


def test_a_state_outside_the_map_is_refused():
    m = linear_map()
    for u in (0.36, -0.36, 1.0):
        with pytest.raises(BenchError, match="outside the map"):
            m.node_v(u)


@pytest.mark.parametrize("u, v", [((-0.1, 0.0, 0.1), (0.52, 0.50, 0.48)),     # falling: not tune's image
                                  ((0.1, 0.0, -0.1), (0.48, 0.50, 0.52)),     # points out of order
                                  ((-0.1, 0.0, 0.1), (0.48, 0.48, 0.52)),     # flat
                                  ((-0.1, 0.1), (0.48, 0.52)),                # too few
                                  ((-0.1, 0.0, 0.1), (0.48, 0.50))])          # unequal lengths
def test_a_map_that_is_not_one_is_refused(u, v):
    with pytest.raises(BenchError):
        vcosearch.CoarseMap(u=u, v=v)


def test_the_map_deck_sweeps_vctl_over_the_points_and_prints_the_coarse_node():
    text = vcosearch.coarse_map_deck(FakeContext())
    assert re.search(r"^dc vctl -0\.3500 0\.3500 0\.0100$", text, re.M)
    assert "print v(xt.vcg)" in text and "xt vctl vref ifine icoarse vddv 0 tune" in text
    assert "xbias vcm vref" in text and "vctl vctl vref dc 0" in text


def test_the_map_from_the_deck_s_log():
    values = [(u, 0.5 + 0.3 * u) for u in vcosearch.MAP_DV]
    m = vcosearch.coarse_map_from_log(map_log(values))
    assert m.node_v(0.05) == pytest.approx(0.515, abs=1e-9)
    assert m.u == tuple(vcosearch.MAP_DV)


def test_a_short_or_garbled_map_log_fails():
    values = [(u, 0.5 + 0.3 * u) for u in vcosearch.MAP_DV]
    with pytest.raises(BenchError, match="points"):
        vcosearch.coarse_map_from_log(map_log(values[:-1]))                   # a point missing
    with pytest.raises(BenchError, match="points"):
        vcosearch.coarse_map_from_log(map_log(values).replace("map_points", "map_count"))
    garbled = map_log(values).replace("\n5\t", "\n6\t", 1)                    # an index out of order
    with pytest.raises(BenchError, match="garbled"):
        vcosearch.coarse_map_from_log(garbled)
    with pytest.raises(BenchError):
        vcosearch.coarse_map_from_log("")


def test_the_map_is_measured_once_for_a_context():
    values = [(u, 0.5 + 0.3 * u) for u in vcosearch.MAP_DV]
    ctx = FakeContext(log=map_log(values))
    assert vcosearch.coarse_hold(ctx, 0.1) == {"vcg0": pytest.approx(0.53, abs=1e-9)}
    assert vcosearch.coarse_hold(ctx, -0.1) == {"vcg0": pytest.approx(0.47, abs=1e-9)}
    assert [name for name, _ in ctx.runs] == ["vco_coarse_map"]


def test_the_vco_decks_hold_the_coarse_node_and_nothing_of_the_old_one():
    ctx = FakeContext(cmap=linear_map())
    held = vcosearch.deck(ctx, "t", [], hold_vlp=True)
    assert re.search(r"^\.ic v\(xt\.vcg\)=\{vcg0\}$", held, re.M)
    free = vcosearch.deck(ctx, "t", [], hold_vlp=False)
    assert ".ic v(xt.vcg)" not in free
    for text in (held, free, "\n".join(vcosearch.transient("t", dict(dv=0.0, vcg0=0.5), 1e-9, 1e-12))):
        assert "vlp" not in text and "vrf" not in text
    assert "v(xt.vcg)" in "\n".join(vcosearch.transient("t", dict(dv=0.0, vcg0=0.5), 1e-9, 1e-12))


def test_the_coarse_kvco_is_the_quadratics_slope_at_the_lock():
    """coarse_slope: f = f0 + k u + c u^2 at u = -40, 0, +40 mV gives k + 2 c u at any u within the runs;
    a factor of 2 in the frequencies' spread doubles it, and garbled or falling frequencies are refused."""
    dv = vcosearch.VLP_DV
    f0, k, c = 5.0e9, 2.9e9, 1.0e9

    def f(u):
        return f0 + k * u + c * u * u

    runs = [f(-dv), f(0.0), f(dv)]
    for u in (0.0, 0.7e-3, -2.5e-3, dv):
        assert vcosearch.coarse_slope(runs, u) == pytest.approx(k + 2 * c * u, rel=1e-9)
    # the secant over u -+ 40 mV, which the lock point's two runs measured before
    u = 0.7e-3
    assert vcosearch.coarse_slope(runs, u) == pytest.approx((f(u + dv) - f(u - dv)) / (2 * dv), rel=1e-9)
    wide = [f0 + 2 * (x - f0) for x in runs]
    assert vcosearch.coarse_slope(wide, 0.0) == pytest.approx(2 * k, rel=1e-9)
    for bad in ([runs[2], runs[1], runs[0]], runs[:2], [runs[0], float("nan"), runs[2]]):
        with pytest.raises(BenchError):
            vcosearch.coarse_slope(bad, 0.0)
    with pytest.raises(BenchError, match="outside"):
        vcosearch.coarse_slope(runs, 0.05)


def test_range_only_runs_the_range_points_alone_and_reads_their_extremes(monkeypatch):
    """characterise with_lock False (signoff/vco.toml's --range-only): one deck, the range points at the
    centring code; fmin and fmax their extremes whatever their order, no lock point's figures."""
    ctx = FakeContext(cmap=linear_map())
    freqs = {-0.3: 4.55e9, -0.15: 4.8e9, 0.0: 5.0e9, 0.15: 5.3e9, 0.3: 5.2e9}
    ran = []

    def fake_simulate(ctx_, title, body, count, hold_vlp):
        ran.append((title, count, hold_vlp))
        return 0.6, [freqs[d] for d in vcosearch.RANGE_DV], ""
    monkeypatch.setattr(vcosearch, "simulate", fake_simulate)
    monkeypatch.setattr(vcosearch, "measure", lambda plot, settle, min_cycles=8: plot)
    got = vcosearch.range_only(ctx, [], 289, vcosearch.code_bits(289), {289: 4.995e9}, 8e6, 0.6)
    assert ran == [("vco_range", len(vcosearch.RANGE_DV), True)]
    assert got["fmin"] == 4.55e9 and got["fmax"] == 5.3e9
    assert got["centre_code"] == 289 and got["kvco_fine"] is None and got["ivcc"] is None
    freqs[0.15] = None                      # a point where the ring stopped
    with pytest.raises(BenchError, match="stopped"):
        vcosearch.range_only(ctx, [], 289, vcosearch.code_bits(289), {289: 4.995e9}, 8e6, 0.6)
