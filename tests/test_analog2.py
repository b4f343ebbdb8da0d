"""The two-lane slice's model (beryl.logic.analog2.Slice): the shared div40 counts the selected lane's VCO and only
it, carries its count across a change of sel, is held by rstref and off with refoff (released only once its
rail is up, its first edge div40's figure later); each lane keeps its own word clock; and bad inputs are
refused."""

import pytest

from beryl.logic.analog import REF_FIRST_S, REF_UP_S, AnalogError, T_REF
from beryl.logic.analog2 import DIV, Slice
from beryl.model.params import load

from beryl.logic.logicsim import CASES

TT = CASES / "logic_tt.json"


def _slice(code_a, code_b):
    p = load(TT)
    s = Slice({"a": p, "b": p}, seeds={"a": 1, "b": 2})
    for lane, code in (("a", code_a), ("b", code_b)):
        s.set_inputs(lane, code=code, rstdiv=0, idle=0, en=0)
        s.lanes[lane].f_centre = p.vco.f_code(code)        # the centring pin settled
        s.lanes[lane].f = s.lanes[lane].frequency()
    return s


def _on(s, sel=0):
    """The shared div40 powered up as the logic does it: refoff low, the rail's up time, rstref low."""
    s.set_shared(sel=sel, refoff=0)
    s.advance_to(s.t + REF_UP_S["tt"])
    s.set_shared(rstref=0)


def _run(s, t_end):
    """Advance to t_end; (fdiv edges, {pin: count of rising edges})."""
    k0 = s.k_fdiv
    rises = {}
    while s.t < t_end:
        t = min(s.next_event(), t_end)
        for name, value in s.advance_to(t):
            if value == 1 and name in ("up", "dn", "clk250_a", "clk250_b"):
                rises[name] = rises.get(name, 0) + 1
    return s.k_fdiv - k0, rises


@pytest.mark.parametrize("code_a, code_b", [(100, 400), (400, 100)])
def test_div40_counts_the_selected_lane_only(code_a, code_b):
    s = _slice(code_a, code_b)
    fa, fb = s.lanes["a"].f, s.lanes["b"].f
    assert abs(fa - fb) > 0.2e9
    _on(s)
    t = 2e-6
    t_first = s.t + REF_FIRST_S["tt"]        # fdiv's first edge (k_fdiv counts the edges after it)
    n_a, rises = _run(s, t)
    assert n_a == pytest.approx(fa * (t - t_first) / DIV, abs=2)
    # each lane's word clock runs at its own VCO / 20, whichever is selected
    assert rises["clk250_a"] == pytest.approx(fa * t / 20, abs=2)
    assert rises["clk250_b"] == pytest.approx(fb * t / 20, abs=2)
    s.set_shared(sel=1)
    n_b, _ = _run(s, 2 * t)
    assert n_b == pytest.approx(fb * t / DIV, abs=2)
    # the reference's edges at 125 MHz throughout
    assert rises["up"] >= 1


def test_a_change_of_sel_keeps_the_divider_s_count():
    s = _slice(300, 300)
    _on(s)
    _run(s, 0.5e-6)
    before = s._count()
    s.set_shared(sel=1)
    assert s._count() == pytest.approx(before, abs=1e-9)      # the count goes on, only its input changes


def test_rstref_holds_the_divider():
    s = _slice(300, 300)
    s.set_shared(sel=0, rstref=1)
    n, rises = _run(s, 1e-6)
    assert n == 0 and rises.get("dn", 0) == 0
    # the tri-state PFD: up rises at the first reference edge and, with no fdiv edge to reset it, stays
    assert rises["up"] == 1 and s.up == 1 and s.k_ref == pytest.approx(1e-6 / T_REF, abs=1)
    s.set_shared(refoff=0)                    # the rail on, still held: no edge
    n, rises = _run(s, 1.1e-6)
    assert n == 0 and rises.get("dn", 0) == 0
    s.set_shared(rstref=0)
    t_release = s.t
    dn = []
    while s.t < t_release + 30e-9:
        for name, value in s.advance_to(s.next_event()):
            if name == "dn" and value:
                dn.append(s.t)
    assert dn[0] - t_release == pytest.approx(REF_FIRST_S["tt"], abs=2e-12)
    t0 = s.t
    n, _ = _run(s, 2.1e-6)
    assert n == pytest.approx(s.lanes["a"].f * (2.1e-6 - t0) / DIV, abs=2)
    s.set_shared(refoff=1, rstref=1)          # off again: no edge
    n, rises = _run(s, 2.5e-6)
    assert n == 0 and rises.get("dn", 0) == 0


def test_a_release_before_the_rail_is_up_fails():
    s = _slice(300, 300)
    s.advance_to(10e-9)
    with pytest.raises(AnalogError, match="rail off"):
        s.set_shared(rstref=0)                # refoff still high
    s.set_shared(refoff=0)
    s.advance_to(s.t + 0.9 * REF_UP_S["tt"])
    with pytest.raises(AnalogError, match="rail is up only"):
        s.set_shared(rstref=0)


@pytest.mark.parametrize("call", [
    lambda s: s.set_shared(sel=2),
    lambda s: s.set_shared(rstref=-1),
    lambda s: s.set_shared(refoff=2),
    lambda s: s.set_shared(enable=1),
    lambda s: s.set_inputs("c", code=1),
    lambda s: s.advance_to(-1.0),
])
def test_bad_inputs_are_refused(call):
    s = _slice(300, 300)
    s.advance_to(1e-9)
    with pytest.raises(AnalogError):
        call(s)


def test_a_slice_needs_both_lanes_parameters():
    p = load(TT)
    with pytest.raises(AnalogError):
        Slice({"a": p})
    with pytest.raises(AnalogError):
        Slice({"a": p, "b": "not a parameter set"})
