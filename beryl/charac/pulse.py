"""The link model's pulse response (pulse): the lane's chain from the transmitter to the sampler's input,
at ctx's corner (transistors, schematic): the parameter set's PulseParams.

Transmitter (800 mVppd: +-0.4 V behind 50 ohm a side, 25 ps edges, DC-coupled at the receiver's common
mode 0.46 vcc), channel/channel.spice, pad_esd, 4 fF, term at the code the calibration keeps (the highest
code whose r_rep is above R_EXT), ctle, 10 fF, and hogge_pd's data input (the block itself, clocked by
bench clocks, its outputs loaded as in the detector deck): the lane's chain and wire loads. Two copies in
one transient, one sent a one-UI pulse from the steady low level, the other held low; the pulse response
is the difference of their differential CTLE outputs (the sampler's input), so the clocks' feed-through,
the same in both, drops out. Sampled every PULSE_DT from PULSE_LEAD before the pulse is sent.
"""

from pathlib import Path

import numpy as np

from . import common
from .detector import D_EDGE, clock_sources
from ..kit import BenchError
from ..measure.prbs import pwl
from ..model.params import PulseParams

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "channel" / "channel.spice"

PULSE_UI = 100e-12
PULSE_AT = 1.0e-9             # the pulse is sent over [PULSE_AT, PULSE_AT + UI)
PULSE_LEAD = 0.2e-9           # samples start this long before the pulse is sent
PULSE_STOP = 6.0e-9           # transient length
PULSE_DT = 1e-12
TX_SWING = 0.4                # EMF a side, behind 50 ohm


def pulse_deck(ctx, trim):
    ui = PULSE_UI
    per = 2 * ui
    n = int(round((PULSE_STOP - 0.0) / ui)) + 2
    k = int(round(PULSE_AT / ui))
    pulse = np.zeros(n, dtype=np.uint8)
    pulse[k] = 1
    low = np.zeros(n, dtype=np.uint8)
    trim_nodes = " ".join("vdd" if b else "0" for b in common.bits(trim, 5))
    lines = [f"* charac pulse: transmitter, channel, pads, term (code {trim}), ctle, hogge_pd's input; two copies",
             ctx.includes(("hogge_pd",)), f'.include "{CHANNEL}"', "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
             "vtcm tcm 0 {0.46*vcc}", "xbias vcm vref vcc vdd 0 bias"]
    # one set of bench clocks for both copies' detectors (5 GHz, level C), edges on the bit centres at the pad
    lines += clock_sources(ui, per, "0")
    for tag, bits in (("a", pulse), ("b", low)):
        lines += [f"* copy {tag}: " + ("a one-UI pulse from the steady low level" if tag == "a" else "held low"),
                  f"vt{tag}p te{tag}p tcm PWL(", pwl(bits, ui=ui, edge=D_EDGE, high=TX_SWING, low=-TX_SWING, t0=0.0), "+ )",
                  f"vt{tag}n te{tag}n tcm PWL(", pwl(bits, ui=ui, edge=D_EDGE, high=-TX_SWING, low=TX_SWING, t0=0.0), "+ )",
                  f"rt{tag}p te{tag}p tx{tag}p 50", f"rt{tag}n te{tag}n tx{tag}n 50",
                  f"xch{tag} tx{tag}p tx{tag}n rx{tag}p rx{tag}n channel",
                  f"xpad{tag}p rx{tag}p c{tag}p vcc 0 pad_esd", f"xpad{tag}n rx{tag}n c{tag}n vcc 0 pad_esd",
                  f"cw{tag}1 c{tag}p 0 {{4e-15*cap_cpara}}", f"cw{tag}2 c{tag}n 0 {{4e-15*cap_cpara}}",
                  f"xterm{tag} c{tag}p c{tag}n vcm {trim_nodes} vdd 0 term",
                  f"xctle{tag} c{tag}p c{tag}n ct{tag}p ct{tag}n vcc 0 ctle",
                  f"cw{tag}3 ct{tag}p 0 {{10e-15*cap_cpara}}", f"cw{tag}4 ct{tag}n 0 {{10e-15*cap_cpara}}",
                  f"xpd{tag} ct{tag}p ct{tag}n cki_p cki_n ckq_p ckq_n up{tag}p up{tag}n dn{tag}p dn{tag}n "
                  f"ev{tag}p ev{tag}n od{tag}p od{tag}n vcc 0 hogge_pd"]
        lines += [f"xl{tag}{i} {node} 0 cparasitic c={c}" for i, (node, c) in enumerate(
            [(f"up{tag}p", "20f"), (f"up{tag}n", "20f"), (f"dn{tag}p", "20f"), (f"dn{tag}n", "20f"),
             (f"ev{tag}p", "30f"), (f"ev{tag}n", "30f"), (f"od{tag}p", "30f"), (f"od{tag}n", "30f")])]
    save = "v(ctap) v(ctan) v(ctbp) v(ctbn)"
    lines += [f".save {save}", ".options reltol=1e-3", ".control", "set filetype=binary",
              f"tran 1p {PULSE_STOP:.4e} 0 2p", f"write charac_pulse.raw {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_from_raw(path, trim):
    """PulseParams from the pulse deck's raw file: the difference of the two copies' CTLE outputs."""
    plot = common.plots(path, 1)[0]
    t = common.vector(plot, "time")
    va = common.vector(plot, "v(ctap)") - common.vector(plot, "v(ctan)")
    vb = common.vector(plot, "v(ctbp)") - common.vector(plot, "v(ctbn)")
    if t[-1] < PULSE_STOP * 0.999:
        raise BenchError(f"{path}: the run stops at {t[-1]:.4g} s, before {PULSE_STOP:.4g} s")
    grid = np.arange(PULSE_AT - PULSE_LEAD, t[-1] - PULSE_DT / 2, PULSE_DT)
    p = np.interp(grid, t, va - vb)
    low = float(np.mean(np.interp(grid, t, vb)))
    return PulseParams(ui_s=PULSE_UI, dt_s=PULSE_DT, t_first_s=-PULSE_LEAD, v=[float(x) for x in p], v_low=low,
                       trim_code=trim)


def measure_pulse(ctx, trim):
    if not CHANNEL.is_file():
        raise BenchError(f"no channel netlist {CHANNEL}: run python3 -m beryl.channel")
    ctx.run("charac_pulse", pulse_deck(ctx, trim), minutes=20)
    return pulse_from_raw(ctx.dir / "charac_pulse.raw", trim)
