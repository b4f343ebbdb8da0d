"""The stated sets the lane bench trains on (tests/cases/lane_CORNER.json) and the model bench's check of them
against its own block simulations (beryl.model.params.stated_differences)."""

import copy
import re

import pytest

from beryl.model import params as P

CORNERS = ("tt", "slow", "fast")


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_has_a_stated_set_of_its_own(corner):
    s = P.load(P.stated_path(corner))
    assert s.corner == corner
    assert s.vco.centre_code is not None and s.loop.full is not None and s.pulse is not None
    # the note names the run it was copied from: the model bench at this corner, and its date
    assert f"signoff sim signoff/lane.toml model --corner {corner}" in s.extra["note"]
    assert re.search(r"\b2026-12-\d\d\b", s.extra["note"])
    # the loop's measured tuning paths, which the model's loop takes (beryl.charac.tuning)
    assert s.loop.paths is not None and len(s.loop.paths.f_hz) >= 100
    assert P.stated_differences(s, s) == []


def moved(path, change):
    """The tt set with one change; the differences that stated_differences finds against the set."""
    s = P.load(P.stated_path("tt"))
    m = copy.deepcopy(s)
    change(m)
    return P.stated_differences(m, s)


def test_a_figure_moved_by_a_thousandth_is_caught_and_named():
    def kpd(m):
        m.loop.full.kpd *= 1.001
    got = moved("kpd", kpd)
    assert len(got) == 1 and got[0].startswith("loop/full/kpd")

    def rep(m):
        m.term.r_rep[3] += 0.05
    assert [d.split(":")[0] for d in moved("rep", rep)] == ["term/r_rep[3]"]

    def code(m):
        m.vco.centre_code += 1
    assert moved("code", code)[0].startswith("vco/centre_code")

    def pulse(m):
        m.pulse.v[100] *= 1.01
    assert moved("pulse", pulse)[0].startswith("pulse/v[100]")


def test_a_figure_within_a_millionth_passes_and_the_supplies_count():
    def tiny(m):
        m.loop.r *= 1 + 1e-8
    assert moved("tiny", tiny) == []

    def vdd(m):
        m.vdd = 1.14
    assert moved("vdd", vdd)[0].startswith("vdd")


def test_the_vco_is_compared_at_the_codes_both_ran():
    s = P.load(P.stated_path("tt"))
    m = copy.deepcopy(s)
    keep = [k for k, c in enumerate(s.vco.codes) if c in (0, 64, 384, 511, s.vco.centre_code)]
    m.vco.codes = [s.vco.codes[k] for k in keep]
    m.vco.f0 = [s.vco.f0[k] for k in keep]
    assert P.stated_differences(m, s) == []              # fewer codes, each the same
    m.vco.f0[-1] *= 1.0001
    assert any(d.startswith("vco[codes 511]") for d in P.stated_differences(m, s))
    m.vco.codes, m.vco.f0 = [1, 2], [3.3e9, 3.31e9]
    assert any("no codes in common" in d for d in P.stated_differences(m, s))


def test_a_missing_part_is_a_difference_not_a_pass():
    s = P.load(P.stated_path("tt"))
    m = copy.deepcopy(s)
    m.pulse = None
    assert any(d.startswith("pulse") for d in P.stated_differences(m, s))
    with pytest.raises(P.ParamsError):
        P.stated_differences("not a set", s)
