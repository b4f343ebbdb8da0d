"""The VCO bench's centring search as the deck steers it (beryl.charac.vcosearch.sar_code): a known VCO curve gives
its code; a trial that the two readings put on different sides of 5 GHz is taken as ngspice steered it when
both are within SEARCH_TOL of 5 GHz (either side), and fails beyond it; a wrong count of trials fails."""

import pytest

from beryl.charac import vcosearch as V
from beryl.kit import BenchError

T = V.TARGET


def f_of(code):
    """A rising stand-in VCO: 4 GHz at code 0, 5 MHz a code."""
    return 4.0e9 + 5e6 * code


def steer(f=f_of, bias=0.0):
    """The deck's successive approximation (ngspice keeps a bit while its reading is at most 5 GHz), with its
    reading offset by bias from f; returns (steered readings, the trials' true frequencies, the code)."""
    code, steered, freqs = 0, [], []
    for k in reversed(range(V.BITS)):
        trial = code | (1 << k)
        steered.append(f(trial) + bias)
        freqs.append(f(trial))
        if f(trial) + bias <= T:
            code = trial
    return steered, freqs, code


def test_known_curve_gives_its_code():
    steered, freqs, code = steer()
    got, tried = V.sar_code(steered, freqs)
    assert got == code == 200                      # 4 GHz + 200 x 5 MHz = 5 GHz exactly: kept (at most 5 GHz)
    assert f_of(got) <= T < f_of(got + 1)
    assert set(tried) == {256, 128, 192, 224, 208, 200, 204, 202, 201}


@pytest.mark.parametrize("bias, shift, expect", [
    (+2.0e6, -1.0e6, 199),    # code 200 at 4.999 GHz, read 5.001 by ngspice: dropped, the search ends at 199
    (-2.0e6, -4.0e6, 201),    # code 201 at 5.001 GHz, read 4.999 by ngspice: kept, the search ends at 201
])
def test_readings_apart_near_the_target_follow_ngspice_in_both_directions(bias, shift, expect):
    curve = lambda c: 4.0e9 + 5e6 * c + shift
    steered, freqs, code = steer(curve, bias)
    got, _ = V.sar_code(steered, freqs)
    assert got == code == expect


def test_readings_apart_beyond_the_tolerance_fail():
    steered, freqs, _ = steer(bias=0.0)
    wrong = list(steered)
    wrong[0] = freqs[0] - 2 * (freqs[0] - T) + 0.0   # code 256 read 5.28 GHz by beryl.measure.freq, 4.72 by ngspice
    with pytest.raises(BenchError, match="disagree"):
        V.sar_code(wrong, freqs)


def test_wrong_counts_fail():
    steered, freqs, _ = steer()
    with pytest.raises(BenchError, match="steered trials"):
        V.sar_code(steered[:-1], freqs)
    with pytest.raises(BenchError, match="steered trials"):
        V.sar_code(steered, freqs + [T])


# bracket_from_guess: the centring code from a guess, checked by its own trials (the stated set's code)


def runner(f=f_of):
    """A trial function on the stand-in curve that records each call's codes."""
    calls = []

    def trial(codes):
        calls.append(list(codes))
        return {c: f(c) for c in codes}
    return trial, calls


@pytest.mark.parametrize("guess", [200, 201])
def test_a_right_guess_takes_one_run_and_gives_the_search_s_code(guess):
    f = lambda c: 4.0e9 + 5e6 * c - 1e6      # 200 at 4.999 GHz, 201 at 5.004 GHz: the search's code is 200
    trial, calls = runner(f)
    code, tried = V.bracket_from_guess(trial, guess)
    assert code == 200 and tried[200] <= T < tried[201]
    assert len(calls) == 1                   # either end of the step: one deck of three codes


@pytest.mark.parametrize("guess, runs", [(197, 4), (203, 3), (198, 3)])
def test_a_guess_a_few_codes_off_steps_to_the_same_code(guess, runs):
    f = lambda c: 4.0e9 + 5e6 * c - 1e6
    trial, calls = runner(f)
    code, _ = V.bracket_from_guess(trial, guess)
    assert code == 200
    assert len(calls) == runs and all(calls)      # no run without a code


def test_a_guess_too_far_off_or_a_stopped_ring_gives_none():
    f = lambda c: 4.0e9 + 5e6 * c - 1e6
    trial, calls = runner(f)
    assert V.bracket_from_guess(trial, 190) is None          # ten codes off: successive approximation instead
    assert len(calls) <= V.GUESS_STEPS + 1
    trial, _ = runner(lambda c: None)
    assert V.bracket_from_guess(trial, 200) is None
    trial, _ = runner(f)
    assert V.bracket_from_guess(trial, V.CENTRE_CODES - 1) is None   # no code above the top one
    assert V.bracket_from_guess(trial, -3) is None


def test_the_guess_and_the_search_agree_on_every_crossing():
    for shift in (-7e6, -2e6, 0.0, 2e6, 4.9e6):
        f = lambda c, s=shift: 4.0e9 + 5e6 * c + s
        steered, freqs, sar = steer(f)
        want, _ = V.sar_code(steered, freqs)
        for guess in (want - 2, want, want + 1, want + 3):
            trial, _ = runner(f)
            got = V.bracket_from_guess(trial, guess)
            assert got is not None and got[0] == want, (shift, guess)
