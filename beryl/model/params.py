"""The link model's parameters at one corner, as the block simulations at that corner measure them.

Every field is in SI units (ohm, V, A, F, s, Hz, Hz/V) unless its name says otherwise. A parameter set
is written and read as JSON (`save`, `load`); a missing file, a missing or extra key, a value of the
wrong kind or a non-finite number raises ParamsError, so no model or logic bench runs on a garbled set.

    p = measure(ctx)                 # beryl.charac.corner: the block simulations at ctx's corner
    p = load("params.json")          # or a stated set (tests/cases/, the logic bench's off-nominal cases)
    p.term.decide(code)              # term_cal's comparator at a trim code: True = termination above target
    p.vco.f(code, vf, vc)            # VCO frequency at a centring code, fine and coarse inputs (V from vref)

Field by field (what measures it is beryl.charac's business; the docstrings there say how):

TermParams
  r_ext        the bench precision resistor on rext, ohm
  r_rep        the replica leg that term_cal compares with r_ext, at trim codes 0..31, ohm
  rdiff        term's differential resistance at trim codes 0..31, ohm
  cmp_offset   the comparator's offset referred to the ratio r_rep / r_ext - 1 (dimensionless):
               cmp = 1 while r_rep / r_ext - 1 > cmp_offset
VcoParams
  (the coarse state vlp - vref is kept in volts of vctl - vref: at DC it equals vctl - vref; tune's
  coarse node, the filtered gate of its coarse output mirror, is its image through the DC map that
  beryl.charac.vcosearch measures)
  codes, f0    free-running frequency f0[i] at centring code codes[i] (0 .. CENTRE_CODES - 1), vctl = vref and the coarse state
               0, Hz (codes rising, at least 2; f0 between them is interpolated linearly, and outside
               them extrapolated from the nearest two)
  kvco_fine    Hz/V at the lock point, fine path (vctl - vref)
  kvco_coarse  Hz/V at the lock point, coarse path (the coarse state vlp - vref)
  v_range      the largest |vctl - vref| and |vlp - vref| the V-to-I paths take, V
  centre_code  the code the centring search found (nearest 5 GHz at vctl = vref, coarse state 0), or None
  vlp_lock     the coarse state vlp - vref that puts the VCO at 5 GHz at that code with vctl = vref, V (or None)
  fmin, fmax   the DC tuning curve's extremes at that code (vctl - vref = vlp - vref = -+ 0.3 V), Hz (or None)
LoopParams
  icp_up, icp_dn  the pump's UP and DN currents at codes 0..3, A
  r, c_ripple  the loop node's resistor and ripple capacitance (with the pump's own), ohm and F
  tau          the coarse low-pass time constant (tune's RC behind its coarse V-to-I), s
  m            the coarse path's gain over the fine path's, kvco_coarse / kvco_fine
  full, half   DetectorParams of the two modes
  i_idle       the pump's current with UP and DN both off at codes 0..3, A (sourced positive), or None
  paths        PathParams: the measured transfers from vctl to the VCO's fine and coarse pins, or None (a
               set for the logic bench, which takes no jitter transfer; the model refuses such a set)
PathParams (beryl.charac.tuning: AC from vctl through tune into the VCO's pin diodes and mirror gates)
  f_hz         the frequencies, Hz (rising, at least ten)
  fine, coarse each pin's voltage against vctl as [re, im] at f_hz, normalised to 1 at the first frequency
               (the fine pin's: the gate node of the ring's fine tail mirrors, whose currents follow it)
  fine_pin_v_v, coarse_pin_v_v  each pin's own gain from vctl at the first frequency, V/V (information)
DetectorParams
  kpd          mean pump current per UI of phase error, in units of the code's UP current, at the lock
               point (the DN weighting of the pump included)
  lock_ui      the lock point (mean pump current zero) from the eye centre, UI, positive = clock late
  eye_ui       (first, last) phases of the detector's open eye about its centre, UI
  icp_code     the pump code the bench ran at (kpd is per unit of that code's UP current), or None
  phase_ui, i_icp  the bench's characteristic: mean pump current / icp_up[icp_code] at each phase from
               the eye centre (UI, rising), or empty
  eye_centre_ui  the eye centre on the bench's phase axis (clock delay from edges on the bit centres), UI
PulseParams (optional: beryl.charac's pulse part)
  ui_s         the unit interval the pulse lasted, s
  dt_s, t_first_s  sample spacing, and the first sample's time from the start of the sent pulse, s
  v            the differential pulse response at the sampler's input (CTLE output), V, against the
               steady low level
  v_low        the steady low level there, V
  trim_code    the termination code of the run
NoiseParams (optional: beryl.charac's noise part, beryl.charac.vconoise)
  f_hz         the frequencies of the spectra below, Hz (rising)
  s_f_pins     the one-sided PSD of the VCO's frequency deviation from the currents into its pins (tune,
               centre_dac, bias, the idle pump, the lpf's resistor), Hz^2/Hz at f_hz, positive
  s_f_tails    the same from the ring's own tail currents (references, tail mirrors, the VCO's pin
               mirrors, cascodes) as quasi-static FM, Hz^2/Hz at f_hz, positive
  pin_blocks, tail_groups  {block or device group: its share of s_f_pins or s_f_tails, Hz^2/Hz at f_hz}:
               each share not negative, the shares adding up to their part within 1 % at every frequency
  k_tails_hz_a the tails' frequency gains the tails' spectrum used, {tail net: Hz/A} (at least one)
  two_f0_hz    2 f0, about which the ring turns its tails' noise into frequency deviation besides the
               quasi-static part (beryl.charac.vconoise, beryl.model.budget), Hz
  f2_hz        the frequencies of the two spectra below, Hz (rising, reaching at least f_hz's last
               frequency below and above two_f0_hz, so that every offset of f_hz folds onto them)
  s_w2_upper, s_w2_lower  the tails' current noise at f2_hz weighted by each tail's conversion gain for a
               tone above (upper) or below (lower) 2 f0: |sum_t K2_t i_t|^2, Hz^2/Hz, positive (the budget
               takes the upper one above two_f0_hz, the lower one below it)
  w2_groups_upper, w2_groups_lower  {device group: its share of s_w2_upper or s_w2_lower}, as tail_groups
               (the same groups in both)
  k2_tails_hz_a  the conversion gains those spectra used, {'upper': {tail net: [re, im]}, 'lower': ...},
               Hz/A (complex, as [real, imaginary]; the tails of k_tails_hz_a)
  sigma_t_out_s  the ring's rms period jitter from the white noise at its output nodes (load thermal and
               collector shot noise) and at its pairs' bases (base resistance and base shot noise), s (white FM)
  f_ring_hz, ring_periods  the frequency of that run and the periods it counted
  k_fine_hz_a, k_coarse_hz_a, k_centre_hz_a  the pins' frequency gains the pins' spectrum used, Hz/A
  i_tails_a    the tails' currents at the lock point, {tail net: A} (information)
  ring_bases   {ring transistor: [rb ohm, base current A]}, the base sources' sizes that sigma_t_out_s
               took (information; empty in a set measured before they were in)
"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields, is_dataclass
from pathlib import Path

TRIM_CODES = 32
ICP_CODES = 4
# The centring code's width: centre_dac's bits (code_0 .. code_8), the one constant every Python user of
# the code takes (the decks' bit sources, the searches, the model, the logic bench); the logic's own is
# CENTRE_BITS in rtl/beryl_pkg.sv, which tests/test_rtl_icp.py holds to this one.
CENTRE_BITS = 9
CENTRE_CODES = 2 ** CENTRE_BITS


def centre_code_valid(code):
    """Whether code is a centring code of the DAC: a whole number 0 .. CENTRE_CODES - 1 (not a bool)."""
    return isinstance(code, int) and not isinstance(code, bool) and 0 <= code < CENTRE_CODES


class ParamsError(ValueError):
    """A parameter set that can't be used: missing, garbled or out of its physical range."""


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ParamsError(f"{name} must be positive, not {value!r}")
    return float(value)


def _numbers(name, values, count=None, positive=False):
    if not isinstance(values, (list, tuple)):
        raise ParamsError(f"{name} must be a list of numbers, not {values!r}")
    if count is not None and len(values) != count:
        raise ParamsError(f"{name} must hold {count} values, not {len(values)}")
    return [_number(f"{name}[{i}]", v, positive) for i, v in enumerate(values)]


@dataclass
class TermParams:
    r_ext: float
    r_rep: list
    rdiff: list
    cmp_offset: float = 0.0

    def __post_init__(self):
        self.r_ext = _number("term.r_ext", self.r_ext, positive=True)
        self.r_rep = _numbers("term.r_rep", self.r_rep, TRIM_CODES, positive=True)
        self.rdiff = _numbers("term.rdiff", self.rdiff, TRIM_CODES, positive=True)
        self.cmp_offset = _number("term.cmp_offset", self.cmp_offset)

    def decide(self, code, r_ext=None):
        """term_cal's decision at a trim code: True (cmp = 1) while the replica is above target."""
        if not (isinstance(code, int) and 0 <= code < TRIM_CODES):
            raise ParamsError(f"trim code {code!r} is not in 0..{TRIM_CODES - 1}")
        ref = self.r_ext if r_ext is None else r_ext
        return self.r_rep[code] / ref - 1.0 > self.cmp_offset


def _optional(name, value, positive=False):
    return None if value is None else _number(name, value, positive)


@dataclass
class VcoParams:
    codes: list
    f0: list
    kvco_fine: float
    kvco_coarse: float
    v_range: float = 0.3
    centre_code: int = None
    vlp_lock: float = None
    fmin: float = None
    fmax: float = None

    def __post_init__(self):
        if not isinstance(self.codes, (list, tuple)) or len(self.codes) < 2:
            raise ParamsError("vco.codes must list at least two centring codes")
        if not all(centre_code_valid(c) for c in self.codes):
            raise ParamsError(f"vco.codes must be centring codes 0..{CENTRE_CODES - 1}: {self.codes!r}")
        self.codes = list(self.codes)
        if any(b <= a for a, b in zip(self.codes, self.codes[1:])):
            raise ParamsError(f"vco.codes must rise: {self.codes}")
        self.f0 = _numbers("vco.f0", self.f0, len(self.codes), positive=True)
        self.kvco_fine = _number("vco.kvco_fine", self.kvco_fine, positive=True)
        self.kvco_coarse = _number("vco.kvco_coarse", self.kvco_coarse, positive=True)
        self.v_range = _number("vco.v_range", self.v_range, positive=True)
        if self.centre_code is not None and not centre_code_valid(self.centre_code):
            raise ParamsError(f"vco.centre_code must be a code 0..{CENTRE_CODES - 1} or null, not {self.centre_code!r}")
        self.vlp_lock = _optional("vco.vlp_lock", self.vlp_lock)
        self.fmin = _optional("vco.fmin", self.fmin, positive=True)
        self.fmax = _optional("vco.fmax", self.fmax, positive=True)

    def f_code(self, code):
        """Free-running frequency at a centring code, vctl = vlp = vref (linear between measured codes)."""
        c, f = self.codes, self.f0
        i = 0
        while i < len(c) - 2 and code > c[i + 1]:
            i += 1
        return f[i] + (f[i + 1] - f[i]) * (code - c[i]) / (c[i + 1] - c[i])

    def f(self, code, vf=0.0, vc=0.0):
        """Frequency with the fine input vf = vctl - vref and the coarse vc = vlp - vrf, each clipped to
        +-v_range (the V-to-I paths' range)."""
        lim = self.v_range
        vf = min(max(vf, -lim), lim)
        vc = min(max(vc, -lim), lim)
        return self.f_code(code) + self.kvco_fine * vf + self.kvco_coarse * vc


@dataclass
class DetectorParams:
    kpd: float
    lock_ui: float
    eye_ui: list = field(default_factory=lambda: [-0.5, 0.5])
    icp_code: int = None
    phase_ui: list = field(default_factory=list)
    i_icp: list = field(default_factory=list)
    eye_centre_ui: float = None

    def __post_init__(self):
        self.kpd = _number("detector.kpd", self.kpd, positive=True)
        self.lock_ui = _number("detector.lock_ui", self.lock_ui)
        self.eye_ui = _numbers("detector.eye_ui", self.eye_ui, 2)
        if not self.eye_ui[0] < self.eye_ui[1]:
            raise ParamsError(f"detector.eye_ui must be (first, last): {self.eye_ui}")
        if self.icp_code is not None and (isinstance(self.icp_code, bool) or not isinstance(self.icp_code, int)
                                          or not 0 <= self.icp_code < ICP_CODES):
            raise ParamsError(f"detector.icp_code must be a pump code or null, not {self.icp_code!r}")
        self.phase_ui = _numbers("detector.phase_ui", self.phase_ui)
        self.i_icp = _numbers("detector.i_icp", self.i_icp, len(self.phase_ui))
        if any(b <= a for a, b in zip(self.phase_ui, self.phase_ui[1:])):
            raise ParamsError("detector.phase_ui must rise")
        self.eye_centre_ui = _optional("detector.eye_centre_ui", self.eye_centre_ui)


PATH_MIN_POINTS = 10


def _response(name, values, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ParamsError(f"{name} must hold {count} [re, im] pairs")
    out = [_numbers(f"{name}[{i}]", v, 2) for i, v in enumerate(values)]
    if abs(complex(*out[0]) - 1) > 1e-9:
        raise ParamsError(f"{name} must be normalised to 1 at its first frequency, not {complex(*out[0])!r}")
    return out


@dataclass
class PathParams:
    f_hz: list
    fine: list
    coarse: list
    fine_pin_v_v: float = None
    coarse_pin_v_v: float = None

    def __post_init__(self):
        self.f_hz = _numbers("loop.paths.f_hz", self.f_hz, positive=True)
        if len(self.f_hz) < PATH_MIN_POINTS or any(b <= a for a, b in zip(self.f_hz, self.f_hz[1:])):
            raise ParamsError(f"loop.paths.f_hz must hold at least {PATH_MIN_POINTS} rising frequencies")
        self.fine = _response("loop.paths.fine", self.fine, len(self.f_hz))
        self.coarse = _response("loop.paths.coarse", self.coarse, len(self.f_hz))
        self.fine_pin_v_v = _optional("loop.paths.fine_pin_v_v", self.fine_pin_v_v)
        self.coarse_pin_v_v = _optional("loop.paths.coarse_pin_v_v", self.coarse_pin_v_v)

    def fine_complex(self):
        return [complex(re, im) for re, im in self.fine]

    def coarse_complex(self):
        return [complex(re, im) for re, im in self.coarse]


@dataclass
class LoopParams:
    icp_up: list
    icp_dn: list
    r: float
    c_ripple: float
    tau: float
    m: float
    full: DetectorParams
    half: DetectorParams = None
    i_idle: list = None
    paths: PathParams = None

    def __post_init__(self):
        self.icp_up = _numbers("loop.icp_up", self.icp_up, ICP_CODES, positive=True)
        self.icp_dn = _numbers("loop.icp_dn", self.icp_dn, ICP_CODES, positive=True)
        self.r = _number("loop.r", self.r, positive=True)
        self.c_ripple = _number("loop.c_ripple", self.c_ripple, positive=True)
        self.tau = _number("loop.tau", self.tau, positive=True)
        self.m = _number("loop.m", self.m, positive=True)
        if self.i_idle is not None:
            self.i_idle = _numbers("loop.i_idle", self.i_idle, ICP_CODES)
        if isinstance(self.paths, dict):
            self.paths = _build(PathParams, self.paths, "loop.paths")
        elif self.paths is not None and not isinstance(self.paths, PathParams):
            raise ParamsError(f"loop.paths must be the measured tuning paths or null, not {self.paths!r}")
        for mode in ("full", "half"):
            value = getattr(self, mode)
            if mode == "half" and value is None:
                continue          # the half-speed detector was not measured (a full-rate-only set)
            if isinstance(value, dict):
                setattr(self, mode, _build(DetectorParams, value, f"loop.{mode}"))
            elif not isinstance(value, DetectorParams):
                raise ParamsError(f"loop.{mode} must be a detector's parameters, not {value!r}")


@dataclass
class PulseParams:
    ui_s: float
    dt_s: float
    t_first_s: float
    v: list
    v_low: float
    trim_code: int = None

    def __post_init__(self):
        self.ui_s = _number("pulse.ui_s", self.ui_s, positive=True)
        self.dt_s = _number("pulse.dt_s", self.dt_s, positive=True)
        self.t_first_s = _number("pulse.t_first_s", self.t_first_s)
        self.v = _numbers("pulse.v", self.v)
        self.v_low = _number("pulse.v_low", self.v_low)
        if self.ui_s / self.dt_s < 8 or abs(self.ui_s / self.dt_s - round(self.ui_s / self.dt_s)) > 1e-6:
            raise ParamsError(f"pulse.dt_s must divide the UI into at least 8 whole steps: {self.dt_s} in {self.ui_s}")
        if len(self.v) * self.dt_s < 4 * self.ui_s:
            raise ParamsError("pulse.v spans less than 4 UI")
        if self.trim_code is not None and (isinstance(self.trim_code, bool) or not isinstance(self.trim_code, int)
                                           or not 0 <= self.trim_code < TRIM_CODES):
            raise ParamsError(f"pulse.trim_code must be a trim code or null, not {self.trim_code!r}")


SHARE_TOLERANCE = 0.01        # the shares of a noise part add up to it within this, at every frequency


def _spectrum(name, values, count):
    s = _numbers(name, values, count)
    if any(v <= 0 for v in s):
        raise ParamsError(f"{name} must be positive at every frequency")
    return s


def _table(name, table, count=None, check=None):
    if not isinstance(table, dict) or not table:
        raise ParamsError(f"{name} must be a table with at least one entry, not {table!r}")
    out = {}
    for key, value in table.items():
        if not isinstance(key, str) or not key:
            raise ParamsError(f"{name} has a key that is not a name: {key!r}")
        out[key] = check(f"{name}[{key}]", value, count)
    return out


def _share(name, values, count):
    s = _numbers(name, values, count)
    if any(v < 0 for v in s):
        raise ParamsError(f"{name} must not be negative")
    return s


def _shares_add_up(name, shares, part):
    total = [sum(col) for col in zip(*shares.values())]
    worst = max(abs(t / p - 1) for t, p in zip(total, part))
    if worst > SHARE_TOLERANCE:
        raise ParamsError(f"{name} add up to their part within {worst:.2%} only, not {SHARE_TOLERANCE:.0%}")


@dataclass
class NoiseParams:
    f_hz: list
    s_f_pins: list
    s_f_tails: list
    pin_blocks: dict
    tail_groups: dict
    k_tails_hz_a: dict
    sigma_t_out_s: float
    f_ring_hz: float
    two_f0_hz: float
    f2_hz: list
    s_w2_upper: list
    s_w2_lower: list
    w2_groups_upper: dict
    w2_groups_lower: dict
    k2_tails_hz_a: dict
    ring_periods: int = 0
    k_fine_hz_a: float = None
    k_coarse_hz_a: float = None
    k_centre_hz_a: float = None
    i_tails_a: dict = field(default_factory=dict)
    ring_bases: dict = field(default_factory=dict)

    def __post_init__(self):
        self.f_hz = _numbers("noise.f_hz", self.f_hz, positive=True)
        if len(self.f_hz) < 2 or any(b <= a for a, b in zip(self.f_hz, self.f_hz[1:])):
            raise ParamsError("noise.f_hz must hold at least two rising frequencies")
        n = len(self.f_hz)
        self.s_f_pins = _spectrum("noise.s_f_pins", self.s_f_pins, n)
        self.s_f_tails = _spectrum("noise.s_f_tails", self.s_f_tails, n)
        self.pin_blocks = _table("noise.pin_blocks", self.pin_blocks, n, _share)
        self.tail_groups = _table("noise.tail_groups", self.tail_groups, n, _share)
        _shares_add_up("noise.pin_blocks", self.pin_blocks, self.s_f_pins)
        _shares_add_up("noise.tail_groups", self.tail_groups, self.s_f_tails)
        self.k_tails_hz_a = _table("noise.k_tails_hz_a", self.k_tails_hz_a, None, lambda k, v, _: _number(k, v))
        self.sigma_t_out_s = _number("noise.sigma_t_out_s", self.sigma_t_out_s)
        if self.sigma_t_out_s < 0:
            raise ParamsError("noise.sigma_t_out_s must not be negative")
        self.f_ring_hz = _number("noise.f_ring_hz", self.f_ring_hz, positive=True)
        if isinstance(self.ring_periods, bool) or not isinstance(self.ring_periods, int) or self.ring_periods < 0:
            raise ParamsError(f"noise.ring_periods must be a count, not {self.ring_periods!r}")
        for name in ("k_fine_hz_a", "k_coarse_hz_a", "k_centre_hz_a"):
            setattr(self, name, _optional(f"noise.{name}", getattr(self, name)))
        self._check_2f0()
        if self.i_tails_a != {}:
            self.i_tails_a = _table("noise.i_tails_a", self.i_tails_a, None,
                                    lambda k, v, _: _number(k, v, positive=True))
        if self.ring_bases != {}:
            self.ring_bases = _table("noise.ring_bases", self.ring_bases, None,
                                     lambda k, v, _: _numbers(k, v, 2, positive=True))


    def _check_2f0(self):
        self.two_f0_hz = _number("noise.two_f0_hz", self.two_f0_hz, positive=True)
        self.f2_hz = _numbers("noise.f2_hz", self.f2_hz, positive=True)
        if len(self.f2_hz) < 3 or any(b <= a for a, b in zip(self.f2_hz, self.f2_hz[1:])):
            raise ParamsError("noise.f2_hz must hold at least three rising frequencies")
        reach = self.f_hz[-1] * (1 - 1e-9)
        if self.f2_hz[0] > self.two_f0_hz - reach or self.f2_hz[-1] < self.two_f0_hz + reach:
            raise ParamsError(f"noise.f2_hz ({self.f2_hz[0]:.6g} to {self.f2_hz[-1]:.6g} Hz) must reach "
                              f"{self.f_hz[-1]:.6g} Hz below and above noise.two_f0_hz ({self.two_f0_hz:.6g} Hz)")
        n = len(self.f2_hz)
        for side in ("upper", "lower"):
            name = f"s_w2_{side}"
            setattr(self, name, _spectrum(f"noise.{name}", getattr(self, name), n))
            name = f"w2_groups_{side}"
            setattr(self, name, _table(f"noise.{name}", getattr(self, name), n, _share))
            _shares_add_up(f"noise.{name}", getattr(self, name), getattr(self, f"s_w2_{side}"))
        if set(self.w2_groups_upper) != set(self.w2_groups_lower):
            raise ParamsError("noise.w2_groups_upper and noise.w2_groups_lower must name the same groups")
        k2 = self.k2_tails_hz_a
        if not isinstance(k2, dict) or set(k2) != {"upper", "lower"}:
            raise ParamsError(f"noise.k2_tails_hz_a must be a table of the sidebands upper and lower, not {k2!r}")

        self.k2_tails_hz_a = {side: _table(f"noise.k2_tails_hz_a[{side}]", k2[side], None,
                                           lambda name, value, _: _numbers(name, value, 2))
                              for side in ("upper", "lower")}
        for side, table in self.k2_tails_hz_a.items():
            if set(table) != set(self.k_tails_hz_a):
                raise ParamsError(f"noise.k2_tails_hz_a[{side}] must name the tails of noise.k_tails_hz_a "
                                  f"({sorted(self.k_tails_hz_a)}), not {sorted(table)}")


@dataclass
class CornerParams:
    corner: str
    vdd: float
    vcc: float
    temp: float
    term: TermParams
    vco: VcoParams
    loop: LoopParams
    extra: dict = field(default_factory=dict)
    pulse: PulseParams = None
    noise: NoiseParams = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError("corner must be a name")
        self.vdd = _number("vdd", self.vdd, positive=True)
        self.vcc = _number("vcc", self.vcc, positive=True)
        self.temp = _number("temp", self.temp)
        for name, kind in (("term", TermParams), ("vco", VcoParams), ("loop", LoopParams)):
            value = getattr(self, name)
            if isinstance(value, dict):
                setattr(self, name, _build(kind, value, name))
            elif not isinstance(value, kind):
                raise ParamsError(f"{name} must be {kind.__name__}, not {value!r}")
        for name, kind in (("pulse", PulseParams), ("noise", NoiseParams)):
            value = getattr(self, name)
            if isinstance(value, dict):
                setattr(self, name, _build(kind, value, name))
            elif value is not None and not isinstance(value, kind):
                raise ParamsError(f"{name} must be {kind.__name__} or null, not {value!r}")
        if not isinstance(self.extra, dict):
            raise ParamsError("extra must be a table")


def _build(kind, data, where):
    if not isinstance(data, dict):
        raise ParamsError(f"{where} must be a table, not {data!r}")
    names = {f.name for f in fields(kind)}
    required = {f.name for f in fields(kind) if f.default is MISSING and f.default_factory is MISSING}
    extra = set(data) - names
    missing = required - set(data)
    if extra:
        raise ParamsError(f"{where} has unknown keys {sorted(extra)}")
    if missing:
        raise ParamsError(f"{where} lacks {sorted(missing)}")
    try:
        return kind(**data)
    except TypeError as error:
        raise ParamsError(f"{where}: {error}") from None


def from_dict(data):
    return _build(CornerParams, data, "parameters")


def to_dict(params):
    if not is_dataclass(params):
        raise ParamsError("not a parameter set")
    return asdict(params)


def save(params, path):
    Path(path).write_text(json.dumps(to_dict(params), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")
    text = path.read_text()
    if not text.strip():
        raise ParamsError(f"{path} is empty")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    return from_dict(data)


def state_from(params_json, out, purpose):
    """Write a stated set for purpose (the bench that reads it): a bench run's parameter set params_json, read
    and checked here, with a note naming where it came from. A set with no centring code or no full-rate
    detector raises ValueError."""
    params = load(params_json)
    if params.vco.centre_code is None or params.loop.full is None:
        raise ValueError(f"{params_json} names no centring code or no full-rate detector")
    source = (params.extra or {}).get("source", "no source recorded")
    params.extra = {"note": f"stated set for {purpose}, copied by its --state-from from {params_json} "
                            f"(the bench's parameter set: {source})"}
    save(params, out)


# ---- the stated sets: the lane bench's parameter set at each corner, committed (tests/cases/lane_CORNER.json,
# written by `python3 benches/model.py --state-from RUN/params.json`), which the lane bench's logic trains on
# and the model bench holds to its own block simulations at that corner (stated_differences)
STATED_DIR = Path(__file__).resolve().parents[2] / "tests" / "cases"
STATED_REL = 1e-6           # relative agreement of a stated figure with the model bench's own


def stated_path(corner):
    """The stated set of a corner: tests/cases/lane_CORNER.json."""
    return STATED_DIR / f"lane_{corner}.json"


def _agree(a, b, rel=STATED_REL):
    if isinstance(a, bool) or isinstance(b, bool) or isinstance(a, int) and isinstance(b, int):
        return a == b
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isfinite(a) and math.isfinite(b) and abs(a - b) <= rel * max(abs(a), abs(b))
    return a == b


def _brief(value):
    """A value as a difference line shows it: a table or list by its size, anything else as it is."""
    if isinstance(value, dict):
        return f"a table of {len(value)} keys"
    if isinstance(value, list):
        return f"a list of {len(value)} values"
    return repr(value)


def _walk(a, b, path, out):
    if isinstance(a, dict) and isinstance(b, dict):
        for key in sorted(set(a) | set(b)):
            if key not in a or key not in b:
                out.append(f"{path}/{key}: in one set only")
            else:
                _walk(a[key], b[key], f"{path}/{key}", out)
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            out.append(f"{path}: {len(a)} values against {len(b)}")
        else:
            for k, (x, y) in enumerate(zip(a, b)):
                _walk(x, y, f"{path}[{k}]", out)
    elif not _agree(a, b):
        out.append(f"{path}: measured {_brief(a)}, stated {_brief(b)}")


def _on_common(measured, stated, keys, values, path, out):
    """Compare two tables (keys -> values) where both hold a key; none in common is a difference."""
    got = dict(zip(measured[keys], measured[values]))
    want = dict(zip(stated[keys], stated[values]))
    common = sorted(set(got) & set(want))
    if not common:
        out.append(f"{path}: no {keys} in common")
    for k in common:
        _walk(got[k], want[k], f"{path}[{keys} {k}]", out)


def stated_differences(measured, stated):
    """Where a stated set (tests/cases/lane_CORNER.json) and the model bench's own parameter set at that corner
    disagree, as lines (none when they agree): the corner and supplies, the termination, the VCO (its
    frequency at the codes both measured, its gains, centring code and lock point), the loop and its full-rate
    detector (its current at the phases both ran), the measured tuning paths and the pulse response, each number
    within STATED_REL.
    What the stated set does not hold (the noise, the half-rate detector, the tuning range, the note) is not
    compared."""
    a, b = to_dict(measured), to_dict(stated)
    out = []
    for key in ("corner", "vdd", "vcc", "temp"):
        _walk(a[key], b[key], key, out)
    _walk(a["term"], b["term"], "term", out)
    va, vb = dict(a["vco"]), dict(b["vco"])
    _on_common(va, vb, "codes", "f0", "vco", out)
    for key in ("kvco_fine", "kvco_coarse", "v_range", "centre_code", "vlp_lock"):
        _walk(va[key], vb[key], f"vco/{key}", out)
    la, lb = dict(a["loop"]), dict(b["loop"])
    for key in ("icp_up", "icp_dn", "r", "c_ripple", "tau", "m", "i_idle", "paths"):
        _walk(la[key], lb[key], f"loop/{key}", out)
    if la["full"] is None or lb["full"] is None:
        out.append("loop/full: a full-rate detector missing")
    else:
        fa, fb = dict(la["full"]), dict(lb["full"])
        _on_common(fa, fb, "phase_ui", "i_icp", "loop/full", out)
        for key in ("kpd", "lock_ui", "eye_ui", "icp_code", "eye_centre_ui"):
            _walk(fa[key], fb[key], f"loop/full/{key}", out)
    if a["pulse"] is None or b["pulse"] is None:
        out.append("pulse: a pulse response missing")
    else:
        _walk(a["pulse"], b["pulse"], "pulse", out)
    return out
