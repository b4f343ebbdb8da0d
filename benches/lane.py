#!/usr/bin/env python3
"""The lane bench: PRBS7 at 10 Gb/s through the bench transmitter, the channel and the whole transistor lane.

    python3 benches/lane.py [--corner tt]          (signoff runs it with $SIGNOFF_* set)

1. Codes for this corner: the termination trim from the calibration search (term_cal's replica and
   StrongARM, beryl.termsearch), and the VCO centring code and the coarse low-pass voltage that
   put the VCO at 5 GHz with vctl at vref (beryl.vcosearch). The logic will find these on
   the model later; here those transistor searches find them at this corner.
2. One or two open-loop runs of the whole lane (pump off, 3 ns each, the closed-loop run's start),
   which move the coarse low-pass voltage to where the lane's own simulation runs the VCO at 5 GHz,
   and measure the data's phase at the detector, from which the transmitter's start delay that puts
   the data at the lock phase follows (beryl.lanedeck.open_loop).
3. The closed-loop run: transmitter (800 mVppd into a matched load, 50 ohm a side, 25 ps edges, AC-coupled
   by bench capacitors), channel/channel.spice, the lane subcircuit with every block as transistors,
   bench supplies, the 125 MHz reference, the precision resistor, and the codes as CMOS levels. It
   starts as beryl/lanedeck.py's docstring says (operating point with the VCO ring and the data path
   held off balance, KLU, gear, steps of at most 3 ps), from the coarse voltage and with the
   transmitter delay of step 2; the pump is on (en = 1) from the operating point on, which the held
   start leaves idle; the clock dividers are held in reset (rstdiv) through the operating point and
   released at 0.3 ns.
4. Every 40-bit word read at clk250's rising edges from LOCK_NS on is compared with the bits sent: the
   stream q_0..q_39 of successive words, aligned once against the PRBS7 sent.
5. Energy per bit from the vcc and vdd currents over the compared window.
6. How settled the loop is: vctl - vref averaged over each 5 ns, and the data's phase at the detector
   (the CTLE's output against cki) over each 5 ns, as information lines.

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
from beryl.lanedeck import ICP_CODE, LOCK_NS, MAX_STEP_PS, STOP_NS, UI, WORD_NS, deck, initial_conditions, open_loop  # noqa: E402
from beryl.phase import PhaseError, data_phase, window_means  # noqa: E402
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


def settling(plot, window=5e-9):
    """Information lines: vctl - vref (mV) averaged over each window from 0, and the data's phase at the
    detector (UI after cki's crossing) over each window from 2.5 ns, where the data has arrived."""
    t = plot["time"]
    dv = window_means(t, plot["v(xlane.vctl)"] - plot["v(xlane.vref)"], window)
    lines = ["vctl - vref (mV, time-averaged): " + "; ".join(f"{a * 1e9:.0f}-{b * 1e9:.0f} ns {m * 1e3:+.1f}"
                                                           for a, b, m in dv)]
    ph, a = [], 2.5e-9
    while a + window <= t[-1] + 1e-15:
        try:
            p, _ = data_phase(t, plot["v(xlane.ctp)"], plot["v(xlane.ctn)"], plot["v(xlane.cki_p)"],
                              plot["v(xlane.cki_n)"], UI, a, a + window)
            ph.append(f"{a * 1e9:.1f}-{(a + window) * 1e9:.1f} ns {p:.3f}")
        except PhaseError as error:
            ph.append(f"{a * 1e9:.1f}-{(a + window) * 1e9:.1f} ns none ({error})")
        a += window
    lines.append("data phase at the detector (UI after cki's crossing): " + "; ".join(ph))
    return lines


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
        start = open_loop(ctx, codes, vlp, kc)
        runs = ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in start["runs"])
        info.append(f"codes at {ctx.corner}: trim {trim}, centre {code}; coarse low-pass {vlp:.4f} V from the "
                    f"centring search; open-loop lane runs: {runs}; the closed loop starts at {start['vlp']:.4f} V")
        info.append(f"data phase at the detector in the last open-loop run {start['phase']:.3f} UI (coherence "
                    f"{start['coherence']:.2f}, taken to a 5 GHz clock); transmitter delay {start['tx_delay'] * 1e12:.1f} ps")
        codes["ic"] = initial_conditions(ctx, start["vlp"])
        n_bits = int(round(args.stop_ns * 1e-9 / UI)) + 2
        text, bits = deck(ctx, codes, n_bits, args.stop_ns, args.max_step_ps, tx_delay=start["tx_delay"])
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
        info += settling(plot)
        (ctx.dir / "lane_summary.txt").write_text("\n".join(info) + "\n")
    except (BenchError, WordError, FreqError, PhaseError, raw.RawError, termcal.CalError, KeyError) as error:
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
