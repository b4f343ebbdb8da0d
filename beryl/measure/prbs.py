"""PRBS7 for the bench transmitter, and the comparison of recovered bits with those sent.

PRBS7 here is x^7 + x^6 + 1 (period 127), from the all-ones state: the bit sent is the register's
output, as in the ITU-T O.150 generator's form. The comparison takes the recovered stream as it
came out of the lane, finds the one position in the sent stream where it lines up (the lane's
latency is not known in advance), and counts every bit that differs there. Nothing is dropped:
every recovered bit in the window is compared. compare_after does the same for the bits that were
sent from a given time on (the lane's bits after lock), placing each recovered bit at its time of
sending from the words' own times.
"""

import math

import numpy as np

PERIOD = 127


class PrbsError(ValueError):
    pass


def lfsr(n, order, tap, state):
    """n bits of the maximal-length sequence x^order + x^tap + 1 from a non-zero order-bit state: the bit
    sent is the register's top bit, the new bit the exclusive-or of its top bit and bit tap - 1."""
    if not 0 < state < (1 << order):
        raise PrbsError(f"a PRBS{order} state is {order} bits and not zero")
    if n < 0:
        raise PrbsError("a negative bit count")
    bits = np.empty(n, dtype=np.uint8)
    s, mask = state, (1 << order) - 1
    for i in range(n):
        new = ((s >> (order - 1)) ^ (s >> (tap - 1))) & 1
        bits[i] = (s >> (order - 1)) & 1
        s = ((s << 1) | new) & mask
    return bits


def prbs7(n, state=0x7F):
    """n bits of x^7 + x^6 + 1 from a non-zero 7-bit state."""
    return lfsr(n, 7, 6, state)


def pwl(bits, ui=100e-12, edge=25e-12, high=0.2, low=-0.2, t0=0.0, idle=None, jitter=None):
    """PWL text 'time value' pairs for an NRZ waveform: each bit a UI long, 0-100% edges of `edge`
    centred on the bit boundary. `idle` (default: low) is held before t0. jitter, a function of the
    boundary's time (s) giving a shift (s), moves each edge's centre from t to t + jitter(t): two shifted
    boundaries closer than an edge (edges that would overlap or change order) are refused."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise PrbsError("no bits to send")
    if not set(np.unique(bits)) <= {0, 1}:
        raise PrbsError("bits must be 0 or 1")
    if not 0 < edge < ui:
        raise PrbsError("the edge must be shorter than a UI")
    level = lambda b: high if b else low
    start = low if idle is None else idle
    points = [(0.0, start)]
    prev = start
    last = None
    for i, b in enumerate(bits):
        t = t0 + i * ui
        if jitter is not None:
            shift = float(jitter(t))
            if not math.isfinite(shift):
                raise PrbsError(f"the jitter at {t * 1e9:.3f} ns is not a number")
            t += shift
            if last is not None and t - last < edge:
                raise PrbsError(f"the jitter puts the boundaries at {last * 1e9:.4f} and {t * 1e9:.4f} ns, closer "
                                f"than an edge ({edge * 1e12:g} ps)")
            last = t
        v = level(b)
        if v != prev:
            points.append((max(t - edge / 2, points[-1][0] + 1e-15), prev))
            points.append((t + edge / 2, v))
        prev = v
    points.append((t0 + len(bits) * ui, prev))
    return "\n".join(f"+ {t:.6e} {v:.6g}" for t, v in points)


def align(received, sent):
    """The offset k where received[i] best matches sent[k + i], and the bit errors there.
    The whole received window must fall inside sent. Raises on too short or empty inputs."""
    rx = np.asarray(received, dtype=np.int8)
    tx = np.asarray(sent, dtype=np.int8)
    if rx.size < 2 * 7 + 1:
        raise PrbsError(f"only {rx.size} bits received; at least 15 are needed to align")
    if tx.size < rx.size:
        raise PrbsError("fewer bits sent than received")
    if not (set(np.unique(rx)) <= {0, 1} and set(np.unique(tx)) <= {0, 1}):
        raise PrbsError("bits must be 0 or 1")
    n = rx.size
    best = None
    for k in range(tx.size - n + 1):
        errors = int(np.count_nonzero(tx[k:k + n] != rx))
        if best is None or errors < best[1]:
            best = (k, errors)
    return best


def compare(received, sent):
    """{'offset', 'errors', 'bits'} for a recovered stream against the stream sent.

    A PRBS7 repeats every 127 bits, so offsets 127 apart fit equally well; the first is taken,
    which changes neither the error count nor the bits compared. An alignment whose errors
    exceed a quarter of the bits is no alignment at all: the stream is not this PRBS (reversed,
    inverted, garbled), and that is reported as errors, not hidden."""
    offset, errors = align(received, sent)
    return {"offset": offset, "errors": errors, "bits": int(np.asarray(received).size)}


def compare_after(words, times, sent, ui, t0, from_s):
    """{'offset', 'errors', 'bits', 'latency_s', 'first_s'} for recovered words against the stream sent,
    counting only the bits sent at or after from_s.

    words: rows of recovered bits, each row a word, its bit 0 the earliest; times: each word's sampling
    time (s); sent: the bits sent, bit n starting at t0 + n ui (s). The alignment (align) is found on
    the whole stream; the PRBS7's period leaves it open by multiples of 127 bits, and causality closes
    it: the offset is the largest that sends every word's last bit before the word was sampled, so the
    latency (the least time from a word's last bit sent to its sampling, latency_s) is positive and at
    most 127 bits. Each recovered bit's time of sending then follows from its place in the stream; the
    bits sent before from_s are left out (they arrived before lock) and every other bit is compared.
    first_s is the first compared bit's time of sending. Raises PrbsError on malformed input, on no
    causal alignment, or when no bit was sent at or after from_s."""
    w = np.asarray(words)
    if w.ndim != 2 or w.shape[0] == 0 or w.shape[1] == 0:
        raise PrbsError("words must be a non-empty array of rows of bits")
    tw = np.asarray(times, dtype=float)
    if tw.shape != (w.shape[0],) or not np.all(np.isfinite(tw)) or np.any(np.diff(tw) <= 0):
        raise PrbsError("one rising sampling time a word is needed")
    if not (ui > 0 and np.isfinite(t0) and np.isfinite(from_s)):
        raise PrbsError("the bit time must be positive and the times finite")
    tx = np.asarray(sent)
    rx = w.reshape(-1)
    width = w.shape[1]
    offset, _ = align(rx, tx)
    last = np.arange(w.shape[0]) * width + width - 1          # each word's last bit in the stream
    room = (tw - t0) / ui - offset - last                       # bits between that bit's sending and its word
    periods = int(np.ceil(room.min() / PERIOD)) - 1             # the largest shift that keeps every word causal
    if periods < 0:
        raise PrbsError("no causal alignment: a word was sampled before its bits were sent")
    offset += PERIOD * periods
    if offset + rx.size > tx.size:
        raise PrbsError("fewer bits sent than the causal alignment needs")
    index = offset + np.arange(rx.size)
    t_sent = t0 + index * ui
    keep = t_sent >= from_s
    if not keep.any():
        raise PrbsError(f"no recovered bit was sent at or after {from_s:g} s")
    errors = int(np.count_nonzero(tx[index][keep] != rx[keep]))
    latency = float(np.min(tw - (t0 + (offset + last) * ui)))
    return {"offset": int(offset), "errors": errors, "bits": int(np.count_nonzero(keep)),
            "latency_s": latency, "first_s": float(t_sent[keep][0])}


def words_to_bits(words, width=40):
    """Serial bits from parallel words, bit 0 of each word first (q_0 is the earliest bit)."""
    w = np.asarray(words)
    if w.ndim != 2 or w.shape[1] != width:
        raise PrbsError(f"words must be rows of {width} bits")
    return w.reshape(-1)
