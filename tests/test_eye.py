"""Eye height and width: synthetic eyes whose opening is known in closed form."""

import numpy as np
import pytest

from beryl.measure.eye import EyeError, eye, main
from beryl.measure.prbs import prbs7

UI = 100e-12


def nrz(levels, tr, rise_shift=0.0, t0=0.0, dt=0.5e-12):
    """Piecewise-linear NRZ: level k held over bit k, linear 0-100% transitions of tr centred on
    each bit boundary, rising transitions moved later by rise_shift."""
    pts_t, pts_v = [t0], [levels[0]]
    for k in range(1, len(levels)):
        a, b = levels[k - 1], levels[k]
        if a == b:
            continue
        c = t0 + k * UI + (rise_shift if b > a else 0.0)
        pts_t += [c - tr / 2, c + tr / 2]
        pts_v += [a, b]
    pts_t.append(t0 + len(levels) * UI)
    pts_v.append(levels[-1])
    t = np.arange(t0, t0 + len(levels) * UI, dt)
    return t, np.interp(t, pts_t, pts_v)


def isi_levels(bits, a=0.3, c=0.1, pre=0.0):
    """Main cursor a, one post-cursor c and one pre-cursor pre:
    bit k's level is a(2b_k-1) + c(2b_{k-1}-1) + pre(2b_{k+1}-1)."""
    s = 2.0 * np.asarray(bits, float) - 1
    prev = np.concatenate([[s[0]], s[:-1]])
    nxt = np.concatenate([s[1:], [s[-1]]])
    return a * s + c * prev + pre * nxt


BITS = prbs7(300)


def test_known_opening_with_post_cursor():
    # inner height 2(a - c) = 0.4; the zero crossings of a 0->1 edge spread over tr/6 (from -0.2
    # and from -0.4 to +0.2), so the width at the threshold is 1 - tr/(6 UI) = 0.95 UI for tr = 30 ps
    t, v = nrz(isi_levels(BITS), 30e-12, t0=0.0)
    v_late = np.interp(t - 237e-12, t, v, left=v[0])          # a latency of 2.37 UI
    r = eye(t, v_late, UI, bits=BITS, t_bits=0.0, start=3e-9)
    assert r["height"] == pytest.approx(0.4, abs=2e-3)
    assert r["width_ui"] == pytest.approx(0.95, abs=0.01)
    # the best phase lies in the flat part of the bit, after the latency
    assert 237e-12 + 15e-12 <= r["delay"] <= 237e-12 + 85e-12
    assert r["bits"] >= 254
    # twice the swing gives twice the height, same width
    r2 = eye(t, 2 * v_late, UI, bits=BITS, start=3e-9)
    assert r2["height"] == pytest.approx(0.8, abs=4e-3) and r2["width_ui"] == pytest.approx(0.95, abs=0.01)


def test_without_bits_the_open_eye_is_the_same():
    t, v = nrz(isi_levels(BITS), 30e-12)
    r = eye(t, v, UI, start=3e-9)
    assert r["height"] == pytest.approx(0.4, abs=2e-3)
    assert r["width_ui"] == pytest.approx(0.95, abs=0.01)


def test_late_rising_edges_narrow_the_eye_and_move_its_centre_later():
    t, v = nrz(isi_levels(BITS, c=0.0), 20e-12, rise_shift=20e-12)
    late = eye(t, v, UI, bits=BITS, start=3e-9)
    t, v = nrz(isi_levels(BITS, c=0.0), 20e-12, rise_shift=-20e-12)
    early = eye(t, v, UI, bits=BITS, start=3e-9)
    # every crossing is at the boundary but the shifted rising ones: width 1 - 20/100 UI
    assert late["width_ui"] == pytest.approx(0.8, abs=0.01)
    assert early["width_ui"] == pytest.approx(0.8, abs=0.01)
    # centre of the opening: (20 + 100)/2 = 60 ps after the bit's start when late, 40 ps when early
    t_, v_ = nrz(isi_levels(BITS, c=0.0), 20e-12)
    centre = lambda r: r["delay"]
    assert centre(late) > centre(early) + 10e-12
    assert eye(t_, v_, UI, bits=BITS, start=3e-9)["height"] == pytest.approx(0.6, abs=2e-3)


def test_the_worst_bit_sets_the_height_in_either_order():
    levels = isi_levels(BITS, c=0.0)
    ones = np.flatnonzero(BITS[40:260]) + 40
    for first, second in ((0.05, 0.1), (0.1, 0.05)):
        lv = levels.copy()
        lv[ones[10]] -= first
        lv[ones[-10]] -= second
        t, v = nrz(lv, 20e-12)
        assert eye(t, v, UI, bits=BITS, start=3e-9)["height"] == pytest.approx(0.6 - 0.1, abs=2e-3)
    zeros = np.flatnonzero(~BITS[40:260].astype(bool)) + 40
    lv = levels.copy()
    lv[zeros[5]] += 0.07
    t, v = nrz(lv, 20e-12)
    assert eye(t, v, UI, bits=BITS, start=3e-9)["height"] == pytest.approx(0.6 - 0.07, abs=2e-3)


def test_a_closed_eye_is_zero_or_negative():
    # cursors 0.2 either side of a main cursor of 0.3: closed at every alignment, -0.2 at best
    t, v = nrz(isi_levels(BITS, a=0.3, c=0.2, pre=0.2), 30e-12)
    r = eye(t, v, UI, bits=BITS, start=3e-9)
    assert r["height"] == pytest.approx(-0.2, abs=2e-3) and r["width_ui"] == 0.0
    # the sign swapped: the waveform is the inverse of the bits
    t, v = nrz(isi_levels(BITS), 30e-12)
    r = eye(t, -v, UI, bits=BITS, start=3e-9)
    assert r["height"] < 0 and r["width_ui"] == 0.0
    # without the bits a closed eye measures near zero, never a real opening
    rng = np.random.default_rng(7)
    noisy = v + rng.normal(0, 0.3, v.size)
    assert eye(t, noisy, UI, start=3e-9)["height"] < 0.05 * 0.6


@pytest.mark.parametrize("case", ["nan", "unsorted", "short", "lengths", "ui", "bits", "window", "no_zeros"])
def test_garbled_input_fails(case):
    t, v = nrz(isi_levels(BITS), 30e-12)
    kw = dict(bits=BITS, start=3e-9)
    if case == "nan":
        v = v.copy(); v[500] = np.nan
    elif case == "unsorted":
        t = t.copy(); t[100], t[101] = t[101], t[100]
    elif case == "short":
        t, v = t[:100], v[:100]
    elif case == "lengths":
        v = v[:-1]
    elif case == "ui":
        with pytest.raises(EyeError):
            eye(t, v, -UI, **kw)
        return
    elif case == "bits":
        kw["bits"] = np.where(BITS, 2, 0)
    elif case == "window":
        kw["start"] = 1.0
    elif case == "no_zeros":
        kw["bits"] = np.ones(300, int)
        v = np.abs(v)
    with pytest.raises(EyeError):
        eye(t, v, UI, **kw)


def test_command_line(tmp_path, capsys):
    t, v = nrz(isi_levels(BITS), 30e-12)
    good = tmp_path / "wave.txt"
    np.savetxt(good, np.column_stack([t, v]))
    assert main([str(good), "--ui", "100e-12", "--start", "3e-9", "--prbs7", "300"]) == 0
    out = capsys.readouterr().out
    assert "eye_height = 0.4" in out and "eye_width_ui = 0.95" in out
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-12 oops\n")
    assert main([str(bad), "--ui", "100e-12"]) == 1
    assert main([str(tmp_path / "missing.txt"), "--ui", "100e-12"]) == 1
    one = tmp_path / "one.txt"
    np.savetxt(one, t)
    assert main([str(one), "--ui", "100e-12"]) == 1
