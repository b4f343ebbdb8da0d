"""The recovered words of a transient run: the lane's CMOS outputs q_0..q_39 read at each rising edge of
the word clock, as the logic registers them.

A bit is 1 where its output is above vdd/2 at the sampling instant (the waveform is interpolated between
the simulator's points). A word whose bits sit within a tenth of vdd of the threshold is not guessed:
it raises, since such a bit was changing at the edge.
"""

import numpy as np

from . import raw


class WordError(ValueError):
    pass


def rising_edges(t, v, threshold):
    """Interpolated times where v rises through threshold."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    return t[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def sample_words(plot, vdd, t_from=0.0, width=40, clock="v(clk250)", prefix="v(q_"):
    """(words as an array of rows of bits, q_0 first; their sampling times) from a raw plot."""
    t = plot["time"]
    edges = rising_edges(t, plot[clock], vdd / 2)
    edges = edges[(edges >= t_from) & (edges <= t[-1])]
    if edges.size == 0:
        raise WordError(f"{clock} has no rising edge after {t_from * 1e9:.2f} ns: the word clock did not run")
    levels = np.array([np.interp(edges, t, plot[f"{prefix}{i})"]) for i in range(width)]).T
    close = np.abs(levels - vdd / 2) < 0.1 * vdd
    if np.any(close):
        row, bit = np.argwhere(close)[0]
        raise WordError(f"q_{bit} sits at {levels[row, bit]:.3f} V at the edge at {edges[row] * 1e9:.3f} ns: "
                        "it is changing there")
    return (levels > vdd / 2).astype(np.uint8), edges


def words_from_raw(path, vdd, t_from=0.0, width=40):
    """sample_words on the last transient plot of an ngspice raw file."""
    return sample_words(raw.last_plot(path, "transient"), vdd, t_from, width)
