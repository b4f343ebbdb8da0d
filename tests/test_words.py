"""Reading the recovered words from a run: known words, bit order, a clock that does not run, bad files."""

import numpy as np
import pytest

from beryl.lane.words import WordError, sample_words, words_from_raw
from beryl.measure.raw import RawError

VDD = 1.2


class Plot(dict):
    def __getitem__(self, key):
        return dict.__getitem__(self, key.lower())


def synthetic(words, period=4e-9, step=20e-12, change=1.8e-9):
    """q_* change `change` after each rising edge of the word clock; word k is stable across edge k+1."""
    n = len(words)
    t = np.arange(0, (n + 1) * period + step, step)
    plot = Plot(time=t)
    clk = np.where((t % period) < period / 2, VDD, 0.0)
    plot["v(clk250)"] = np.convolve(clk, np.ones(5) / 5, mode="same")  # finite edges
    for i in range(40):
        level = np.zeros_like(t)
        for k, w in enumerate(words):
            level[t >= k * period + change] = VDD * w[i]
        plot[f"v(q_{i})"] = np.convolve(level, np.ones(5) / 5, mode="same")  # 100 ps edges
    return plot


def test_known_words_in_order():
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, size=(5, 40))
    got, times = sample_words(synthetic(words), VDD, t_from=3e-9)
    # the edge at 4 ns reads word 0 (changed at 1.8 ns); the edges at 8, 12, 16, 20 ns read words 1..4
    assert np.array_equal(got, words[: len(got)])
    assert np.allclose(times[:3], [4e-9, 8e-9, 12e-9], atol=30e-12)


def test_bit_order_is_q0_first():
    words = np.zeros((3, 40), dtype=int)
    words[:, 0] = 1
    got, _ = sample_words(synthetic(words), VDD, t_from=3e-9)
    assert got[0, 0] == 1 and got[0, 39] == 0 and got[0].sum() == 1


def test_a_bit_changing_at_the_edge_raises():
    with pytest.raises(WordError):
        sample_words(synthetic(np.array([np.ones(40), np.zeros(40), np.ones(40)]), change=0.0), VDD,
                     t_from=3e-9)


def test_a_clock_that_does_not_run_raises():
    plot = synthetic(np.zeros((2, 40), dtype=int))
    plot["v(clk250)"] = np.zeros_like(plot["time"])
    with pytest.raises(WordError):
        sample_words(plot, VDD)


def test_missing_vector_and_bad_files(tmp_path):
    plot = synthetic(np.zeros((2, 40), dtype=int))
    del plot["v(q_17)"]
    with pytest.raises(KeyError):
        sample_words(plot, VDD, t_from=3e-9)
    with pytest.raises(RawError):
        words_from_raw(tmp_path / "missing.raw", VDD)
    (tmp_path / "garbled.raw").write_text("Title: x\nDate: y\nthis is not a raw file\n")
    with pytest.raises(RawError):
        words_from_raw(tmp_path / "garbled.raw", VDD)


# ---- the mode's word time: 4 ns at 10 Gb/s, 8 ns at 5 Gb/s (beryl.lane.lanedeck.MODES)

def test_half_mode_words_at_125_mhz_are_read_in_order():
    rng = np.random.default_rng(11)
    words = rng.integers(0, 2, size=(5, 40))
    got, times = sample_words(synthetic(words, period=8e-9, change=3.6e-9), VDD, t_from=6e-9, word_ns=8.0)
    assert np.array_equal(got, words[: len(got)])
    assert len(got) == 5
    assert np.allclose(np.diff(times), 8e-9, atol=30e-12)


@pytest.mark.parametrize("period, word_ns", [(8e-9, 4.0), (4e-9, 8.0)])
def test_a_word_clock_at_the_other_mode_s_rate_is_refused(period, word_ns):
    words = np.zeros((6, 40), dtype=int)
    with pytest.raises(WordError, match="period"):
        sample_words(synthetic(words, period=period, change=0.45 * period), VDD, t_from=0.75 * period,
                     word_ns=word_ns)


def test_one_word_clock_period_off_is_refused():
    words = np.zeros((6, 40), dtype=int)
    plot = synthetic(words, period=8e-9, change=3.6e-9)
    t = plot["time"]
    clk = plot["v(clk250)"].copy()
    clk[(t >= 25.5e-9) & (t < 26e-9)] = 0.0   # one extra rising edge at 26 ns: a slipped divider
    plot["v(clk250)"] = clk
    with pytest.raises(WordError, match="period"):
        sample_words(plot, VDD, t_from=6e-9, word_ns=8.0)


def test_a_word_time_needs_two_edges_and_a_positive_value():
    words = np.zeros((2, 40), dtype=int)
    plot = synthetic(words, period=8e-9, change=3.6e-9)
    with pytest.raises(WordError, match="one rising edge"):
        sample_words(plot, VDD, t_from=12e-9, word_ns=8.0)
    with pytest.raises(WordError, match="positive"):
        sample_words(synthetic(np.zeros((4, 40), dtype=int)), VDD, t_from=3e-9, word_ns=0.0)
