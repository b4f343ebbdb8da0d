"""Random jitter at the sampler and the timing margin at a bit-error ratio of 1e-12 (an estimate).

VCO noise. The VCO's frequency deviation has the one-sided PSD (Hz^2/Hz)

    S_f(f) = S_f,pins(f) + S_f,tails(f) + 2 f0^3 sigma_T,out^2,   S_f,tails(f) = S_f,qs(f) + S_f,2f0(f)

uncorrelated parts measured by beryl.charac.vconoise: S_f,pins from the .noise bench of the currents into the
VCO's pins (tune, centre_dac, bias, the idle pump and the lpf's resistor on vctl); the ring's four tail
currents (its references, tail mirrors, pin mirrors and cascodes) from the .noise bench of the VCO, in
two parts: S_f,qs, their noise at f weighted by each tail's measured frequency gain (quasi-static FM),
and S_f,2f0, their noise near 2 f0, which the ring's switching turns into frequency deviation at the
offset from 2 f0 (each stage's tails set its delay at each of its two transitions a period):

    S_f,2f0(f) = S_w2,upper(2 f0 + f) + S_w2,lower(2 f0 - f)

S_w2 = |sum_t K2_t i_t|^2 the tails' current noise weighted by each tail's complex conversion gain K2_t,
measured for a tone above 2 f0 (upper) and one below (lower), the two sidebands folding onto f. This
takes the two sidebands' noise as independent (stationary noise: its components at 2 f0 + f and 2 f0 - f
are uncorrelated), each K2_t as flat over the span (measured at one offset, beryl.charac.vconoise.K2_DF), the
tails' noise from their .noise at the DC operating point (the ring's switching makes it cyclostationary:
left out), and leaves out the conversion near f0 (a tenth of the gain, beryl.charac.vconoise) and near 4 f0 and
above. 2 f0^3 sigma_T,out^2 is the white noise at the ring's output nodes and its pairs' bases (load
thermal, collector shot, base resistance and base shot noise: beryl.charac.vconoise's part 3) as white FM (a period jitter
sigma_T accumulates as a random walk of variance sigma_T^2 f0 t, whose phase PSD is S_phi = 2 f0^3
sigma_T^2 / f^2; so sigma_T^2 = S_f / (2 f0^3) for a white S_f). Its phase, VCO rad: S_phi = S_f / f^2,
and the free-running phase noise is

    L(f) = S_phi(f) / 2 = S_f(f) / (2 f^2)                    (dBc/Hz as 10 log10)

The parts' spectra are interpolated log-log between the bench's frequencies (1 kHz to 1 GHz, 10 a
decade), S_w2 linearly between its frequencies near 2 f0 (2 f0 -+ 1 GHz, 25 MHz apart); each part's
shares (the pins' blocks, the tails' device groups) are split the same way.

A noise entering at the VCO reaches the sampling phase error through 1 / (1 + G) = 1 - H (Lee, Chapter 2,
Section 2.1.4, eq. 2.12: a band-pass from the VCO's input, a high-pass from its phase), so

    sigma_vco^2 = int S_phi(f) |1 - H(j 2 pi f)|^2 df          (VCO rad^2; in UI: x (n / 2 pi)^2)

over the bench's span (1 kHz to 1 GHz), plus the tail above it (S_f(f_max) / f_max, |1 - H| = 1 there).

Transmitter jitter: white, TX_RJ_S rms (a stated value, not a measurement: 1 ps, a typical 10 Gb/s
transmitter's random jitter), spread evenly up to half the baud rate, reaching the sampler through
1 - H as well (the sampling phase error is the data's phase less the recovered clock's).

    rj = sqrt(sigma_vco^2 + sigma_tx^2)                        (UI rms)

Left out: vertical noise (the CTLE's and the samplers' input noise), the pump's ripple on vctl, the
detector's pattern-dependent jitter (beyond what its bench's PRBS7 mean holds), supply noise.

Timing margin (Lee, Chapter 4, Section 4.3 uses jitter tolerance as the timing-margin metric; here the
dual-Dirac form): the eye's edges E_L, E_R (UI) from the peak-distortion eye at the sampler's input, on
the axis of the recovered sampling phase; the sampling phase phi = lock_ui + e_static (the detector
bench's lock point from its eye centre, plus the static phase error of the frequency offset, for each
sign of the offset). With Q(1e-12) = 7.03,

    margin = min(phi - (E_L + Q rj), (E_R - Q rj) - phi)     (UI), the worse sign of the offset
    BER(phi) = Qf((phi - E_L) / rj) + Qf((E_R - phi) / rj),  Qf(x) = erfc(x / sqrt 2) / 2     (bathtub)

The axis: the detector locks against the data's transitions, so its lock point is taken from the mean
threshold crossing of the data plus half a UI (with the bench's clean data that is the bit centre); the
samplers' own set-up and hold are in the bench's eye centre, from which lock_ui is measured. So on the
peak-distortion eye the recovered phase 0 is the mean crossing of the PRBS7 waveform plus half a UI.
"""

import math

import numpy as np
from scipy.special import erfc

from . import loop, pda

Q_1E12 = 7.03
TX_RJ_S = 1e-12
H_MIN_V = 0.02          # differential the sampler is given at the threshold: a stated allowance, not measured
BAUD = {"full": 10e9, "half": 5e9}


class BudgetError(ValueError):
    pass


def qf(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def _loglog(fb, sb, f):
    sb = np.maximum(np.asarray(sb, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(np.asarray(fb, dtype=float)), np.log(sb)))


def _noise(noise):
    if noise is None:
        raise BudgetError("the parameter set has no VCO noise")
    return noise


def white_fm(sigma_t, f0):
    """S_f of the white FM whose period jitter is sigma_t at f0: 2 f0^3 sigma_t^2, Hz^2/Hz."""
    return 2 * f0 ** 3 * sigma_t ** 2


def period_jitter(s_white, f0):
    """The rms period jitter of a white S_f (Hz^2/Hz) at f0: sqrt(S_f / (2 f0^3)), s."""
    if not (s_white >= 0 and f0 > 0):
        raise BudgetError(f"a period jitter needs S_f >= 0 and f0 > 0, not {s_white!r}, {f0!r}")
    return math.sqrt(s_white / (2 * f0 ** 3))


PARTS = ("pins", "tails_qs", "tails_2f0", "outputs")


def fold(noise, f, upper=None, lower=None):
    """S_w2,upper(2 f0 + f) + S_w2,lower(2 f0 - f), Hz^2/Hz (module docstring): the noise's own S_w2, or the
    shares given (on noise.f2_hz). An offset outside 0 .. the reach of noise.f2_hz raises BudgetError."""
    noise = _noise(noise)
    f = np.asarray(f, dtype=float)
    f2 = np.asarray(noise.f2_hz, dtype=float)
    two = noise.two_f0_hz
    tol = 1e-9 * two
    if f.size and (np.min(f) < 0 or np.max(two + f) > f2[-1] + tol or np.min(two - f) < f2[0] - tol):
        raise BudgetError(f"offsets up to {np.max(f):.6g} Hz fold outside the spectrum near 2 f0 "
                          f"({f2[0]:.6g} to {f2[-1]:.6g} Hz)")
    up = noise.s_w2_upper if upper is None else upper
    lo = noise.s_w2_lower if lower is None else lower
    return (np.interp(np.minimum(two + f, f2[-1]), f2, np.asarray(up, dtype=float))
            + np.interp(np.maximum(two - f, f2[0]), f2, np.asarray(lo, dtype=float)))


def parts(noise, f):
    """{'pins', 'tails_qs', 'tails_2f0', 'outputs'}: each part's S_f(f), Hz^2/Hz (module docstring)."""
    noise = _noise(noise)
    f = np.asarray(f, dtype=float)
    return {"pins": _loglog(noise.f_hz, noise.s_f_pins, f), "tails_qs": _loglog(noise.f_hz, noise.s_f_tails, f),
            "tails_2f0": fold(noise, f), "outputs": np.full_like(f, white_fm(noise.sigma_t_out_s, noise.f_ring_hz))}


def s_f(noise, f):
    """S_f(f), Hz^2/Hz: the parts' sum."""
    return sum(parts(noise, f).values())


def _grid(noise, h, points):
    f = np.logspace(math.log10(noise.f_hz[0]), math.log10(noise.f_hz[-1]), points)
    w = np.abs(1 - np.asarray(h(2j * np.pi * f), dtype=complex)) ** 2
    return f, w


def _ui(f, w, sf, mode):
    """sqrt(int S_f / f^2 |1 - H|^2 df + S_f(f_max) / f_max) in UI of the mode (module docstring)."""
    var = np.trapezoid(sf / f ** 2 * w, f) + sf[-1] / f[-1]
    return math.sqrt(var) * loop.UI_PER_VCO_PERIOD[mode] / (2 * math.pi)


def vco_jitter_ui(noise, h, mode, points=2000):
    """sigma_vco in UI of the mode (module docstring): each of PARTS, and 'tails' (tails_qs and tails_2f0),
    'ring' (the ring's own: tails and output nodes) and 'total'. The parts add in power."""
    noise = _noise(noise)
    f, w = _grid(noise, h, points)
    got = parts(noise, f)
    out = {name: _ui(f, w, sf, mode) for name, sf in got.items()}
    out["tails"] = _ui(f, w, got["tails_qs"] + got["tails_2f0"], mode)
    out["ring"] = _ui(f, w, got["tails_qs"] + got["tails_2f0"] + got["outputs"], mode)
    out["total"] = _ui(f, w, sum(got.values()), mode)
    return out


def shares_ui(noise, h, mode, points=2000):
    """{'pins': {block: UI}, 'tails_qs': {group: UI}, 'tails_2f0': {group: UI}}: each share of the .noise
    parts through 1 - H, in UI of the mode (they add in power to their part's)."""
    noise = _noise(noise)
    f, w = _grid(noise, h, points)
    out = {part: {name: _ui(f, w, _loglog(noise.f_hz, s, f), mode) for name, s in table.items()}
           for part, table in (("pins", noise.pin_blocks), ("tails_qs", noise.tail_groups))}
    out["tails_2f0"] = {name: _ui(f, w, fold(noise, f, noise.w2_groups_upper[name], noise.w2_groups_lower[name]), mode)
                        for name in noise.w2_groups_upper}
    return out


def tx_jitter_ui(h, mode, sigma_s=TX_RJ_S, points=2000):
    """The transmitter's white jitter through 1 - H, in UI of the mode."""
    f_n = BAUD[mode] / 2
    f = np.linspace(0, f_n, points)
    w = np.abs(1 - np.asarray(h(2j * np.pi * f), dtype=complex)) ** 2
    var = sigma_s ** 2 * np.trapezoid(w, f) / f_n
    return math.sqrt(var) * BAUD[mode]


def phase_noise_dbc(noise, f, part=None):
    """L(f) = S_phi / 2 = S_f / (2 f^2) in dBc/Hz (free-running VCO): all parts, one of PARTS, or 'tails'
    (tails_qs and tails_2f0)."""
    f = np.asarray(f, dtype=float)
    got = parts(noise, f)
    if part is None:
        sf = sum(got.values())
    elif part == "tails":
        sf = got["tails_qs"] + got["tails_2f0"]
    elif part in got:
        sf = got[part]
    else:
        raise BudgetError(f"no noise part {part!r}")
    return 10 * np.log10(sf / f ** 2 / 2)


def eye_edges(pr, bits, h_min=H_MIN_V):
    """(E_L, E_R, info) of the peak-distortion eye, UI, on the recovered-phase axis (module docstring)."""
    e = pda.worst_eye(pr, h_min=h_min)
    if e["left"] is None or e["right"] is None:
        raise BudgetError("the peak-distortion eye does not close within the phases scanned: its edges are unknown")
    if not e["open"]:
        raise BudgetError(f"the peak-distortion eye is shut (inner height {e['height'] * 1e3:.1f} mV at its best phase)")
    t_cross, n_cross = pda.mean_crossing(pr, bits)
    t_peak = pr.t_first + pr.peak * pr.dt
    centre = t_cross + pr.ui / 2 - t_peak
    centre = (centre + pr.ui / 2) % pr.ui - pr.ui / 2
    info = {"height_v": e["height"], "best_ui": (e["tau"] - centre) / pr.ui, "centre_s": centre,
            "crossings": n_cross, "left_s": e["left"], "right_s": e["right"]}
    return (e["left"] - centre) / pr.ui, (e["right"] - centre) / pr.ui, info


def margin_ui(phi, e_left, e_right, rj, q=Q_1E12):
    """min(phi - (E_L + Q rj), (E_R - Q rj) - phi)."""
    return min(phi - (e_left + q * rj), (e_right - q * rj) - phi)


def bathtub(phi, e_left, e_right, rj):
    """BER against the sampling phase (UI), dual-Dirac with Gaussian rj."""
    if not rj > 0:
        raise BudgetError("a bathtub needs a positive rms jitter")
    phi = np.asarray(phi, dtype=float)
    return qf((phi - e_left) / rj) + qf((e_right - phi) / rj)
