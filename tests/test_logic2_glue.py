"""The two-lane logic bench's glue (beryl.logic.logicsim): its cases and their refusals, and the bench top that
wraps beryl_logic2 with every pin of the slice's logic."""

import re

import pytest

from beryl.logic import logicsim
from beryl.logic.logicsim import CASES, LogicSimError

TT = CASES / "logic_tt.json"


def test_the_slice_cases_name_both_lanes_and_their_offsets():
    cases = logicsim.slice_cases(TT)
    assert [c["kind"] for c in cases] == ["slice_cold", "slice_one_fails", "slice_reacquire", "slice_both_ask"]
    for c in cases:
        assert set(c["params"]) == {"a", "b"} and c["ppm"] == {"a": 300.0, "b": -300.0}
        assert c["max_cycles"] == logicsim.MAX_CYCLES[c["kind"]]
    # the failing case's lane a is the stated set whose VCO is short of 5 GHz
    assert cases[1]["params"]["a"].endswith("logic_vco_low.json") and cases[1]["params"]["b"].endswith("logic_tt.json")


@pytest.mark.parametrize("kind, params, says", [
    ("cold_start", {"a": TT, "b": TT}, "unknown kind"),
    ("slice_nosuch", {"a": TT, "b": TT}, "unknown kind"),
    ("slice_cold", {"a": TT}, "each of lanes a and b"),
    ("slice_cold", TT, "each of lanes a and b"),
    ("slice_cold", {"a": TT, "b": CASES / "no_such.json"}, "no parameter file"),
])
def test_a_bad_slice_case_is_refused(kind, params, says):
    with pytest.raises(LogicSimError, match=says):
        logicsim.slice_case("x", kind, params)


def test_the_bench_top_wraps_every_pin_of_the_slice_logic():
    text = logicsim.wrapper_text(logicsim.TOP2)
    assert f"module {logicsim.WRAPPER2}" in text and "beryl_logic2 u_logic (.*);" in text
    for name in ("reg_lane", "refused", "sel", "refoff", "rstref", "grant", "up", "dn"):
        assert re.search(rf"\b{name}\b", text), name
    for lane in "ab":
        for pin in ("cmp", "calclk", "trim", "code", "icp", "en", "rstdiv", "half", "idle", "locked", "clk250", "q",
                    "q80", "q80_valid"):
            assert re.search(rf"\b{pin}_{lane}\b", text), f"{pin}_{lane}"
    with pytest.raises(LogicSimError):
        logicsim.wrapper_text("nokit_top")
