"""The recovered words of a transient run: the lane's CMOS outputs q_0..q_39 read at each rising edge of
the word clock, as the logic registers them.

A bit is 1 where its output is above vdd/2 at the sampling instant (the waveform is interpolated between
the simulator's points). A word whose bits sit within a tenth of vdd of the threshold is not guessed:
it raises, since such a bit was changing at the edge.
"""

import numpy as np

from ..measure import raw


class WordError(ValueError):
    pass


def rising_edges(t, v, threshold):
    """Interpolated times where v rises through threshold."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    return t[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


WORD_TOL = 0.02       # a word clock period this far (relative) from the mode's word time is refused


def sample_words(plot, vdd, t_from=0.0, width=40, clock="v(clk250)", prefix="v(q_", word_ns=None):
    """(words as an array of rows of bits, q_0 first; their sampling times) from a raw plot.

    word_ns, if given, is the mode's word time (4 ns at 10 Gb/s, 8 ns at 5 Gb/s): every interval between
    the edges read must be within WORD_TOL of it, and at least two edges are needed to tell; a clock at
    another rate (a lane in the other mode, a divider that slipped) raises WordError."""
    t = plot["time"]
    edges = rising_edges(t, plot[clock], vdd / 2)
    edges = edges[(edges >= t_from) & (edges <= t[-1])]
    if edges.size == 0:
        raise WordError(f"{clock} has no rising edge after {t_from * 1e9:.2f} ns: the word clock did not run")
    if word_ns is not None:
        if not word_ns > 0:
            raise WordError(f"the word time must be positive, not {word_ns!r}")
        if edges.size < 2:
            raise WordError(f"{clock} has one rising edge after {t_from * 1e9:.2f} ns: its period against the "
                            f"mode's {word_ns:g} ns word can't be read")
        gaps = np.diff(edges) * 1e9
        worst = gaps[np.argmax(np.abs(gaps - word_ns))]
        if abs(worst - word_ns) > WORD_TOL * word_ns:
            raise WordError(f"{clock} has a period of {worst:.3f} ns after {t_from * 1e9:.2f} ns, where the "
                            f"mode's word takes {word_ns:g} ns")
    levels = np.array([np.interp(edges, t, plot[f"{prefix}{i})"]) for i in range(width)]).T
    close = np.abs(levels - vdd / 2) < 0.1 * vdd
    if np.any(close):
        row, bit = np.argwhere(close)[0]
        raise WordError(f"q_{bit} sits at {levels[row, bit]:.3f} V at the edge at {edges[row] * 1e9:.3f} ns: "
                        "it is changing there")
    return (levels > vdd / 2).astype(np.uint8), edges


def words_from_raw(path, vdd, t_from=0.0, width=40, word_ns=None):
    """sample_words on the last transient plot of an ngspice raw file."""
    return sample_words(raw.last_plot(path, "transient"), vdd, t_from, width, word_ns=word_ns)
