#!/usr/bin/env python3
"""The clock bench: the I-to-Q phase error at the detector's clock inputs, as transistors (beryl.matching).

    python3 benches/clock.py [--corner tt] [--seed N]      (signoff sets the corner and the seed)

The VCO (vco, with tune, centre_dac and bias, beryl.vcosearch's deck; vco and tune as signoff gives them,
extracted where drawn) loaded by clkbuf, the centring DAC at mid-scale and vctl = vref, one transient
from its operating point (the ring kicked off balance) of beryl.matching.CLOCK_STOP; from CLOCK_SETTLE on,
the phase of ckq behind cki at clkbuf's outputs against 90 degrees, and cki's duty-cycle error as the odd
bits' sampling instant against the even ones' in UI (information: in this lane ckq clocks only div40 and a
dummy). Under a seed the same on the nominal netlist (the header's _mismatch sections as the nominal ones;
one run, the same for every seed, which beryl.simcache keeps). Prints `quadrature_deg = X` and
`duty_skew_ui = Y`, each the seed's less the nominal netlist's (0 without a seed: signoff's statistic takes
the samples' mean plus and minus three sigma against the row's limit, so the figure is the offset that
mismatch gives), and '#' lines (both netlists' own figures, the frequency, the I periods measured). signoff repeats it on fixed mismatch seeds
(quadrature_error_mismatch: three sigma about the mean). Exits 1 with a message and no figure on any
failure.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl import matching, raw, vcosearch  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402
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
    nominal = ctx.nominal_twin()
    err, skew, period, n = quadrature(ctx, "clock")
    err0, skew0, _, _ = quadrature(nominal, "clock_nominal") if nominal is not ctx else (err, skew, period, n)
    # the detector samples even bits on cki's falling edges, odd bits on its rising ones: a period is 2 UI
    return [f"quadrature_deg = {err - err0:.5f}", f"duty_skew_ui = {2.0 * (skew - skew0):.5f}",
            f"# I-to-Q phase error {err:+.4f} deg, the nominal netlist's {err0:+.4f} deg: {err - err0:+.4f} deg of offset",
            f"# cki's high time less half its period: {skew * period * 1e12:+.3f} ps, {2.0 * skew:+.5f} UI at 10 Gb/s, "
            f"the nominal netlist's {2.0 * skew0:+.5f} UI (the odd bits' sampling instant against the even ones'; ckq "
            f"clocks only div40 and a dummy)",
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
