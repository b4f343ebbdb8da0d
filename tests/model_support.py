"""Helpers for the tests: an ngspice ascii raw file writer, a stated parameter set for the model tests, and
signoff's environment for a command bench's Context."""

import numpy as np

from beryl.model.params import (CornerParams, DetectorParams, LoopParams, NoiseParams, PathParams, PulseParams,
                                TermParams, VcoParams)


def write_raw(path, plotname, vectors, title="test"):
    """An ngspice ascii raw file with one real plot; vectors: {name: 1-D array}, the first the scale."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    kind = {"time": "time", "frequency": "frequency"}
    lines = [f"Title: {title}", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{kind.get(n, 'voltage')}" for i, n in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(data):
        lines.append(f" {k}\t{row[0]:.12e}")
        lines += [f"\t{x:.12e}" for x in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def detector(kpd=0.7, lock=0.01, centre=0.0625):
    ph = [-0.5 + 0.125 * k - centre for k in range(11)]
    y = [(kpd * (p - lock)) for p in ph]
    return DetectorParams(kpd=kpd, lock_ui=lock, eye_ui=[-0.4375, 0.4375], icp_code=1, phase_ui=ph, i_icp=y,
                          eye_centre_ui=centre)


def pulse(h0=0.3, post=0.06, pre=-0.03, v_low=-0.165, ui=100e-12, dt=1e-12):
    """A smooth pulse with cursors h0 at its peak, post one UI later and pre one UI earlier."""
    t = np.arange(-200, 2800) * dt
    peak = 700e-12
    width = 0.42 * ui
    g = lambda c: np.exp(-0.5 * ((t - c) / width) ** 2)
    # solve the three amplitudes so that the samples at peak - ui, peak, peak + ui are pre, h0, post
    cs = [peak - ui, peak, peak + ui]
    m = np.array([[np.exp(-0.5 * ((a - c) / width) ** 2) for c in cs] for a in cs])
    amp = np.linalg.solve(m, [pre, h0, post])
    v = sum(a * g(c) for a, c in zip(amp, cs))
    return PulseParams(ui_s=ui, dt_s=dt, t_first_s=-200e-12, v=v.tolist(), v_low=v_low, trim_code=15)


PATH_F = np.logspace(1, 9, 161)       # beryl.charac.tuning's AC: 10 Hz to 1 GHz, 20 points a decade


def ideal_paths(tau, fine_pole_hz=None, f=PATH_F):
    """PathParams sampled from ideal paths: Hf = 1 (or one pole at fine_pole_hz), Hc = 1 / (1 + s tau), each
    normalised to 1 at its first frequency as beryl.charac.tuning writes them."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    hf = np.ones_like(s) if fine_pole_hz is None else 1 / (1 + s / (2 * np.pi * fine_pole_hz))
    hc = 1 / (1 + s * tau)
    hf, hc = hf / hf[0], hc / hc[0]
    return PathParams(f_hz=list(map(float, f)), fine=[[z.real, z.imag] for z in hf], coarse=[[z.real, z.imag] for z in hc])


def corner(pulse_params=None, noise=True, fine_pole_hz=200e6):
    f = np.logspace(3, 9, 61)
    return CornerParams(
        corner="tt", vdd=1.2, vcc=2.5, temp=27.0,
        term=TermParams(r_ext=397.0, r_rep=[460.0 - 3.7 * c for c in range(32)], rdiff=[116.0 - 0.97 * c for c in range(32)]),
        vco=VcoParams(codes=[0, 240, 248, 511], f0=[3.6e9, 4.99e9, 5.036e9, 6.5e9], kvco_fine=310e6, kvco_coarse=1580e6,
                      centre_code=240, vlp_lock=0.011, fmin=4.45e9, fmax=5.57e9),
        loop=LoopParams(icp_up=[26e-6, 52e-6, 75e-6, 97e-6], icp_dn=[17e-6, 33e-6, 49e-6, 64e-6], r=3307.0,
                        c_ripple=0.56e-12, tau=1.06e-6, m=5.09, full=detector(), half=detector(0.58, 0.05),
                        i_idle=[0.15e-6, 0.53e-6, 1.2e-6, 2.2e-6], paths=ideal_paths(1.06e-6, fine_pole_hz)),
        pulse=pulse_params or pulse(),
        noise=noise_params(f) if noise else None)


def noise_params(f, pins=None, tails=None, sigma_t=50e-15, f0=5e9, upper=1e3, lower=1e3):
    """A stated NoiseParams on the frequencies f: the pins' and tails' spectra (default a white level with a
    1/f corner), each split into two shares of 3/4 and 1/4; near 2 f0 (10 GHz -+ 1 GHz, 81 points) the
    conversion-weighted spectra upper and lower (numbers: white; or arrays on those points), each split into
    shares of 0.6 and 0.4, so that the folded part is upper + lower at every offset for white ones."""
    f = np.asarray(f, dtype=float)
    pins = 1e4 * (1 + 1e5 / f) if pins is None else np.asarray(pins, dtype=float)
    tails = 3e3 * (1 + 1e6 / f) if tails is None else np.asarray(tails, dtype=float)
    f2 = np.linspace(9e9, 11e9, 81)
    up = np.broadcast_to(np.asarray(upper, dtype=float), f2.shape)
    lo = np.broadcast_to(np.asarray(lower, dtype=float), f2.shape)
    return NoiseParams(f_hz=f.tolist(), s_f_pins=pins.tolist(), s_f_tails=tails.tolist(),
                       pin_blocks={"tune": (0.75 * pins).tolist(), "centre_dac": (0.25 * pins).tolist()},
                       tail_groups={"references": (0.75 * tails).tolist(), "cascodes": (0.25 * tails).tolist()},
                       k_tails_hz_a={"tia": 1e12, "tla": -2e12}, sigma_t_out_s=sigma_t, f_ring_hz=f0,
                       two_f0_hz=1e10, f2_hz=f2.tolist(), s_w2_upper=up.tolist(), s_w2_lower=lo.tolist(),
                       w2_groups_upper={"cascodes": (0.6 * up).tolist(), "tail mirrors": (0.4 * up).tolist()},
                       w2_groups_lower={"cascodes": (0.6 * lo).tolist(), "tail mirrors": (0.4 * lo).tolist()},
                       k2_tails_hz_a={"upper": {"tia": [2e11, -8e11], "tla": [3e11, 4e11]},
                                      "lower": {"tia": [2e11, -9e11], "tla": [3e11, 5e11]}},
                       ring_periods=100)


def signoff_env(monkeypatch, tmp_path, netlist_text, corner="tt"):
    """The environment signoff gives a command bench: a header, this cells netlist, the run folder and the
    corner, all in tmp_path."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for key, value in dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=tmp_path,
                           SIGNOFF_CORNER=corner).items():
        monkeypatch.setenv(key, str(value))
