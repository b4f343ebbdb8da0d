"""pad bench: worst differential return loss at the pads, 10 MHz to 5 GHz, with the termination
at the code that the calibration finds.

    python3 benches/pad.py [--corner tt] [--seed N]       (signoff sets the corner)

The load is the lane's input as lane.spice draws it: pad_esd on both pads (ESD rail on vcc),
the lane's 40 um (4 fF) of wire from each pad to term and ctle, term with its common mode from
bias, ctle (its outputs with the lane's 10 fF of wire), and term_cal with the bench precision
resistor (397 ohm, rext to vdd) on the same trim bus. One deck serves every run, as in
benches/term.py: first the calibration search of beryl.charac.termsearch, driven code by code on term_cal's
transistors (benches share no results, so it runs again here), then an AC analysis at the code
found with a floating 100 ohm differential port (1 V between two 50 ohm resistors to the pads).
beryl.measure.rl turns v(rxp), v(rxn) and the port current into S11dd and picks the worst return loss
over 10 MHz to 5 GHz (500 linear points, both ends included).

Prints on stdout only `rl_min_db = X` (positive dB, larger is better). The run folder keeps the
decks, raw files, ngspice logs and pad_bench.log: the search, the frequency of the worst point,
Zdd there and at 1, 2.5 and 5 GHz, and pad_esd's own capacitance at 1 and 5 GHz (one pad at vcm,
its rail at vcc). Exits non-zero with a message on any failure.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import termcal  # noqa: E402
from beryl.charac.termsearch import R_EXT, TermBench, need_cells  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402
from beryl.measure import rl  # noqa: E402
from beryl.measure.raw import RawError, last_plot  # noqa: E402

FMIN, FMAX = 10e6, 5e9
Z0 = 100.0


def deck(ctx, codes, control):
    return f"""* pad bench: calibration, then differential return loss at the pads
{ctx.includes(("term_cal",))}
vsup vdd 0 {{vdd}}
vsupc vcc 0 {{vcc}}
* bench precision resistor, rext to the vdd that term_cal uses
rext vdd rext {R_EXT}
{termcal.clock_source()}{termcal.trim_sources(codes)}
xcal rext t0 t1 t2 t3 t4 clk cmp vdd 0 term_cal
xbias vcm vref vcc vdd 0 bias
xpadp rxp rxp_c vcc 0 pad_esd
xpadn rxn rxn_c vcc 0 pad_esd
xw_rxp rxp_c 0 cparasitic c=4e-15
xw_rxn rxn_c 0 cparasitic c=4e-15
xterm rxp_c rxn_c vcm t0 t1 t2 t3 t4 vdd 0 term
xctle rxp_c rxn_c ctp ctn vcc 0 ctle
xw_ctp ctp 0 cparasitic c=10e-15
xw_ctn ctn 0 cparasitic c=10e-15
* floating differential port: 1 V between two 50 ohm resistors, no DC path to ground
vport sp sn dc 0 ac 1
rportp sp rxp {Z0 / 2}
rportn sn rxn {Z0 / 2}
.control
{control}
.endc
.end
"""


class Bench(TermBench):
    """The calibration search of beryl.charac.termsearch on this bench's deck, then the return loss."""

    def __init__(self, ctx):
        super().__init__(ctx, deck=deck)

    def return_loss(self, code):
        control = (f"ac lin 500 {FMIN:.4e} {FMAX:.4e}\n"
                   "write ac.raw v(rxp) v(rxn) i(vport)")
        self.ctx.run("ac", deck(self.ctx, [code], control))
        try:
            freq, s = rl.s11dd_from_raw(self.ctx.dir / "ac.raw", "v(rxp)", "v(rxn)", "i(vport)", current_sign=-1, z0=Z0)
        except rl.RlError as error:
            raise BenchError(str(error)) from None
        loss = rl.return_loss_db(s)
        worst, at = rl.worst_return_loss(freq, loss, FMIN, FMAX)
        z = Z0 * (1 + s) / (1 - s)
        for f0 in (FMIN, 1e9, 2.5e9, FMAX, at):
            k = int(np.argmin(np.abs(freq - f0)))
            c_side = 2 * (1 / z[k]).imag / (2 * np.pi * freq[k])
            self.log.append(f"{freq[k] / 1e9:7.3f} GHz: Zdd {z[k].real:8.3f} {z[k].imag:+8.3f}j ohm, RL {loss[k]:6.2f} dB, "
                            f"capacitance a side (pad, ESD, wire, term, ctle) {c_side * 1e15:6.1f} fF")
        self.log.append(f"worst return loss {worst:.3f} dB at {at / 1e9:.3f} GHz (code {code})")
        return worst

    def pad_alone(self):
        text = f"""* pad_esd alone: one pad at vcm, its ESD rail at vcc
{self.ctx.includes(())}
vsupc vcc 0 {{vcc}}
vpad pad 0 dc {{0.46*vcc}} ac 1
xpad pad core vcc 0 pad_esd
.control
ac lin 5 1e9 5e9
write pad_alone.raw i(vpad)
.endc
.end
"""
        self.ctx.run("pad_alone", text)
        try:
            p = last_plot(self.ctx.dir / "pad_alone.raw", "ac")
        except (RawError, KeyError, IndexError, ValueError) as error:
            raise BenchError(f"pad_alone.raw: {error}") from None
        f = p["frequency"].real
        c = -p["i(vpad)"].imag / (2 * np.pi * f)
        self.log.append("pad_esd alone (pad at 0.46 vcc, rail at vcc): " +
                        ", ".join(f"{c[k] * 1e15:.1f} fF at {f[k] / 1e9:.0f} GHz" for k in (0, len(f) - 1)))


def main(argv=None):
    ap = argparse.ArgumentParser(description="differential return loss at the pads")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        ctx = Context("pad", args.corner, args.seed)
        need_cells(ctx, ("pad_esd", "term", "sa_comp", "bias", "ctle"))
        bench = Bench(ctx)
        try:
            code = bench.calibrate()
            worst = bench.return_loss(code)
            bench.pad_alone()
        finally:
            (ctx.dir / "pad_bench.log").write_text(
                f"pad bench, corner {ctx.corner}, seed {ctx.seed}, R_ext {R_EXT} ohm\n" + "\n".join(bench.log) + "\n")
    except (BenchError, termcal.CalError, rl.RlError) as error:
        print(f"pad bench: {error}", file=sys.stderr)
        return 1
    print(f"rl_min_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
