"""The link model's parameters at one corner, as the block simulations at that corner measure them.

Every field is in SI units (ohm, V, A, F, s, Hz, Hz/V) unless its name says otherwise. A parameter set
is written and read as JSON (`save`, `load`); a missing file, a missing or extra key, a value of the
wrong kind or a non-finite number raises ParamsError, so no model or logic bench runs on a garbled set.

    p = measure(ctx)                 # beryl.charac: the block simulations at ctx's corner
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
  codes, f0    free-running frequency f0[i] at centring code codes[i], vctl = vlp = vref, Hz (codes rising,
               at least 2; f0 between them is interpolated linearly, and outside them extrapolated from
               the nearest two)
  kvco_fine    Hz/V at the lock point, fine path (vctl - vref)
  kvco_coarse  Hz/V at the lock point, coarse path (vlp - vrf)
  v_range      the largest |vctl - vref| and |vlp - vrf| the V-to-I paths take, V
LoopParams
  icp_up, icp_dn  the pump's UP and DN currents at codes 0..3, A
  r, c_ripple  the loop node's resistor and ripple capacitance (with the pump's own), ohm and F
  tau          the coarse low-pass RC, s
  m            the coarse path's gain over the fine path's, kvco_coarse / kvco_fine
  full, half   DetectorParams of the two modes
DetectorParams
  kpd          mean pump current per UI of phase error, in units of the code's UP current, at the lock
               point (the DN weighting of the pump included)
  lock_ui      the lock point (mean pump current zero) from the eye centre, UI, positive = clock late
  eye_ui       (first, last) phases of the detector's open eye about its centre, UI
"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields, is_dataclass
from pathlib import Path

TRIM_CODES = 32
ICP_CODES = 4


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


@dataclass
class VcoParams:
    codes: list
    f0: list
    kvco_fine: float
    kvco_coarse: float
    v_range: float = 0.3

    def __post_init__(self):
        if not isinstance(self.codes, (list, tuple)) or len(self.codes) < 2:
            raise ParamsError("vco.codes must list at least two centring codes")
        if any(isinstance(c, bool) or not isinstance(c, int) for c in self.codes):
            raise ParamsError(f"vco.codes must be integers: {self.codes!r}")
        self.codes = list(self.codes)
        if any(b <= a for a, b in zip(self.codes, self.codes[1:])):
            raise ParamsError(f"vco.codes must rise: {self.codes}")
        self.f0 = _numbers("vco.f0", self.f0, len(self.codes), positive=True)
        self.kvco_fine = _number("vco.kvco_fine", self.kvco_fine, positive=True)
        self.kvco_coarse = _number("vco.kvco_coarse", self.kvco_coarse, positive=True)
        self.v_range = _number("vco.v_range", self.v_range, positive=True)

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

    def __post_init__(self):
        self.kpd = _number("detector.kpd", self.kpd, positive=True)
        self.lock_ui = _number("detector.lock_ui", self.lock_ui)
        self.eye_ui = _numbers("detector.eye_ui", self.eye_ui, 2)
        if not self.eye_ui[0] < self.eye_ui[1]:
            raise ParamsError(f"detector.eye_ui must be (first, last): {self.eye_ui}")


@dataclass
class LoopParams:
    icp_up: list
    icp_dn: list
    r: float
    c_ripple: float
    tau: float
    m: float
    full: DetectorParams
    half: DetectorParams

    def __post_init__(self):
        self.icp_up = _numbers("loop.icp_up", self.icp_up, ICP_CODES, positive=True)
        self.icp_dn = _numbers("loop.icp_dn", self.icp_dn, ICP_CODES, positive=True)
        self.r = _number("loop.r", self.r, positive=True)
        self.c_ripple = _number("loop.c_ripple", self.c_ripple, positive=True)
        self.tau = _number("loop.tau", self.tau, positive=True)
        self.m = _number("loop.m", self.m, positive=True)
        for mode in ("full", "half"):
            value = getattr(self, mode)
            if isinstance(value, dict):
                setattr(self, mode, _build(DetectorParams, value, f"loop.{mode}"))
            elif not isinstance(value, DetectorParams):
                raise ParamsError(f"loop.{mode} must be a detector's parameters, not {value!r}")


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
