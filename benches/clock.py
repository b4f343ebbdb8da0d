#!/usr/bin/env python3
"""The clock bench: the I-to-Q phase error at the detector's clock inputs, as transistors (beryl.mismatch.matching).

    python3 benches/clock.py [--corner tt] [--seed N]      (signoff sets the corner and the seed)

The VCO (vco, with tune, centre_dac and bias, beryl.charac.vcosearch's deck; vco and tune as signoff gives them,
extracted where drawn) loaded by clkbuf, the centring DAC at mid-scale and vctl = vref, one transient
from its operating point (the ring kicked off balance) of beryl.mismatch.matching.CLOCK_STOP; from CLOCK_SETTLE on,
the phase of ckq behind cki at clkbuf's outputs against 90 degrees, and cki's duty-cycle error as the odd
bits' sampling instant against the even ones' in UI (in this lane ckq clocks only div40 and a dummy).
Prints `quadrature_deg = X` (the I-to-Q error, degrees) and `duty_skew_ui = Y` (the duty-cycle error, UI),
this netlist's own (the seed's, under a seed), and '#' lines: what is printed and why, the high time in
ps, the frequency and the I periods measured. signoff repeats it on fixed mismatch seeds
(quadrature_error_mismatch, duty_skew_mismatch): their statistic is three sigma about the samples' mean,
which the nominal netlist's figure, the same constant in every seed, does not change, so no nominal run is
made. Exits 1 with a message and no figure on any failure.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import vcosearch  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402
from beryl.measure import raw  # noqa: E402
from beryl.mismatch import matching  # noqa: E402
from beryl.model.params import CENTRE_CODES  # noqa: E402

CODE = CENTRE_CODES // 2
CLOCKS = "v(cki_p) v(cki_n) v(ckq_p) v(ckq_n)"


def quadrature(ctx, title):
    """(quadrature error deg, duty skew (fraction of the period), period s, I periods) of one context."""
    body = [f"alterparam {k}={v}" for k, v in vcosearch.code_bits(CODE).items()]
    body += ["reset", f"tran 1p {matching.CLOCK_STOP:.4g} 0 {matching.CLOCK_STEP:.3g}",
             f"write {title}.raw v(ip) v(in) {CLOCKS}"]
    text = vcosearch.deck(ctx, title, body, hold_vlp=False)
    # clkbuf's outputs, beside the VCO's own vectors that the deck saves
    text = text.replace("\n.control\n", f"\n.save {CLOCKS}\n.control\n", 1)
    ctx.run(title, text, minutes=20)
    try:
        plot = raw.last_plot(ctx.dir / f"{title}.raw", "transient")
        err, period, n = matching.quadrature(plot["time"], plot["v(cki_p)"], plot["v(cki_n)"], plot["v(ckq_p)"],
                                             plot["v(ckq_n)"], matching.CLOCK_SETTLE)
        skew, _ = matching.duty_skew(plot["time"], plot["v(cki_p)"], plot["v(cki_n)"], matching.CLOCK_SETTLE)
    except (raw.RawError, KeyError, OSError) as error:
        raise BenchError(f"the clock run: {error}") from None
    return err, skew, period, n


def run(ctx):
    err, skew, period, n = quadrature(ctx, "clock")
    which = f"seed {ctx.seed}" if ctx.seed else "no mismatch"
    # the detector samples even bits on cki's falling edges, odd bits on its rising ones: a period is 2 UI
    return [f"quadrature_deg = {err:.5f}", f"duty_skew_ui = {2.0 * skew:.5f}",
            f"# quadrature_deg and duty_skew_ui: this netlist's own ({which}), not less a nominal one: the rows' "
            "statistic, three sigma about the samples' mean, is the same either way",
            f"# I-to-Q phase error {err:+.4f} deg (ckq's delay behind cki less 90 degrees)",
            f"# cki's high time less half its period: {skew * period * 1e12:+.3f} ps, {2.0 * skew:+.5f} UI at 10 Gb/s "
            "(the odd bits' sampling instant against the even ones'; ckq clocks only div40 and a dummy)",
            f"# {n} I periods from {matching.CLOCK_SETTLE * 1e9:g} ns, {1e-9 / period:.4f} GHz at centring code {CODE}",
            f"# corner {ctx.corner}, seed {ctx.seed}; {ctx.source()}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the clock's I-to-Q phase error at the detector's clock inputs")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int)
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        lines = run(Context("clock", args.corner, args.seed))
    except (BenchError, ValueError) as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
