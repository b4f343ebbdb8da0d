"""The device-area count (beryl.views.devarea): a netlist of known areas, a subcircuit's parameters and m, the
slice's netlists adding up, and what it refuses."""

import pytest

from beryl.views import devarea
from beryl.views.devarea import DevAreaError, area, subcircuits

NET = """* a known netlist
.subckt inv a y vdd vss wn=0.5e-6
xn y a vss vss sg13_lv_nmos w={wn} l=0.13e-6 ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2
.ends
.subckt top a y vdd vss
x1 a m vdd vss inv wn=2e-6
x2 m y vdd vss inv m=3
xr a y vss rppd w=1e-6 l=10e-6 m=1 b=0
xc y vss cap_cmim w=10e-6
+ l=5e-6 m=2
xq y a vss vss npn13G2 Nx=4
Cw y vss {10e-15*cap_cpara}
xw a vss cparasitic c=5f
.ends
"""


def test_a_netlist_of_known_areas():
    a = area("top", subcircuits([NET]))
    # x1: 2 um x 0.13 + 2 x 1 um x 0.13; x2 three times 0.5 um x 0.13 + 2 x 1 x 0.13
    mos = (2 * 0.13 + 2 * 0.13) + 3 * (0.5 * 0.13 + 2 * 0.13)
    assert a.mos_um2 == pytest.approx(mos)
    assert a.res_um2 == pytest.approx(10.0)
    assert a.cap_um2 == pytest.approx(100.0)
    assert a.hbt == 4 and a.esd == 0
    assert a.total_um2 == pytest.approx(mos + 110.0)


def test_the_slice_is_two_receivers_and_one_shared_loop():
    subckts = subcircuits(p.read_text() for p in sorted(devarea.CIRCUITS.glob("*.spice")))
    slice_, rx = area("lanes2", subckts), area("lanerx", subckts)
    # the shared loop: refsel, div40, the PFD and div40's rail switch (railsw, refoff)
    shared = [area(c, subckts) for c in ("refsel", "div40", "pfd", "railsw")]
    assert slice_.total_um2 == pytest.approx(2 * rx.total_um2 + sum(s.total_um2 for s in shared))
    assert slice_.hbt == 2 * rx.hbt + sum(s.hbt for s in shared)
    # the single lane is a receiver and its own div40, PFD and div40's rail switch
    lane = area("lane", subckts)
    assert lane.total_um2 == pytest.approx(rx.total_um2 + sum(s.total_um2 for s in shared[1:]))


@pytest.mark.parametrize("text, match", [
    (".subckt top a\nx1 a b zzdevice w=1u\n.ends\n", "does not know"),
    (".subckt top a\nx1 a b nothere\n.ends\n", "does not know"),
    (".subckt top a\nx1 a b vss vss sg13_lv_nmos l=1u\n.ends\n", "has no w"),
    (".subckt top a\nx1 a b vss vss sg13_lv_nmos w=1q l=1u\n.ends\n", "not a number"),
])
def test_what_it_refuses(text, match):
    with pytest.raises(DevAreaError, match=match):
        area("top", subcircuits([text]))


def test_a_missing_subcircuit_is_an_error():
    with pytest.raises(DevAreaError, match="no subcircuit"):
        area("nosuch", subcircuits([NET]))
    assert devarea.main(["nosuch"]) == 1


def test_the_drawn_cells_part_counts_each_instance_with_its_m():
    subckts = subcircuits([NET])
    drawn = {"inv": [devarea.Area(), 0.0]}
    a = area("top", subckts, drawn=drawn)
    part, count = drawn["inv"]
    # x1 once (wn = 2 um), x2 three times (wn = 0.5 um): four instances
    assert count == 4
    assert part.mos_um2 == pytest.approx((2 * 0.13 + 2 * 0.13) + 3 * (0.5 * 0.13 + 2 * 0.13))
    assert part.res_um2 == 0 and part.cap_um2 == 0
    # the total is the same with or without the drawn part split out
    assert a.total_um2 == pytest.approx(area("top", subckts).total_um2)


def test_an_unknown_drawn_cell_fails(capsys):
    assert devarea.main(["lane", "--drawn", "nokit_cell"]) == 1
    assert "no subcircuit 'nokit_cell'" in capsys.readouterr().err
