"""The lane's transistor deck at one corner: bench transmitter, channel, the lane subcircuit with every
block as transistors, bench supplies, the 125 MHz reference, the precision resistor, and the codes as
CMOS levels; its starting state; and the open-loop run that trims the coarse low-pass voltage.

    text, bits = deck(ctx, codes, n_bits, stop_ns)          # codes: trim, code, icp, rext, ic (lines)
    codes["ic"] = initial_conditions(ctx, vlp)
    vlp, f = trim_vlp(ctx, codes, vlp, kc)                   # runs the open-loop deck in ctx.dir

Used by the lane bench (benches/lane.py), which compares the words and measures the energy.
"""

from pathlib import Path

from . import raw
from .freq import frequency
from .kit import BenchError
from .prbs import prbs7, pwl

ROOT = Path(__file__).resolve().parent.parent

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
