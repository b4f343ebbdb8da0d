"""CTLE eye bench: PRBS7 at 10 Gb/s through the bench channel into the receiver's front end.

    python3 benches/ctle_eye.py [--corner tt] [--plot docs/ctle-eye.png]

Bench (transistor schematic of the IP's blocks, ideal parts only on the bench side):
  transmitter  PRBS7 (beryl.measure.prbs: x^7+x^6+1 from all ones) at 10 Gb/s, 25 ps edges (0-100%),
               800 mVppd into a matched load: +-0.4 V EMF a side behind 50 ohm, DC-coupled with
               its common mode at 0.46 vcc (the receiver's vcm at no load)
  channel      channel/channel.spice (beryl.channel: 15 dB at 5 GHz)
  pads         pad_esd on each side, ESD rail on vcc (as in the lane), then 4 fF of wire
  termination  term, at the code whose rdiff is nearest 100 ohm at this corner (found here by
               an operating-point run of all 32 codes); vcm from bias
  CTLE         ctle, its own vcc source (for its current), 10 fF of wire on each output
  load         hogge_pd's data input: two cml_latch data pairs (clocked in antiphase by a bench
               5 GHz clock at level C, as hogge_pd's L1 and L3 are) and 4 fF of wire a side
Measured with beryl.measure.eye on the differential waveforms, with the bits sent: eye height (mV,
differential, inner, at the best sampling phase) and width (UI, at the zero crossing), over the
bits after 3 ns of settling, at the CTLE output and at the pad.

Figures (printed as name = number; all from the schematic):
  ctle_eye_height_mv, ctle_eye_width_ui, pad_eye_height_mv, pad_eye_width_ui, eye_bits,
  ctle_i_ma, ctle_power_mw, term_code, term_rdiff_ohm
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.kit import BenchError, Context, measured  # noqa: E402
from beryl.measure.eye import EyeError, eye  # noqa: E402
from beryl.measure.prbs import prbs7, pwl  # noqa: E402
from beryl.measure.raw import RawError, read  # noqa: E402

UI = 100e-12
EDGE = 25e-12
N_BITS = 300
T0 = 200e-12          # first bit starts here
SETTLE = 3e-9         # bits sampled before this are not measured
CHANNEL = ROOT / "channel" / "channel.spice"


def term_code(ctx):
    """The trim code whose differential resistance is nearest 100 ohm, from one .op of 32 copies."""
    lines = ["* term codes", ctx.includes(()), "vdd vdd 0 {vdd}", "vcm vcm 0 {0.46*vcc}"]
    for c in range(32):
        bits = " ".join("vdd" if c >> k & 1 else "0" for k in range(5))
        lines += [f"x{c} p{c} n{c} vcm {bits} vdd 0 term", f"ip{c} 0 p{c} 1m", f"in{c} n{c} 0 1m"]
    lines += [".control", "op"]
    lines += [f'let r{c} = v(p{c}) - v(n{c})\necho r{c} = "$&r{c}"' for c in range(32)] + [".endc", ".end"]
    text = ctx.run("term_codes", "\n".join(lines))
    r = measured(text, [f"r{c}" for c in range(32)])
    ohms = np.array([r[f"r{c}"] / 1e-3 for c in range(32)])
    best = int(np.argmin(np.abs(ohms - 100)))
    return best, float(ohms[best])


def deck(ctx, code, bits):
    trim = " ".join("vdd" if code >> k & 1 else "0" for k in range(5))
    wave_p = pwl(bits, ui=UI, edge=EDGE, high=0.4, low=-0.4, t0=T0)
    wave_n = pwl(bits, ui=UI, edge=EDGE, high=-0.4, low=0.4, t0=T0)
    t_end = T0 + len(bits) * UI
    return f"""* ctle eye bench
{ctx.includes(())}.include "{CHANNEL}"
vcc vcc 0 {{vcc}}
vccx vccx 0 {{vcc}}
vdd vdd 0 {{vdd}}
* transmitter: +-0.4 V EMF a side behind 50 ohm, common mode 0.46 vcc
vtcm tcm 0 {{0.46*vcc}}
vtp tep tcm PWL(
{wave_p})
vtn ten tcm PWL(
{wave_n})
rtp tep txp 50
rtn ten txn 50
xch txp txn padp padn channel
* receiver front end
xpadp padp corep vcc 0 pad_esd
xpadn padn coren vcc 0 pad_esd
xwcp corep 0 cparasitic c=4e-15
xwcn coren 0 cparasitic c=4e-15
xbias vcm vref vcc vdd 0 bias
xterm corep coren vcm {trim} vdd 0 term
xctle corep coren ctp ctn vccx 0 ctle
xwop ctp 0 cparasitic c=10e-15
xwon ctn 0 cparasitic c=10e-15
* load: hogge_pd's data input, two latches clocked in antiphase, and its 4 fF of wire
vckcm ckcm 0 {{vcc-1.05}}
vckp ckp ckcm PULSE(-0.15 0.15 0 30p 30p 70p 200p)
vckn ckn ckcm PULSE(0.15 -0.15 0 30p 30p 70p 200p)
xl1 ctp ctn ckp ckn y1p y1n vcc 0 cml_latch
xl3 ctp ctn ckn ckp y2p y2n vcc 0 cml_latch
xwy1 y1p 0 cparasitic c=20e-15
xwy2 y1n 0 cparasitic c=20e-15
xwy3 y2p 0 cparasitic c=20e-15
xwy4 y2n 0 cparasitic c=20e-15
xwdp ctp 0 cparasitic c=4e-15
xwdn ctn 0 cparasitic c=4e-15
.options reltol=1e-3
.tran 4p {t_end:.4e} 0 4p
.control
set filetype=binary
run
write eye.raw v(ctp) v(ctn) v(padp) v(padn) i(vccx)
.endc
.end
"""


def plot_eye(path, t, vd, bits, delay, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    k0 = int(np.ceil((SETTLE - T0) / UI))
    for k in range(k0, len(bits) - 2):
        c = T0 + k * UI + delay
        m = (t >= c - UI) & (t <= c + UI)
        ax.plot((t[m] - c) / UI, vd[m] * 1e3, color="C0", lw=0.3, alpha=0.5)
    ax.set_xlim(-1, 1)
    ax.set_xlabel("time from the best sampling phase (UI)")
    ax.set_ylabel("differential (mV)")
    ax.set_title(title, fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--plot", type=Path, help="write the CTLE output's eye as a PNG here")
    args = ap.parse_args(argv)
    try:
        if not CHANNEL.is_file():
            raise BenchError(f"no channel netlist {CHANNEL}: run python3 -m beryl.channel")
        ctx = Context("ctle_eye", args.corner)
        code, rdiff = term_code(ctx)
        bits = prbs7(N_BITS)
        ctx.run("ctle_eye", deck(ctx, code, bits), minutes=20)
        plot = read(ctx.dir / "eye.raw")[-1]
        t = plot["time"]
        out = plot["v(ctp)"] - plot["v(ctn)"]
        pad = plot["v(padp)"] - plot["v(padn)"]
        r_out = eye(t, out, UI, bits=bits, t_bits=T0, start=SETTLE)
        r_pad = eye(t, pad, UI, bits=bits, t_bits=T0, start=SETTLE)
        i_ma = -float(np.trapezoid(plot["i(vccx)"], t) / (t[-1] - t[0])) * 1e3
    except (BenchError, EyeError, RawError, KeyError) as error:
        print(f"ctle_eye: {error}", file=sys.stderr)
        return 1
    if args.plot:
        plot_eye(args.plot, t, out, bits, r_out["delay"],
                 f"CTLE output, {args.corner}, schematic, PRBS7, {r_out['bits']} bits\n"
                 f"benches/ctle_eye.py: {r_out['height'] * 1e3:.0f} mV, {r_out['width_ui']:.2f} UI")
    print(f"ctle_eye_height_mv = {r_out['height'] * 1e3:.2f}")
    print(f"ctle_eye_width_ui = {r_out['width_ui']:.3f}")
    print(f"pad_eye_height_mv = {r_pad['height'] * 1e3:.2f}")
    print(f"pad_eye_width_ui = {r_pad['width_ui']:.3f}")
    print(f"eye_bits = {min(r_out['bits'], r_pad['bits'])}")
    print(f"ctle_i_ma = {i_ma:.3f}")
    print(f"ctle_power_mw = {i_ma * ctx.vcc:.2f}")
    print(f"term_code = {code}")
    print(f"term_rdiff_ohm = {rdiff:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
