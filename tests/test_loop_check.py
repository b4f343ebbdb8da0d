"""beryl.charac.loopcheck and benches/loop_check.py: the loop's blocks against the stated loop (the fault
lpf_resistor_long's check)."""

import importlib.util
import json
from pathlib import Path

import pytest

from beryl.charac.loopcheck import judge
from beryl.model import params as P

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_check", ROOT / "benches" / "loop_check.py")
loop_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_check)


STATED = P.stated_path("tt")       # the bench's default at tt


def stated():
    return P.load(STATED)


def blocks_of(params, **changes):
    lp = params.loop
    got = dict(icp_up=list(lp.icp_up), icp_dn=list(lp.icp_dn), r=lp.r, c_ripple=lp.c_ripple, tau=lp.tau)
    got.update(changes)
    return got


def test_the_stated_loop_itself_passes_with_its_own_bandwidth():
    s = stated()
    ok, lines = judge(s, blocks_of(s))
    assert ok and len(lines) == 4
    bw = float(lines[3].split("bandwidth ")[1].split(" MHz")[0])
    assert 5 < bw < 15 and f"the stated loop's {bw:.3f} MHz" in lines[3]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_loop_resistor_off_by_a_factor_of_two_fails_either_way(factor):
    s = stated()
    ok, lines = judge(s, blocks_of(s, r=s.loop.r * factor))
    assert not ok and any("bandwidth" in line and "at most 15 %" in line for line in lines[4:])


def test_a_small_change_within_the_tolerance_passes_and_a_larger_one_fails():
    s = stated()
    assert judge(s, blocks_of(s, r=s.loop.r * 1.05))[0]
    # the pump's currents scale the bandwidth: 40 % more is outside 15 %
    up = [u * 1.4 for u in s.loop.icp_up]
    dn = [d * 1.4 for d in s.loop.icp_dn]
    assert not judge(s, blocks_of(s, icp_up=up, icp_dn=dn))[0]


def test_a_stated_set_that_cant_be_read_fails_with_the_message(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    data = json.loads(STATED.read_text())
    del data["loop"]["r"]
    bad.write_text(json.dumps(data))
    assert loop_check.main(["--stated", str(bad)]) == 1
    assert capsys.readouterr().err.startswith("loop check failed: ")
    assert loop_check.main(["--stated", str(tmp_path / "missing.json")]) == 1


def test_state_from_refuses_a_set_without_a_centring_code(tmp_path):
    data = json.loads(STATED.read_text())
    data["vco"]["centre_code"] = None
    src = tmp_path / "params.json"
    src.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no centring code"):
        P.state_from(src, tmp_path / "out.json", purpose="benches/model.py --lane at tt")
    data = json.loads(STATED.read_text())
    src.write_text(json.dumps(data))
    P.state_from(src, tmp_path / "out.json", purpose="benches/model.py --lane at tt")
    assert "copied by its --state-from" in json.loads((tmp_path / "out.json").read_text())["extra"]["note"]
