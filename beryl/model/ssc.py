"""Spread-spectrum clocking, analysed on the link model: the transmitter down-spread by a triangle of
SSC_PPM at SSC_HZ (Lee, "An Estimation Approach to Clock and Data Recovery", Section 6.1: the SATA profile,
5000 ppm at 30 to 33 kHz), on top of the +-300 ppm offset, at full rate.

    got = ssc(params, h, eye, rj)     # dict: the phase error's swing, the margin left, what tracking needs

The data's frequency is f_d(t) = f_nom (1 + s 300e-6 + d(t)), d(t) a triangle from 0 down to -SSC_PPM and
back in each period 1 / SSC_HZ. Its phase in UI, theta(t) = f_nom integral (s 300e-6 + d) dt, drives the
loop; the clock's error against the data is E(s) theta with E = 1 - H = 1 / (1 + G) (beryl.model.loop). The
loop is type 1 with its DC gain raised M + 1 times by the coarse path, so a constant frequency offset leaves
a constant phase error (beryl.model.loop.static_error_ui) and the triangle's slow ramps leave, to first
order, the same error at each instant's offset: e(t) ~ df(t) / (Kf (M + 1) R Icp Kpd), the coarse path's
pole (1 / (2 pi tau)) and zero ((M + 1) / (2 pi tau)) above 33 kHz adding a lag (Lee, Section 6.2: a loop
that can't predict a frequency ramp pays in phase error). The error here is the time response of E to
theta over PERIODS periods (control.forced_response), its last period read; H is the loop as its time-stepped
uses take it (beryl.model.loop.reduced: the fine path as one pole at its measured -3 dB frequency, the coarse
path as tau), whose |1 - H| at 33 kHz is within 1 % of the measured loop's (the model bench's parameter sets
at the three corners, 2026-12-25).

The centring code is static (the logic sets it at the training's CENTRE state and holds it): the margin
under SSC is the timing margin of beryl.model.evaluate with the sampling phase swept over the lock point
plus the error's whole swing, at the worse offset sign.

What a frequency-tracking path would need: the logic stepping the centring code so that the VCO's
free-running frequency follows the data's mean, read from the loop's own state (the coarse node's, or the
pump's mean UP-minus-DN: Lee, Section 6.3.2, the frequency estimate against its mean; Section 6.3.3, its
derivative's sign). Given here: the DAC's frequency step at the centring code (f_code's slope), the codes
the spread spans, the step rate, the codes' range, and the error left by a code's step.
"""

import math

import numpy as np
import control

from . import budget, loop
from .params import CENTRE_CODES

SSC_PPM = 5000.0
SSC_HZ = 33e3
PPM = 300.0
PERIODS = 3
POINTS_PER_PERIOD = 4000
F_NOM = 10e9          # data rate at full rate (UI per second)
F_VCO = 5e9


class SscError(ValueError):
    pass


def triangle(t, ppm=SSC_PPM, hz=SSC_HZ):
    """The down-spread d(t): 0 at t = 0, -ppm 1e-6 at half a period, 0 again at a period."""
    x = (np.asarray(t, dtype=float) * hz) % 1.0
    return -ppm * 1e-6 * (1 - np.abs(1 - 2 * x))


def error_ui(h, sign, ppm=SSC_PPM, hz=SSC_HZ, periods=PERIODS, points=POINTS_PER_PERIOD, static=0.0):
    """(t, e(t)) over the last period: the loop's phase error (UI, positive = the clock late) with the data at
    sign 300 ppm and down-spread, less the error a steady sign 300 ppm alone leaves (so e(t) is the spread's
    own part; static adds the steady part back)."""
    if not (hz > 0 and ppm >= 0):
        raise SscError("the spread needs a positive modulation frequency and an amplitude of at least 0 ppm")
    t = np.linspace(0, periods / hz, periods * points + 1)
    d = triangle(t, ppm, hz)
    dt = t[1] - t[0]
    theta = F_NOM * np.concatenate([[0.0], np.cumsum(0.5 * (d[1:] + d[:-1]) * dt)])   # UI
    e_tf = 1 - h
    _, y = control.forced_response(e_tf, t, theta)
    last = t >= (periods - 1) / hz
    # e = theta_in - theta_clock: data slower than the clock (d < 0) falls behind it, so the clock is early (e < 0),
    # the sign of loop.static_error_ui
    return t[last] - t[last][0], np.asarray(y)[last] + static


def ssc(params, h, mode_code, eye, rj, lock_ui, ppm=SSC_PPM, hz=SSC_HZ):
    """The analysis (module docstring) at full rate: h the loop's jitter transfer at pump code mode_code,
    eye = (E_L, E_R) UI, rj the random jitter (UI rms), lock_ui the detector's lock point. Returns dict."""
    offs = loop.offsets(params, PPM)
    e_l, e_r = eye
    out = {"ppm": ppm, "hz": hz, "sides": {}}
    for s, df in offs.items():
        e_s = loop.static_error_ui(params, "full", mode_code, df)
        t, e = error_ui(h, s, ppm, hz, static=e_s)
        q = (loop.static_error_ui(params, "full", mode_code, df - F_VCO * ppm * 1e-6) - e_s)   # quasi-static
        lo, hi = float(e.min()), float(e.max())
        margin = min(budget.margin_ui(lock_ui + lo, e_l, e_r, rj), budget.margin_ui(lock_ui + hi, e_l, e_r, rj))
        out["sides"][s] = {"t": t, "e": e, "static": e_s, "min": lo, "max": hi, "quasi_static": q,
                           "margin": margin, "margin_no_ssc": budget.margin_ui(lock_ui + e_s, e_l, e_r, rj)}
    worst = min(out["sides"], key=lambda k: out["sides"][k]["margin"])
    out["worst"] = worst
    out["margin"] = out["sides"][worst]["margin"]
    # a frequency-tracking path: the centring DAC's frequency step at the code the training chose
    vco = params.vco
    c = vco.centre_code
    neighbours = [k for k in (c - 1, c + 1) if 0 <= k < CENTRE_CODES]
    steps = [abs(vco.f_code(k) - vco.f_code(c)) for k in neighbours]
    lsb = float(np.mean(steps)) if steps else float("nan")
    span_hz = F_VCO * ppm * 1e-6
    n_codes = span_hz / lsb
    lp = params.loop
    det = lp.full
    gain = vco.kvco_fine * (lp.m + 1) * lp.r * lp.icp_up[mode_code] * det.kpd
    out["tracking"] = {"lsb_hz": lsb, "codes": n_codes, "steps_per_s": 2 * n_codes * hz,
                       "step_every_us": 1e6 / (2 * n_codes * hz), "code_range": (c - n_codes, c),
                       "in_range": c - n_codes >= 0, "step_error_ui": lsb / gain,
                       "vctl_span_mv": span_hz / (vco.kvco_fine * (lp.m + 1)) * 1e3}
    return out

