"""Wake from idle to clean data: the loop's re-acquisition from the held codes (a time-domain estimate).

What idle is, as the lane's circuit holds it (circuits/lane.spice, its idle state; the logic's IDLE
state, rtl/beryl_seq.sv): every code is kept in the logic's registers (trim, centring, pump) and stays
on the lane's pins; the pump is off (en = 0), so vctl sits at vref through the lpf's resistor; the rail
switches (railsw) take the supply from the CTLE, the detector, both CML demultiplexers, the CML-to-CMOS
converters, the lane's CML dividers (xd25, xd125, which the logic also holds in reset) and ckhalf, and div40's own
switch (refoff; rstref holds it in reset) is open, as it is from every handover on, while bias, term, tune,
centre_dac, the VCO and its clock buffers stay on. Wake needs nothing of div40 and the PFD: the wake
detector and lock detect count the lane's own word clock (rtl/beryl_lanectl.sv), so the reference loop stays
off through it. So the VCO free-runs at f_code(centre)
plus what the coarse node still holds and needs no restart at wake; the coarse state vlp (in volts of vctl;
tune's coarse node, its output mirror's filtered gate, is its image) relaxes toward vref with tune's time
constant tau, vlp - vref = v_lock exp(-t_idle / tau), which is the one piece
of the loop's state that idle does not keep (the lane has no switch that would hold it). What wake
redoes before the loop runs and this model does not count: the switched rails' return (within twice the
switch's drop of vcc 3 to 6 ns after idle falls, the railsw block bench at fast and slow) and the
dividers' start after the logic drops rstdiv (about 0.9 ns, div2's bench), both far under the wake row's
2 us and inside the logic's WAKE_SETTLE wait. At wake the pump is enabled (its en step, about 20 mV on
vctl for 10 ns in benches/cp.sp, is left out) with the clock at any phase against the data.

The loop then runs nonlinear, on the detector bench's own characteristic (mean pump current in Icp
against phase, periodic in 1 UI) and the loop node taken as quasi-static (the ripple pole, near 1 ns,
is left out):

    i      = Icp y(e)                                   y: the bench's i_icp against phase_ui, periodic
    v      = R i                                        (vctl - vref)
    dvf/dt = wf (v - vf)                                vf: the fine path's output, in volts of vctl
    f_vco  = f_free + Kf vf + M Kf vc                   vc = vlp - vref, the coarse state
    de/dt  = n (f_d - f_vco)                            e: clock lateness, UI; n UI per VCO period
    dvc/dt = (v - vc) / tau

with the tuning paths as beryl.model.loop.reduced takes them: the fine path as one pole wf at its measured
-3 dB frequency (beryl.model.paths), quasi-static (vf = v) where 1 / wf is under FINE_QS_S, two steps, as the
ripple pole is; the coarse path as tau. The fine state starts at 0 (the pump off through idle). All this is
integrated by fourth-order Runge-Kutta with a fixed step, every start phase on a grid and both signs of
the data's frequency offset at once. The wake time is the last time any run's sampling phase (e, taken
modulo 1 UI) is outside the window where the timing margin would meet its row, [E_L + Q rj + m_row,
E_R - Q rj - m_row]; a run still outside at the horizon has no wake time (inf).
"""

import math

import numpy as np

from . import loop, paths

MARGIN_ROW_UI = 0.2
HORIZON_S = 20e-6
STEP_S = 1e-9
START_PHASES = 24
FINE_QS_S = 2 * STEP_S


class WakeError(ValueError):
    pass


def characteristic(det):
    """(phases, y) of one period of the detector's characteristic, for np.interp(..., period=1)."""
    ph = np.asarray(det.phase_ui, dtype=float)
    y = np.asarray(det.i_icp, dtype=float)
    if ph.size < 6:
        raise WakeError("the detector's parameters hold no characteristic to run the loop on")
    keep = ph < ph[0] + 1.0 - 1e-9
    if ph[keep][-1] - ph[0] < 0.75:
        raise WakeError("the detector's characteristic spans less than a UI")
    return ph[keep], y[keep]


def simulate(params, mode, code, df, e0, vc0, horizon=HORIZON_S, step=STEP_S, record=1):
    """Runs of the loop from start phases e0 (UI) and coarse voltages vc0 (V), with VCO offsets df (Hz,
    the data's VCO frequency less f_free): arrays broadcast together. Returns (t, e, vc) with every
    `record`-th step kept (e unwrapped)."""
    lp = params.loop
    det = getattr(lp, mode)
    ph, y = characteristic(det)
    icp, r, tau, kf, m = lp.icp_up[code], lp.r, lp.tau, params.vco.kvco_fine, lp.m
    try:
        wf = 2 * math.pi * paths.Tuning(params).fine_pole_hz
    except paths.PathError as error:
        raise WakeError(str(error)) from None
    quasi = 1 / wf < FINE_QS_S
    n = loop.UI_PER_VCO_PERIOD[mode]
    e0, vc0, df = np.broadcast_arrays(np.atleast_1d(np.asarray(e0, float)), np.atleast_1d(np.asarray(vc0, float)),
                                      np.atleast_1d(np.asarray(df, float)))
    e, vc = e0.copy(), vc0.copy()
    vf = np.zeros_like(e)

    def deriv(e, vc, vf):
        v = r * icp * np.interp(e, ph, y, period=1.0)
        fine = v if quasi else vf
        return n * (df - kf * fine - m * kf * vc), (v - vc) / tau, (np.zeros_like(v) if quasi else wf * (v - vf))

    steps = int(math.ceil(horizon / step))
    keep_t, keep_e, keep_v = [0.0], [e.copy()], [vc.copy()]
    for k in range(1, steps + 1):
        a1, b1, c1 = deriv(e, vc, vf)
        a2, b2, c2 = deriv(e + 0.5 * step * a1, vc + 0.5 * step * b1, vf + 0.5 * step * c1)
        a3, b3, c3 = deriv(e + 0.5 * step * a2, vc + 0.5 * step * b2, vf + 0.5 * step * c2)
        a4, b4, c4 = deriv(e + step * a3, vc + step * b3, vf + step * c3)
        e = e + step / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
        vc = vc + step / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
        vf = vf + step / 6 * (c1 + 2 * c2 + 2 * c3 + c4)
        if k % record == 0 or k == steps:
            keep_t.append(k * step)
            keep_e.append(e.copy())
            keep_v.append(vc.copy())
    return np.array(keep_t), np.array(keep_e), np.array(keep_v)


def wrap(e):
    return (np.asarray(e) + 0.5) % 1.0 - 0.5


def wake_time(t, e, lo, hi):
    """The last time any run is outside [lo, hi] (e modulo 1 UI), inf if one is outside at the end."""
    if not lo < hi:
        return math.inf
    w = wrap(e)
    out = (w < lo) | (w > hi)
    if out[-1].any():
        return math.inf
    rows = np.nonzero(out.any(axis=1))[0]
    return 0.0 if rows.size == 0 else float(t[min(rows[-1] + 1, t.size - 1)])


RELOCK_UI = 0.05


def relock_time(t, e, tol=RELOCK_UI):
    """The last time any run's phase (modulo 1 UI) is further than tol from where it ends: the loop's own
    re-acquisition, whatever the margin window; inf if a run still moves by more than tol near the end."""
    w = wrap(e)
    end = w[-1]
    dist = np.abs(wrap(w - end))
    out = dist > tol
    rows = np.nonzero(out.any(axis=1))[0]
    if rows.size and rows[-1] >= 0.95 * (t.size - 1):
        return math.inf
    return 0.0 if rows.size == 0 else float(t[min(rows[-1] + 1, t.size - 1)])


def wake(params, mode, code, window, ppm=300.0, t_idle=math.inf, phases=START_PHASES, horizon=HORIZON_S,
         step=STEP_S):
    """{'wake_s', 'relock_s', 'runs', 'df', 'vc0', 'worst'}: the wake time over every start phase and both
    signs of the offset, after t_idle of idle (inf: the coarse node has relaxed to vref), and the time the
    loop takes to come within RELOCK_UI of its settled phase (whatever the window)."""
    lo, hi = window
    offs = loop.offsets(params, ppm)
    dfs = np.array([offs[+1], offs[-1]])
    v_lock = np.array([loop.vctl_at(params, d) for d in dfs])
    vc0 = v_lock * (0.0 if math.isinf(t_idle) else math.exp(-t_idle / params.loop.tau))
    e0 = -0.5 + (np.arange(phases) + 0.5) / phases
    E0, DF = np.meshgrid(e0, dfs)
    VC0 = np.meshgrid(e0, vc0)[1]
    t, e, _ = simulate(params, mode, code, DF.ravel(), E0.ravel(), VC0.ravel(), horizon=horizon, step=step, record=4)
    wt = wake_time(t, e, lo, hi)
    per_run = [wake_time(t, e[:, [i]], lo, hi) for i in range(e.shape[1])]
    worst = int(np.argmax(per_run))
    return {"wake_s": wt, "relock_s": relock_time(t, e), "runs": e.shape[1], "df": dfs.tolist(), "vc0": vc0.tolist(),
            "worst": {"e0": float(E0.ravel()[worst]), "df": float(DF.ravel()[worst]), "wake_s": per_run[worst]},
            "settled_ui": float(wrap(e[-1]).mean())}
