#!/usr/bin/env python3
"""The lane bench: PRBS7 at 10 Gb/s through the bench transmitter, the channel and the whole transistor lane.

    python3 benches/lane.py [--corner tt]          (signoff runs it with $SIGNOFF_* set)

1. Codes for this corner: the termination trim from the calibration search (term_cal's replica and
   StrongARM, as benches/term.py runs it), and the VCO centring code and the coarse low-pass voltage that
   put the VCO at 5 GHz with vctl at vref (the search of benches/vco.py). The logic will find these on
   the model later; here those transistor searches find them at this corner.
2. An open-loop run of the whole lane (pump off) for 3 ns, which moves the coarse low-pass voltage to
   where the lane's own simulation runs the VCO at 5 GHz (trim_vlp).
3. The closed-loop run: transmitter (800 mVppd into a matched load, 50 ohm a side, 25 ps edges, AC-coupled
   by bench capacitors), channel/channel.spice, the lane subcircuit with every block as transistors,
   bench supplies, the 125 MHz reference, the precision resistor, and the codes as CMOS levels. The loop
   starts from the coarse low-pass voltage of step 2; the pump is off for the operating point and on from
   0.1 ns; the VCO and the dividers (no reset yet) are started by current kicks at t = 0.
4. Every 40-bit word read at clk250's rising edges from LOCK_NS on is compared with the bits sent: the
   stream q_0..q_39 of successive words, aligned once against the PRBS7 sent.
5. Energy per bit from the vcc and vdd currents over the compared window.

Prints prbs_errors, bits_compared, energy_pj_bit, and information lines starting with '#'.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl import raw  # noqa: E402
from beryl.energy import energy_per_bit  # noqa: E402
from beryl.freq import FreqError, frequency  # noqa: E402
from beryl.kit import BenchError, Context, measured  # noqa: E402
from beryl.prbs import compare, prbs7, pwl  # noqa: E402
from beryl.words import WordError, words_from_raw  # noqa: E402

UI = 100e-12          # 10 Gb/s
EDGE = 25e-12         # transmitter edges, 0 to 100%
TX_SWING = 0.4        # open-circuit amplitude per side: +-0.4 V behind 50 ohm gives 800 mVppd into 100 ohm
LOCK_NS = 24.0        # words read from here on: the first carries the bits sent from about 5 ns on
STOP_NS = 50.5        # run length: seven words (280 bits) read after LOCK_NS
WORD_NS = 4.0         # 40 bits at 10 Gb/s
ICP_CODE = 1          # charge-pump code at full rate (50 uA)
PRE_NS = 3.0          # the open-loop run that trims the coarse low-pass voltage
TARGET_HZ = 5.0e9
MAX_STEP_PS = 5       # largest time step (ps); 10 ps stopped with "timestep too small" in div40 at tt


def deck(ctx, codes, n_bits, stop_ns, max_step_ps=MAX_STEP_PS, closed=True, name="lane"):
    bits = prbs7(n_bits)
    txp = pwl(bits, ui=UI, edge=EDGE, high=TX_SWING, low=-TX_SWING, t0=0.0, idle=0.0)
    txn = pwl(1 - bits, ui=UI, edge=EDGE, high=TX_SWING, low=-TX_SWING, t0=0.0, idle=0.0)
    vdd = ctx.vdd

    def level(bit):
        return f"{vdd if bit else 0.0}"

    trim = codes["trim"]
    code = codes["code"]
    lines = [f"* lane at {ctx.corner}", ctx.includes(), f'.include "{ROOT / "channel" / "channel.spice"}"']
    lines += ["Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}"]
    lines += ["* bench transmitter, Thevenin: +-0.4 V behind 50 ohm a side",
              "Vtxp txp_s 0 PWL(", txp, "+ )", "Vtxn txn_s 0 PWL(", txn, "+ )",
              "Rtxp txp_s txp 50", "Rtxn txn_s txn 50",
              "xch txp txn chp chn channel",
              "* bench AC coupling", "Cacp chp rxp 10n", "Cacn chn rxn 10n"]
    lines += [f"Vref refclk 0 PULSE(0 {vdd} 1n 50p 50p 3.95n 8n)",
              f"* the bench precision resistor, Kelvin-tied to the vdd that term_cal uses",
              f"Rext rext vdd {codes['rext']}",
              "Vcal calclk 0 0",
              "* en: 0 for the operating point (the pump off, as during frequency acquisition), then 1 from",
              "* 0.1 ns: the handover to the phase detector (docs/failures/lane-operating-point-pump.md)",
              f"Ven en 0 PWL(0 0 100p 0 150p {vdd})" if closed else "Ven en 0 0"]
    lines += [f"Vtrim{k} trim_{k} 0 {level((trim >> k) & 1)}" for k in range(5)]
    lines += [f"Vcode{k} code_{k} 0 {level((code >> k) & 1)}" for k in range(6)]
    lines += [f"Vicp{k} icp_{k} 0 {level((codes['icp'] >> k) & 1)}" for k in range(2)]
    q = " ".join(f"q_{i}" for i in range(40))
    lines += [f"xlane rxp rxn refclk rext calclk " + " ".join(f"trim_{k}" for k in range(5)) + " "
              + " ".join(f"code_{k}" for k in range(6)) + f" icp_0 icp_1 en {q} clk250 cmp up dn vcc vdd 0 lane"]
    lines += codes["ic"]
    save = " ".join([f"v(q_{i})" for i in range(40)] + ["v(clk250)", "i(Vcc)", "i(Vdd)", "v(xlane.vctl)",
                     "v(xlane.vref)", "v(xlane.ctp)", "v(xlane.ctn)", "v(rxp)", "v(rxn)", "v(xlane.vip)",
                     "v(xlane.vin)"])
    lines += [".control", "set filetype=binary", f"tran 1p {stop_ns}n 0 {max_step_ps}p", "rusage totiter traniter tranpoints time",
              f"write {name}.raw {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def initial_conditions(ctx, vlp):
    """The lane's starting state.

    - tune's coarse low-pass node starts (.ic) at the voltage the centring search found for 5 GHz. Its
      RC is near 1 us, so the loop moves it little within the run: the run starts from it.
    - The VCO's ring and the dividers' latch rings have their DC operating point at the balanced,
      metastable state, and ngspice's transient has no device noise to move them off it. (An .ic on
      any node of these rings made every operating-point method fail for the whole lane:
      docs/failures/lane-ic-operating-point.md.) So the bench gives each a start-up kick: a 30 ps
      current pulse at t = 0 between the two sides of a ring node, standing in for the noise that
      starts a real circuit, and zero from 40 ps on. The kicks' directions fix one consistent state of
      the dividers, which have no reset in this first cut:
        VCO stage A: ip up, so cki_p starts high;
        xd25 (div2 on cki): both latches up, so ck25 starts high;
        each demux14's divide-by-2: div_b up and div_a down, so its 1.25 GHz clock k2 falls at ck25's
          first falling edge and rises at the second; even and odd alike;
        xd125 (div2 on ck25): both latches up, so ck125 falls at ck25's first rising edge and rises
          at the second, about 200 ps after k2 rises, which gives demux15's inputs their set-up and
          hold (benches/demux_chain.sp);
        div40's two divide-by-2 stages: both latches up (any state serves the frequency detector; a
          kick keeps them from resolving slowly out of the balanced state).
      demux15's divide-by-5 corrects itself from any state and only sets the word boundary, which the
      comparison finds.
    """
    pulse = "PULSE(0 {amp} 0 5p 5p 30p 1)"
    lines = [f".ic v(xlane.xtune.vlp)={vlp:.5f}",
             "* start-up kicks (bench): a current pulse from the first node to the second raises the second",
             f"Ikvco xlane.vin xlane.vip {pulse.format(amp='300u')}"]
    for div in ("xd25", "xd125", "xd40.xd1", "xd40.xd2"):
        for latch in ("l1", "l2"):
            tag = div.replace(".", "_")
            lines.append(f"Ik_{tag}_{latch} xlane.{div}.{latch}n xlane.{div}.{latch}p {pulse.format(amp='200u')}")
    for dmx in ("xdme", "xdmo"):
        lines.append(f"Ik_{dmx}_b xlane.{dmx}.div_bn xlane.{dmx}.div_bp {pulse.format(amp='200u')}")
        lines.append(f"Ik_{dmx}_a xlane.{dmx}.div_ap xlane.{dmx}.div_an {pulse.format(amp='200u')}")
    return lines


def load_bench(name):
    """A sibling bench script as a module (benches/ is not a package)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trim_code(ctx):
    """The termination code from the calibration search with term_cal's transistors (benches/term.py)."""
    term = load_bench("term")
    bench = term.Bench(ctx)
    code = bench.calibrate()
    (ctx.dir / "lane_term.log").write_text("\n".join(bench.log) + "\n")
    return code, term.R_EXT


def centring(ctx):
    """The centring code and coarse low-pass voltage for 5 GHz at vctl = vref: benches/vco.py's search,
    run as its own process in this run folder (its figures are read here, not printed)."""
    env = dict(ctx.env)
    if not ctx.signoff:
        env.update(SIGNOFF_HEADER=str(ctx.header), SIGNOFF_NETLIST=str(ctx.netlist), SIGNOFF_DIR=str(ctx.dir),
                   SIGNOFF_CORNER=ctx.corner, SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=40 * 60)
    (ctx.dir / "lane_vco.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the centring search failed: {done.stderr.strip()[-300:]}")
    got = measured(done.stdout, ["centre_code", "vlp_lock_v", "kvco_coarse_mhz_v"])
    return int(got["centre_code"]), got["vlp_lock_v"], got["kvco_coarse_mhz_v"] * 1e6


def trim_vlp(ctx, codes, vlp, kc):
    """The open-loop run: the whole lane with the pump off (en = 0), so vctl sits at vref, for PRE_NS;
    the VCO's frequency read from ip - in after 1 ns, and the coarse low-pass voltage moved by
    (5 GHz - f) / Kc. The centring search ran the VCO alone with 1 to 2 ps steps; the lane runs with up
    to 5 ps, and the simulated ring's frequency moves by about 0.5% with the step (a simulator effect,
    benches/vco.py at tt: code 30 gave 4.991 GHz with 2 ps steps and 5.027 GHz with 5 ps), which is more
    than the fine path holds. This puts the start where the lane's own simulation runs at 5 GHz."""
    pre = dict(codes, ic=initial_conditions(ctx, vlp))
    text, _ = deck(ctx, pre, int(round(PRE_NS * 1e-9 / UI)) + 2, PRE_NS, closed=False, name="lane_open")
    ctx.run("lane_open", text, minutes=20)
    p = raw.last_plot(ctx.dir / "lane_open.raw", "transient")
    f, _ = frequency(p["time"], p["v(xlane.vip)"], p["v(xlane.vin)"], settle=1e-9)
    new = vlp + (TARGET_HZ - f) / kc
    if abs(new - vlp) > 0.05:
        raise BenchError(f"the open-loop lane runs at {f / 1e9:.4f} GHz, {abs(new - vlp) * 1e3:.0f} mV of coarse "
                         "voltage from 5 GHz: the centring search does not describe this lane")
    return new, f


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
            trim, rext = args.trim, load_bench("term").R_EXT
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
    except (BenchError, WordError, FreqError, raw.RawError, KeyError) as error:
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
