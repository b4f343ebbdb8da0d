"""The two-lane slice's transistor deck (beryl.lane.lanes2deck): the slice's instance line against
circuits/lanes2.spice's ports, each lane's own transmitter at its own rate and delay and its own code pins,
each lane's start on its own receiver, and bad inputs refused."""

import re

import numpy as np
import pytest

from beryl import kit
from beryl.kit import BenchError, CIRCUITS
from beryl.lane import lanes2deck, lanestart

from test_lanemode import MAP, FakeContext as LaneContext


class FakeContext(LaneContext):
    vcc = 2.5
    corner = "tt"


def _lanes(**over):
    base = dict(trim=13, code=240, icp=1, rext=397.0)
    lanes = {"a": dict(base, ic=[], tx_delay=30e-12, ppm=300.0), "b": dict(base, code=300, ic=[], tx_delay=55e-12, ppm=-300.0)}
    for lane, values in over.items():
        lanes[lane].update(values)
    return lanes


def _ports(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def _pwl_last_time(text, source):
    block = text.split(source, 1)[1].split("\n+ )", 1)[0]
    return float(block.splitlines()[-1][2:].split()[0])


def test_the_instance_line_matches_the_slice_s_ports():
    ports = _ports((CIRCUITS / "lanes2.spice").read_text(), "lanes2")
    line = lanes2deck.instance().split()
    assert line[0] == "xs" and line[-1] == "lanes2"
    nodes = line[1:-1]
    assert len(nodes) == len(ports)
    # the deck's node for each port: the port's own name, ground for vss
    assert [("vss" if n == "0" else n) for n in nodes] == ports


def test_each_lane_has_its_own_transmitter_rate_delay_and_codes():
    n = 40
    text, sent = lanes2deck.deck(FakeContext(), _lanes(), n, 5.0)
    assert set(sent) == {"a", "b"} and np.array_equal(sent["a"], sent["b"])
    for lane, delay, ppm in (("a", 30e-12, 300.0), ("b", 55e-12, -300.0)):
        ui = 100e-12 / (1 + ppm * 1e-6)
        t0 = lanestart.START_NS * 1e-9
        assert _pwl_last_time(text, f"Vtxp_{lane} txp_{lane}_s txcm_{lane} PWL(\n") == pytest.approx(t0 + delay + n * ui,
                                                                                                   rel=1e-7)
    # lane b's centring code 300 = 0b100101100 on its own pins, lane a's 240 on its, ramped with vdd
    for lane, code in (("a", 240), ("b", 300)):
        got = [re.search(rf"^Vcode_{lane}{k} code_{lane}_{k} 0 PWL\(0 0 1n (\S+)\)$", text, re.M).group(1)
               for k in range(9)]
        assert got == ["1.2" if code >> k & 1 else "0.0" for k in range(9)]
    # the shared loop's pin sel static at lane b
    assert re.search(r"^Vsel sel 0 PWL\(0 0 1n 1\.2\)$", text, re.M)


def test_each_lane_starts_on_its_own_receiver():
    ctx = FakeContext()
    ctx.tune_coarse_map = MAP
    ics = {lane: lanes2deck.initial_conditions(ctx, 0.6, lane) for lane in "ab"}
    presets = {lane: {f"xs.x{lane}.vref": 0.6, f"xs.x{lane}.vcm": 1.1 + 0.01 * (lane == "b")} for lane in "ab"}
    text, _ = lanes2deck.deck(ctx, _lanes(a=dict(ic=ics["a"], start=presets["a"]), b=dict(ic=ics["b"], start=presets["b"])),
                              10, 20.0)
    en, rst = [(lanestart.START_NS + x) * 1e3 for x in (0.1, 0.3)]
    for lane in "ab":
        # the single lane's kicks, presets and coarse start, on this lane's receiver
        assert re.search(rf"^Ihold_vco_{lane} xs\.x{lane}\.vin xs\.x{lane}\.vip PWL\(0 2\.4m 1\.2n 2\.4m 1\.3n 0\)$", text, re.M)
        assert re.search(rf"^Ihold_data_{lane} xs\.x{lane}\.ctn xs\.x{lane}\.ctp PWL\(0 150u 1\.2n 150u 1\.3n 0\)$", text, re.M)
        assert re.search(rf"^Bstart_{lane}_0 xs\.x{lane}\.vcm 0 I=", text, re.M)
        assert re.search(rf"^Bstart_{lane}_1 xs\.x{lane}\.vref 0 I=", text, re.M)
        assert f"v(xs.x{lane}.xtune.vcg)=0.50000" in text
        # the pump off until EN_NS, the dividers held until RSTDIV_NS after the start, as the single lane's
        assert re.search(rf"^Ven_{lane} en_{lane} 0 PWL\(0 0 {en:.0f}p 0 {en + 50:.0f}p 1\.2\)$", text, re.M)
        assert re.search(rf"^Vrstdiv_{lane} rstdiv_{lane} 0 PWL\(0 0 1n 1\.2 {rst:.0f}p 1\.2 {rst + 50:.0f}p 0\)$", text, re.M)
        assert re.search(rf"^Vidle_{lane} idle_{lane} 0 PWL\(0 0 1n 0\.0\)$", text, re.M)
    # each transmitter about its own receiver's common mode
    assert re.search(r"^Vtxcm_a txcm_a 0 PWL\(0 0 1n 1\.10000\)$", text, re.M)
    assert re.search(r"^Vtxcm_b txcm_b 0 PWL\(0 0 1n 1\.11000\)$", text, re.M)
    # the shared loop off with both lanes handed over: refoff and rstref high from the ramp on, never falling
    assert re.search(r"^Vrefoff refoff 0 PWL\(0 0 1n 1\.2\)$", text, re.M)
    assert re.search(r"^Vrstref rstref 0 PWL\(0 0 1n 1\.2\)$", text, re.M)
    assert " v(xs.vsw_f)" in text
    assert re.search(r"^\.options klu method=gear$", text, re.M)
    assert "xlane" not in text and "xs.xa.vsw_k" not in text


@pytest.mark.parametrize("lanes, sel", [
    ({"a": _lanes()["a"]}, 1),                    # a lane missing
    (_lanes(), 2),                                # no such selection
    (_lanes(b=dict(ppm=3e4)), 1),                 # not a small offset
    (_lanes(a=dict(code=512)), 1),                # outside the DAC's range
])
def test_bad_inputs_are_refused(lanes, sel):
    with pytest.raises(BenchError):
        lanes2deck.deck(FakeContext(), lanes, 10, 2.0, sel=sel)


def _joined_subckt_lines(text):
    lines, out = text.splitlines(), []
    for i, line in enumerate(lines):
        if line.lower().startswith(".subckt "):
            joined = line
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                joined += " " + more[1:].strip()
            out.append(joined)
    return out


def test_no_port_named_as_a_parameter_lies_past_what_ngspice_reads():
    """ngspice's parameter pass reads a .subckt line to about 1008 characters: a port past that whose name
    is a parameter's (vdd) became a node named {vdd} inside the slice (docs/failures/lanes2-operating-point.md).
    Every circuit's ports that share a name with the corner header's parameters lie within 1000."""
    params = set(re.findall(r"^\.param\s+(\w+)\s*=", kit.header_text("tt"), re.M | re.I))
    assert {"vdd", "vcc"} <= {p.lower() for p in params}
    for path in sorted(CIRCUITS.glob("*.spice")):
        for line in _joined_subckt_lines(path.read_text()):
            for m in re.finditer(r"\S+", line):
                if m.group().lower() in {p.lower() for p in params}:
                    assert m.end() <= 1000, f"{path.name}: port {m.group()} ends at character {m.end()}"


def _plot(rail, fdiv):
    t = np.linspace(0.0, 10e-9, 101)
    return {"time": t, "v(xs.vsw_f)": np.full_like(t, rail), "v(xs.fdiv)": fdiv(t)}


def test_the_off_loop_line_gives_the_rail_and_fdiv_s_crossings():
    line = lanes2deck.off_loop_line(_plot(0.004, lambda t: np.full_like(t, 1.2)), 2e-9, 8e-9, 1.2)
    assert "vsw_f 4.0 to 4.0 mV" in line and "fdiv 1.200 to 1.200 V (0 crossings" in line
    # a running fdiv (125 MHz: 8 ns period) crosses vdd / 2 twice a period
    running = lanes2deck.off_loop_line(_plot(2.48, lambda t: 0.6 + 0.6 * np.sin(2 * np.pi * 125e6 * t + 0.3)),
                                       0.0, 10e-9, 1.2)
    assert "vsw_f 2480.0 to 2480.0 mV" in running and "(2 crossings" in running


def test_the_off_loop_line_needs_its_vectors_and_a_window():
    plot = _plot(0.0, lambda t: np.zeros_like(t))
    del plot["v(xs.vsw_f)"]
    with pytest.raises(BenchError):
        lanes2deck.off_loop_line(plot, 0.0, 5e-9, 1.2)
    with pytest.raises(BenchError):
        lanes2deck.off_loop_line(_plot(0.0, lambda t: np.zeros_like(t)), 20e-9, 30e-9, 1.2)
