"""The two-lane slice's analog side as its logic sees it (circuits/lanes2.spice): two lanes, each a
beryl.logic.analog.AnalogLane at its own parameters, seed and data offset, and the reference loop they share:
refsel, one div40 and one PFD against the reference.

Each lane is the single lane's model (its termination comparator, VCO, loop, word clock and words) less
its own reference loop: the PFD outputs that AnalogLane makes from its own divider are dropped here. The
shared loop:

refsel: sel = 0 passes lane a's VCO to div40, sel = 1 lane b's. A deselected lane's clock is not seen
(refsel's bench: -57 to -63 dB at div40), and the selection loads neither lane differently (each lane's
VCO is the same whether selected or not).

div40: on its own pins refoff (1 = its CML stages off, the rail switch open) and rstref (1 = held in reset),
with the single lane's rules (beryl.logic.analog.RefDivider: no fdiv edge while either is high; rstref may
fall only once the rail is up, ref_up after refoff's fall, else AnalogError; fdiv's first edge ref_first after
rstref's fall); from that first edge it counts the selected lane's VCO cycles, and fdiv rises each time the
count passes a multiple of 40. When sel changes, the count goes on from where
it was with the other lane's cycles (the divider's state is kept; only its input changes).

PFD: beryl.logic.analog.Pfd on the reference (the same edges as each lane's) and fdiv.

    s = Slice({"a": params_a, "b": params_b}, seeds={"a": 1, "b": 2}, ppm={"a": 300, "b": -300})
    s.set_inputs("a", trim=.., code=.., ...)      # a lane's pins, as AnalogLane.set_inputs
    s.set_shared(sel=0, refoff=0, rstref=1)
    t = s.next_event()
    changes = s.advance_to(t)      # [(name, value)]: 'up', 'dn' (shared), ('clk250_a', v), ('q_a', word), ...
"""

import math

from .analog import AnalogError, AnalogLane, Pfd, RefDivider, Timing
from ..model.params import CornerParams

LANES = ("a", "b")
DIV = 40


class Slice(Pfd):
    """Two lanes and the shared reference loop (see the module's docstring)."""

    def __init__(self, params, *, seeds=None, ppm=None, timing=None):
        if set(params) != set(LANES) or not all(isinstance(p, CornerParams) for p in params.values()):
            raise AnalogError(f"the slice needs a CornerParams for each of lanes {', '.join(LANES)}")
        seeds = seeds or {"a": 1, "b": 2}
        ppm = ppm or {}
        self.lanes = {k: AnalogLane(params[k], seed=seeds[k], ppm=ppm.get(k, 0.0), timing=timing) for k in LANES}
        self._pfd_init(timing or Timing.from_params(params["a"]))
        self.t = 0.0
        self.sel = 0
        self.ref = RefDivider(self.timing)
        self.count = 0.0          # div40's count (VCO cycles) at mark
        self.mark = 0.0           # the selected lane's VCO cycles at the last release or change of sel
        self.k_fdiv = 1           # next fdiv edge, in units of DIV counts

    @property
    def selected(self):
        return self.lanes[LANES[self.sel]]

    def set_inputs(self, lane, **values):
        if lane not in self.lanes:
            raise AnalogError(f"no lane {lane!r}: the slice has {', '.join(LANES)}")
        self.lanes[lane].set_inputs(**values)

    @property
    def rstref(self):
        return self.ref.rstref

    @property
    def refoff(self):
        return self.ref.refoff

    def set_shared(self, at=None, **values):
        """sel, refoff, rstref; at as AnalogLane.set_inputs'."""
        ref = {}
        for name, value in values.items():
            if name not in ("sel", "rstref", "refoff"):
                raise AnalogError(f"no shared input {name!r}")
            value = int(value)
            if value not in (0, 1):
                raise AnalogError(f"{name} is 0 or 1, not {value!r}")
            if name == "sel" and value != self.sel:
                self.count = self._count()
                self.sel = value
                self.mark = self.selected.n_vco
            if name in ("rstref", "refoff"):
                ref[name] = value
        if ref:
            self.ref.set(self.t if at is None else max(self.t, at), **ref)

    def _count(self):
        return self.count + (self.selected.n_vco - self.mark)

    def _fdiv_time(self):
        lane = self.selected
        if not self.ref.running or lane.f <= 0:
            return math.inf
        return self.t + max(DIV * self.k_fdiv - self._count(), 0.0) / lane.f

    def next_event(self):
        return min([lane.next_event() for lane in self.lanes.values()]
                   + [self._pfd_next(), self._fdiv_time(), self.ref.next_time()])

    def advance_to(self, t):
        if t < self.t - 1e-15:
            raise AnalogError(f"time runs backwards: {t} after {self.t}")
        out = []
        for name, lane in self.lanes.items():
            for pin, value in lane.advance_to(t):
                if pin in ("clk250", "q"):
                    out.append((f"{pin}_{name}", value))
                # its own PFD's up and dn are not the slice's: dropped
        self.t = t
        self._pfd_due(t, out)
        if self.ref.first_due(t):
            # fdiv's first edge after the release: the count starts here
            self.count, self.mark, self.k_fdiv = 0.0, self.selected.n_vco, 1
            if self.selected.f > 0:
                self._pfd_edge("dn", out)
        elif self.ref.running and self._count() >= DIV * self.k_fdiv - 1e-6:
            self.k_fdiv += 1
            self._pfd_edge("dn", out)
        return out
