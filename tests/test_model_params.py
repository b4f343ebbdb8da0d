"""The parameter set's JSON (beryl.model.params): round trip, and missing, empty or garbled files."""

import json

import pytest

from beryl.model import params as P
from model_support import corner


def test_round_trip(tmp_path):
    p = corner()
    P.save(p, tmp_path / "p.json")
    q = P.load(tmp_path / "p.json")
    assert q == p
    assert q.vco.f_code(240) == pytest.approx(4.99e9)
    assert q.vco.f_code(244) == pytest.approx(0.5 * (4.99e9 + 5.036e9))
    assert q.term.decide(15) and not q.term.decide(31)
    assert q.loop.full.phase_ui == p.loop.full.phase_ui


def test_without_the_optional_parts(tmp_path):
    p = corner(noise=False)
    p.pulse = None
    P.save(p, tmp_path / "p.json")
    q = P.load(tmp_path / "p.json")
    assert q.pulse is None and q.noise is None


def test_missing_empty_garbled(tmp_path):
    with pytest.raises(P.ParamsError, match="no parameter file"):
        P.load(tmp_path / "none.json")
    (tmp_path / "empty.json").write_text("  \n")
    with pytest.raises(P.ParamsError, match="empty"):
        P.load(tmp_path / "empty.json")
    (tmp_path / "cut.json").write_text('{"corner": "tt", "vdd": 1.2')
    with pytest.raises(P.ParamsError, match="not JSON"):
        P.load(tmp_path / "cut.json")


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("loop"),
    lambda d: d["vco"].update(kvco_fine="fast"),
    lambda d: d["vco"].update(kvco_fine=float("nan")),
    lambda d: d["term"].update(r_rep=[400.0] * 31),
    lambda d: d["loop"]["full"].update(kpd=-0.7),
    lambda d: d["loop"]["full"].update(i_icp=[0.0] * 3),
    lambda d: d["loop"]["full"].update(icp_code=7),
    lambda d: d["pulse"].update(dt_s=3e-12),
    lambda d: d["pulse"].update(v=[0.1] * 10),
    lambda d: d["noise"].update(f_hz=[1e6, 1e3] + d["noise"]["f_hz"][2:]),
    lambda d: d["noise"].update(s_f_pins=[-1.0] * len(d["noise"]["f_hz"])),
    lambda d: d["noise"].update(s_f_tails=[0.0] * len(d["noise"]["f_hz"])),
    lambda d: d["noise"].update(s_f_tails=d["noise"]["s_f_tails"][:-1]),
    lambda d: d["noise"].pop("s_f_tails"),
    lambda d: d["noise"].update(tail_groups={}),
    lambda d: d["noise"]["tail_groups"].update(cascodes=[2 * v for v in d["noise"]["tail_groups"]["cascodes"]]),
    lambda d: d["noise"]["pin_blocks"].pop("tune"),
    lambda d: d["noise"]["pin_blocks"].update(tune=[-v for v in d["noise"]["pin_blocks"]["tune"]]),
    lambda d: d["noise"].update(k_tails_hz_a={}),
    lambda d: d["noise"].update(k_tails_hz_a={"tia": "big"}),
    lambda d: d["noise"].update(sigma_t_out_s=-1e-15),
    lambda d: d["noise"].update(sigma_t_ring_s=1e-15),
    lambda d: d["noise"].update(ring_bases={"q0": [-36.0, 2.4e-6]}),                 # a base resistance below 0
    lambda d: d["noise"].update(ring_bases={"q0": [36.0]}),                          # rb without its base current
    lambda d: d["noise"].update(ring_bases={"q0": [36.0, "2.4 uA"]}),
    lambda d: d["noise"].pop("s_w2_upper"),
    lambda d: d["noise"].pop("two_f0_hz"),
    lambda d: d["noise"].update(two_f0_hz=1.05e10),                       # the spectrum no longer reaches 1 GHz above
    lambda d: d["noise"].update(f2_hz=d["noise"]["f2_hz"][1:], s_w2_upper=d["noise"]["s_w2_upper"][1:]),
    lambda d: d["noise"].update(s_w2_lower=[0.0] * len(d["noise"]["f2_hz"])),
    lambda d: d["noise"].update(s_w2_lower=d["noise"]["s_w2_lower"][:-1]),
    lambda d: d["noise"]["w2_groups_upper"].update(cascodes=[2 * v for v in d["noise"]["w2_groups_upper"]["cascodes"]]),
    lambda d: d["noise"]["w2_groups_lower"].update(references=d["noise"]["w2_groups_lower"].pop("cascodes")),
    lambda d: d["noise"].update(k2_tails_hz_a={"upper": d["noise"]["k2_tails_hz_a"]["upper"]}),
    lambda d: d["noise"]["k2_tails_hz_a"]["lower"].pop("tla"),
    lambda d: d["noise"]["k2_tails_hz_a"]["lower"].update(tla=[1e12]),
    lambda d: d["noise"]["k2_tails_hz_a"]["upper"].update(tla=[1e12, "j"]),
    lambda d: d["vco"].update(centre_code=512),
    lambda d: d["vco"].update(codes=[0, 30, 31, 512]),
    lambda d: d.update(spare=1),
])
def test_garbled_fields_fail(tmp_path, edit):
    d = P.to_dict(corner())
    edit(d)
    (tmp_path / "p.json").write_text(json.dumps(d))
    with pytest.raises(P.ParamsError):
        P.load(tmp_path / "p.json")



def test_half_speed_detector_may_be_absent_but_the_model_refuses_it():
    """A full-rate-only set (beryl.charac.corner.measure with modes=("full",)) loads with loop.half None; the
    model's evaluation, whose half-speed rows need it, refuses that set and accepts the same set whole."""
    from beryl.model import params as P
    from beryl.model.evaluate import ModelError, evaluate
    from model_support import corner
    whole = corner()
    evaluate(whole)
    data = P.to_dict(whole)
    data["loop"]["half"] = None
    part = P.from_dict(data)
    assert part.loop.half is None
    with pytest.raises(ModelError, match="half-speed"):
        evaluate(part)


def test_ring_bases_round_trip_and_may_be_absent(tmp_path):
    """noise.ring_bases, the ring pairs' base sources' sizes (information), is kept through save and load; a set
    measured before they were in (no such key) loads with it empty."""
    d = P.to_dict(corner())
    d["noise"]["ring_bases"] = {"q0": [35.99, 2.39e-6], "q1": [35.99, 2.55e-6]}
    (tmp_path / "p.json").write_text(json.dumps(d))
    assert P.load(tmp_path / "p.json").noise.ring_bases == {"q0": [35.99, 2.39e-6], "q1": [35.99, 2.55e-6]}
    d["noise"].pop("ring_bases")
    (tmp_path / "q.json").write_text(json.dumps(d))
    assert P.load(tmp_path / "q.json").noise.ring_bases == {}
