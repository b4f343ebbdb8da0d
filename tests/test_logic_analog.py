"""The logic bench's analog side (beryl.logic.analog): known answers for the comparator, the PFD, the loop's
static phase and the recovered words, and bad inputs that must fail."""

import copy
import json
import math

import numpy as np
import pytest

from beryl.logic.analog import CENTRE_TAU, REF_FIRST_S, REF_UP_S, T_REF, AnalogError, AnalogLane, wrap_ui
from beryl.logic.logicsim import CASES
from beryl.measure import prbs
from beryl.model.params import CENTRE_CODES, ParamsError, from_dict, load, to_dict

TT = CASES / "logic_tt.json"
TOP = CENTRE_CODES - 1
CODE = 240               # near tt's crossing in the stated set (4.991 GHz)


def params(**changes):
    data = to_dict(load(TT))
    for path, value in changes.items():
        node = data
        keys = path.split("__")
        for k in keys[:-1]:
            node = node[k]
        node[keys[-1]] = value
    return from_dict(data)


def run(lane, until, on_change=None):
    while lane.t < until:
        t = lane.next_event()
        for name, value in lane.advance_to(t):
            if on_change:
                on_change(lane.t, name, value)


def flat_vco(f):
    """A VCO at f at every code (vctl = vlp = vref)."""
    return params(vco__codes=[0, TOP], vco__f0=[f, f])


def settled(lane, **inputs):
    """set_inputs, with the VCO's centring pin taken as settled at the new code (the tests of the loop
    start there; the pin's own lag has its tests below)."""
    lane.set_inputs(**inputs)
    lane.f_centre = lane.f_centre_target()
    lane.f = lane.frequency()
    return lane


def divider_on(lane):
    """div40 powered up as the logic does it: refoff low, the rail's up time waited, then rstref low (and the
    word clock's dividers released with it)."""
    lane.set_inputs(refoff=0)
    lane.advance_to(lane.t + lane.timing.ref_up)
    lane.set_inputs(rstref=0, rstdiv=0)
    return lane


# ---- comparator
def test_comparator_crossing_at_the_stated_codes():
    for corner, code in (("tt", 15), ("slow", 27), ("fast", 4)):
        lane = AnalogLane(load(CASES / f"logic_{corner}.json"))
        assert lane.best_trim() == code
        assert lane.decide(code) == 1 and lane.decide(code + 1) == 0


def test_comparator_without_a_crossing_both_ways():
    assert AnalogLane(params(term__r_ext=300.0)).best_trim() is None       # above target everywhere
    lane = AnalogLane(params(term__r_ext=600.0))
    assert lane.best_trim() is None and lane.decide(0) == 0


# ---- PFD
def edges(lane, until):
    got = {"up": [], "dn": [], "up_fall": [], "dn_fall": []}

    def note(t, name, value):
        if name in ("up", "dn"):
            got[name if value else name + "_fall"].append(t)
    run(lane, until, note)
    return got


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_pfd_counts_the_slower_side_and_pulses_with_the_phase(offset):
    """fdiv 1% off the 125 MHz reference over 20 us (2500 reference cycles): up and dn rise once per
    PFD cycle, min(2500, fdiv's cycles) times; up leads when the VCO is slow."""
    f = 5e9 * (1 + offset)
    lane = divider_on(AnalogLane(flat_vco(f), theta0=0.0))
    t_first = lane.t + lane.timing.ref_first            # fdiv's first edge after the release
    got = edges(lane, 20e-6)
    n_fdiv = 1 + (20e-6 - t_first) * f / 40
    expect = min(2500, n_fdiv)
    assert abs(len(got["dn"]) - expect) <= 1
    # fdiv's first edge resets an up that rose before the divider ran (its rise not in got): the PFD
    # cycles from the first recorded up on
    dn = [t for t in got["dn"] if t > got["up"][0]]
    assert len(got["dn"]) - len(dn) == 1
    assert abs(len(got["up"]) - len(dn)) <= 1
    ups, dns = np.array(got["up"][400:1200]), np.array(dn[400:1200])   # after the start's phase has run off
    lead = np.mean(dns - ups > 0)                      # up rose first in the PFD cycle
    assert lead > 0.95 if offset < 0 else lead < 0.05


def test_pfd_pulse_width_is_the_phase_difference_plus_the_reset():
    """An fdiv 2 ns behind the reference (VCO on frequency): up is high 2 ns plus the reset pulse,
    dn only for the reset pulse."""
    lane = AnalogLane(flat_vco(5e9), theta0=0.0)
    lane.timing.ref_offset = 4e-9
    lane.timing.ref_first = 8e-9                        # rstref falls at 6 ns: fdiv at 14, 22, 30, ... ns,
    divider_on(lane)                                    # 2 ns after the reference's 12, 20, 28, ... ns
    got = edges(lane, 200e-9)
    # up rose at 4 ns (before the divider ran) and falls first at 14 ns, its rise not in got: one fall more
    up, up_fall = np.array(got["up"][5:15]), np.array(got["up_fall"][6:16])
    dn, dn_fall = np.array(got["dn"][5:15]), np.array(got["dn_fall"][5:15])
    reset = lane.timing.pfd_reset
    assert np.allclose(up_fall - up, 2e-9 + reset, atol=2e-12)
    assert np.allclose(dn_fall - dn, reset, atol=2e-12)
    assert np.allclose(up % T_REF, 4e-9, atol=1e-12)


def test_fast_slips_show_as_two_dn_edges_in_one_clock_period():
    """VCO 1% fast: 25 slips in 20 us; with the reference half a period from the clock's edges, each
    slip puts two dn edges into one 8 ns clock period (what beryl_pfdmon counts)."""
    lane = divider_on(AnalogLane(flat_vco(5.05e9), theta0=0.0))
    got = edges(lane, 20e-6)
    per = np.bincount((np.array(got["dn"]) // T_REF).astype(int))
    slips = round(20e-6 * (5.05e9 - 5e9) / 40)
    assert abs(np.count_nonzero(per == 2) - slips) <= 1
    assert abs(np.count_nonzero(per[1:-1] == 0) - slips) <= 1


def test_dividers_held_and_idle_stop_fdiv_and_the_word_clock():
    lane = AnalogLane(flat_vco(5e9))
    got = []
    run(lane, 1e-6, lambda t, n, v: got.append(n))
    assert "dn" not in got and "clk250" not in got and got.count("up") == 1     # up stays high
    divider_on(lane)
    lane.set_inputs(idle=1)
    assert lane.frequency() == 0.0
    got.clear()
    run(lane, 2e-6, lambda t, n, v: got.append(n))
    assert "dn" not in got and "clk250" not in got


# ---- div40 on its own pins (refoff, rstref)
def dn_times(lane, until):
    return [t for t in edges(lane, until)["dn"]]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_fdiv_first_edge_after_the_release_then_every_40_cycles(corner):
    """At each corner: no fdiv edge while refoff or rstref is high; rstref released at the rail's up time
    (6, 8, 5 ns) after refoff; fdiv's first edge div40's figure later (9.7, 11.6, 5.5 ns), then every 8 ns at
    5 GHz."""
    p = flat_vco(5e9)
    p.corner = corner
    lane = AnalogLane(p, theta0=0.0)
    assert lane.timing.ref_up == REF_UP_S[corner] and lane.timing.ref_first == REF_FIRST_S[corner]
    assert dn_times(lane, 100e-9) == []                          # both high
    t_on = lane.t
    lane.set_inputs(refoff=0)
    assert dn_times(lane, 200e-9) == []                          # rail up, still in reset
    run(lane, lane.t + 50e-9)
    t_release = lane.t
    lane.set_inputs(rstref=0)
    got = np.array(dn_times(lane, t_release + 100e-9))
    assert got[0] - t_release == pytest.approx(REF_FIRST_S[corner], abs=2e-12)
    assert np.allclose(np.diff(got), 8e-9, atol=2e-12)
    assert lane.ref.on_s(lane.t) == pytest.approx(lane.t - t_on, abs=1e-12)


@pytest.mark.parametrize("corner,early", [("tt", 5.9e-9), ("slow", 7.9e-9), ("fast", 4.9e-9), ("tt", 0.0)])
def test_a_release_before_the_rail_is_up_fails(corner, early):
    p = params()
    p.corner = corner
    lane = AnalogLane(p)
    run(lane, 20e-9)
    lane.set_inputs(refoff=0)
    lane.advance_to(lane.t + early)
    with pytest.raises(AnalogError, match="rail is up only"):
        lane.set_inputs(rstref=0)


def test_the_rail_cut_while_the_divider_counts_fails_and_both_high_stop_it():
    lane = divider_on(AnalogLane(flat_vco(5e9)))
    run(lane, 100e-9)
    with pytest.raises(AnalogError, match="rail off"):
        lane.set_inputs(refoff=1)
    lane = divider_on(AnalogLane(flat_vco(5e9)))
    run(lane, 100e-9)
    lane.set_inputs(refoff=1, rstref=1)                          # the logic's power-down: both at once
    t_off = lane.t
    assert dn_times(lane, 400e-9) == []
    assert lane.ref.on_s(lane.t) == pytest.approx(t_off - REF_UP_S["tt"] + REF_UP_S["tt"], abs=1e-12)
    with pytest.raises(AnalogError):
        lane.set_inputs(refoff=2)
    p = params()
    p.corner = "typical"
    with pytest.raises(AnalogError, match="no div40 wake figures"):
        AnalogLane(p)


def test_a_mode_change_restarts_the_word_clock_at_the_new_rate():
    """A change of half while the word clock runs: its next edges at the new mode's period (8 ns at half
    rate, 4 ns at full), not after a stall."""
    lane = AnalogLane(flat_vco(5e9))
    lane.set_inputs(rstdiv=0)
    rises = []
    run(lane, 200e-9, lambda t, n, v: rises.append(t) if n == "clk250" and v else None)
    assert np.allclose(np.diff(rises[-10:]), 4e-9, atol=2e-12)
    t_change = lane.t
    lane.set_inputs(half=1)
    rises.clear()
    run(lane, 300e-9, lambda t, n, v: rises.append(t) if n == "clk250" and v else None)
    assert rises and rises[0] < t_change + 9e-9 and np.allclose(np.diff(rises), 8e-9, atol=2e-12)


# ---- loop
@pytest.mark.parametrize("ppm, df", [(300.0, 0.0), (-300.0, 0.0), (0.0, 20e6), (0.0, -20e6)])
def test_loop_settles_at_the_static_phase_of_a_type_one_loop(ppm, df):
    """theta_w = lock_ui + v / (R Icp Kpd), v = (f_bit / 2 - f0 - df) / (Kvco_fine + Kvco_coarse)."""
    p = load(TT)
    lane = AnalogLane(p, ppm=ppm, theta0=0.0)
    lane.df = df
    settled(lane, code=CODE, icp=1, rstdiv=0, en=1)
    run(lane, 30e-6)
    det, loop = p.loop.full, p.loop
    v = (5e9 * (1 + ppm * 1e-6) - p.vco.f_code(CODE) - df) / (p.vco.kvco_fine + p.vco.kvco_coarse)
    want = det.lock_ui + v / (loop.r * loop.icp_up[1] * det.kpd)
    assert lane.phase_ui() == pytest.approx(want, abs=2e-3)
    assert lane.f == pytest.approx(5e9 * (1 + ppm * 1e-6), rel=1e-7)
    assert lane.v == pytest.approx(v, rel=1e-3) and lane.vlp == pytest.approx(v, rel=1e-3)


def test_pump_off_leaves_the_vco_free_running():
    p = load(TT)
    lane = AnalogLane(p, ppm=300)
    settled(lane, code=CODE, rstdiv=0, en=0)
    run(lane, 5e-6)
    assert lane.f == pytest.approx(p.vco.f_code(CODE), rel=1e-12)


def test_a_step_beyond_the_hold_range_is_not_held():
    p = load(TT)
    lane = AnalogLane(p, theta0=0.0)
    low, high = lane.hold_range()
    assert low < 0 < high
    lane.df = -3 * high                                     # the loop must push up by 3x what it can
    settled(lane, code=CODE, icp=0, rstdiv=0, en=1)
    run(lane, 30e-6)
    assert abs(lane.f - 5e9) > high


def test_hold_range_at_a_named_pump_code():
    """hold_range(icp) scales with that code's current (no clip at the stated set's figures), the default
    is the present code's, and a code that doesn't exist fails."""
    p = load(TT)
    lane = AnalogLane(p, theta0=0.0)
    lane.set_inputs(icp=1)
    assert lane.hold_range() == lane.hold_range(icp=1)
    low0, high0 = lane.hold_range(icp=0)
    low3, high3 = lane.hold_range(icp=3)
    ratio = p.loop.icp_up[3] / p.loop.icp_up[0]
    assert ratio > 3
    assert high3 == pytest.approx(ratio * high0, rel=1e-9) and low3 == pytest.approx(ratio * low0, rel=1e-9)
    for bad in (4, -1, True, 1.0):
        with pytest.raises(AnalogError):
            lane.hold_range(icp=bad)


# ---- words
def collect_words(lane, until):
    words = []
    run(lane, until, lambda t, n, v: words.append(v) if n == "q" else None)
    return words


def bits_of(words):
    return np.array([(w >> i) & 1 for w in words for i in range(40)], dtype=np.uint8)


def test_locked_words_are_the_prbs7_in_order():
    lane = AnalogLane(load(TT), ppm=300, theta0=0.0, seed=4)
    settled(lane, code=CODE, icp=1, rstdiv=0, en=1)
    run(lane, 8e-6)
    words = collect_words(lane, 12e-6)
    assert len(words) == pytest.approx(4e-6 * 250e6, abs=2)
    got = prbs.compare(bits_of(words), np.tile(prbs.prbs7(127), len(words) // 3 + 3))
    assert got["errors"] == 0 and lane.wrong_bits == 0
    assert prbs.compare(bits_of(words)[::-1], np.tile(prbs.prbs7(127), len(words) // 3 + 3))["errors"] > 0


def test_outside_the_eye_half_the_bits_are_wrong():
    lane = AnalogLane(params(loop__full__eye_ui=[-0.05, 0.05]), theta0=0.3, seed=5)
    settled(lane, code=CODE, rstdiv=0, en=0)
    lane.df = 5e9 - lane.frequency()                        # on frequency, the phase stays at 0.3 UI
    words = collect_words(lane, 4e-6)
    assert abs(lane.phase_ui() - 0.3) < 0.01
    assert lane.wrong_bits == pytest.approx(0.5 * 40 * len(words), rel=0.1)


def test_injected_flips_are_exactly_those_bits():
    lane = AnalogLane(load(TT), ppm=0, theta0=0.0)
    settled(lane, code=CODE, icp=1, rstdiv=0, en=1)
    run(lane, 8e-6)
    clean_lane = copy.deepcopy(lane)
    lane.inject({3: [0, 39], 4: [0], 7: [11, 12, 13]})
    flipped, clean = collect_words(lane, 9e-6), collect_words(clean_lane, 9e-6)
    diff = [a ^ b for a, b in zip(flipped, clean)]
    assert diff[2] == 1 | 1 << 39 and diff[3] == 1 and diff[6] == 0b111 << 11
    assert sum(bin(d).count("1") for d in diff) == 6 == lane.injected_bits


# ---- the stated sets
def test_stated_sets_are_what_their_generator_writes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_sets", CASES / "logic_sets.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.texts().items():
        assert (CASES / name).read_text() == text, f"{name} differs from tests/cases/logic_sets.py: run it again"
        load(CASES / name)


# ---- helpers and bad inputs
def test_wrap_ui():
    assert [wrap_ui(x) for x in (0.0, 0.49, 0.5, -0.5, 1.2, -1.7)] == pytest.approx([0, 0.49, -0.5, -0.5, 0.2, 0.3])


def test_best_code_is_nearest_5ghz_either_side():
    """6.25 MHz a code from 4 GHz at code 0: 5 GHz at code 160; shifted 2.5 MHz down, 160 is 2.5 MHz below
    and 161 3.75 above; shifted 3.5 MHz down, 161 (2.75 above) is nearer than 160 (3.5 below)."""
    step = 6.25e6
    for shift, want in ((0.0, 160), (-2.5e6, 160), (-3.5e6, 161)):
        f0 = [4.0e9 + shift, 4.0e9 + shift + TOP * step]
        assert AnalogLane(params(vco__codes=[0, TOP], vco__f0=f0)).best_code() == want


# ---- the centring pin's lag
def test_a_code_change_settles_with_the_pins_time_constant():
    """After a code change the free-running frequency moves to f_code(new) as 1 - exp(-t / 0.5 us): a
    third of the way short of it after one time constant, within 1e-4 of the step after 10, and the
    VCO's cycles are the integral of that (checked at one time constant against the closed form)."""
    assert CENTRE_TAU == 0.5e-6
    p = load(TT)
    lane = settled(AnalogLane(p), code=128, rstdiv=0)
    f_a, f_b = p.vco.f_code(128), p.vco.f_code(256)
    run(lane, 1e-6)
    assert lane.f == pytest.approx(f_a, rel=1e-12)
    n0, t0 = lane.n_vco, lane.t
    lane.set_inputs(code=256)
    assert lane.f == pytest.approx(f_a, rel=1e-12)              # the pin has not moved yet
    run(lane, t0 + CENTRE_TAU)
    dt = lane.t - t0
    assert lane.f == pytest.approx(f_b - (f_b - f_a) * math.exp(-dt / CENTRE_TAU), rel=1e-9)
    cycles = f_b * dt - (f_b - f_a) * CENTRE_TAU * (1 - math.exp(-dt / CENTRE_TAU))
    assert lane.n_vco - n0 == pytest.approx(cycles, rel=1e-9)
    run(lane, t0 + 10 * CENTRE_TAU)
    assert abs(lane.f - f_b) < 1e-4 * (f_b - f_a)
    assert abs(lane.f - f_b) > 1e-6 * (f_b - f_a)               # a lag, not a jump


def test_a_code_outside_the_dacs_range_is_refused():
    lane = AnalogLane(load(TT))
    lane.set_inputs(code=TOP)
    for bad in (CENTRE_CODES, -1, 1000, True, 2.0):
        with pytest.raises(AnalogError, match="centring code"):
            lane.set_inputs(code=bad)
        assert lane.code == TOP


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(AnalogError):
        AnalogLane({"corner": "tt"})
    lane = AnalogLane(load(TT))
    with pytest.raises(AnalogError):
        lane.set_inputs(code=CENTRE_CODES)
    with pytest.raises(AnalogError):
        lane.set_inputs(speed=1)
    with pytest.raises(AnalogError):
        lane.inject({0: [1]})
    with pytest.raises(AnalogError):
        lane.decide(32)
    with pytest.raises(AnalogError):
        AnalogLane(load(TT), ppm=math.nan)
    data = json.loads(TT.read_text())
    data["extra"]["sa_tcq_s"] = -1
    (tmp_path / "bad.json").write_text(json.dumps(data))
    with pytest.raises(AnalogError):
        AnalogLane(load(tmp_path / "bad.json"))
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(ParamsError):
        load(tmp_path / "garbled.json")
    with pytest.raises(ParamsError):
        load(tmp_path / "missing.json")


def test_half_speed_refused_on_a_set_without_its_detector():
    """A set from beryl.charac.corner.measure(modes=("full",)) holds no half-speed detector (loop.half is None):
    the model runs it at full rate and refuses the 5 Gb/s mode."""
    p = params()
    p.loop.half = None
    lane = AnalogLane(p)
    assert lane.has_mode(False) and not lane.has_mode(True)
    lane.set_inputs(half=0, en=1)
    with pytest.raises(AnalogError, match="half-speed detector was not measured"):
        lane.set_inputs(half=1)
    assert AnalogLane(load(TT)).has_mode(True)
