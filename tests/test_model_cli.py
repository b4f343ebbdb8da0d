"""The model's command line (python3 -m beryl.model): figures from a stated set, failures on bad files."""

import pytest

from beryl.model import __main__ as cli
from beryl.model import evaluate as ev
from beryl.model import params as P
from model_support import corner


@pytest.fixture(autouse=True)
def short_wake(monkeypatch):
    monkeypatch.setattr(ev, "WAKE_HORIZON_US", 2.0)


def test_prints_every_figure_and_the_spread(tmp_path, capsys):
    p = corner()
    P.save(p, tmp_path / "a.json")
    p.loop.r *= 1.2                                   # a second corner with 1.2 x the loop gain
    P.save(p, tmp_path / "b.json")
    assert cli.main([str(tmp_path / "a.json"), str(tmp_path / "b.json")]) == 0
    out = capsys.readouterr().out.splitlines()
    values = {}
    for line in out:
        if not line.startswith("#"):
            name, _, number = line.partition(" = ")
            values.setdefault(name, []).append(float(number))
    assert set(values) == set(ev.FIGURES) | {"jtf_bw_spread"}
    bws = values["jtf_bw_full_mhz"] + values["jtf_bw_half_mhz"]
    assert values["jtf_bw_spread"][0] == pytest.approx(max(bws) / min(bws), rel=1e-5)
    assert values["jtf_bw_full_mhz"][1] > 1.1 * values["jtf_bw_full_mhz"][0]


@pytest.mark.parametrize("content", [None, "", "{not json", '{"corner": "tt"}'])
def test_missing_empty_garbled_fail_with_no_figure(tmp_path, capsys, content):
    path = tmp_path / "p.json"
    if content is not None:
        path.write_text(content)
    assert cli.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "beryl.model:" in captured.err


def test_a_set_without_pulse_or_noise_fails(tmp_path, capsys):
    p = corner(noise=False)
    P.save(p, tmp_path / "p.json")
    assert cli.main([str(tmp_path / "p.json")]) == 1
    assert capsys.readouterr().out == ""
