"""The VCO's noise at one corner, from block simulations at that corner (transistors): the parameter set's
NoiseParams (beryl.model.params), which the link model's timing budget (beryl.model.budget) takes.

    noise = measure_noise(ctx, vco, pump_code, log)     # vco: VcoParams from beryl.charac's vco part

Moved out of beryl.charac, whose noise part calls it; the decks and figures are as they were there.

(1) .noise, under the Sparse solver (`.options sparse`: KLU breaks .noise), of the VCO's control
side as the lane draws it: bias, cp (idle, en = 1, at PD_CODE['full']), lpf, tune, centre_dac at
the centring code, the VCO at its DC operating point; a 0 V bench source in series with each pin
(ifine, icoarse, icentre) and a bench behavioural source v(nf) = sum_k K_k i(pin_k), with K_k the
pin's frequency gain in Hz/A, so that the one output is the VCO's frequency deviation and the
pins' correlated parts (vref, vctl) add with their signs. K_fine = kvco_fine / g_fine, K_coarse =
kvco_coarse / g_coarse (g = d i(pin) / d(vctl - vref) from operating points at vctl = vref -+
50 mV held by a floating bench source, the VCO bench's own arrangement), K_centre =
(f_code(c + 1) - f_code(c)) / (i_centre(c + 1) - i_centre(c)). This holds the white and flicker
noise of tune, centre_dac, bias, the idle pump and the lpf's resistor, up to the pins.
(2) the ring's own white noise: a transient of the VCO at the lock point (beryl.vcosearch's
deck) with seeded trrandom gaussian current sources (bench) at the ring's nodes: at each of the
four outputs 4kT/R_load + 2q I_stage/2 (the load's thermal noise and the collector shot noise of
the two transistors on that node), into each of the four tails 2q I_tail (the tail's white
noise, as a shot-noise estimate of its mirror and cascode). They are sized from the lock
point's operating point (stage currents from the load drops, the load resistor from an
operating point of the kit's rppd), not from .noise, and raised by RING_NOISE_GAIN in amplitude
so that the jitter stands far above the simulator's own (about 6 fs); sigma_T = the rms period
jitter / RING_NOISE_GAIN over the periods after 1 ns (at tt, x3 and x10 gave 0.89 and 0.99 ps,
within their statistics over 109 periods). Left out: the ring's own bias mirrors' flicker noise
(its references x and y and the tail mirrors), the base resistance and base shot noise of the
ring's HBTs, clkbuf, supply and substrate noise.
"""

import math

import numpy as np

from . import vcosearch
from .charac import _bits, _l_levels, _plots, _vector
from .freq import FreqError, periods
from .kit import BenchError, measured
from .model.params import CENTRE_BITS, CENTRE_CODES, NoiseParams
from .raw import RawError, read

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

NOISE_F = (1e3, 1e9)          # .noise span
NOISE_POINTS = 10             # per decade
NOISE_OPTIONS = ".options sparse"
G_DV = 0.05                   # vctl - vref steps for the pins' gains (as beryl.vcosearch's fine Kvco)
RING_NOISE_GAIN = 5.0         # amplitude scale of the ring's injected noise (x3 and x10 agree within their statistics at tt)
RING_NOISE_TS = 2e-12         # trrandom hold time: white to far above 5 GHz
RING_STOP, RING_SETTLE, RING_STEP = 23e-9, 1e-9, 1e-12

def _noise_circuit(ctx, centre, pump_code):
    up = _l_levels(0, 0)
    c = _bits(centre, CENTRE_BITS)
    b0, b1 = _bits(pump_code, 2)
    return [ctx.includes(()), "vccv vcc 0 {vcc}", "vddv vdd 0 {vdd}", "xbias vcm vref vcc vdd 0 bias",
            "* the loop node as in the lane: pump idle (en = 1), lpf, wire",
            f"vupp upp 0 {up['upp']}", f"vupn upn 0 {up['upn']}", f"vdnp dnp 0 {up['dnp']}", f"vdnn dnn 0 {up['dnn']}",
            "ven en 0 {vdd}", f"vi0 icp_0 0 {b0 * ctx.vdd}", f"vi1 icp_1 0 {b1 * ctx.vdd}",
            "xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp", "xlpf vctl vref 0 lpf", "cw vctl 0 {6e-15*cap_cpara}",
            "xt vctl vref tf tc vdd 0 tune"] + \
           [f"vcd{k} code_{k} 0 {bit * ctx.vdd}" for k, bit in enumerate(c)] + \
           [f"xd {vcosearch.code_pins()} te vdd 0 centre_dac",
            "* 0 V bench sources in series with the VCO's pins: their currents are the pins' currents",
            "vsf tf ifine 0", "vsc tc icoarse 0", "vse te icentre 0",
            "xv ifine icoarse icentre ip in qp qn vcc vdd 0 vco"]


def gains_deck(ctx, centre):
    """The pins' gains in the VCO bench's own arrangement (beryl.vcosearch: vctl = vref + dv from a floating
    bench source, so that vref carries no current), in which kvco_fine and kvco_coarse were measured."""
    c = _bits(centre, CENTRE_BITS)
    lines = ["* charac noise gains: the pins' currents against vctl - vref and the centring code", ctx.includes(()),
             "vccv vcc 0 {vcc}", "vddv vdd 0 {vdd}", "xbias vcm vref vcc vdd 0 bias", "vdv vctl vref dc 0",
             "xt vctl vref tf tc vdd 0 tune"]
    lines += [f"vcd{k} code_{k} 0 {bit * ctx.vdd}" for k, bit in enumerate(c)]
    lines += [f"xd {vcosearch.code_pins()} te vdd 0 centre_dac",
              "vsf tf ifine 0", "vsc tc icoarse 0", "vse te icentre 0",
              "xv ifine icoarse icentre ip in qp qn vcc vdd 0 vco", ".control"]
    for tag, dv in (("m", -G_DV), ("p", G_DV)):
        lines += [f"alter vdv dc = {dv}", "op", "let a = i(vsf)", "let b = i(vsc)",
                  f'echo "g_if_{tag} = $&a"', f'echo "g_ic_{tag} = $&b"']
    lines += ["alter vdv dc = 0", "op", "let a = i(vse)", 'echo "g_ie_0 = $&a"']
    nxt = _bits(min(centre + 1, CENTRE_CODES - 1), CENTRE_BITS)
    lines += [f"alter vcd{k} dc = {bit * ctx.vdd}" for k, bit in enumerate(nxt)]
    lines += ["op", "let a = i(vse)", 'echo "g_ie_1 = $&a"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(ctx, centre, pump_code, k_fine, k_coarse, k_centre):
    f_lo, f_hi = NOISE_F
    lines = ["* charac noise: the VCO's frequency noise from the current into its pins (.noise, Sparse)"]
    lines += _noise_circuit(ctx, centre, pump_code)
    lines += ["* bench behavioural source: the VCO's frequency deviation in Hz, one volt a hertz",
              f"bnf nf 0 v = {k_fine:.6e}*i(vsf) + {k_coarse:.6e}*i(vsc) + {k_centre:.6e}*i(vse)",
              "* the analysis's nominal input: a bench source on a node of its own", "vnin nin 0 dc 0 ac 1",
              "rnin nin 0 1k", NOISE_OPTIONS, ".control", "set filetype=binary",
              f"noise v(nf) vnin dec {NOISE_POINTS} {f_lo:.3e} {f_hi:.3e}",
              "setplot noise1", "write charac_noise.raw onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_from_raw(path):
    """(f, S_f) from the noise deck's raw file: frequency and the one-sided PSD of the VCO's frequency
    deviation, Hz^2/Hz (onoise_spectrum is V/sqrt(Hz) of the 1 V/Hz output)."""
    try:
        plots = [p for p in read(path) if "noise spectral" in p.name.lower() or p.name.lower().startswith("noise")]
    except RawError as error:
        raise BenchError(str(error)) from None
    plots = [p for p in plots if "onoise_spectrum" in p]
    if len(plots) != 1:
        raise BenchError(f"{path}: {len(plots)} noise spectra where one was run")
    p = plots[0]
    f = np.real(_vector(p, "frequency"))
    s = np.abs(_vector(p, "onoise_spectrum")) ** 2
    if f.size < 10 or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise BenchError(f"{path}: the noise spectrum is garbled")
    return f, s


def ring_deck(ctx, centre, vlp, vref, sources):
    """beryl.vcosearch's lock deck with the noise sources (lines) added and one long transient."""
    title = "charac_ring"
    run = dict(dv=0.0, vlp0=vref + vlp, vrf0=vref, **vcosearch.code_bits(centre))
    body = vcosearch.transient(title, run, RING_STOP, RING_STEP)
    text = vcosearch.deck(ctx, title, body, hold_vlp=True)
    return text.replace(".options method=gear", "\n".join(sources) + "\n.options method=gear"), title


def ring_sources(i_tail, r_load, temp_c):
    """Noise current sources (bench, trrandom gaussian, seeded by the header's .option seed) for the ring:
    (name, node a, node b, one-sided PSD A^2/Hz). i_tail: {tail node: current, A}; r_load: ohm."""
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    stage = {"a": i_tail["tia"] + i_tail["tla"], "b": i_tail["tib"] + i_tail["tlb"]}
    out = []
    for node, st in (("ip", "a"), ("in", "a"), ("qp", "b"), ("qn", "b")):
        out.append((f"inr_{node}", "vccv", node, kt4 / r_load + 2 * Q_ELECTRON * stage[st] / 2))
    for node, amps in i_tail.items():
        out.append((f"int_{node}", f"xv.{node}", "0", 2 * Q_ELECTRON * amps))
    return out


def trrandom_line(name, a, b, psd):
    sigma = RING_NOISE_GAIN * math.sqrt(psd / (2 * RING_NOISE_TS))
    return f"{name} {a} {b} dc 0 trrandom(2 {RING_NOISE_TS:.3e} 0 {sigma:.6e} 0)"


def measure_noise(ctx, vco, pump_code, log):
    centre = vco.centre_code
    if centre is None:
        raise BenchError("the VCO's parameters name no centring code")
    text = ctx.run("charac_noise_gains", gains_deck(ctx, centre), minutes=10)
    g = measured(text, ["g_if_m", "g_if_p", "g_ic_m", "g_ic_p", "g_ie_0", "g_ie_1"])
    dv = 2 * G_DV
    g_fine = (g["g_if_p"] - g["g_if_m"]) / dv
    g_coarse = (g["g_ic_p"] - g["g_ic_m"]) / dv
    lsb = g["g_ie_1"] - g["g_ie_0"]
    if centre >= CENTRE_CODES - 1:
        raise BenchError("the centring code is the DAC's last: no step above it to measure")
    df_code = vco.f_code(centre + 1) - vco.f_code(centre)
    if not (g_fine < 0 and g_coarse < 0 and lsb > 0 and df_code > 0):
        raise BenchError(f"pin gains with unexpected signs: g_fine {g_fine:.4g}, g_coarse {g_coarse:.4g} A/V, "
                         f"DAC step {lsb:.4g} A, {df_code:.4g} Hz")
    k_fine, k_coarse, k_centre = vco.kvco_fine / g_fine, vco.kvco_coarse / g_coarse, df_code / lsb
    log.append(f"noise: pins' gains fine {k_fine / 1e12:.4g} MHz/uA, coarse {k_coarse / 1e12:.4g} MHz/uA, "
               f"centre {k_centre / 1e12:.4g} MHz/uA; g_fine {g_fine * 1e6:.3f} uA/V, g_coarse {g_coarse * 1e6:.3f} uA/V, "
               f"DAC step {lsb * 1e6:.3f} uA")
    ctx.run("charac_noise", noise_deck(ctx, centre, pump_code, k_fine, k_coarse, k_centre), minutes=10)
    f, s_f = noise_from_raw(ctx.dir / "charac_noise.raw")

    # the ring's own white noise: operating point at the lock point, then the seeded transient
    vref = 0.5 * ctx.vdd
    i_tail, r_load = ring_bias(ctx, centre, vco.vlp_lock, vref)
    sources = ring_sources(i_tail, r_load, ctx.temp)
    lines = [f"* ring noise (bench): trrandom gaussian currents, amplitude x{RING_NOISE_GAIN:g} of the estimate"]
    lines += [trrandom_line(*s) for s in sources]
    deck, title = ring_deck(ctx, centre, vco.vlp_lock, vref, lines)
    ctx.run(title, deck, minutes=20)
    plot = _plots(ctx.dir / f"{title}.raw", 1)[0]
    try:
        per = periods(_vector(plot, "time"), _vector(plot, "v(ip)"), _vector(plot, "v(in)"), settle=RING_SETTLE)
    except FreqError as error:
        raise BenchError(f"the noisy ring: {error}") from None
    if per.size < 40:
        raise BenchError(f"the noisy ring gave {per.size} periods, fewer than 40")
    sigma_t = float(np.std(per, ddof=1)) / RING_NOISE_GAIN
    f_ring = 1.0 / float(np.mean(per))
    log.append("noise: ring sources " + ", ".join(f"{n} {math.sqrt(p) * 1e12:.2f} pA/rtHz" for n, _, _, p in sources)
               + f"; load {r_load:.1f} ohm; tails " + ", ".join(f"{k} {v * 1e3:.3f} mA" for k, v in i_tail.items()))
    log.append(f"noise: ring period jitter {sigma_t * 1e15:.2f} fs rms (from {np.std(per, ddof=1) * 1e15:.1f} fs at "
               f"x{RING_NOISE_GAIN:g} amplitude) over {per.size} periods at {f_ring / 1e9:.4f} GHz")
    return NoiseParams(f_hz=[float(x) for x in f], s_f_pins=[float(x) for x in s_f], sigma_t_ring_s=sigma_t,
                       f_ring_hz=f_ring, ring_periods=int(per.size), k_fine_hz_a=k_fine, k_coarse_hz_a=k_coarse,
                       k_centre_hz_a=k_centre)


def ring_bias(ctx, centre, vlp, vref):
    """The ring's tail currents and load resistance at the lock point (operating point)."""
    title = "charac_ring_op"
    run = dict(dv=0.0, vlp0=vref + vlp, vrf0=vref, **vcosearch.code_bits(centre))
    body = [f"alterparam {k}={v:.6g}" for k, v in run.items()] + ["reset", "op"]
    # each stage's total current from its load drops at the operating point, (2 vcc - v(outp) - v(outn)) / R;
    # the op printout's device currents are not used (the kit's npn small-signal values are wrong there)
    body += [f"let dr_a = {2 * ctx.vcc:.6g} - v(ip) - v(in)", f"let dr_b = {2 * ctx.vcc:.6g} - v(qp) - v(qn)",
             'echo "ring_drop_a = $&dr_a"', 'echo "ring_drop_b = $&dr_b"']
    text = ctx.run(title, vcosearch.deck(ctx, title, body, hold_vlp=True), minutes=5)
    got = measured(text, ["ring_drop_a", "ring_drop_b"])
    r_load = load_resistance(ctx)
    i_a, i_b = got["ring_drop_a"] / r_load, got["ring_drop_b"] / r_load
    # the split between input and latch tails at lock: latch about 0.46, input 0.44 of the stage
    # (circuits/vco.spice); white shot noise 2qI of a tail does not depend much on the split
    return {"tia": 0.5 * i_a, "tla": 0.5 * i_a, "tib": 0.5 * i_b, "tlb": 0.5 * i_b}, r_load


def load_resistance(ctx):
    """The ring's load resistor (rppd w=2u l=3.68u, circuits/vco.spice) at the corner: one operating
    point of the kit's device with 1 mA through it."""
    text = ctx.run("charac_ring_rload", f"""* charac ring load: the VCO's rppd load alone
{ctx.includes(())}
vcc vcc 0 {{vcc}}
iload a 0 1m
xr vcc a 0 rppd w=2u l=3.68u b=0
.control
op
let r = (v(vcc) - v(a)) / 1e-3
echo "ring_rload = $&r"
.endc
.end
""", minutes=5)
    r = measured(text, ["ring_rload"])["ring_rload"]
    if not 100 < r < 5000:
        raise BenchError(f"the ring's load resistor reads {r:.4g} ohm")
    return r
