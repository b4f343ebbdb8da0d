"""The lane bench's own measurement pieces (beryl.lane.lanebench): the model's lock-point start, and the CTLE
eye of a transistor waveform against the model's eye on the same bits."""

import numpy as np
import pytest

from beryl.kit import BenchError
from beryl.lane import lanebench
from beryl.measure.prbs import prbs7
from beryl.model import pda
from model_support import corner

UI = 100e-12


def test_lock_start_is_the_dc_lock_point_with_its_sign():
    p = corner()                       # code 240: 4.99 GHz, code 248: 5.036 GHz; Kf 310, Kc 1580 MHz/V
    v, dv = lanebench.lock_start(p, 240, 0.6)
    assert dv == pytest.approx(10e6 / 1.89e9, rel=1e-9)          # 5.29 mV up: the VCO is slow there
    assert v == pytest.approx(0.6 + dv, rel=1e-12)
    v, dv = lanebench.lock_start(p, 248, 0.57)
    assert dv == pytest.approx(-36e6 / 1.89e9, rel=1e-9)         # fast there: down
    with pytest.raises(BenchError, match="beyond"):
        lanebench.lock_start(p, 0, 0.6)                          # 1.4 GHz off: 0.74 V, beyond 0.3 V


def waveform(pr, bits, tx_delay, t, scale=1.0):
    """v_low + sum_j b_j p(t - tx_delay - j UI): the differential CTLE output the pulse response gives."""
    tau = np.arange(pr.v.size) * pr.dt + pr.t_first
    v = np.full(t.size, pr.v_low)
    for j in np.nonzero(bits)[0]:
        v += np.interp(t - tx_delay - j * UI, tau, pr.v, left=0.0, right=0.0)
    return scale * v


def plot_of(v, t):
    return {"time": t, "v(xlane.xrx.ctp)": v / 2, "v(xlane.xrx.ctn)": -v / 2}


@pytest.fixture(scope="module")
def lane_like():
    p = corner()
    pr = pda.PulseResponse.from_params(p.pulse)
    bits = prbs7(260)
    t = np.arange(0, 25e-9, 1e-12)
    return p, pr, bits, t


def test_ctle_eye_measures_the_bits_in_its_window_and_agrees_with_the_model(lane_like):
    p, pr, bits, t = lane_like
    tx = 37e-12
    got, first, last = lanebench.ctle_eye(plot_of(waveform(pr, bits, tx, t), t), bits, tx, 8e-9)
    assert last - first == got["bits"] and first > 70 and last <= len(bits)
    pct, model = lanebench.eye_agreement(p, {"eye": got, "eye_bits": (first, last), "bits_sent": bits})
    assert model == pytest.approx(got["height"], rel=0.02)
    assert pct < 2.0


@pytest.mark.parametrize("scale, want", [(0.5, 100.0), (2.0, 50.0)])
def test_eye_agreement_sees_a_factor_of_two_either_way(lane_like, scale, want):
    p, pr, bits, t = lane_like
    got, first, last = lanebench.ctle_eye(plot_of(waveform(pr, bits, 0.0, t, scale), t), bits, 0.0, 8e-9)
    pct, _ = lanebench.eye_agreement(p, {"eye": got, "eye_bits": (first, last), "bits_sent": bits})
    assert pct == pytest.approx(want, rel=0.03)


def test_a_closed_transistor_eye_has_nothing_to_agree_with(lane_like):
    p, pr, bits, t = lane_like
    rng = np.random.default_rng(7)
    v = waveform(pr, bits, 0.0, t) * 0.02 + rng.normal(0.0, 0.05, t.size)
    got, first, last = lanebench.ctle_eye(plot_of(v, t), bits, 0.0, 8e-9)
    assert got["height"] < 0
    with pytest.raises(pda.PdaError, match="closed"):
        lanebench.eye_agreement(p, {"eye": got, "eye_bits": (first, last), "bits_sent": bits})


def test_a_waveform_too_short_for_an_eye_fails(lane_like):
    from beryl.measure.eye import EyeError
    p, pr, bits, t = lane_like
    short = t[t < 1e-9]
    with pytest.raises(EyeError):
        lanebench.ctle_eye(plot_of(waveform(pr, bits, 0.0, short), short), bits, 0.0, 0.5e-9)


def _chirped_ring(f0, df, tau, t_stop, dt=1e-12):
    """ip - in of a ring whose frequency settles from f0 to f0 + df with time constant tau."""
    t = np.arange(0.0, t_stop, dt)
    phase = 2 * np.pi * (f0 * t + df * (t - tau * (1 - np.exp(-t / tau))))
    v = 0.2 * np.sin(phase)
    return {"time": t, "v(ip)": v, "v(in)": -v}


def _window_mean(f0, df, tau, a, b):
    """The mean frequency of _chirped_ring over [a, b]: the phase's rise over the window."""
    cyc = lambda t: f0 * t + df * (t - tau * (1 - np.exp(-t / tau)))
    return (cyc(b) - cyc(a)) / (b - a)


@pytest.mark.parametrize("df", [+12e6, -6e6])
def test_thermal_drift_is_the_compared_window_less_the_open_loop_reading(df):
    plot = _chirped_ring(5.0e9, df, 5e-9, 39.5e-9)
    got = lanebench.thermal_drift(plot, (1e-9, 3e-9), (10e-9, 39.5e-9))
    want = _window_mean(5.0e9, df, 5e-9, 10e-9, 39.5e-9) - _window_mean(5.0e9, df, 5e-9, 1e-9, 3e-9)
    # whole periods only, so within about one period's worth of the windows' ends
    assert got["df"] == pytest.approx(want, abs=0.4e6)
    assert np.sign(got["df"]) == np.sign(df) and abs(got["df"]) > 0.5 * abs(df)   # its sign and size show
    assert got["f_window"] - got["f_early"] == pytest.approx(got["df"])


def test_thermal_drift_refuses_a_short_or_stopped_run_and_a_huge_drift():
    plot = _chirped_ring(5.0e9, 10e6, 5e-9, 11e-9)     # five periods in the compared window
    with pytest.raises(BenchError, match="periods between 10 and 39.5 ns"):
        lanebench.thermal_drift(plot, (1e-9, 3e-9), (10e-9, 39.5e-9))
    flat = {"time": np.linspace(0, 40e-9, 4001), "v(ip)": np.full(4001, 0.1), "v(in)": np.zeros(4001)}
    with pytest.raises(BenchError, match="periods"):
        lanebench.thermal_drift(flat, (1e-9, 3e-9), (10e-9, 39.5e-9))
    with pytest.raises(BenchError, match="drift run"):
        lanebench.thermal_drift({"time": flat["time"], "v(ip)": flat["v(ip)"]}, (1e-9, 3e-9), (10e-9, 39.5e-9))
    with pytest.raises(BenchError, match="beyond"):
        lanebench.thermal_drift(_chirped_ring(5.0e9, 80e6, 5e-9, 39.5e-9), (1e-9, 3e-9), (10e-9, 39.5e-9))


def test_the_lanes_sampling_phase_on_the_detector_benchs_axis():
    from beryl.lane import lanebench
    # data 0.39 UI after the clock's crossing: the clock's next crossing 0.61 UI after the data's, 0.11 past the centre
    assert lanebench.sampling_phase(0.39) == pytest.approx(0.11)
    assert lanebench.sampling_phase(0.61) == pytest.approx(-0.11)        # the other side: the sign shows
    assert lanebench.sampling_phase(0.0) == pytest.approx(-0.5)          # wrapped into [-0.5, 0.5)
    assert lanebench.sampling_phase(0.999) == pytest.approx(-0.499)
    for bad in (-0.01, 1.0, float("nan")):
        with pytest.raises(BenchError):
            lanebench.sampling_phase(bad)
    assert lanebench.phase_difference(0.11, 0.05) == pytest.approx(0.06)
    assert lanebench.phase_difference(0.05, 0.11) == pytest.approx(-0.06)
    assert lanebench.phase_difference(0.45, -0.45) == pytest.approx(-0.1)   # across the wrap


def test_the_models_sampling_phase_is_the_lock_point_on_the_bench_axis():
    from types import SimpleNamespace
    from beryl.lane import lanebench
    params = SimpleNamespace(loop=SimpleNamespace(full=SimpleNamespace(eye_centre_ui=0.0625, lock_ui=0.009)))
    assert lanebench.model_sampling_phase(params) == pytest.approx(0.0715)
    params = SimpleNamespace(loop=SimpleNamespace(full=SimpleNamespace(eye_centre_ui=0.0625, lock_ui=-0.02)))
    assert lanebench.model_sampling_phase(params) == pytest.approx(0.0425)


class StepCtx:
    """A context whose ngspice runs stop with 'timestep too small' whenever the deck's step (its text) is
    not one of `works` (None: every run fails with the given message)."""

    def __init__(self, works, message="doAnalyses: TRAN:  Timestep too small; time = 2.8e-09, timestep = 3.75e-24"):
        self.works, self.message, self.runs = works, message, []

    def run(self, name, text, minutes=30):
        step = float(text)
        self.runs.append((name, step, minutes))
        if self.works is None or step not in self.works:
            raise BenchError(f"ngspice {name} failed (exit 1): [{self.message!r}]")
        return ""


def test_a_run_that_stops_on_its_step_goes_to_the_next_and_the_context_keeps_the_one_that_ran():
    from beryl.lane import lanedeck
    assert lanedeck.STEPS_PS == (3, 2.5, 2)
    ctx = StepCtx(works={2.5, 2})
    assert lanedeck.run_stepped(ctx, "lane_open1", str, minutes=20) == 2.5
    assert ctx.runs == [("lane_open1", 3, 20), ("lane_open1", 2.5, 24)]
    assert ctx.lane_step_ps == 2.5
    assert ctx.lane_step_notes == ["lane_open1: ngspice stopped with 'timestep too small' at 2.80 ns of the deck "
                                   "with steps of up to 3 ps; run again with up to 2.5 ps"]
    assert lanedeck.run_stepped(ctx, "lane_open2", str, minutes=20) == 2.5       # starts from the kept step
    assert ctx.runs[-1] == ("lane_open2", 2.5, 24) and len(ctx.runs) == 3
    ctx.works = {2}                                                             # the closed loop: 2.5 stops
    assert lanedeck.run_stepped(ctx, "lane", str, minutes=55) == 2
    assert [r[1] for r in ctx.runs[3:]] == [2.5, 3, 2] and ctx.lane_step_ps == 2
    assert len(ctx.lane_step_notes) == 3


def test_a_run_that_works_at_its_step_is_run_once_and_leaves_no_note():
    from beryl.lane import lanedeck
    ctx = StepCtx(works={3})
    assert lanedeck.run_stepped(ctx, "lane", str, minutes=55) == 3
    assert ctx.runs == [("lane", 3, 55)] and ctx.lane_step_notes == []


def test_another_failure_or_the_last_step_s_is_raised():
    from beryl.lane import lanedeck
    ctx = StepCtx(works=None, message="Error: singular matrix")
    with pytest.raises(BenchError, match="singular"):
        lanedeck.run_stepped(ctx, "lane", str, minutes=55)
    assert len(ctx.runs) == 1
    ctx = StepCtx(works=set())                                                 # every step stops
    with pytest.raises(BenchError, match="(?i)timestep too small"):
        lanedeck.run_stepped(ctx, "lane", str, minutes=55)
    assert [r[1] for r in ctx.runs] == [3, 2.5, 2]
    ctx = StepCtx(works=set())                                                 # a deck asked at 2 ps: no other
    with pytest.raises(BenchError):
        lanedeck.run_stepped(ctx, "lane", str, minutes=55, max_step_ps=2)
    assert [r[1] for r in ctx.runs] == [2]
