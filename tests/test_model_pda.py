"""Peak-distortion eye, sequence eye and eye agreement (beryl.model.pda), on pulses with known cursors."""

import numpy as np
import pytest

from beryl.measure.prbs import prbs7
from beryl.model import pda
from model_support import pulse

UI, DT = 100e-12, 1e-12


def cursor_pulse(cursors, spu=100, lead=3):
    """A staircase pulse response: h_n over the whole UI about cursor n (so every phase within the main
    UI sees exactly the cursors h_n, and the peak, the first sample of the largest step, is the main
    cursor's); cursors: {n: h}, h_0 the largest."""
    n_lo, n_hi = min(cursors), max(cursors)
    grid = np.arange((n_lo - lead) * spu, (n_hi + lead) * spu)
    step = np.floor((grid + spu // 2) / spu).astype(int)
    v = np.array([cursors.get(int(k), 0.0) for k in step])
    return pda.PulseResponse(v, DT, grid[0] * DT, UI, v_low=0.0)


def test_worst_eye_known_cursors():
    pr = cursor_pulse({-1: -0.03, 0: 0.30, 1: 0.08, 2: -0.02})
    e = pda.worst_eye(pr)
    n, h = pda.cursors(pr, 0)
    assert dict(zip(n.tolist(), np.round(h, 12).tolist()))[0] == pytest.approx(0.30)
    assert e["tau"] == 0.0                         # the first phase of the flat main cursor
    assert e["height"] == pytest.approx(0.30 - 0.03 - 0.08 - 0.02, abs=1e-12)
    # the worst one and zero (v_low = 0): 0.30 - 0.05 and +0.08
    i = int(np.argmax(e["heights"]))
    assert e["w1"][i] == pytest.approx(0.25) and e["w0"][i] == pytest.approx(0.08)


def test_worst_eye_edges_move_with_the_low_level():
    p = pulse(h0=0.4, post=0.05, pre=-0.02, v_low=-0.2)
    pr = pda.PulseResponse.from_params(p)
    e = pda.worst_eye(pr, h_min=0.02)
    assert e["open"] and e["left"] < e["tau"] < e["right"]
    assert 0.3 * UI < e["right"] - e["left"] < UI
    # the threshold (0 V) near the worst ones: a narrower eye; near the middle: the widest
    near = pda.worst_eye(pda.PulseResponse(pr.v, pr.dt, pr.t_first, pr.ui, v_low=-0.05), h_min=0.02)
    assert near["right"] - near["left"] < 0.8 * (e["right"] - e["left"])
    # a larger required height narrows the eye
    tight = pda.worst_eye(pr, h_min=0.2)
    assert tight["right"] - tight["left"] < e["right"] - e["left"]


def test_sequence_eye_known_answer_and_both_orders():
    pr = cursor_pulse({0: 0.3, 1: 0.1})
    # 0 1 1 0: ones at 0.3 (after a 0) and 0.4 (after a 1); zeros at 0 and 0.1 -> height 0.3 - 0.1
    bits = [0, 1, 1, 0, 0, 1, 0, 0]
    assert pda.sequence_eye(pr, bits)["height"] == pytest.approx(0.2, abs=1e-9)
    # isolated ones only: ones at 0.3, zeros 0 and 0.1 (after each one) -> 0.2; no 11 pair: the same here
    assert pda.sequence_eye(pr, [1, 0, 1, 0, 1, 0, 0, 1])["height"] == pytest.approx(0.2, abs=1e-9)
    # a pre-cursor counts from the later bit
    pre = cursor_pulse({-1: -0.05, 0: 0.3})
    assert pda.sequence_eye(pre, [0, 1, 1, 0, 1, 0])["height"] == pytest.approx(0.3 - 0.05 - 0.0, abs=1e-9)


def test_sequence_eye_matches_the_worst_case_on_prbs7_when_every_pattern_appears():
    pr = cursor_pulse({0: 0.3, 1: 0.06, 2: -0.02})
    worst = pda.worst_eye(pr)["height"]
    seq = pda.sequence_eye(pr, prbs7(254), first=10)["height"]
    assert seq == pytest.approx(worst, abs=1e-9)


def test_mean_crossing_of_a_symmetric_pulse():
    p = pulse(h0=0.3, post=0.0, pre=0.0, v_low=-0.15)
    pr = pda.PulseResponse.from_params(p)
    t, n = pda.mean_crossing(pr, prbs7(127))
    # symmetric pulse centred 700 ps after its start: crossings half a UI either side, 650 ps mod 100 ps
    assert n == 64
    assert t == pytest.approx(50e-12, abs=1.5e-12)


def test_widened_pulse_is_the_sum_of_two():
    pr = cursor_pulse({0: 0.3, 1: 0.1})
    w = pr.widened(2)
    assert w.ui == 2 * UI
    assert w.v[pr.peak + 100] == pytest.approx(pr.v[pr.peak + 100] + pr.v[pr.peak])


def test_eye_error_pct():
    assert pda.eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert pda.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert pda.eye_error_pct(200.0, 100.0) == pytest.approx(100.0)       # a factor of 2 shows as 100 %
    assert pda.eye_error_pct(50.0, 100.0) == pytest.approx(50.0)
    for bad in (0.0, -5.0, float("nan"), None, "100"):
        with pytest.raises(pda.PdaError):
            pda.eye_error_pct(100.0, bad)
    with pytest.raises(pda.PdaError):
        pda.eye_error_pct(float("inf"), 100.0)


def test_garbled_inputs_fail():
    with pytest.raises(pda.PdaError):
        pda.PulseResponse([0.1, 0.2], DT, 0.0, UI)                           # too short
    with pytest.raises(pda.PdaError):
        pda.PulseResponse(np.full(1000, np.nan), DT, 0.0, UI)
    with pytest.raises(pda.PdaError):
        pda.PulseResponse(np.zeros(1000), 3e-12, 0.0, UI)                    # not a whole step count
    with pytest.raises(pda.PdaError):
        pda.PulseResponse.from_params(None)
    pr = cursor_pulse({0: 0.3, 1: 0.1})
    with pytest.raises(pda.PdaError):
        pda.sequence_eye(pr, [0, 2, 1])
    with pytest.raises(pda.PdaError):
        pda.sequence_eye(pr, [1, 1, 1, 1])
    with pytest.raises(pda.PdaError):
        pda.sequence_eye(pr, [0, 1, 0, 1], first=3, last=2)
