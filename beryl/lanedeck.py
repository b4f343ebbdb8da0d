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
              f"Ven en 0 PWL(0 0 100p 0 150p {vdd})" if closed else "Ven en 0 0",
              "* rstdiv: the logic's release of the clock dividers' reset. High through the operating point: the",
              "* dividers then sit in their reset state, not at a balanced point of their rings",
              "* (docs/failures/lane-divider-reset-operating-point.md). It falls once the VCO's kick has brought",
              "* the ring to full swing (within its first 0.2 ns period), so the dividers start on a running",
              "* clock about 0.9 ns later: at 0.3 ns in the open-loop run, so that its 1 to 3 ns window sees the",
              "* dividers running as the closed loop does; at 2.5 ns in the closed-loop run, because the word",
              "* clock's phase follows the dividers' start: falling at 0.3 ns it put the words at 3.0 ns + 4k ns,",
              "* so only six (240 bits) fell between LOCK_NS and STOP_NS; 2.2 ns later puts seven there (280",
              "* bits), about 1 ns from either end at tt",
              f"Vrstdiv rstdiv 0 PWL(0 {vdd} {2500 if closed else 300}p {vdd} {2550 if closed else 350}p 0)"]
    lines += [f"Vtrim{k} trim_{k} 0 {level((trim >> k) & 1)}" for k in range(5)]
    lines += [f"Vcode{k} code_{k} 0 {level((code >> k) & 1)}" for k in range(6)]
    lines += [f"Vicp{k} icp_{k} 0 {level((codes['icp'] >> k) & 1)}" for k in range(2)]
    q = " ".join(f"q_{i}" for i in range(40))
    lines += [f"xlane rxp rxn refclk rext calclk " + " ".join(f"trim_{k}" for k in range(5)) + " "
              + " ".join(f"code_{k}" for k in range(6)) + f" icp_0 icp_1 en rstdiv {q} clk250 cmp up dn vcc vdd 0 lane"]
    lines += codes["ic"]
    save = " ".join([f"v(q_{i})" for i in range(40)] + ["v(clk250)", "i(Vcc)", "i(Vdd)", "v(xlane.vctl)",
                     "v(xlane.vref)", "v(xlane.ctp)", "v(xlane.ctn)", "v(rxp)", "v(rxn)", "v(xlane.vip)",
                     "v(xlane.vin)", "v(xlane.ck25p)", "v(xlane.ck25n)", "v(xlane.k2p)", "v(xlane.k2n)",
                     "v(xlane.ck1g25)"])
    lines += [".control", "set filetype=binary", f"tran 1p {stop_ns}n 0 {max_step_ps}p", "rusage totiter traniter tranpoints time",
              f"write {name}.raw {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits


def initial_conditions(ctx, vlp):
    """The lane's starting state.

    - tune's coarse low-pass node starts (.ic) at the voltage the centring search found for 5 GHz. Its
      RC is near 1 us, so the loop moves it little within the run: the run starts from it.
    - The clock dividers (xd25, xd125 and div40's two div2) start from their reset: the deck holds
      rstdiv high through the operating point and drops it at 2.5 ns (0.3 ns in the open-loop run;
      deck()), so they need nothing here. xd125 makes the one 1.25 GHz clock k2 that both demux14 and demux15 take, so no relative
      phase of the dividers can go wrong; demux15's divide-by-5 corrects itself from any state and only
      sets the word boundary, which the comparison finds.
    - The VCO's ring has its DC operating point at the balanced, metastable state. In silicon the
      devices' noise moves a ring off that point at once; ngspice's transient has no device noise,
      so the ring would stay there. (An .ic on a node of the ring made every operating-point method
      fail for the whole lane: docs/failures/lane-ic-operating-point.md.) So the bench gives the ring
      a start-up kick, standing in for that noise: a 30 ps current pulse at t = 0 between the two
      sides of stage A (ip up, so cki_p starts high), zero from 40 ps on.
    """
    pulse = "PULSE(0 {amp} 0 5p 5p 30p 1)"
    return [f".ic v(xlane.xtune.vlp)={vlp:.5f}",
            "* start-up kick (bench), standing in for the device noise that starts a real ring: a current",
            "* pulse from the first node to the second raises the second",
            f"Ikvco xlane.vin xlane.vip {pulse.format(amp='300u')}"]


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
