"""vco bench: the VCO with both V-to-I paths (tune) and the centring DAC, loaded by clkbuf
(beryl.charac.vcosearch holds the decks and the searches; its header tells what each run does).

    python3 benches/vco.py [--corner tt] [--surroundings centre_dac,clkbuf,bias] [--range-only]
                                                  (signoff runs it with $SIGNOFF_* set)

--surroundings names leaf blocks that the bench takes as schematics from circuits/ rather than from
signoff's netlist: signoff/vco.toml's bench holds only the drawn vco and tune (extracted), with the
centring DAC, the clock buffers and bias as their stimulus, load and reference.

Prints fmin_ghz, fmax_ghz, kvco_fine_mhz_v, centre_code, centre_residual_mhz (the free-running frequency at
that code, vctl = vref with the coarse node at its DC, less 5 GHz), centre_step_mhz (the step from that code's
pair), vlp_lock_v (the coarse state at lock in volts of vctl: vref plus vctl - vref), vcg_lock_v (tune's coarse
node there, the filtered gate of its coarse output mirror), kvco_coarse_mhz_v, vco_ivcc_ma, vco_ivdd_ma; writes
vco_summary.txt beside the decks' logs. With --range-only the search and the range points alone (no lock
point): fmin_ghz, fmax_ghz and the three centre_ figures. Exits non-zero on any failure.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from beryl.charac.vcosearch import characterise  # noqa: E402
from beryl.kit import BenchError, Context, yield_to_the_lane  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="VCO, tune and centre_dac: range and fine Kvco at lock")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--surroundings", default="",
                    help="leaf blocks taken from circuits/ around the blocks under test (signoff/vco.toml: the "
                         "DAC, clock buffers and bias around the drawn vco and tune)")
    ap.add_argument("--range-only", action="store_true",
                    help="the centring search and the tuning curve's range points alone: fmin_ghz, fmax_ghz, "
                         "centre_code, centre_residual_mhz and centre_step_mhz (signoff/vco.toml's row reads fmax)")
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        ctx = Context("vco", args.corner, surroundings=[n for n in args.surroundings.split(",") if n])
        got = characterise(ctx, with_lock=not args.range_only)
        (ctx.dir / "vco_summary.txt").write_text("\n".join(got["log"]) + "\n")
    except BenchError as error:
        print(f"bench vco: {error}", file=sys.stderr)
        return 1
    print(f"fmin_ghz = {got['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {got['fmax'] / 1e9:.4f}")
    print(f"centre_code = {got['centre_code']}")
    print(f"centre_residual_mhz = {(got['centre_f'] - 5e9) / 1e6:.3f}")
    print(f"centre_step_mhz = {got['centre_lsb'] / 1e6:.3f}")
    if args.range_only:
        return 0
    print(f"kvco_fine_mhz_v = {got['kvco_fine'] / 1e6:.1f}")
    print(f"vlp_lock_v = {got['vlp_lock']:.4f}")
    print(f"vcg_lock_v = {got['vcg_lock']:.4f}")
    print(f"kvco_coarse_mhz_v = {got['kvco_coarse'] / 1e6:.1f}")
    print(f"vco_ivcc_ma = {got['ivcc'] * 1e3:.3f}")
    print(f"vco_ivdd_ma = {got['ivdd'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
