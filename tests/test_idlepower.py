"""The idle bench's measurement (beryl.lane.idlepower): power from the supply currents, settling, the
switched rails' state, the ratio."""

import numpy as np
import pytest

from beryl.lane import idlepower as ip

VCC, VDD = 2.5, 1.2


def plot(i_vcc, i_vdd, n=401, stop=4e-9, rails=None):
    """A run with the supplies delivering i_vcc and i_vdd (A, functions of t or numbers): ngspice's
    source currents are the negatives."""
    t = np.linspace(0.0, stop, n)
    f = (lambda v: (lambda x: np.full_like(x, v)) if np.isscalar(v) else v)
    p = {"time": t, "i(vcc)": -f(i_vcc)(t), "i(vdd)": -f(i_vdd)(t)}
    for name, v in (rails or {}).items():
        p[name] = f(v)(t)
    return p


def test_known_currents_give_known_power():
    got = ip.supply_power(plot(10e-3, 1e-3), VCC, VDD, 1e-9, 3e-9)
    assert got["vcc"] == pytest.approx(25e-3, rel=1e-9)
    assert got["vdd"] == pytest.approx(1.2e-3, rel=1e-9)
    assert got["total"] == pytest.approx(26.2e-3, rel=1e-9)


def test_supplies_not_swapped_in_either_order():
    a = ip.supply_power(plot(10e-3, 1e-3), VCC, VDD, 0.5e-9, 3.5e-9)
    b = ip.supply_power(plot(1e-3, 10e-3), VCC, VDD, 0.5e-9, 3.5e-9)
    assert a["vcc"] == pytest.approx(25e-3) and a["vdd"] == pytest.approx(1.2e-3)
    assert b["vcc"] == pytest.approx(2.5e-3) and b["vdd"] == pytest.approx(12e-3)
    assert a["total"] != pytest.approx(b["total"], rel=0.01)


def test_mean_over_a_ripple_and_the_window_only():
    # 10 mA with a 2 mA ripple at 1 GHz (whole periods in the window), and 50 mA outside the window
    i = lambda t: np.where((t >= 1e-9) & (t <= 3e-9), 10e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * t), 50e-3)
    got = ip.supply_power(plot(i, 1e-3, n=4001), VCC, VDD, 1e-9, 3e-9)
    assert got["vcc"] == pytest.approx(25e-3, rel=2e-3)


def test_a_supply_absorbing_power_fails():
    with pytest.raises(ip.IdleError, match="deliver"):
        ip.supply_power(plot(-10e-3, 1e-3), VCC, VDD, 1e-9, 3e-9)


@pytest.mark.parametrize("missing", ["i(vcc)", "i(vdd)", "time"])
def test_a_missing_vector_fails(missing):
    p = plot(10e-3, 1e-3)
    del p[missing]
    with pytest.raises(ip.IdleError, match="no vector"):
        ip.supply_power(p, VCC, VDD, 1e-9, 3e-9)


def test_garbled_vectors_fail():
    p = plot(10e-3, 1e-3)
    p["i(vcc)"] = p["i(vcc)"][:-3]
    with pytest.raises(ip.IdleError):
        ip.supply_power(p, VCC, VDD, 1e-9, 3e-9)
    p = plot(10e-3, 1e-3)
    p["i(vdd)"][100] = np.nan
    with pytest.raises(ip.IdleError):
        ip.supply_power(p, VCC, VDD, 1e-9, 3e-9)


def test_window_outside_the_run_fails():
    with pytest.raises(ip.IdleError):
        ip.supply_power(plot(10e-3, 1e-3), VCC, VDD, 1e-9, 5e-9)
    with pytest.raises(ip.IdleError):
        ip.supply_power(plot(10e-3, 1e-3), VCC, VDD, 3e-9, 1e-9)


def test_settled_passes_a_steady_power_and_fails_a_step_or_a_drift():
    assert ip.settled(plot(10e-3, 1e-3), VCC, VDD, 1e-9, 4e-9, 0.02)["total"] == pytest.approx(26.2e-3)
    step = lambda t: np.where(t < 3e-9, 10e-3, 9e-3)              # 10 % down in the second half
    with pytest.raises(ip.IdleError, match="not settled"):
        ip.settled(plot(step, 1e-3), VCC, VDD, 1e-9, 4e-9, 0.02)
    drift = lambda t: 10e-3 * (1 + 0.2 * t / 4e-9)                # vdd current rising 5 % per ns
    with pytest.raises(ip.IdleError, match="vdd"):
        ip.settled(plot(1e-3, drift), VCC, VDD, 1e-9, 4e-9, 0.02)
    # the same drift on a vdd power of 1/20 of the total moves the total by under 2 %: it passes
    ip.settled(plot(10e-3, lambda t: 1e-3 * (1 + 0.2 * t / 4e-9)), VCC, VDD, 1e-9, 4e-9, 0.02)
    # a 1 % step in the total is within 2 %
    small = lambda t: np.where(t < 2.5e-9, 10e-3, 9.95e-3)
    ip.settled(plot(small, 1e-3), VCC, VDD, 1e-9, 4e-9, 0.02)


RAILS = ("v(a)", "v(b)")


def test_rails_off_and_on():
    p = plot(10e-3, 1e-3, rails={"v(a)": 0.4, "v(b)": 0.6})
    assert ip.rails_off(p, RAILS, 1e-9, 4e-9, 1.0) == {"v(a)": (0.4, 0.4), "v(b)": (0.6, 0.6)}
    p = plot(10e-3, 1e-3, rails={"v(a)": 2.48, "v(b)": 2.47})
    ip.rails_on(p, RAILS, 1e-9, 4e-9, VCC, 0.1)
    with pytest.raises(ip.IdleError, match="not in idle"):
        ip.rails_off(p, RAILS, 1e-9, 4e-9, 1.0)


@pytest.mark.parametrize("order", [(0.4, 2.48), (2.48, 0.4)])
def test_one_rail_left_up_fails_in_either_position(order):
    p = plot(10e-3, 1e-3, rails=dict(zip(RAILS, order)))
    with pytest.raises(ip.IdleError, match="not in idle"):
        ip.rails_off(p, RAILS, 1e-9, 4e-9, 1.0)
    with pytest.raises(ip.IdleError, match="not active"):
        ip.rails_on(p, RAILS, 1e-9, 4e-9, VCC, 0.1)


def test_a_rail_rising_late_in_the_window_fails():
    late = lambda t: np.where(t > 3.5e-9, 2.0, 0.4)
    p = plot(10e-3, 1e-3, rails={"v(a)": late, "v(b)": 0.4})
    with pytest.raises(ip.IdleError, match="v\\(a\\)"):
        ip.rails_off(p, RAILS, 1e-9, 4e-9, 1.0)


def test_missing_rail_fails():
    p = plot(10e-3, 1e-3, rails={"v(a)": 0.4})
    with pytest.raises(ip.IdleError, match="no vector v\\(b\\)"):
        ip.rails_off(p, RAILS, 1e-9, 4e-9, 1.0)
    with pytest.raises(ip.IdleError):
        ip.rails_off(p, (), 1e-9, 4e-9, 1.0)


def test_ratio_is_idle_over_active():
    active = ip.supply_power(plot(40e-3, 2e-3), VCC, VDD, 1e-9, 3e-9)
    idle = ip.supply_power(plot(6e-3, 1e-3), VCC, VDD, 1e-9, 3e-9)
    assert ip.power_ratio(idle, active) == pytest.approx(16.2 / 102.4)
    assert ip.power_ratio(active, idle) == pytest.approx(102.4 / 16.2)
