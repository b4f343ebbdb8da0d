"""The block-characterisation readers (beryl.charac): known answers, and missing or garbled inputs fail."""

import numpy as np
import pytest

from beryl.charac import common, corner, cp, detector, lpf, pulse, term, tune
from beryl.kit import BenchError
from beryl.measure.prbs import prbs7
from beryl.measure.raw import Plot
from model_support import write_raw

PH = list(detector.PD_PHASES)


def term_log(drop=0.31, r0=460.0, step=3.7):
    lines = []
    for c in range(32):
        r_rep = r0 - step * c
        lines += [f"term_vdp_{c} = {0.0001 * (116 - c):.9g}", f"term_vdm_{c} = {-0.0001 * (116 - c):.9g}",
                  f"term_drep_{c} = {drop * r_rep / term.R_EXT:.9g}", f"term_dext_{c} = {drop:.9g}"]
    return "\n".join(lines)


def test_term_reader_known_answer():
    t = term.term_from_log(term_log())
    assert t.r_rep[0] == pytest.approx(460.0) and t.r_rep[31] == pytest.approx(460.0 - 3.7 * 31)
    assert t.rdiff[0] == pytest.approx(116.0) and t.rdiff[20] == pytest.approx(96.0)
    # the code the search keeps: the highest with r_rep above 397 ohm: 460 - 3.7 c > 397 -> c <= 17
    assert term.calibrated_code(t) == 17


def test_term_reader_missing_or_dead():
    with pytest.raises(BenchError):
        term.term_from_log(term_log().replace("term_dext_7 =", "term_dext_x ="))
    with pytest.raises(BenchError):
        term.term_from_log(term_log(drop=0.0))


def test_cp_lpf_tune_readers():
    lines = []
    for c in range(4):
        lines += [f"cp_idle_{c} = 1e-7", f"cp_up_{c} = {25e-6 * (c + 1) + 1e-7}", f"cp_dn_{c} = {-16e-6 * (c + 1) + 1e-7}"]
    up, dn, idle = cp.cp_from_log("\n".join(lines))
    assert up == pytest.approx([25e-6, 50e-6, 75e-6, 100e-6]) and dn == pytest.approx([16e-6, 32e-6, 48e-6, 64e-6])
    with pytest.raises(BenchError):
        cp.cp_from_log("\n".join(lines[:-1]))
    r, c = lpf.lpf_from_log("lpf_r = 3300\nlpf_f3 = 100e6")
    assert r == 3300 and c == pytest.approx(1 / (2 * np.pi * 3300 * 100e6))
    with pytest.raises(BenchError):
        lpf.lpf_from_log("lpf_r = 3300\n")
    tau, m = tune.tune_from_log("tune_f3 = 150e3\ntune_m = 5.2")
    assert tau == pytest.approx(1 / (2 * np.pi * 150e3)) and m == 5.2
    with pytest.raises(BenchError):
        tune.tune_from_log("tune_f3 = 150e9\ntune_m = 5.2")


def errors(first, last, phases=PH):
    return [0 if first <= p <= last else 64 for p in phases]


def with_fine(zero):
    """PD_PHASES and the fine grid about a lock point at zero (the bench's axis), rising."""
    return sorted(set(PH) | set(detector.fine_phases(zero)))


def test_fine_grid_about_the_lock_point():
    assert detector.fine_phases(0.1) == pytest.approx([0.0, 0.03125, 0.0625, 0.09375, 0.125, 0.15625, 0.1875])
    assert detector.fine_phases(-0.02) == pytest.approx([-0.09375, -0.0625, -0.03125, 0.0, 0.03125, 0.0625])
    # the coarse grid's phases lie on the fine one, so that both meet without near-duplicates
    assert set(detector.fine_phases(0.0)) & set(PH) == {-0.0, 0.0}
    assert max(detector.fine_phases(0.6)) == pytest.approx(max(PH))        # not beyond the grid's span


def test_detector_known_characteristic():
    icp = 50e-6
    kpd, zero = 0.7, 0.1          # y = kpd (phase - zero) on the bench axis
    ph = with_fine(zero)
    cur = [icp * kpd * (p - zero) for p in ph]
    d = detector.detector_params(ph, cur, errors(-0.375, 0.5, ph), icp)
    assert d.eye_centre_ui == pytest.approx(0.0625)
    assert d.eye_ui == pytest.approx([-0.4375, 0.4375])
    assert d.kpd == pytest.approx(kpd)
    assert d.lock_ui == pytest.approx(zero - 0.0625)
    assert d.phase_ui[0] == pytest.approx(-0.5625) and d.i_icp[ph.index(0.0)] == pytest.approx(kpd * (0.0 - zero))
    # a factor of 2 in the current shows as twice the slope
    assert detector.detector_params(ph, [2 * x for x in cur], errors(-0.375, 0.5, ph), icp).kpd == pytest.approx(2 * kpd)


@pytest.mark.parametrize("below, above", [(0.8, 0.5), (0.5, 0.8)])
def test_detector_gain_is_the_slope_at_the_lock_point_of_a_bent_characteristic(below, above):
    """A characteristic of slope `below` up to 0.02 UI past the lock point and `above` beyond it (both
    orders): Kpd is the slope at the lock point, not the coarse grid's chord across the bend."""
    icp, zero = 50e-6, 0.09
    bend = zero + 0.02

    def y(p):
        return below * (p - zero) if p <= bend else below * 0.02 + above * (p - bend)
    ph = with_fine(zero)
    d = detector.detector_params(ph, [icp * y(p) for p in ph], errors(-0.375, 0.5, ph), icp)
    assert d.kpd == pytest.approx(below, rel=1e-9)
    assert d.lock_ui + d.eye_centre_ui == pytest.approx(zero, abs=1e-12)
    # on the coarse grid alone the bracket is 0.125 UI wide: refused, and its chord is not the slope
    with pytest.raises(BenchError, match="at most 0.03125 UI apart"):
        detector.detector_params(PH, [icp * y(p) for p in PH], errors(-0.375, 0.5), icp)
    chord = detector.detector_params(PH, [icp * y(p) for p in PH], errors(-0.375, 0.5), icp, fine=False).kpd
    assert chord == pytest.approx((y(0.125) - y(0.0)) / 0.125) and abs(chord - below) > 0.03


def test_detector_phases_needed_adds_the_fine_grid():
    icp, zero = 50e-6, 0.1
    points = {p: (icp * 0.7 * (p - zero), 0 if -0.375 <= p <= 0.5 else 64, 126, 0.5, 0.5) for p in PH}
    need = detector.detector_phases_needed(points, PH, icp)
    assert need == pytest.approx([0.03125, 0.0625, 0.09375, 0.15625, 0.1875])
    points.update({p: (icp * 0.7 * (p - zero), 0, 126, 0.5, 0.5) for p in need})
    assert detector.detector_phases_needed(points, PH, icp) == []


def test_detector_picks_the_rising_zero_nearest_the_centre_in_both_orders():
    icp = 50e-6
    eye = errors(-0.375, 0.5)                       # centre 0.0625
    # rising zeros at -0.3125 and +0.1875: the right one is nearer
    right = [-1, -1, 1, 1, -1, -1, 1, 1, 1, -1]
    d = detector.detector_params(PH, [icp * 0.1 * y for y in right], eye, icp, fine=False)
    assert d.lock_ui + d.eye_centre_ui == pytest.approx(0.1875)
    # rising zeros at -0.1875 and +0.4375: the left one is nearer
    left = [-1, -1, -1, 1, 1, -1, -1, -1, 1, -1]
    d = detector.detector_params(PH, [icp * 0.1 * y for y in left], eye, icp, fine=False)
    assert d.lock_ui + d.eye_centre_ui == pytest.approx(-0.1875)


def test_detector_fails_without_eye_lock_or_slope():
    icp = 50e-6
    cur = [icp * 0.7 * (p - 0.1) for p in PH]
    with pytest.raises(BenchError, match="no eye"):
        detector.detector_params(PH, cur, [64] * len(PH), icp)
    with pytest.raises(BenchError, match="does not rise through zero"):
        detector.detector_params(PH, [-icp * 0.2] * len(PH), errors(-0.375, 0.5), icp)
    with pytest.raises(BenchError, match="does not rise through zero"):
        detector.detector_params(PH, [-x for x in cur], errors(-0.375, 0.5), icp)       # the sign swapped: falling
    with pytest.raises(BenchError):
        detector.detector_params(PH[:3], cur[:3], errors(-0.375, 0.5)[:3], icp)


def test_detector_point_reads_current_and_bits():
    mode, ui = "full", 100e-12
    t = np.arange(0, detector.detector_stop(ui), 1e-12)
    bits = prbs7(detector.PD_BITS)
    t0 = detector.PD_T0_UI * ui
    # ev and od hold the right bits after each falling edge (a square wave per bit pair), current 3 uA
    ev = np.zeros_like(t)
    od = np.zeros_like(t)
    for j in range(len(bits) // 2 - 1):
        a = t0 + (2 * j + 2.5) * ui
        sel = (t >= a) & (t < a + 2 * ui)
        ev[sel] = 0.3 if bits[2 * j + 2] else -0.3
        od[sel] = 0.3 if bits[2 * j + 1] else -0.3
    zero = np.zeros_like(t)
    names = ["time", "v(evp)", "v(evn)", "v(odp)", "v(odn)", "v(upp)", "v(upn)", "v(dnp)", "v(dnn)", "i(vhold)"]
    data = np.column_stack([t, ev, zero, od, zero, zero, zero, zero, zero, np.full_like(t, 3e-6)])
    mean_i, wrong, checked, _, _ = detector.detector_point(Plot("t", "Transient Analysis", "real", names, data), mode, 0.0)
    assert mean_i == pytest.approx(3e-6) and wrong == 0 and checked > 100
    data[:, 1] *= -1                                                         # ev inverted: every ev bit wrong
    _, wrong, checked, _, _ = detector.detector_point(Plot("t", "Transient Analysis", "real", names, data), mode, 0.0)
    assert wrong == checked // 2
    with pytest.raises(BenchError):
        detector.detector_point(Plot("t", "Transient Analysis", "real", names[:-1], data[:, :-1]), mode, 0.0)


def test_pulse_reader(tmp_path):
    t = np.arange(0, pulse.PULSE_STOP + 1e-12, 2e-12)
    shape = 0.5 * np.exp(-0.5 * ((t - 1.6e-9) / 40e-12) ** 2)
    low = np.full_like(t, -0.19)
    write_raw(tmp_path / "p.raw", "Transient Analysis", {"time": t, "v(ctap)": shape + low / 2, "v(ctan)": -low / 2,
                                                          "v(ctbp)": low / 2, "v(ctbn)": -low / 2})
    p = pulse.pulse_from_raw(tmp_path / "p.raw", 15)
    v = np.array(p.v)
    assert p.v_low == pytest.approx(-0.19)
    assert v.max() == pytest.approx(0.5, rel=1e-3)
    assert p.t_first_s + int(np.argmax(v)) * p.dt_s == pytest.approx(1.6e-9 - pulse.PULSE_AT, abs=1.5e-12)
    with pytest.raises(BenchError):
        pulse.pulse_from_raw(tmp_path / "none.raw", 15)
    (tmp_path / "bad.raw").write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n")
    with pytest.raises(BenchError):
        pulse.pulse_from_raw(tmp_path / "bad.raw", 15)
    short = t < 3e-9
    write_raw(tmp_path / "s.raw", "Transient Analysis", {"time": t[short], "v(ctap)": shape[short], "v(ctan)": low[short],
                                                          "v(ctbp)": low[short], "v(ctbn)": low[short]})
    with pytest.raises(BenchError, match="stops"):
        pulse.pulse_from_raw(tmp_path / "s.raw", 15)


def test_unknown_parts_fail():
    class Ctx:
        pass
    with pytest.raises(BenchError):
        corner.measure_parts(Ctx(), parts=("eye",))
    with pytest.raises(BenchError):
        corner.measure(Ctx(), parts=("term", "vco"))


def test_plot_count_and_missing_raw_fail(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    write_raw(tmp_path / "one.raw", "Transient Analysis", {"time": t, "v(a)": t})
    assert len(common.plots(tmp_path / "one.raw", 1)) == 1
    with pytest.raises(BenchError, match="where 3 were run"):
        common.plots(tmp_path / "one.raw", 3)                 # a deck whose runs stopped early
    with pytest.raises(BenchError):
        common.plots(tmp_path / "none.raw", 1)
    (tmp_path / "cut.raw").write_bytes((tmp_path / "one.raw").read_bytes()[:300])
    with pytest.raises(BenchError):
        common.plots(tmp_path / "cut.raw", 1)


def test_tune_deck_reads_the_coarse_current_behind_the_low_pass():
    """tune's low-pass sits behind its coarse V-to-I: tau comes from the coarse current's own -3 dB point
    (normalised to its low-frequency value), not from a node voltage."""
    class Ctx:
        def includes(self, parents=()):
            return "* includes"
    text = tune.tune_deck(Ctx())
    assert "let h = abs(i(vc)) / abs(i(vc)[0])" in text
    assert "meas ac tune_f3 when h=0.70710678 fall=1" in text
    assert "vlp" not in text and "vrf" not in text


class _FailingOnce:
    """A context whose first run fails with the given ngspice message; it keeps every deck it is given."""
    def __init__(self, message):
        self.message, self.decks = message, []

    def run(self, name, deck, minutes=30):
        self.decks.append(deck)
        if len(self.decks) == 1 and self.message:
            raise BenchError(self.message)
        return ""

    def includes(self, parents=()):
        return "* includes\n"


def test_detector_deck_second_try_holds_the_nodes_by_ic_only_on_an_operating_point_failure(monkeypatch):
    monkeypatch.setattr(detector, "_detector_lines", lambda ctx, mode, bits=None: ["* detector"])
    monkeypatch.setattr(detector, "_pump_lines", lambda ctx, code, levels=None: ["* pump"])
    nodesets = [".nodeset v(x1.a)=1.5", ".nodeset v(xcp.b)=0.25"]
    ctx = _FailingOnce("ngspice charac_pd_full_0 failed (exit 1): ['Error: Transient op failed, timestep too small']")
    detector.run_detector_deck(ctx, "full", 1, [0.0], "charac_pd_full_0", nodesets)
    assert len(ctx.decks) == 2
    assert ".nodeset v(x1.a)=1.5" in ctx.decks[0] and ".ic" not in ctx.decks[0]
    assert ".ic v(x1.a)=1.5" in ctx.decks[1] and ".ic v(xcp.b)=0.25" in ctx.decks[1] and ".nodeset" not in ctx.decks[1]
    # a first try that converges is the only run
    ctx = _FailingOnce("")
    detector.run_detector_deck(ctx, "full", 1, [0.0], "x", nodesets)
    assert len(ctx.decks) == 1
    # any other failure, or no operating points to hold, is raised
    ctx = _FailingOnce("ngspice x failed (exit 1): ['Error: no such vector']")
    with pytest.raises(BenchError, match="no such vector"):
        detector.run_detector_deck(ctx, "full", 1, [0.0], "x", nodesets)
    ctx = _FailingOnce("ngspice x failed: ['Error: The operating point could not be simulated successfully.']")
    with pytest.raises(BenchError, match="operating point"):
        detector.run_detector_deck(ctx, "full", 1, [0.0], "x", [])
