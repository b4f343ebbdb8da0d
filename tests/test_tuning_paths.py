"""The tuning paths: the AC deck's reader (beryl.charac.tuning), the -3 dB frequency and the interpolated paths
(beryl.model.paths), and the parameter set's PathParams, on responses with known answers."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from beryl.charac import tuning
from beryl.kit import BenchError
from beryl.model import paths
from beryl.model.params import ParamsError, PathParams, from_dict, load, stated_differences, to_dict
from model_support import corner, ideal_paths

F = np.logspace(1, 9, 161)


def write_ac_raw(path, f, vectors, plotname="AC Analysis"):
    """An ngspice ascii raw file with one complex plot: frequency, then {name: complex array}."""
    names = ["frequency"] + list(vectors)
    cols = [np.asarray(f, dtype=complex)] + [np.asarray(v, dtype=complex) for v in vectors.values()]
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for k in range(len(f)):
        lines.append(f" {k}\t{cols[0][k].real:.12e},{cols[0][k].imag:.12e}")
        lines += [f"\t{c[k].real:.12e},{c[k].imag:.12e}" for c in cols[1:]]
    path.write_text("\n".join(lines) + "\n")


def one_pole(f, fp, gain=1.0):
    return gain / (1 + 1j * np.asarray(f) / fp)


# ---- the -3 dB frequency

@pytest.mark.parametrize("fp", [8.4e6, 120e6])
def test_the_minus_3db_frequency_of_one_pole_is_its_pole(fp):
    assert paths.minus_3db(F, one_pole(F, fp, 0.17)) == pytest.approx(fp, rel=2e-3)
    # a factor of two in the pole is a factor of two in the figure
    assert paths.minus_3db(F, one_pole(F, 2 * fp)) / paths.minus_3db(F, one_pole(F, fp)) == pytest.approx(2, rel=3e-3)


def test_the_first_fall_through_minus_3db_is_taken_where_two_poles_follow():
    h = one_pole(F, 10e6) * one_pole(F, 300e6)
    f3 = paths.minus_3db(F, h)
    assert 9.5e6 < f3 < 10e6


@pytest.mark.parametrize("bad", [
    lambda: paths.minus_3db(F, np.ones(F.size)),                        # never falls 3 dB
    lambda: paths.minus_3db(F[:1], np.ones(1)),                         # one point
    lambda: paths.minus_3db(F[::-1], one_pole(F, 1e6)[::-1]),           # falling frequencies
    lambda: paths.minus_3db(F, np.where(F > 1e6, np.nan, 1.0)),         # not finite
])
def test_a_response_that_gives_no_minus_3db_fails(bad):
    with pytest.raises(paths.PathError):
        bad()


# ---- the interpolated path and T

def test_a_path_between_its_points_is_its_response_and_beyond_them_it_falls_on():
    h = one_pole(F, 8.4e6) * one_pole(F, 200e6)
    h = h / h[0]
    p = paths.Path(F, h)
    between = np.sqrt(F[:-1] * F[1:])
    want = one_pole(between, 8.4e6) * one_pole(between, 200e6) / (one_pole(F[:1], 8.4e6) * one_pole(F[:1], 200e6))
    assert np.allclose(p(between), want, rtol=1e-4)
    assert p(np.array([1.0]))[0] == pytest.approx(1.0)           # below the first point: its value there
    far = p(np.array([3e9, 1e10]))
    assert abs(far[1]) < abs(far[0]) < abs(h[-1])                 # above the last: falling on


def test_t_is_the_fine_path_plus_m_times_the_coarse_path():
    p = corner(fine_pole_hz=50e6)
    t = paths.Tuning(p)
    f = np.array([1e3, 1e5, 1e6, 1e7, 5e7])
    s = 2j * np.pi * f
    want = 1 / (1 + f / 50e6 * 1j) + p.loop.m / (1 + s * p.loop.tau)
    assert np.allclose(t(f), want, rtol=2e-4)
    assert t.fine_pole_hz == pytest.approx(50e6, rel=2e-3)
    assert t.coarse_pole_hz == pytest.approx(1 / (2 * math.pi * p.loop.tau), rel=2e-3)
    # an ideal fine path never falls 3 dB within the band: its pole is beyond it
    assert paths.Tuning(corner(fine_pole_hz=None)).fine_pole_hz == math.inf


@pytest.mark.parametrize("bad", [
    lambda: paths.Path(F[:5], np.ones(5)),                               # too few points
    lambda: paths.Path(F[::4], one_pole(F[::4], 1e6) / one_pole(F[:1], 1e6)),   # 5 points a decade
    lambda: paths.Path(F, 2 * one_pole(F, 1e6)),                          # not normalised
    lambda: paths.Path(F, np.where(F > 1e8, 0, 1) * one_pole(F, 1e12)),   # a zero
])
def test_a_path_that_can_not_be_read_fails(bad):
    with pytest.raises(paths.PathError):
        bad()


def test_a_set_without_paths_has_no_tuning():
    p = corner()
    p.loop.paths = None
    with pytest.raises(paths.PathError):
        paths.Tuning(p)


# ---- the AC deck's reader

def test_the_reader_normalises_each_pin_to_its_first_frequency(tmp_path):
    raw = tmp_path / "charac_paths.raw"
    vf = one_pole(F, 8.4e6, -0.1727)
    vc = -0.2591 / (1 + 2j * np.pi * F * 1.85e-6)
    write_ac_raw(raw, F, {"v(ifine)": vf, "v(icoarse)": vc})
    got = tuning.paths_from_raw(raw)
    assert got.fine_pin_v_v == pytest.approx(abs(vf[0])) and got.coarse_pin_v_v == pytest.approx(abs(vc[0]))
    assert complex(*got.fine[0]) == pytest.approx(1.0) and complex(*got.coarse[0]) == pytest.approx(1.0)
    assert paths.minus_3db(got.f_hz, got.fine_complex()) == pytest.approx(8.4e6, rel=2e-3)
    # the two pins are not swapped: the coarse one is tune's low-pass, near 86 kHz
    assert paths.minus_3db(got.f_hz, got.coarse_complex()) == pytest.approx(1 / (2 * math.pi * 1.85e-6), rel=2e-3)


def test_a_missing_pin_a_dead_pin_or_a_garbled_file_fails(tmp_path):
    raw = tmp_path / "a.raw"
    write_ac_raw(raw, F, {"v(ifine)": one_pole(F, 8e6)})
    with pytest.raises(BenchError):
        tuning.paths_from_raw(raw)
    write_ac_raw(raw, F, {"v(ifine)": np.zeros(F.size), "v(icoarse)": one_pole(F, 1e5)})
    with pytest.raises(BenchError):
        tuning.paths_from_raw(raw)
    raw.write_text(raw.read_text()[:-400])
    with pytest.raises(BenchError):
        tuning.paths_from_raw(raw)
    with pytest.raises(BenchError):
        tuning.paths_from_raw(tmp_path / "none.raw")


def test_the_deck_drives_vctl_against_vref_with_the_ac_and_holds_the_code():
    ctx = SimpleNamespace(includes=lambda parents=(): "* models and cells\n")
    text = tuning.paths_deck(ctx, 289)
    assert "vctl vctl vref dc 0 ac 1" in text
    assert "vctl vctl vref dc {dv}" not in text
    assert ".ic v(ip)" not in text                      # no start-up kick in an AC run
    assert "b0=1" in text and "b5=1" in text and "b8=1" in text and "b1=0" in text     # 289 = 100100001b
    assert "xv ifine icoarse icentre ip in qp qn vccv vddv 0 vco" in text
    assert "write charac_paths.raw v(ifine) v(icoarse)" in text
    with pytest.raises(BenchError):
        tuning.paths_deck(ctx, 512)


# ---- the parameter set

def test_path_params_are_checked_and_round_trip(tmp_path):
    p = corner(fine_pole_hz=30e6)
    back = from_dict(to_dict(p))
    assert back.loop.paths.fine == p.loop.paths.fine
    d = to_dict(p)
    d["loop"]["paths"]["fine"][0] = [1.1, 0.0]
    with pytest.raises(ParamsError):
        from_dict(d)
    d = to_dict(p)
    d["loop"]["paths"]["coarse"] = d["loop"]["paths"]["coarse"][:-1]
    with pytest.raises(ParamsError):
        from_dict(d)
    d = to_dict(p)
    d["loop"]["paths"]["f_hz"] = d["loop"]["paths"]["f_hz"][:5]
    with pytest.raises(ParamsError):
        from_dict(d)
    with pytest.raises(ParamsError):
        PathParams(f_hz=list(F), fine=[[1.0, float("nan")]] * F.size, coarse=ideal_paths(1e-6).coarse)


def test_a_stated_set_is_held_to_the_measured_paths():
    measured = corner(fine_pole_hz=30e6)
    stated = corner(fine_pole_hz=30e6)
    assert not [d for d in stated_differences(measured, stated) if "paths" in d]
    stated.loop.paths = ideal_paths(stated.loop.tau, 31e6)
    assert any("loop/paths" in d for d in stated_differences(measured, stated))
    stated.loop.paths = None
    assert any("loop/paths" in d for d in stated_differences(measured, stated))
