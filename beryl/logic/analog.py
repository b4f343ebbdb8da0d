"""The lane's analog side as the logic sees it, from the link model's parameters at one corner.

The logic bench (beryl.logic.logicsim) runs the SystemVerilog logic in Icarus Verilog and closes its loops
through this model: the termination calibration (cmp from calclk and trim), frequency acquisition
(up and dn from the VCO divided by 40 against the reference), the phase loop (en, icp, the loop
node and the dual-path tuning) and the recovered data (q_0..q_39 on clk250). Everything it uses
comes from a beryl.model.params.CornerParams, measured by the block simulations at a corner
(beryl.charac) or stated (tests/cases/). Equations, in the plan of record's notation:

Comparator (term_cal): on each rising edge of calclk the decision is p.term.decide(trim), the
replica above target; cmp follows cmp_delay later and holds until the next edge.

VCO and dividers: f = f_c + Kvco_fine v + Kvco_coarse vlp + df (v and vlp clipped to +-v_range, as
p.vco.f does), where f_c, the centring code's part, follows p.vco.f_code(code) through a first-order
lag of CENTRE_TAU (0.5 us): the VCO filters its icentre mirror's gate (a time constant of 0.4 to
0.55 us over the corners), so after a code change the pin settles with that lag (the DAC itself
settles within tens of ns: centre_dac's bench). A code outside the DAC's range 0 .. CENTRE_CODES - 1
is refused (AnalogError). The VCO phase N (cycles) integrates f. The word clock's dividers: with rstdiv
low, the word clock clk250 toggles each time (N - N_release) / 20 passes a half (/ 40 at half speed, where
a divide-by-2 feeds the detector and the demultiplexers); while held it stays low; a change of half while
they run restarts their count from that VCO cycle (the word boundary moves, as a real mode change moves
it). In idle the VCO stops (f = 0).

The reference loop's divider, div40 (RefDivider), on its own pins: refoff (1 = its CML stages off, their
rail switch open) and rstref (1 = held in reset). It gives no fdiv edge while either is high. After refoff
falls its rail is up only after ref_up (REF_UP_S: 6 ns at tt, 8 at slow, 5 at fast, the railsw bench's
range of 3 to 6 ns with room at slow); rstref falling before that, or while refoff is high, or refoff rising
while rstref is low (the divider's rail cut while it counts), is a logic that does not wait for the rail,
and raises AnalogError, so a case fails on it. After rstref falls, fdiv's first rising edge comes ref_first
later (REF_FIRST_S: 9.7 ns at tt, 11.6 at slow, 5.5 at fast, div40's header, schematic), and one every 40
VCO cycles from it. The model counts the time the rail is on (ref_on_s), the divider's share of a case.

PFD (tri-state): a reference edge raises up and an fdiv edge raises dn, each pfd_delay later,
unless already high; once both are high they fall together pfd_reset later, and an edge that comes
in between is lost. The reference's rising edges are at ref_offset + k T_ref (T_ref = 8 ns); the
logic's clock rises at k T_ref.

Loop (en = 1): the detector's mean pump current i = Icp_up[icp] Kpd (theta_w - lock_ui), theta_w
the sampling phase from the eye centre in UI wrapped to [-0.5, 0.5) (the detector's characteristic
jumps at the bit edges), positive = clock late. The loop node v = vctl - vref: dv/dt =
(R i - v) / (R C) (the resistive node with its ripple pole); the coarse state vlp (volts of vctl -
vref; tune's coarse node is its image): dvlp/dt = (v - vlp) / tau. With en = 0 the pump is off and both relax toward zero. theta integrates the data
rate minus the sampling rate: d theta / dt = f_bit - 2 f (full rate, f_bit = 10 Gb/s (1 + ppm)) or
f_bit - f (half speed, 5 Gb/s): a clock faster than the data samples earlier.

Data: PRBS7 (beryl.measure.prbs) at f_bit. The detector samples once per clock UI, at the clock
positions P_c = 2 N (N at half speed); the sample at clock position c reads data bit
c + floor(theta + 0.5), so a phase that wraps past a bit edge slips a bit. Each word clock edge
delivers the last 40 samples, q_0 the earliest. While theta_w lies outside the detector's eye
(eye_ui), each bit of the word is wrong with probability 1/2 (a seeded generator). inject() flips
chosen bits of coming words, for the PRBS checker's test.

Integration: between events the inputs are constant and the state advances in one step (the pump
current held at its start value, v, vlp and f_c by their exact exponentials toward their targets); events are at
most max_step apart (4 ns; 2 ns while the word clock runs), against a loop time constant near
25 ns (the ripple pole, near 1.5 ns, is exact for a held current).

    lane = AnalogLane(params, seed=1, ppm=300)
    lane.set_inputs(trim=.., code=.., icp=.., en=.., rstdiv=.., idle=.., half=.., refoff=.., rstref=..)
    t = lane.next_event()            # s, the time of the next output change or step
    changes = lane.advance_to(t)     # [(name, value)] for 'up', 'dn', 'clk250', 'q'
    lane.decide(trim)                # the comparator at a trim code
"""

import math
from dataclasses import dataclass

import numpy as np

from ..measure.prbs import prbs7
from ..model.params import CENTRE_CODES, CornerParams, ParamsError, centre_code_valid

T_REF = 8e-9            # the 125 MHz reference
F_TARGET = 5e9          # the VCO's frequency at lock: 40 x 125 MHz
WORD = 40               # bits per recovered word
CENTRE_TAU = 0.5e-6     # the VCO's icentre pin: first-order settling after a centring-code change, s
BIT_RATE = {False: 10e9, True: 5e9}   # full rate, half speed
# div40 on its own pins (RefDivider): its rail's up time after refoff falls, and fdiv's first rising edge
# after rstref falls, s, at each corner (the module's docstring)
REF_UP_S = {"tt": 6e-9, "slow": 8e-9, "fast": 5e-9}
REF_FIRST_S = {"tt": 9.7e-9, "slow": 11.6e-9, "fast": 5.5e-9}


class AnalogError(ValueError):
    """A model that can't be run: bad parameters or inputs."""


@dataclass
class Timing:
    """Delays of the model's outputs, s. Taken from the parameter set's `extra` table when it has
    them (keys sa_tcq_s, pfd_delay_s, pfd_reset_s), else these defaults: the StrongARM's clock to
    output at the slow corner (sa_comp bench, 1.89 ns); the PFD's clock to output 0 (it delays up
    and dn alike, which the logic can't tell from a later reference edge; 0 saves the model an
    event per edge) and its reset pulse at tt (pfd bench: 0.175 ns). ref_offset puts the reference's edge at the PFD half a
    reference period after the logic's clock edge (see beryl_pfdmon)."""
    cmp_delay: float = 1.9e-9
    pfd_delay: float = 0.0
    pfd_reset: float = 0.175e-9
    ref_offset: float = 4e-9
    max_step: float = 4e-9
    ref_up: float = REF_UP_S["tt"]
    ref_first: float = REF_FIRST_S["tt"]

    @classmethod
    def from_params(cls, params):
        extra = params.extra or {}
        if params.corner not in REF_UP_S:
            raise AnalogError(f"no div40 wake figures for corner {params.corner!r}: the model has "
                              f"{', '.join(REF_UP_S)}")
        t = cls(ref_up=REF_UP_S[params.corner], ref_first=REF_FIRST_S[params.corner])
        for key, name in (("sa_tcq_s", "cmp_delay"), ("pfd_delay_s", "pfd_delay"), ("pfd_reset_s", "pfd_reset")):
            if key in extra:
                value = extra[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 4e-9:
                    raise AnalogError(f"extra.{key} must be a delay between 0 and 4 ns, not {value!r}")
                setattr(t, name, float(value))
        return t


class RefDivider:
    """div40's power and reset (the module's docstring): set(t, refoff=.., rstref=..) checks the order,
    first_due(t) says when fdiv's first edge after the release has come (once), on_s(t) the time the rail
    has been on."""

    def __init__(self, timing):
        self.timing = timing
        self.refoff = True
        self.rstref = True
        self.t_on = None                 # when refoff fell (the rail switch closed)
        self.first_at = None             # fdiv's first edge after rstref's fall, while it is to come
        self.running = False             # fdiv edges come (after the first)
        self.on_total = 0.0

    def set(self, t, refoff=None, rstref=None):
        off = self.refoff if refoff is None else bool(refoff)
        rst = self.rstref if rstref is None else bool(rstref)
        if off and not rst:
            raise AnalogError(f"div40 out of reset (rstref 0) with its rail off (refoff 1) at {t * 1e9:.1f} ns")
        if self.refoff and not off:
            self.t_on = t
        elif off and not self.refoff:
            self.on_total += t - self.t_on
            self.t_on = None
        if self.rstref and not rst:
            up = t - self.t_on
            if up < self.timing.ref_up - 1e-15:
                raise AnalogError(f"rstref fell {up * 1e9:.2f} ns after refoff: div40's rail is up only "
                                  f"{self.timing.ref_up * 1e9:.1f} ns after it (at {t * 1e9:.1f} ns)")
            self.first_at = t + self.timing.ref_first
        if rst:
            self.first_at, self.running = None, False
        self.refoff, self.rstref = off, rst

    def next_time(self):
        return math.inf if self.first_at is None else self.first_at

    def first_due(self, t, eps=1e-15):
        if self.first_at is not None and t >= self.first_at - eps:
            self.first_at, self.running = None, True
            return True
        return False

    def on_s(self, t):
        return self.on_total + (t - self.t_on if self.t_on is not None else 0.0)


def wrap_ui(theta):
    """A phase in UI wrapped to [-0.5, 0.5)."""
    return theta - math.floor(theta + 0.5)


class Pfd:
    """The tri-state PFD against the reference (the module's docstring): its outputs up and dn, the reference
    edges' count k_ref, the scheduled output changes and the reset in progress. AnalogLane is one (its own
    reference loop); beryl.logic.analog2.Slice holds one more, shared by two lanes."""

    def _pfd_init(self, timing):
        self.timing = timing
        self.k_ref = 0                    # next reference edge index
        self.up = 0
        self.dn = 0
        self.reset_until = -1.0           # PFD reset in progress until this time
        self.pending = []                 # [(time, name, value)] scheduled PFD output changes

    def _pfd_next(self):
        """The PFD's next event: the next reference edge or scheduled output change."""
        times = [self.timing.ref_offset + self.k_ref * T_REF]
        if self.pending:
            times.append(min(p[0] for p in self.pending))
        return min(times)

    def _pfd_due(self, t, out, eps=1e-15):
        """At time t: the scheduled output changes that are due, then the reference edge if it is due."""
        if self.pending and min(p[0] for p in self.pending) <= t + eps:
            due = sorted(p for p in self.pending if p[0] <= t + eps)
            self.pending = [p for p in self.pending if p[0] > t + eps]
            for _, name, value in due:
                if getattr(self, name) != value:
                    setattr(self, name, value)
                    out.append((name, value))
            self._pfd_reset()
        if self.timing.ref_offset + self.k_ref * T_REF <= t + eps:
            self.k_ref += 1
            self._pfd_edge("up", out)

    def _pfd_edge(self, name, out):
        """A rising edge at the PFD's input for output name: lost while the output is high or the
        reset is on."""
        if getattr(self, name) or self.t < self.reset_until - 1e-15:
            return
        if any(p[1] == name and p[2] == 1 for p in self.pending):
            return
        if self.timing.pfd_delay > 0:
            self.pending.append((self.t + self.timing.pfd_delay, name, 1))
        else:
            setattr(self, name, 1)
            out.append((name, 1))
            self._pfd_reset()

    def _pfd_reset(self):
        """Both outputs high: both fall together pfd_reset later."""
        if self.up and self.dn and self.reset_until < self.t - 1e-15:
            self.reset_until = self.t + self.timing.pfd_reset
            self.pending += [(self.reset_until, "up", 0), (self.reset_until, "dn", 0)]


class AnalogLane(Pfd):
    """The analog side of one lane at a corner's parameters (see the module's docstring)."""

    def __init__(self, params, *, seed=1, ppm=0.0, timing=None, theta0=None):
        if not isinstance(params, CornerParams):
            raise AnalogError("the model needs a CornerParams (beryl.model.params)")
        if not (isinstance(ppm, (int, float)) and math.isfinite(ppm) and abs(ppm) < 1e4):
            raise AnalogError(f"data offset {ppm!r} ppm is not a small finite number")
        self.p = params
        self._pfd_init(timing or Timing.from_params(params))
        self.ppm = float(ppm)
        self.rng = np.random.default_rng(seed)
        self.data = prbs7(127)
        # inputs from the logic
        self.trim = 0
        self.code = 0
        self.icp = 0
        self.en = False
        self.rstdiv = True
        self.idle = False
        self.half = False
        self.ref = RefDivider(self.timing)   # div40 on refoff and rstref
        self.df = 0.0                     # a disturbance added to the VCO's frequency, Hz
        # state
        self.t = 0.0
        self.n_vco = 0.0                  # VCO cycles
        self.n_release = 0.0              # VCO cycles at the word clock's dividers' release
        self.n_ref = 0.0                  # VCO cycles at fdiv's first edge after div40's release
        self.pc = 0.0                     # clock sample positions (UI)
        self.theta = float(self.rng.uniform(-0.5, 0.5) if theta0 is None else theta0)
        self.data_base = int(self.rng.integers(0, 127))
        self.v = 0.0
        self.vlp = 0.0
        self.f = 0.0
        self.k_fdiv = 1                   # next fdiv edge (in units of 40 VCO cycles after the first)
        self.k_word = 1                   # next word clock edge (in half periods after release)
        self.clk250 = 0
        self.sample_base = 0              # clock sample position at the dividers' release
        self.words_since_release = 0
        self.words = 0                    # words delivered
        self.flips = {}                   # {word index: [bit, ...]} to invert
        self.wrong_bits = 0               # bits made wrong by the eye (not the injected ones)
        self.injected_bits = 0
        self.f_centre = params.vco.f_code(0)   # the code's part of f, settled at code 0 (the pins after reset)
        self._target_code, self._target = None, 0.0
        self.f = self.frequency()

    # ---- inputs
    def set_inputs(self, at=None, **values):
        """The logic's pins. at: the time (s) of the change when the model's own time (its last event) is
        behind it, for div40's waits (the rail's up time is counted from refoff's fall)."""
        ref = {}
        for name, value in values.items():
            if name not in ("trim", "code", "icp", "en", "rstdiv", "idle", "half", "refoff", "rstref"):
                raise AnalogError(f"no input {name!r}")
            if name == "code" and not centre_code_valid(value):
                raise AnalogError(f"centring code {value!r} is outside the DAC's range 0..{CENTRE_CODES - 1}")
            if name in ("refoff", "rstref"):
                if int(value) not in (0, 1):
                    raise AnalogError(f"{name} is 0 or 1, not {value!r}")
                ref[name] = int(value)
                continue
            value = int(value)
            if name == "rstdiv" and not value and self.rstdiv:
                # the word clock's dividers start counting from their reset state
                self._restart_words()
            if name == "half" and bool(value) != self.half and not self.rstdiv:
                # a mode change while they run: their count starts again from here
                self._restart_words()
            setattr(self, name, bool(value) if name in ("en", "rstdiv", "idle", "half") else value)
        if ref:
            self.ref.set(self.t if at is None else max(self.t, at), **ref)
        if not centre_code_valid(self.code) or not 0 <= self.trim < 32 or not 0 <= self.icp < 4:
            raise AnalogError(f"codes out of range: trim {self.trim}, code {self.code}, icp {self.icp}")
        if self.half and not self.has_mode(True):
            raise AnalogError("the 5 Gb/s mode on a parameter set whose half-speed detector was not measured "
                              "(loop.half is none)")
        self.f = self.frequency()

    def _restart_words(self):
        self.n_release = self.n_vco
        self.sample_base = math.floor(self.pc)
        self.k_word, self.words_since_release = 1, 0

    @property
    def refoff(self):
        return int(self.ref.refoff)

    @property
    def rstref(self):
        return int(self.ref.rstref)

    def decide(self, trim):
        """term_cal's comparator at a trim code: 1 = termination above target."""
        try:
            return int(self.p.term.decide(int(trim)))
        except ParamsError as error:
            raise AnalogError(str(error)) from None

    def inject(self, flips):
        """flips: {words from now: [bit, ...]}: those bits of those coming words are inverted."""
        for ahead, bits in flips.items():
            if ahead < 1 or any(not 0 <= b < WORD for b in bits) or len(set(bits)) != len(bits):
                raise AnalogError(f"bad flips {ahead}: {bits}")
            self.flips.setdefault(self.words + ahead, []).extend(bits)

    # ---- the model's figures
    def has_mode(self, half):
        """Whether the set holds a measured detector of that mode (beryl.charac.corner.measure leaves the
        half-speed one out, None, where no case needs it)."""
        return (self.p.loop.half if half else self.p.loop.full) is not None

    @property
    def detector(self):
        return self.p.loop.half if self.half else self.p.loop.full

    @property
    def bit_rate(self):
        return BIT_RATE[self.half] * (1 + self.ppm * 1e-6)

    def frequency(self, v=None, vlp=None, f_centre=None):
        if self.idle:
            return 0.0
        vco = self.p.vco
        lim = vco.v_range
        vf = min(max(self.v if v is None else v, -lim), lim)
        vc = min(max(self.vlp if vlp is None else vlp, -lim), lim)
        fc = self.f_centre if f_centre is None else f_centre
        # p.vco.f(code, vf, vc), with f_code(code) through the pin's lag (f_centre)
        return max(fc + vco.kvco_fine * vf + vco.kvco_coarse * vc + self.df, 0.0)

    def f_centre_target(self):
        """The centring code's part of f once the pin has settled: p.vco.f_code(code) (kept while the code stays)."""
        if self._target_code != self.code:
            self._target_code, self._target = self.code, self.p.vco.f_code(self.code)
        return self._target

    def pump_current(self):
        if not self.en or self.idle:
            return 0.0
        det = self.detector
        return self.p.loop.icp_up[self.icp] * det.kpd * (wrap_ui(self.theta) - det.lock_ui)

    def phase_ui(self):
        return wrap_ui(self.theta)

    def in_eye(self):
        lo, hi = self.detector.eye_ui
        return lo <= wrap_ui(self.theta) <= hi

    # ---- time
    def _word_div(self):
        return 40 if self.half else 20

    def _crossing_time(self, target):
        if self.f <= 0:
            return math.inf
        return self.t + max(target - self.n_vco, 0.0) / self.f

    def next_event(self):
        """The time of the next event: a reference edge, an fdiv or word clock edge, a scheduled PFD
        change, or the next integration step (at most max_step ahead)."""
        times = [self.t + self.timing.max_step, self._pfd_next(), self.ref.next_time()]
        if self.ref.running and not self.idle:
            times.append(self._crossing_time(self.n_ref + 40 * self.k_fdiv))
        if not self.rstdiv and not self.idle:
            times.append(self._crossing_time(self.n_release + self._word_div() * self.k_word / 2))
        return min(times)

    def _integrate(self, dt):
        if dt <= 0:
            return
        p = self.p.loop
        i = self.pump_current()
        rc = p.r * p.c_ripple
        a = math.exp(-dt / rc)
        v_inf = p.r * i
        v_avg = v_inf + (self.v - v_inf) * (1 - a) * rc / dt
        v_end = v_inf + (self.v - v_inf) * a
        b = math.exp(-dt / p.tau)
        vlp_avg = v_avg + (self.vlp - v_avg) * (1 - b) * p.tau / dt
        vlp_end = v_avg + (self.vlp - v_avg) * b
        fc_inf = self.f_centre_target()
        c = math.exp(-dt / CENTRE_TAU)
        fc_avg = fc_inf + (self.f_centre - fc_inf) * (1 - c) * CENTRE_TAU / dt
        self.f_centre = fc_inf + (self.f_centre - fc_inf) * c
        f = self.frequency(v_avg, vlp_avg, fc_avg)
        self.n_vco += f * dt
        dpc = (1 if self.half else 2) * f * dt
        self.pc += dpc
        self.theta += self.bit_rate * dt - dpc
        self.v, self.vlp = v_end, vlp_end
        self.t += dt
        self.f = self.frequency()

    def advance_to(self, t):
        """Advance to time t (s) and return the outputs that change there, [(name, value)]."""
        if t < self.t - 1e-15:
            raise AnalogError(f"time runs backwards: {t} after {self.t}")
        self._integrate(t - self.t)
        self.t = t
        out = []
        eps = 1e-15
        if (self.rstdiv or self.idle) and self.clk250:
            # dividers held (or the VCO stopped): the word clock stays low
            self.clk250 = 0
            out.append(("clk250", 0))
        # scheduled PFD output changes, then the reference edge
        self._pfd_due(t, out, eps)
        # fdiv: its first edge after div40's release (a VCO that runs), then one every 40 VCO cycles
        if self.ref.first_due(t, eps):
            self.n_ref, self.k_fdiv = self.n_vco, 1
            if self.f > 0:
                self._pfd_edge("dn", out)
        elif self.ref.running and not self.idle and self.n_vco >= self.n_ref + 40 * self.k_fdiv - 1e-6:
            self.k_fdiv += 1
            self._pfd_edge("dn", out)
        if not self.rstdiv and not self.idle:
            # word clock edge
            if self.n_vco >= self.n_release + self._word_div() * self.k_word / 2 - 1e-6:
                rising = self.k_word % 2 == 0
                self.k_word += 1
                self.clk250 = 1 if rising else 0
                out.append(("clk250", self.clk250))
                if not rising:
                    # mid-period: the word the next rising edge takes
                    out.append(("q", self._word()))
        return out

    def _word(self):
        """The next 40-bit word (bit i = q_i), sampled up to the coming rising edge of clk250."""
        # word w after the release holds the clock samples base + 40 (w - 1) .. base + 40 w - 1
        first = self.sample_base + WORD * self.words_since_release
        self.words_since_release += 1
        shift = math.floor(self.theta + 0.5)
        bits = [int(self.data[(self.data_base + c + shift) % 127]) for c in range(first, first + WORD)]
        if not self.in_eye():
            wrong = self.rng.integers(0, 2, WORD)
            self.wrong_bits += int(wrong.sum())
            bits = [b ^ int(w) for b, w in zip(bits, wrong)]
        self.words += 1
        for b in self.flips.pop(self.words, []):
            bits[b] ^= 1
            self.injected_bits += 1
        return sum(b << i for i, b in enumerate(bits))

    # ---- what the bench checks against
    def best_trim(self):
        """The trim code the model's comparator gives: the highest code deciding 1 whose next code
        decides 0, or None when there is no such crossing."""
        found = [c for c in range(31) if self.decide(c) and not self.decide(c + 1)]
        return max(found) if found else None

    def best_code(self):
        """The centring code whose free-running frequency is nearest 5 GHz (p.vco.f_code)."""
        return min(range(CENTRE_CODES), key=lambda c: abs(self.p.vco.f_code(c) - F_TARGET))

    def hold_range(self, icp=None):
        """(low, high) of the VCO's free-running frequency error, Hz, that the loop can hold at a pump
        code (icp; None: the present one) and the present mode: the pump's largest mean current (theta_w
        at +-0.5 UI), through R and both paths (the clip at v_range included)."""
        p, det = self.p.loop, self.detector
        code = self.icp if icp is None else icp
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(p.icp_up):
            raise AnalogError(f"no pump code {code!r}")
        out = []
        for edge in (-0.5, 0.5):
            v = p.r * p.icp_up[code] * det.kpd * (edge - det.lock_ui)
            vc = min(max(v, -self.p.vco.v_range), self.p.vco.v_range)
            out.append((self.p.vco.kvco_fine + self.p.vco.kvco_coarse) * vc)
        return min(out), max(out)
