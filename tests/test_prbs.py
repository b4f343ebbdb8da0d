"""The bench transmitter's PRBS7 and the comparison of recovered bits with those sent."""

import numpy as np
import pytest

from beryl.measure.prbs import PrbsError, compare, compare_after, prbs7, pwl, words_to_bits


def test_prbs7_is_maximal_length():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64  # a maximal-length 7-bit sequence has 64 ones and 63 zeros
    states = {int("".join(map(str, bits[i:i + 7])), 2) for i in range(127)}
    assert len(states) == 127 and 0 not in states
    assert "".join(map(str, bits[:14])) == "11111110000001"  # x^7+x^6+1 from all ones


def test_known_injected_errors_are_counted_exactly():
    sent = prbs7(600)
    rx = sent[100:400].copy()
    for i in (5, 77, 78, 299):
        rx[i] ^= 1
    result = compare(rx, sent)
    assert result == {"offset": 100, "errors": 4, "bits": 300}


def test_latency_is_found_and_costs_no_errors():
    sent = prbs7(600)
    for k in (0, 1, 39, 126):
        assert compare(sent[k:k + 280], sent)["errors"] == 0


def test_a_bit_slip_in_the_middle_is_caught():
    sent = prbs7(600)
    rx = np.concatenate((sent[10:150], sent[151:291]))  # one bit lost halfway
    assert compare(rx, sent)["errors"] > 20


def test_words_in_reversed_bit_order_are_caught():
    sent = prbs7(40 * 12)
    words = sent[:40 * 10].reshape(10, 40)
    good = words_to_bits(words)
    bad = words_to_bits(words[:, ::-1])
    assert compare(good, sent)["errors"] == 0
    assert compare(bad, sent)["errors"] > 0.25 * bad.size


def test_an_inverted_stream_is_caught():
    sent = prbs7(600)
    assert compare(1 - sent[3:300], sent)["errors"] > 0.25 * 297


def test_empty_short_or_garbled_input_fails():
    sent = prbs7(300)
    with pytest.raises(PrbsError):
        compare([], sent)
    with pytest.raises(PrbsError):
        compare(sent[:10], sent)
    with pytest.raises(PrbsError):
        compare(np.full(50, 2), sent)
    with pytest.raises(PrbsError):
        compare(sent[:200], sent[:100])
    with pytest.raises(PrbsError):
        words_to_bits(np.zeros((3, 39)))
    with pytest.raises(PrbsError):
        prbs7(10, state=0)


def test_pwl_levels_and_edges():
    text = pwl([1, 0, 0, 1], ui=100e-12, edge=20e-12, high=0.4, low=-0.4, t0=1e-9)
    pts = [tuple(map(float, line.split()[1:])) for line in text.splitlines()]
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)
    # The first bit (1) rises through 0 V at t0, falls through 0 V one UI later, rises again at 3 UI.
    crossings = t[:-1][(v[:-1] * v[1:]) < 0] + np.diff(t)[(v[:-1] * v[1:]) < 0] / 2
    assert np.allclose(crossings, [1.0e-9, 1.1e-9, 1.3e-9], atol=1e-15)
    assert v.max() == 0.4 and v.min() == -0.4
    with pytest.raises(PrbsError):
        pwl([], ui=100e-12)
    with pytest.raises(PrbsError):
        pwl([0, 2])


# compare_after: the bits sent from a time on, each recovered bit placed at its time of sending by causality.
UI_T = 100e-12


def lane_like(start, n_words=7, latency=4.5e-9, t0=7e-12):
    """Words of a lane whose first recovered bit is sent bit `start`, each word sampled `latency` after
    its last bit was sent."""
    sent = prbs7(600)
    rx = sent[start:start + 40 * n_words].copy()
    times = np.array([t0 + (start + 40 * w + 39) * UI_T + latency for w in range(n_words)])
    return sent, rx, times, t0


def test_compare_after_keeps_the_bits_sent_after_the_time_and_finds_the_latency():
    sent, rx, times, t0 = lane_like(150)         # offset 150: align alone gives 23, 127 bits early
    got = compare_after(rx.reshape(7, 40), times, sent, UI_T, t0, t0 + 200 * UI_T)
    assert got["offset"] == 150
    assert got["bits"] == 280 - 50 and got["errors"] == 0
    assert got["latency_s"] == pytest.approx(4.5e-9, abs=1e-15)
    assert got["first_s"] == pytest.approx(t0 + 200 * UI_T)
    # a bit in error before the time is not counted; one after it is, exactly once
    early, late = rx.copy(), rx.copy()
    early[10] ^= 1
    late[100] ^= 1
    assert compare_after(early.reshape(7, 40), times, sent, UI_T, t0, t0 + 200 * UI_T)["errors"] == 0
    assert compare_after(late.reshape(7, 40), times, sent, UI_T, t0, t0 + 200 * UI_T)["errors"] == 1
    # both in error, in either order of the two flips: one counted
    both = early.copy()
    both[100] ^= 1
    assert compare_after(both.reshape(7, 40), times, sent, UI_T, t0, t0 + 200 * UI_T)["errors"] == 1


def test_compare_after_counts_with_the_true_bit_time():
    sent, rx, times, t0 = lane_like(150)
    half = compare_after(rx.reshape(7, 40), times, sent, UI_T, t0, t0 + 200 * UI_T)
    assert half["bits"] == 230
    # a bit time twice too long leaves the words with no causal alignment; half as long asks for more bits
    # than were sent (a 600-bit stream): neither gives a count
    for wrong in (2 * UI_T, UI_T / 2):
        with pytest.raises(PrbsError):
            compare_after(rx.reshape(7, 40), times, sent, wrong, t0, t0 + 200 * UI_T)


def test_compare_after_refuses_acausal_short_or_garbled_input():
    sent, rx, times, t0 = lane_like(30, latency=4.5e-9)
    with pytest.raises(PrbsError):               # every word sampled 10 ns before its bits went out
        compare_after(rx.reshape(7, 40), times - 10e-9, sent, UI_T, t0, 0.0)
    with pytest.raises(PrbsError):               # no bit sent after the time
        compare_after(rx.reshape(7, 40), times, sent, UI_T, t0, 1.0)
    with pytest.raises(PrbsError):               # a sampling time missing
        compare_after(rx.reshape(7, 40), times[:-1], sent, UI_T, t0, 0.0)
    with pytest.raises(PrbsError):               # times out of order
        compare_after(rx.reshape(7, 40), times[::-1], sent, UI_T, t0, 0.0)
    with pytest.raises(PrbsError):
        compare_after(np.zeros((0, 40)), [], sent, UI_T, t0, 0.0)
    with pytest.raises(PrbsError):               # not bits
        compare_after(np.full((7, 40), 2), times, sent, UI_T, t0, 0.0)
