#!/usr/bin/env python3
"""The lane bench: PRBS7 at 10 Gb/s through the bench transmitter, the channel and the whole transistor lane.

    python3 benches/lane.py [--corner tt]          (signoff runs it with $SIGNOFF_* set)

1. Codes for this corner: the termination trim from the calibration search (term_cal's replica and
   StrongARM, beryl.termsearch), and the VCO centring code and the coarse low-pass voltage that
   put the VCO at 5 GHz with vctl at vref (beryl.vcosearch). The logic will find these on
   the model later; here those transistor searches find them at this corner.
2. An open-loop run of the whole lane (pump off) for 3 ns, which moves the coarse low-pass voltage to
   where the lane's own simulation runs the VCO at 5 GHz (trim_vlp).
3. The closed-loop run: transmitter (800 mVppd into a matched load, 50 ohm a side, 25 ps edges, AC-coupled
   by bench capacitors), channel/channel.spice, the lane subcircuit with every block as transistors,
   bench supplies, the 125 MHz reference, the precision resistor, and the codes as CMOS levels. The loop
   starts from the coarse low-pass voltage of step 2; the pump is off for the operating point and on from
   0.1 ns; the clock dividers are held in reset (rstdiv) through the operating point and released at
   2.5 ns; the VCO's ring is started by a current kick at t = 0, standing in for device noise.
4. Every 40-bit word read at clk250's rising edges from LOCK_NS on is compared with the bits sent: the
   stream q_0..q_39 of successive words, aligned once against the PRBS7 sent.
5. Energy per bit from the vcc and vdd currents over the compared window.

Prints prbs_errors, bits_compared, energy_pj_bit, and information lines starting with '#'.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl import raw, termcal  # noqa: E402
from beryl.energy import energy_per_bit  # noqa: E402
from beryl.freq import FreqError  # noqa: E402
from beryl.kit import BenchError, Context  # noqa: E402
from beryl.lanedeck import ICP_CODE, LOCK_NS, MAX_STEP_PS, STOP_NS, UI, WORD_NS, deck, initial_conditions, trim_vlp  # noqa: E402
from beryl.prbs import compare  # noqa: E402
from beryl.termsearch import R_EXT, TermBench  # noqa: E402
from beryl.vcosearch import characterise  # noqa: E402
from beryl.words import WordError, words_from_raw  # noqa: E402


def trim_code(ctx):
    """The termination code from the calibration search with term_cal's transistors (beryl.termsearch)."""
    bench = TermBench(ctx)
    try:
        code = bench.calibrate()
    finally:
        (ctx.dir / "lane_term.log").write_text("\n".join(bench.log) + "\n")
    return code, R_EXT


def centring(ctx):
    """The centring code and coarse low-pass voltage for 5 GHz at vctl = vref (beryl.vcosearch), with the
    coarse Kvco there."""
    got = characterise(ctx)
    (ctx.dir / "lane_vco.log").write_text("\n".join(got["log"]) + "\n")
    return got["centre_code"], got["vlp_lock"], got["kvco_coarse"]


def main(argv=None):
    ap = argparse.ArgumentParser(description="the lane bench")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--trim", type=int, help="termination code (default: found by the calibration search)")
    ap.add_argument("--code", type=int, help="VCO centring code (default: found by the centring search)")
    ap.add_argument("--vlp", type=float, help="coarse low-pass voltage (default: found by the centring search)")
    ap.add_argument("--kc", type=float, default=1570.0, help="coarse Kvco in MHz/V, with --code and --vlp")
    ap.add_argument("--stop-ns", type=float, default=STOP_NS)
    ap.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS)
    args = ap.parse_args(argv)
    try:
        ctx = Context("lane", args.corner)
        info = []
        if args.trim is None:
            trim, rext = trim_code(ctx)
        else:
            trim, rext = args.trim, R_EXT
        if args.code is None or args.vlp is None:
            code, vlp, kc = centring(ctx)
        else:
            code, vlp, kc = args.code, args.vlp, args.kc * 1e6
        codes = dict(trim=trim, code=code, icp=ICP_CODE, rext=rext)
        vlp_open, f_open = trim_vlp(ctx, codes, vlp, kc)
        info.append(f"codes at {ctx.corner}: trim {trim}, centre {code}; coarse low-pass {vlp:.4f} V from the "
                    f"centring search, {vlp_open:.4f} V after the open-loop lane run ({f_open / 1e9:.4f} GHz there)")
        codes["ic"] = initial_conditions(ctx, vlp_open)
        n_bits = int(round(args.stop_ns * 1e-9 / UI)) + 2
        text, bits = deck(ctx, codes, n_bits, args.stop_ns, args.max_step_ps)
        log = ctx.run("lane", text, minutes=55)
        plot = raw.last_plot(ctx.dir / "lane.raw", "transient")
        words, times = words_from_raw(ctx.dir / "lane.raw", ctx.vdd, LOCK_NS * 1e-9)
        rx = words.reshape(-1)
        result = compare(rx, bits)
        t0 = times[0] - WORD_NS * 1e-9
        t1 = times[-1]
        t = plot["time"]
        e = energy_per_bit(t, [(ctx.vcc, -plot["i(vcc)"]), (ctx.vdd, -plot["i(vdd)"])], t0, t1, 1 / UI)
        info.append(f"{len(words)} words from {times[0] * 1e9:.2f} ns to {times[-1] * 1e9:.2f} ns, "
                    f"aligned at bit {result['offset']} of the stream sent")
        (ctx.dir / "lane_summary.txt").write_text("\n".join(info) + "\n")
    except (BenchError, WordError, FreqError, raw.RawError, termcal.CalError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for line in info:
        print("# " + line)
    print(f"prbs_errors = {result['errors']}")
    print(f"bits_compared = {result['bits']}")
    print(f"energy_pj_bit = {e * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
