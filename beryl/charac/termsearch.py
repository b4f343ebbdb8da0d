"""Termination calibration on term_cal's transistors, and term's differential resistance.

Shared by the term, pad, model and lane benches (each runs it itself; no result is shared between
benches). One deck serves every run, so that all runs are one mismatch sample (only source values
change between runs): term_cal with the bench precision resistor R_ext = 397 ohm from rext to vdd,
term with its common mode held by bias, the trim bus and the calibration clock (125 MHz) from bench
sources, and a floating test current source across term's inputs (0 during the search).

    bench = TermBench(ctx)
    code = bench.calibrate()      # successive approximation (beryl.charac.termcal.sar), then a confirming run
    rdiff = bench.rdiff(code)     # small-signal differential resistance at that code, ohm
    bench.log                     # the trials and decisions, for the run folder

1. Search: for each trial code a transient holds the code for 3 clocks and cmp is read just before
   each following rising edge; all three must agree. cmp = 1 means the termination is above target,
   so the search keeps the highest code that still decides 1. A run holding the code found and the
   next code confirms the crossing.
2. Measurement: at the code found, two operating points with +0.1 mA and -0.1 mA of differential
   test current: rdiff = (vd(+) - vd(-)) / 0.2 mA. The chord over +-4 mA (+-0.2 V a side, the
   largest signal) is logged beside it.

Failures raise BenchError or termcal.CalError: a failed run, cmp undecided or never changing, a
search that did not converge, mismatch draws that differ between runs.
"""

import re

from . import termcal
from ..kit import BenchError, measured

R_EXT = 397.0       # bench precision resistor, rext to vdd: 8 x 49.6 ohm (E192, 0.1%)
I_SMALL = 1e-4      # small-signal test current
I_LARGE = 4e-3      # +-0.4 V differential at 100 ohm


def need_cells(ctx, names):
    text = ctx.netlist.read_text() if ctx.netlist.is_file() else ""
    missing = [n for n in names if not re.search(rf"^\s*\.subckt\s+{n}\s", text, re.M | re.I)]
    if missing:
        raise BenchError(f"the cells netlist {ctx.netlist} has no subcircuit {', '.join(missing)}")


def deck(ctx, codes, control):
    """The one deck of this bench: codes held 3 clocks each, then the control block."""
    return f"""* term bench: term_cal search and term's rdiff
{ctx.includes(("term_cal",))}
vsup vdd 0 {{vdd}}
vsupc vcc 0 {{vcc}}
* bench precision resistor, rext to the vdd that term_cal uses
rext vdd rext {R_EXT}
{termcal.clock_source()}{termcal.trim_sources(codes)}
xcal rext t0 t1 t2 t3 t4 clk cmp vdd 0 term_cal
xbias vcm vref vcc vdd 0 bias
xterm inp inn vcm t0 t1 t2 t3 t4 vdd 0 term
* floating differential test current, into inp and out of inn
itest inn inp dc 0
.control
{control}
.endc
.end
"""


class TermBench:
    """The calibration search and rdiff on one deck. `deck(ctx, codes, control)` gives the deck text;
    the default is this module's (term_cal and term); the pad bench passes its own, which adds the
    pads, the CTLE and an AC port around the same term_cal and trim bus."""

    def __init__(self, ctx, deck=None):
        self.ctx = ctx
        self.deck = deck or globals()["deck"]
        self.runs = 0
        self.nref = []
        self.log = []

    def trial(self, codes):
        """Run the deck holding codes in turn; {code: decision}."""
        self.runs += 1
        name = f"cal_{self.runs:02d}"
        stop = termcal.run_length(codes)
        control = (f"tran 10p {stop:.4e} 0 50p\n"
                   f"write {name}.raw v(cmp) v(clk)\n"
                   "let nref0 = v(xcal.nref)[0]\n"
                   "echo \"cal_nref = $&nref0\"\n"
                   "meas tran cal_idd avg i(vsup) from=0 to=" + f"{stop:.4e}")
        text = self.ctx.run(name, self.deck(self.ctx, codes, control))
        self.nref.append(measured(text, ["cal_nref"])["cal_nref"])
        idd = -measured(text, ["cal_idd"])["cal_idd"]
        bits = termcal.decisions(self.ctx.dir / f"{name}.raw", "v(cmp)", len(codes) * termcal.HOLD, self.ctx.vdd)
        found = termcal.per_code(codes, bits)
        self.log.append(f"{name}: codes {codes} cmp {bits} vdd current {idd * 1e3:.3f} mA")
        return found

    def calibrate(self):
        code, trace = termcal.sar(lambda c: self.trial([c])[c])
        self.log.append("search: " + ", ".join(f"{c}->{int(d)}" for c, d in trace) + f"; code {code}")
        top = (1 << termcal.BITS) - 1
        found = self.trial([code, code + 1] if code < top else [code])
        termcal.check_bracket(code, found)
        self.log.append(f"confirmed: code {code} decides 1, code {code + 1} decides 0")
        spread = max(self.nref) - min(self.nref)
        if spread > 1e-6:
            raise BenchError(f"term_cal's reference node differs by {spread:.3g} V between runs: the runs "
                             "are not one mismatch sample")
        return code

    def rdiff(self, code):
        lines = []
        for tag, amps in (("s", I_SMALL), ("l", I_LARGE)):
            for sign, label in ((1, "p"), (-1, "m")):
                lines.append(f"alter itest dc={sign * amps:.4e}\nop\nlet vd = v(inp) - v(inn)\n"
                             f"echo \"meas_vd_{tag}{label} = $&vd\"")
        lines.append("alter itest dc=0\nop")
        lines.append(f"let isink = (v(vdd) - v(rext)) / {R_EXT}")
        lines.append("let vcm_v = v(vcm)\nlet vrep = v(xcal.rep)\nlet vrext = v(rext)")
        for n in ("vcm_v", "vrep", "vrext", "isink"):
            lines.append(f"echo \"meas_{n} = $&{n}\"")
        text = self.ctx.run("rdiff", deck(self.ctx, [code], "\n".join(lines)))
        names = ["meas_vd_sp", "meas_vd_sm", "meas_vd_lp", "meas_vd_lm", "meas_vcm_v", "meas_vrep", "meas_vrext",
                 "meas_isink"]
        got = measured(text, names)
        small = (got["meas_vd_sp"] - got["meas_vd_sm"]) / (2 * I_SMALL)
        large = (got["meas_vd_lp"] - got["meas_vd_lm"]) / (2 * I_LARGE)
        if not 20 < small < 500:
            raise BenchError(f"rdiff {small:.4g} ohm is not a termination: see {self.ctx.dir / 'rdiff.log'}")
        self.log.append(f"code {code}: rdiff small-signal {small:.3f} ohm, chord over +-{I_LARGE * 1e3:.0f} mA "
                        f"{large:.3f} ohm; vcm {got['meas_vcm_v']:.4f} V; at code {code} with the clock low: "
                        f"v(rep) {got['meas_vrep']:.4f} V, v(rext) {got['meas_vrext']:.4f} V, sink current "
                        f"{got['meas_isink'] * 1e3:.4f} mA")
        return small
