"""The lane's two modes (beryl.lane.lanedeck.MODES): bit and word times, the half pin and the transmitter's
bits in the deck, and a mode that the lane doesn't have; the centring code's nine bits on the deck's
sources and the lane's pins, and a code outside the DAC's range refused (the lane deck and the vco
search's bit sources)."""

import re

import numpy as np
import pytest

from beryl.charac import vcosearch
from beryl.kit import BenchError
from beryl.lane import lanebench, lanedeck, lanestart
from beryl.measure.prbs import prbs7
from beryl.model.params import CENTRE_BITS, CENTRE_CODES

# a stated coarse map (tune's coarse node against the coarse state): v = 0.5 + 0.3 u
MAP_U = (-0.35, 0.0, 0.35)
MAP = vcosearch.CoarseMap(u=MAP_U, v=tuple(0.5 + 0.3 * u for u in MAP_U))


class FakeContext:
    corner = "tt"
    vdd = 1.2
    vcc = 2.5
    seed = None
    tune_coarse_map = MAP

    def includes(self, as_given=False):
        return "* includes"


CODES = dict(trim=13, code=240, icp=1, rext=2000.0, ic=[])


def _tx_points(text):
    """(time, value) pairs of Vtxp's PWL."""
    block = text.split("Vtxp txp_s txcm PWL(\n", 1)[1].split("\n+ )", 1)[0]
    return np.array([[float(x) for x in line[2:].split()] for line in block.splitlines()])


def test_the_modes_bit_and_word_times():
    full, half = lanedeck.mode("full"), lanedeck.mode("half")
    assert full.ui == pytest.approx(100e-12) and half.ui == pytest.approx(200e-12)
    assert full.word_ns == pytest.approx(4.0) and half.word_ns == pytest.approx(8.0)
    # a word is 40 bits in both modes
    assert full.word_ns * 1e-9 / full.ui == pytest.approx(40) and half.word_ns * 1e-9 / half.ui == pytest.approx(40)
    assert (full.half, half.half) == (0, 1) and (full.clock_div, half.clock_div) == (1, 2)
    # the bits sent from the DATA state (GEAR_BEFORE_NS before lock_ns: 2 ns at full rate, 4 ns at half) that
    # the words read before stop_ns hold: at least the specification's 254 at any phase of the word clock, the
    # last word sampled after stop_ns - word_ns holding bits sent up to a latency of 4.9 ns (full) or 10 ns
    # (half) before it
    for m, latency in ((full, 4.9), (half, 10.0)):
        data_ns = m.lock_ns - 2.0 * m.ui / 100e-12
        assert (m.stop_ns - m.word_ns - latency - data_ns) * 1e-9 / m.ui >= 254
    assert (full.lock_ns, full.stop_ns, full.pre_ns) == (10.0, 42.5, 4.0)


@pytest.mark.parametrize("name", ["quarter", "", None, "HALF"])
def test_a_mode_the_lane_does_not_have_is_refused(name):
    with pytest.raises(BenchError, match="no lane mode"):
        lanedeck.mode(name)


@pytest.mark.parametrize("name, ui, pin", [("full", 100e-12, "0.0"), ("half", 200e-12, "1.2")])
def test_the_deck_sends_the_mode_s_bits_and_drives_its_half_pin(name, ui, pin):
    n = 30
    text, bits = lanedeck.deck(FakeContext(), CODES, n, 5.0, lane_mode=name, tx_delay=50e-12)
    assert np.array_equal(bits, prbs7(n))
    # the half pin ramped with the supplies to the mode's level (the power-up start)
    assert re.search(rf"^Vhalf half 0 PWL\(0 0 1n {re.escape(pin)}\)$", text, re.M)
    pts = _tx_points(text)
    t0 = lanestart.START_NS * 1e-9 + 50e-12        # the first bit, after the start
    assert pts[-1, 0] == pytest.approx(t0 + n * ui, rel=1e-6)
    # from idle (0 V) to bit 0 (a one) at the first bit's start; the next change (PRBS7 from all ones:
    # bit 7 is the first zero) is centred 7 UI after it
    assert (pts[1, 0] + pts[2, 0]) / 2 == pytest.approx(t0, abs=1e-15)
    first = np.nonzero(bits != bits[0])[0][0]
    assert first == 7
    mid = (pts[3, 0] + pts[4, 0]) / 2
    assert mid == pytest.approx(t0 + first * ui, abs=1e-15)
    # DC-coupled about the receiver's common mode, ramped with the supplies; no operating point (uic)
    assert re.search(r"^Vtxcm txcm 0 PWL\(0 0 1n 1\.14500\)$", text, re.M)
    assert re.search(r"^tran 1p 7\.5n 0 3p uic$", text, re.M)


def test_the_deck_drives_every_centring_bit_and_the_lane_s_code_pins():
    """code 0b101101001 (361) on the nine bit sources, LSB first, and code_0 .. code_8 on the lane's line."""
    text, _ = lanedeck.deck(FakeContext(), dict(CODES, code=361), 10, 2.0)
    got = [re.search(rf"^Vcode{k} code_{k} 0 PWL\(0 0 1n (\S+)\)$", text, re.M).group(1) for k in range(CENTRE_BITS)]
    assert got == ["1.2" if 361 >> k & 1 else "0.0" for k in range(CENTRE_BITS)]
    assert not re.search(rf"^Vcode{CENTRE_BITS} ", text, re.M)
    lane_line = next(line for line in text.splitlines() if line.startswith("xlane "))
    assert " ".join(f"code_{k}" for k in range(CENTRE_BITS)) + " icp_0" in lane_line


@pytest.mark.parametrize("code", [CENTRE_CODES, -1, 1000, True, 30.0])
def test_a_centring_code_outside_the_dacs_range_is_refused(code):
    with pytest.raises(BenchError, match="centring code"):
        lanedeck.deck(FakeContext(), dict(CODES, code=code), 10, 2.0)
    with pytest.raises(BenchError, match="centring code"):
        vcosearch.code_bits(code)


def test_the_search_s_bits_are_the_code_s():
    assert vcosearch.code_bits(CENTRE_CODES - 1) == {f"b{k}": 1 for k in range(CENTRE_BITS)}
    assert vcosearch.code_bits(256) == {f"b{k}": int(k == 8) for k in range(CENTRE_BITS)}
    assert vcosearch.code_pins() == " ".join(f"code_{k}" for k in range(CENTRE_BITS))


@pytest.mark.parametrize("name, wrong", [("full", 1), ("half", 0)])
def test_codes_with_the_other_mode_s_half_pin_are_refused(name, wrong):
    with pytest.raises(BenchError, match="half"):
        lanedeck.deck(FakeContext(), dict(CODES, half=wrong), 10, 2.0, lane_mode=name)


def test_the_lane_run_refuses_a_mode_it_does_not_have():
    with pytest.raises(BenchError, match="no lane mode"):
        lanebench.run(FakeContext(), CODES, 0.6, 1e9, lane_mode="quarter")


def test_the_bench_refuses_half_without_lane(capsys):
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench_script", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert script.main(["--half"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "--lane" in captured.err


@pytest.mark.parametrize("flip", [None, (3, 17)])
def test_half_mode_words_compared_with_the_stream_sent(flip):
    """PRBS7 words at the half mode's word time, read and compared as the lane bench does: none wrong,
    then one bit flipped in word 3, which must count as one error."""
    from beryl.measure.prbs import compare
    from beryl.lane.words import sample_words
    from test_words import VDD, synthetic

    m = lanedeck.mode("half")
    sent = prbs7(40 * 9)
    words = sent[5:5 + 40 * 8].reshape(8, 40).copy()      # the lane's words start anywhere in the stream
    if flip:
        words[flip] ^= 1
    period = m.word_ns * 1e-9
    got, times = sample_words(synthetic(words, period=period, change=0.45 * period), VDD,
                              t_from=0.75 * period, word_ns=m.word_ns)
    result = compare(got.reshape(-1), sent)
    assert result["offset"] == 5
    assert result["errors"] == (1 if flip else 0)
    assert result["bits"] == 40 * len(got) and len(got) >= 7


@pytest.mark.parametrize("closed", [True, False])
def test_the_pump_is_off_through_the_start(closed):
    """en is 0 from t = 0 through the start in both runs; the closed loop raises it to vdd at EN_NS after the
    start, the open loop never."""
    text, _ = lanedeck.deck(FakeContext(), dict(CODES, vcm=1.145), 30, 5.0, closed=closed)
    line = re.search(r"^Ven en 0 (.*)$", text, re.M).group(1)
    if not closed:
        assert line == "0"
        return
    pts = [float(x.rstrip("p")) for x in re.match(r"PWL\((.*)\)", line).group(1).split()]
    times, levels = pts[0::2], pts[1::2]
    assert levels[0] == 0.0 and times[0] == 0.0
    assert levels[-1] == pytest.approx(FakeContext.vdd)
    # low until EN_NS after the start, high 50 ps later (times in ps)
    t0 = lanestart.START_NS * 1e3
    assert times[levels.index(FakeContext.vdd) - 1] == pytest.approx(t0 + lanedeck.EN_NS * 1e3)
    assert times[levels.index(FakeContext.vdd)] == pytest.approx(t0 + lanedeck.EN_NS * 1e3 + 50)


def test_the_supplies_and_the_dividers_reset_ramp_from_zero():
    """vcc and vdd ramp from 0 over the start's ramp; rstdiv rises with vdd and falls RSTDIV_NS after the
    start; no rail, gate or ring node is held by an .ic (only tune's coarse node)."""
    text, _ = lanedeck.deck(FakeContext(), dict(CODES, vcm=1.145), 30, 5.0)
    assert re.search(r"^Vcc vcc 0 PWL\(0 0 1n \{vcc\}\)$", text, re.M)
    assert re.search(r"^Vdd vdd 0 PWL\(0 0 1n \{vdd\}\)$", text, re.M)
    t0 = lanestart.START_NS + lanedeck.RSTDIV_NS
    assert re.search(rf"^Vrstdiv rstdiv 0 PWL\(0 0 1n 1\.2 {t0 * 1e3:.0f}p 1\.2 {t0 * 1e3 + 50:.0f}p 0\)$", text, re.M)
    assert [l for l in text.splitlines() if l.startswith(".ic")] == []       # CODES' ic is empty here
    assert "Bstart" not in text and "Ihold" not in text                   # no presets given: no start lines


def test_a_deck_with_presets_has_the_kicks_and_the_clamps():
    text, _ = lanedeck.deck(FakeContext(), dict(CODES, start={"xlane.xrx.vref": 0.6, "xlane.xrx.vcm": 1.15}), 30, 5.0)
    assert re.search(r"^Ihold_vco xlane\.xrx\.vin xlane\.xrx\.vip PWL\(0 2\.4m 1\.2n 2\.4m 1\.3n 0\)$", text, re.M)
    assert len(re.findall(r"^Bstart_\d+ ", text, re.M)) == 2
    assert re.search(r"^Vtxcm txcm 0 PWL\(0 0 1n 1\.15000\)$", text, re.M)     # the preset vcm


def test_the_transmitter_needs_the_receivers_common_mode():
    with pytest.raises(BenchError, match="common mode"):
        lanedeck.transmitter(prbs7(10), 100e-12, 0.0, vcm=None)
    with pytest.raises(BenchError, match="common mode"):
        lanedeck.transmitter(prbs7(10), 100e-12, 0.0, vcm=0.1)


@pytest.mark.parametrize("vlp, node", [(0.62, 0.506), (0.55, 0.485)])
def test_the_coarse_state_is_held_on_tune_s_coarse_node_through_the_map(vlp, node):
    """The coarse state (V in volts of vctl, vdd/2 + u) is written as the map's node voltage at u, with its
    sign: u = +20 mV gives 0.5 + 0.3 x 0.02 V, u = -50 mV 0.5 - 0.3 x 0.05 V."""
    ctx = FakeContext()
    ctx.vcc = 2.5
    lines = lanedeck.initial_conditions(ctx, vlp)
    got = [float(m) for line in lines for m in re.findall(r"v\(xlane\.xrx\.xtune\.vcg\)=([0-9.]+)", line)]
    assert got == [pytest.approx(node, abs=1e-5)]


def test_a_coarse_state_beyond_the_map_is_refused():
    ctx = FakeContext()
    ctx.vcc = 2.5
    with pytest.raises(BenchError, match="outside the map"):
        lanedeck.initial_conditions(ctx, 0.6 + 0.4)


def _lane_ports():
    from beryl.kit import CIRCUITS
    lines = (CIRCUITS / "lane.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt lane "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_the_lane_instance_line_matches_the_lane_s_ports():
    text, _ = lanedeck.deck(FakeContext(), dict(CODES, vcm=1.145), 30, 5.0)
    line = next(l for l in text.splitlines() if l.startswith("xlane "))
    nodes = line.split()[1:-1]
    assert line.split()[-1] == "lane"
    assert [("vss" if n == "0" else n) for n in nodes] == _lane_ports()
    assert "refoff" in nodes and "rstref" in nodes


@pytest.mark.parametrize("codes", [dict(), dict(idle=1), dict(idle_at_ns=0.3)])
@pytest.mark.parametrize("closed", [True, False])
def test_the_reference_loop_is_off_in_every_lane_run(codes, closed):
    """refoff and rstref ramp high with vdd and stay high (item 9): closed, open-loop, idle and into idle."""
    text, _ = lanedeck.deck(FakeContext(), dict(CODES, vcm=1.145, **codes), 30, 5.0, closed=closed)
    assert re.search(r"^Vrefoff refoff 0 PWL\(0 0 1n 1\.2\)$", text, re.M)
    assert re.search(r"^Vrstref rstref 0 PWL\(0 0 1n 1\.2\)$", text, re.M)
    assert f" v({lanedeck.REF_RAIL})" in text


def test_the_ref_rail_line_reads_the_window_and_refuses_a_missing_rail():
    t = np.linspace(0.0, 10e-9, 11)
    v = np.where(t < 5e-9, 2.4, 0.003)
    line = lanebench.ref_rail_line({"time": t, f"v({lanedeck.REF_RAIL})": v}, 6e-9, 10e-9)
    assert "vsw_f 3.0 to 3.0 mV" in line
    assert "3.0 to 2400.0 mV" in lanebench.ref_rail_line({"time": t, f"v({lanedeck.REF_RAIL})": v}, 0.0, 10e-9)
    with pytest.raises(BenchError):
        lanebench.ref_rail_line({"time": t}, 0.0, 10e-9)
    with pytest.raises(BenchError):
        lanebench.ref_rail_line({"time": t, f"v({lanedeck.REF_RAIL})": v}, 20e-9, 30e-9)
