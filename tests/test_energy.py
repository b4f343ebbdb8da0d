"""Energy per bit from supply currents."""

import numpy as np
import pytest

from beryl.measure.energy import EnergyError, energy_per_bit, integrate


def test_constant_current_known_answer():
    t = np.linspace(0, 20e-9, 401)
    i = np.full_like(t, 10e-3)  # 10 mA at 2.5 V = 25 mW; over 10 ns at 10 Gb/s, 100 bits: 2.5 pJ/bit
    e = energy_per_bit(t, [(2.5, i)], 5e-9, 15e-9, 10e9)
    assert e == pytest.approx(2.5e-12, rel=1e-9)


def test_two_supplies_add_and_uneven_steps_are_handled():
    t = np.sort(np.concatenate((np.linspace(0, 10e-9, 37), [1.234e-9, 7.77e-9])))
    ramp = 1e-3 + 1e6 * t  # 1 mA rising 1 mA per ns
    # vcc 2.5 V x ramp over 2..8 ns: 2.5 * (1e-3 * 6e-9 + 1e6 * (8e-9**2 - 2e-9**2) / 2) J
    expected_cc = 2.5 * (1e-3 * 6e-9 + 1e6 * (64e-18 - 4e-18) / 2)
    expected_dd = 1.2 * 4e-3 * 6e-9
    e = energy_per_bit(t, [(2.5, ramp), (1.2, np.full_like(t, 4e-3))], 2e-9, 8e-9, 10e9)
    assert e == pytest.approx((expected_cc + expected_dd) / 60, rel=1e-6)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 4.0])  # y = 2t
    assert integrate(t, y, 0.5, 1.5) == pytest.approx(2.0)  # t^2 from 0.5 to 1.5


def test_bad_input_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(EnergyError):
        integrate(t, np.ones(10), 0, 1e-9)
    with pytest.raises(EnergyError):
        integrate(t, np.ones(11), 0, 2e-9)
    with pytest.raises(EnergyError):
        integrate(t[::-1], np.ones(11), 0, 1e-9)
    y = np.ones(11)
    y[3] = np.nan
    with pytest.raises(EnergyError):
        integrate(t, y, 0, 1e-9)
    with pytest.raises(EnergyError):
        energy_per_bit(t, [], 0, 1e-9, 10e9)
    with pytest.raises(EnergyError):
        energy_per_bit(t, [(1.0, np.ones(11))], 0, 1e-9, 0)
