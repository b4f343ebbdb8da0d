"""The VCO's noise at one corner, from block simulations at that corner (transistors): the parameter set's
NoiseParams (beryl.model.params), which the link model's timing budget (beryl.model.budget) takes.

    noise = measure_noise(ctx, vco, pump_code, log)     # vco: VcoParams from beryl.charac's vco part

The VCO's frequency deviation is read as three uncorrelated parts, each a one-sided PSD S_f in Hz^2/Hz:

    S_f = S_f,pins + S_f,tails + 2 f0^3 sigma_T,out^2

(1) The pins: .noise, under the Sparse solver (`.options sparse`: KLU breaks .noise), of the VCO's
control side as the lane draws it: bias, cp (idle, en = 1, at PD_CODE['full']), lpf, tune, centre_dac
at the centring code, the VCO at its DC operating point; a 0 V bench source in series with each pin
(ifine, icoarse, icentre) and a bench behavioural source v(nf) = sum_k K_k i(pin_k), with K_k the pin's
frequency gain in Hz/A, so that the one output is the VCO's frequency deviation and the pins'
correlated parts (vref, vctl) add with their signs. K_fine = kvco_fine / g_fine, K_coarse =
kvco_coarse / g_coarse (g = d i(pin) / d(vctl - vref) from operating points at vctl = vref -+ 50 mV
held by a floating bench source, the VCO bench's own arrangement), K_centre = (f_code(c + 1) -
f_code(c)) / (i_centre(c + 1) - i_centre(c)). It holds the white and flicker noise of tune,
centre_dac, bias, the idle pump and the lpf's resistor as they reach the pins. ngspice's per-device
output noise (pts_per_summary 1, every vector of the noise plot written) splits it by block: the
top-level instance each device sits in (PIN_BLOCKS).

(2) The tails: each of the four currents that set the ring's delay (the stage tails, TAILS) taken as
quasi-static FM, df = K_t i_t. K_t, Hz per A into the tail, is measured at the lock point (the code
and coarse node of beryl.vcosearch's lock deck, vctl = vref) by short transients with a bench
current of -+TAIL_DI drawn out of the tail net (x<vco>.tia ...: top-level elements name the flattened
nodes), which adds to the current the stage's pairs carry: K_t = (f(+dI) - f(-dI)) / (2 dI). The
tails' noise currents come from a .noise (Sparse) of the VCO alone, its pins fed by noiseless bench
DC currents at their lock values (so nothing upstream is in: that is the pins' part), in a probed
copy of the VCO's subcircuit written into the run folder (probed_vco: a 0 V bench source in series
with each cascode's collector lead, nothing else changed), and a bench behavioural source v(nf) =
sum_t K_t i(probe_t): the correlated parts (one reference feeds both latch tails, another both input
tails; the pin mirrors feed all four) add with their signs. It holds every device of the VCO that
sets a tail's current, white and flicker: the references x and y (rppd into diodes), the tail
mirrors, the VCO's own pin mirrors (diodes and outputs) and the npn cascodes (shot, flicker, base
resistance). The per-device output noise splits it by device group (tail_group: references, tail
mirrors, pin mirrors, cascodes; ring for the devices on the outputs, the ring's pairs and loads, whose
noise hardly reaches the cascodes' collector currents; other for the rest). The same run's operating point gives each stage's current (its two
tails) and its load resistance, (vcc - v(out)) over half the stage's current at the balanced point.

(3) The output nodes: a transient of the VCO at the lock point (beryl.vcosearch's deck) with seeded
trrandom gaussian current sources (bench) at the ring's four outputs, each 4kT/R_load + 2q I_stage/2
(the load's thermal noise and the collector shot noise of the two transistors on that node), sized
from the operating point of (2), not from .noise, and raised by RING_NOISE_GAIN in amplitude so that
the jitter stands far above the simulator's own (about 6 fs); sigma_T,out = the rms period jitter /
RING_NOISE_GAIN over the periods after 1 ns. The tails have no source here: they are (2).

What it assumes, in one place (VCO_INSTANCE, PINS, TAILS, OUTPUTS below): the VCO subcircuit `vco`
has the ports of the blocks-and-ports table; its four stage tail nets are tia, tla (stage a, whose
outputs are ip, in) and tib, tlb (stage b: qp, qn), each the collector net of one npn cascode named
xqcia, xqcla, xqcib, xqclb, collector first on its line (more terminals and parameters, m among
them, are kept as written); the MOS whose gate is a pin, or a net that a pin reaches through the VCO's
resistors (a filtered pin mirror), and those resistors are the pin mirrors; other diode-connected MOS
and the resistors that reach their gates (a reference's own rppd, its gate filter) are the references;
a MOS whose gate is neither is a tail mirror. In $SIGNOFF_NETLIST the extracted VCO is flat inside its subcircuit with the
schematic's net names, and the npn instances keep their names (beryl.kit.merge_parallel merges the
MOS units); the schematic's ring sits in vco_stage instances, which count as the ring. A netlist
without those lines or nets fails (BenchError), no figure.

Checked at tt (scratch runs of these decks, the extracted VCO, 2026-12-20; docs/failures/
charac-noise-tails-near-2f0.md): a 5 uA sinusoid into tia gives FM of 8.55, 8.55 and 8.01 MHz/uA at
100, 400 and 1000 MHz against K_tia = 8.65 MHz/uA from the DC steps, so the tails act quasi-statically
over the span the budget integrates; the fine pin's gain computed from the tails' gains and the fine
mirror's ratios (14/8 into each latch tail, 10/8 into each input tail) is -8.97 MHz/uA against the -8.31
measured at the pin.

Left out: the tails' noise near 2 f0 and its multiples, which the ring's switching turns into phase
noise besides the quasi-static part (a tone at 2 f0 + 400 MHz into tia gave 7.8 MHz/uA of FM at 400
MHz, near the quasi-static gain, from both sidebands; at f0 + 400 MHz 0.8 MHz/uA): the log prints the
tails' current noise near 2 f0 weighted by their gains (their .noise at the DC operating point, run on
to TAILS_F_HI) so that its size is known, but the budget does not take it; the output nodes' sources
are stationary estimates, while the real ones are cyclostationary (the shot noise follows the
switching current, which an impulse sensitivity weighting would take); the base resistance and base
shot noise of the ring's own pairs; the VCO's own devices in (1) count once more there through the
small share of their noise that tune's output resistance takes (under 0.1 % of the pins' power at
tt); clkbuf, supply and substrate noise.
"""

import math
import re

import numpy as np

from . import vcosearch
from .charac import _bits, _l_levels, _plots, _timed, _vector
from .freq import FreqError, periods
from .kit import BenchError, measured
from .model.params import CENTRE_BITS, CENTRE_CODES, NoiseParams
from .raw import RawError, read

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

# ---- the VCO's names this module assumes (module docstring)
VCO_SUBCKT = "vco"
VCO_INSTANCE = "xv"           # the VCO's instance in every deck here (beryl.vcosearch's deck names it so too)
PINS = ("ifine", "icoarse", "icentre")
TAILS = {"tia": "xqcia", "tla": "xqcla", "tib": "xqcib", "tlb": "xqclb"}   # tail net: its npn cascode
STAGE_OF_TAIL = {"tia": "a", "tla": "a", "tib": "b", "tlb": "b"}
OUTPUTS = {"ip": "a", "in": "a", "qp": "b", "qn": "b"}                      # output node: its stage
PROBED_SUBCKT = "vco_tailprobe"
PROBE_SUFFIX = "_cprobe"      # the cascode's collector net in the probed copy

# ---- groups of the splits
PIN_BLOCKS = {"xbias": "bias", "xcp": "cp", "xlpf": "lpf", "xt": "tune", "xd": "centre_dac", VCO_INSTANCE: "vco"}
TAIL_GROUPS = ("references", "tail mirrors", "pin mirrors", "cascodes", "ring", "other")
BENCH_DEVICES = ("rnin",)     # the noise analysis's nominal input resistor, on a node of its own
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")

NOISE_F = (1e3, 1e9)          # .noise span of the spectra the budget takes
TAILS_F_HI = 3e10             # the tails' run goes on to here, for the log's reading of their noise near 2 f0
NOISE_POINTS = 10             # per decade
NOISE_OPTIONS = ".options sparse"
SUM_TOLERANCE = 1e-3          # the per-device contributions must add up to the total within this
G_DV = 0.05                   # vctl - vref steps for the pins' gains (as beryl.vcosearch's fine Kvco)
TAIL_DI = 5e-6                # bench current drawn out of a tail net for its gain, -+ (about 1 % of a tail)
# the tail-gain runs: 1 ps steps to 2 ns, the frequency over the last 1 ns (5 periods); at tt their gains
# were within 0.04 % of those from 3 ns runs measured over 2 ns (beryl.vcosearch's fine Kvco runs)
TAIL_STOP, TAIL_STEP, TAIL_SETTLE, TAIL_MIN_CYCLES = 2.0e-9, 1e-12, 1.0e-9, 4
RING_NOISE_GAIN = 5.0         # amplitude scale of the ring's injected noise (x3 and x10 agreed within their statistics at tt)
RING_NOISE_TS = 2e-12         # trrandom hold time: white to far above 5 GHz
RING_STOP, RING_SETTLE, RING_STEP = 23e-9, 1e-9, 1e-12


# ---------------------------------------------------------------------------------------------------------
# the VCO's subcircuit: its devices and the probed copy


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(text, name=VCO_SUBCKT):
    """The lines of `.subckt NAME ...` through its `.ends` (continuations joined); BenchError if the netlist
    holds it not exactly once."""
    lines = _joined(text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits named {name}, not one")
    i = starts[0]
    for j in range(i + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[j], re.I):
            return lines[i:j + 1]
        if re.match(r"\s*\.subckt\s", lines[j], re.I):
            break
    raise BenchError(f"the subcircuit {name} has no .ends before the next .subckt")


def devices(lines):
    """{instance name: (model, [nets])} of a subcircuit's element lines, names and nets in lower case. A
    subcircuit instance's model is its last token before the first name=value; a primitive's model is its
    letter (r, c, v, ...) and its nets are its first two (four for q and m)."""
    out = {}
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.;":
            continue
        name = tokens[0].lower()
        heads = []
        for tok in tokens[1:]:
            if "=" in tok:
                break
            heads.append(tok.lower())
        if name[0] == "x":
            if len(heads) < 2:
                raise BenchError(f"the VCO's line {line!r} names no nets and model")
            model, nets = heads[-1], heads[:-1]
        else:
            count = {"q": 4, "m": 4}.get(name[0], 2)
            model, nets = name[0], heads[:count]
        if name in out:
            raise BenchError(f"the VCO's subcircuit names {name} twice")
        out[name] = (model, nets)
    return out


SUPPLY_NETS = ("vcc", "vdd", "vss", "0")


def _through_resistors(devs, starts):
    """The nets reached from `starts` through the VCO's resistors (its filters' rppd strips and series
    pieces), supplies excluded: a gate filtered from a diode or a pin stays in that diode's family."""
    edges = {}
    for model, nets in devs.values():
        if model in RESISTOR_MODELS and len(nets) >= 2:
            a, b = nets[0], nets[1]
            if a not in SUPPLY_NETS and b not in SUPPLY_NETS:
                edges.setdefault(a, set()).add(b)
                edges.setdefault(b, set()).add(a)
    seen, todo = set(starts), list(starts)
    while todo:
        for n in edges.get(todo.pop(), ()):
            if n not in seen:
                seen.add(n)
                todo.append(n)
    return seen


def tail_group(name, model, nets, pin_nets, ref_nets):
    """The device group of one VCO device for the tails' split (module docstring): pin_nets are the pins
    and the nets their resistors reach (a pin mirror's filtered gate), ref_nets the references' diode
    nets and the nets their resistors reach (the fixed tails' filtered gate)."""
    if name in {c.lower() for c in TAILS.values()}:
        return "cascodes"
    if model in MOS_MODELS and len(nets) >= 3:
        drain, gate, source = nets[:3]
        if gate in pin_nets:
            return "pin mirrors"
        if gate in (drain, source) and gate in ref_nets:
            return "references"
        return "tail mirrors"
    if model in RESISTOR_MODELS:
        if set(nets[:2]) & pin_nets:
            return "pin mirrors"
        if set(nets[:2]) & ref_nets:
            return "references"
    if name[0] == "x" and set(nets) & set(OUTPUTS):
        return "ring"          # the ring's npn pairs and loads, the schematic's vco_stage instances
    return "other"


def groups_of(devs):
    """{device: group} for the VCO's devices (tail_group)."""
    pin_nets = _through_resistors(devs, PINS)
    diodes = set()
    for model, nets in devs.values():
        if model in MOS_MODELS and len(nets) >= 3 and nets[1] not in pin_nets and nets[1] in (nets[0], nets[2]):
            diodes.add(nets[1])
    ref_nets = _through_resistors(devs, diodes) - pin_nets
    return {name: tail_group(name, model, nets, pin_nets, ref_nets) for name, (model, nets) in devs.items()}


def probed_vco(text):
    """(the probed copy's text, {device: group}) from the cells netlist's text: the VCO subcircuit renamed
    PROBED_SUBCKT, each cascode's collector moved to a net of its own reached from the tail net through a
    0 V bench source vprobe_<tail> (its current, from the tail net into the collector, is the tail's
    current). BenchError if a cascode or tail net is not found where the module docstring says."""
    lines = subckt_lines(text)
    head = lines[0].split()
    devs = devices(lines)
    nets = {n for _, ns in devs.values() for n in ns}
    out = [" ".join([".subckt", PROBED_SUBCKT] + head[2:])]
    found = {}
    for line in lines[1:-1]:
        tokens = line.split()
        name = tokens[0].lower() if tokens else ""
        tail = next((t for t, c in TAILS.items() if c.lower() == name), None)
        if tail is None:
            out.append(line)
            continue
        if len(tokens) < 3 or tokens[1].lower() != tail:
            raise BenchError(f"the VCO's cascode {TAILS[tail]} has its collector on {tokens[1] if len(tokens) > 1 else 'nothing'}, "
                             f"not on the tail net {tail}: {line!r}")
        probe = tail + PROBE_SUFFIX
        if probe in nets:
            raise BenchError(f"the VCO already has a net {probe}")
        out += [f"* bench probe: the tail {tail}'s current, into {TAILS[tail]}'s collector",
                f"vprobe_{tail} {tail} {probe} 0", " ".join([tokens[0], probe] + tokens[2:])]
        found[tail] = name
    missing = [f"{c} (collector on {t})" for t, c in TAILS.items() if t not in found]
    if missing:
        raise BenchError(f"the VCO subcircuit has no cascode line {', '.join(missing)}")
    for tail, cascode in found.items():
        if not any(tail in ns for n, (_, ns) in devs.items() if n != cascode):
            raise BenchError(f"the VCO's tail net {tail} reaches nothing but its cascode")
    ports = [n.lower() for n in head[2:]]
    for node in OUTPUTS:
        if node not in ports:
            raise BenchError(f"the VCO subcircuit has no port {node}")
    out.append(".ends")
    header = (f"* {PROBED_SUBCKT}: the cells netlist's {VCO_SUBCKT} subcircuit with a 0 V bench source in series "
              "with each cascode's collector (beryl.vconoise.probed_vco, a measurement probe; nothing else changed)")
    return "\n".join([header] + out) + "\n", groups_of(devs)


# ---------------------------------------------------------------------------------------------------------
# .noise runs and their raw files


def noise_from_raw(path):
    """(f, S, {device: S_device}) from a noise deck's raw file: frequency, the one-sided PSD of the output
    (the VCO's frequency deviation, Hz^2/Hz: onoise_spectrum is V/sqrt(Hz) of the 1 V/Hz output), and
    each device's share of it, keyed by the device's path of instance names (the type letter ngspice
    puts first dropped: 'xv.xqcia.qnpn13g2'; a top-level device by its name). ngspice writes, for each
    device, its total (onoise_DEVICE, V/sqrt(Hz)) and each of its noise sources (onoise_DEVICE_SOURCE,
    some names twice); the totals are the names no other name is a prefix of, and their squares must add
    up to the output's within SUM_TOLERANCE. BenchError on a missing, garbled or inconsistent file."""
    try:
        plots = [p for p in read(path) if "noise" in p.name.lower()]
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
    names = [n for n in p.names if n.startswith("onoise_") and n != "onoise_spectrum"]
    known = set(names)
    totals = [i for i, n in enumerate(p.names) if n in known
              and not any(n[:k] in known for k in range(len("onoise_") + 1, len(n)) if n[k] == "_")]
    if not totals:
        raise BenchError(f"{path}: no device's noise in the file (run with pts_per_summary and write all)")
    out = {}
    for i in totals:
        key = p.names[i][len("onoise_"):]
        parts = key.split(".")
        key = ".".join(parts[1:]) if len(parts) > 1 else key
        if key in out:
            raise BenchError(f"{path}: the device {key} is written twice")
        out[key] = np.abs(p.data[:, i]) ** 2
    total = np.sum(list(out.values()), axis=0)
    worst = float(np.max(np.abs(total / s - 1)))
    if worst > SUM_TOLERANCE:
        raise BenchError(f"{path}: the devices' noise adds up to the output's within {worst:.2%} only")
    return f, s, out


def split(contrib, group_of, where):
    """{group: S} summing each device's S by group_of(path) (a name, or None to leave the device out)."""
    out = {}
    for path, s in contrib.items():
        group = group_of(path)
        if group is None:
            continue
        out[group] = out.get(group, 0.0) + s
    if not out:
        raise BenchError(f"{where}: no device's noise to split")
    return out


def pin_block(path):
    """The block of a device of the pins' run, from its top-level instance (PIN_BLOCKS)."""
    top = path.split(".")[0]
    if top in BENCH_DEVICES:
        return None
    if top not in PIN_BLOCKS:
        raise BenchError(f"the pins' noise run has a device {path} in no block it knows")
    return PIN_BLOCKS[top]


def tail_device_group(groups):
    def group_of(path):
        parts = path.split(".")
        if parts[0] in BENCH_DEVICES:
            return None
        if parts[0] != VCO_INSTANCE or len(parts) < 2 or parts[1] not in groups:
            raise BenchError(f"the tails' noise run has a device {path} that is not one of the VCO's")
        return groups[parts[1]]
    return group_of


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
            f"{VCO_INSTANCE} ifine icoarse icentre ip in qp qn vcc vdd 0 {VCO_SUBCKT}"]


def gains_deck(ctx, centre):
    """The pins' gains in the VCO bench's own arrangement (beryl.vcosearch: vctl = vref + dv from a floating
    bench source, so that vref carries no current), in which kvco_fine and kvco_coarse were measured; and
    the pins' currents at vctl = vref (g_if_0, g_ic_0, g_ie_0)."""
    c = _bits(centre, CENTRE_BITS)
    lines = ["* charac noise gains: the pins' currents against vctl - vref and the centring code", ctx.includes(()),
             "vccv vcc 0 {vcc}", "vddv vdd 0 {vdd}", "xbias vcm vref vcc vdd 0 bias", "vdv vctl vref dc 0",
             "xt vctl vref tf tc vdd 0 tune"]
    lines += [f"vcd{k} code_{k} 0 {bit * ctx.vdd}" for k, bit in enumerate(c)]
    lines += [f"xd {vcosearch.code_pins()} te vdd 0 centre_dac",
              "vsf tf ifine 0", "vsc tc icoarse 0", "vse te icentre 0",
              f"{VCO_INSTANCE} ifine icoarse icentre ip in qp qn vcc vdd 0 {VCO_SUBCKT}", ".control"]
    for tag, dv in (("m", -G_DV), ("p", G_DV)):
        lines += [f"alter vdv dc = {dv}", "op", "let a = i(vsf)", "let b = i(vsc)",
                  f'echo "g_if_{tag} = $&a"', f'echo "g_ic_{tag} = $&b"']
    lines += ["alter vdv dc = 0", "op", "let a = i(vse)", 'echo "g_ie_0 = $&a"', "let a = i(vsf)", "let b = i(vsc)",
              'echo "g_if_0 = $&a"', 'echo "g_ic_0 = $&b"']
    nxt = _bits(min(centre + 1, CENTRE_CODES - 1), CENTRE_BITS)
    lines += [f"alter vcd{k} dc = {bit * ctx.vdd}" for k, bit in enumerate(nxt)]
    lines += ["op", "let a = i(vse)", 'echo "g_ie_1 = $&a"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _noise_control(raw, f_hi=NOISE_F[1]):
    f_lo = NOISE_F[0]
    return ["* the analysis's nominal input: a bench source on a node of its own", "vnin nin 0 dc 0 ac 1",
            "rnin nin 0 1k", NOISE_OPTIONS, ".control", "set filetype=binary",
            f"noise v(nf) vnin dec {NOISE_POINTS} {f_lo:.3e} {f_hi:.3e} 1",
            "setplot noise1", f"write {raw} all", ".endc", ".end"]


def noise_deck(ctx, centre, pump_code, k_fine, k_coarse, k_centre):
    lines = ["* charac noise: the VCO's frequency noise from the current into its pins (.noise, Sparse)"]
    lines += _noise_circuit(ctx, centre, pump_code)
    lines += ["* bench behavioural source: the VCO's frequency deviation in Hz, one volt a hertz",
              f"bnf nf 0 v = {k_fine:.6e}*i(vsf) + {k_coarse:.6e}*i(vsc) + {k_centre:.6e}*i(vse)"]
    lines += _noise_control("charac_noise.raw")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------------------
# the tails: gains, operating point and .noise


def tail_gains_deck(ctx, centre, vlp, vref):
    """beryl.vcosearch's lock deck with a bench current source out of each tail net (parameters ig_<tail>),
    and two short transients a tail, -+TAIL_DI; (deck text, title, runs)."""
    title = "charac_tail_gains"
    zero = {f"ig_{t}": 0.0 for t in TAILS}
    runs = []
    for tail in TAILS:
        for sign in (-1, 1):
            runs.append((tail, sign, dict(dv=0.0, **vcosearch.coarse_hold(ctx, vlp), **vcosearch.code_bits(centre),
                                          **dict(zero, **{f"ig_{tail}": sign * TAIL_DI}))))
    body = vcosearch.runs_body(title, [r for _, _, r in runs], TAIL_STOP, TAIL_STEP)
    text = vcosearch.deck(ctx, title, body, hold_vlp=True)
    sources = [f"* bench currents drawn out of the VCO's tail nets (added to the current its pairs carry)",
               ".param " + " ".join(f"{k}=0" for k in zero)]
    sources += [f"ig_{t} {VCO_INSTANCE}.{t} 0 dc {{ig_{t}}}" for t in TAILS]
    return text.replace(".options method=gear", "\n".join(sources) + "\n.options method=gear"), title, runs


def tail_gains(plots, runs):
    """{tail: Hz/A} from the tail-gain runs' plots (frequency with the bench current -+TAIL_DI drawn out of
    the tail). BenchError for a tail whose runs give no frequency."""
    if len(plots) != len(runs):
        raise BenchError(f"the tail-gain deck gave {len(plots)} runs for {len(runs)}")
    f = {}
    for plot, (tail, sign, _) in zip(plots, runs):
        got = vcosearch.measure(plot, TAIL_SETTLE, min_cycles=TAIL_MIN_CYCLES)
        if got is None:
            raise BenchError(f"the VCO stopped with {sign * TAIL_DI * 1e6:+.1f} uA out of its tail {tail}")
        f[(tail, sign)] = got
    out = {}
    for tail in TAILS:
        if (tail, 1) not in f or (tail, -1) not in f:
            raise BenchError(f"the tail {tail} has no measured gain")
        out[tail] = (f[(tail, 1)] - f[(tail, -1)]) / (2 * TAIL_DI)
    return out, f


def tails_noise_deck(ctx, probe_path, i_pins, k_tails):
    """.noise of the VCO alone (the probed copy), its pins fed by noiseless bench currents at their lock
    values, v(nf) = sum_t K_t i(probe_t); its control section first prints the operating point."""
    lines = ["* charac tails noise: the VCO's frequency noise from its own tail currents (.noise, Sparse)",
             ctx.includes(()), f'.include "{probe_path}"', "vccv vcc 0 {vcc}", "vddv vdd 0 {vdd}",
             "* noiseless bench currents into the VCO's pins at their lock values (upstream blocks are the pins' part)"]
    lines += [f"ipin_{p} 0 {p} dc {i_pins[p]:.6e}" for p in PINS]
    lines += [f"{VCO_INSTANCE} ifine icoarse icentre ip in qp qn vcc vdd 0 {PROBED_SUBCKT}",
              "* bench behavioural source: the VCO's frequency deviation in Hz, one volt a hertz",
              "bnf nf 0 v = " + " + ".join(f"{k_tails[t]:.6e}*i(v.{VCO_INSTANCE}.vprobe_{t})" for t in TAILS)]
    control = _noise_control("charac_tails_noise.raw", TAILS_F_HI)
    k = control.index(".control")
    op = ["op"]
    for t in TAILS:
        op += [f"let a = i(v.{VCO_INSTANCE}.vprobe_{t})", f'echo "tail_i_{t} = $&a"']
    for node in OUTPUTS:
        op += [f"let a = v({node})", f'echo "out_v_{node} = $&a"']
    lines += control[:k + 1] + op + control[k + 1:]
    return "\n".join(lines) + "\n"


def stages_from_op(got, vcc):
    """{stage: (current, load resistance)} from the tails deck's operating point: a stage's current is its
    two tails', its load (vcc - v(out)) over half of it, the mean of its two outputs (balanced)."""
    out = {}
    for stage in sorted(set(STAGE_OF_TAIL.values())):
        i = sum(got[f"tail_i_{t}"] for t, s in STAGE_OF_TAIL.items() if s == stage)
        drop = np.mean([vcc - got[f"out_v_{n}"] for n, s in OUTPUTS.items() if s == stage])
        if not i > 0 or not drop > 0:
            raise BenchError(f"stage {stage} at the operating point: {i * 1e3:.4g} mA, load drop {drop:.4g} V")
        r = drop / (i / 2)
        if not 50 < r < 20000:
            raise BenchError(f"stage {stage}'s load reads {r:.4g} ohm at the operating point")
        out[stage] = (i, r)
    return out


# ---------------------------------------------------------------------------------------------------------
# the output nodes: the seeded transient


def ring_deck(ctx, centre, vlp, vref, sources):
    """beryl.vcosearch's lock deck with the noise sources (lines) added and one long transient; vlp: the
    coarse state at lock (V of vctl - vref), held on tune's coarse node through vcosearch's coarse map."""
    title = "charac_ring"
    run = dict(dv=0.0, **vcosearch.coarse_hold(ctx, vlp), **vcosearch.code_bits(centre))
    body = vcosearch.transient(title, run, RING_STOP, RING_STEP)
    text = vcosearch.deck(ctx, title, body, hold_vlp=True)
    return text.replace(".options method=gear", "\n".join(sources) + "\n.options method=gear"), title


def ring_sources(stages, temp_c):
    """Noise current sources (bench, trrandom gaussian, seeded by the header's .option seed) at the ring's
    outputs: (name, node a, node b, one-sided PSD A^2/Hz). stages: {stage: (current A, load ohm)}."""
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    out = []
    for node, st in OUTPUTS.items():
        i, r = stages[st]
        out.append((f"inr_{node}", "vccv", node, kt4 / r + 2 * Q_ELECTRON * i / 2))
    return out


def trrandom_line(name, a, b, psd):
    sigma = RING_NOISE_GAIN * math.sqrt(psd / (2 * RING_NOISE_TS))
    return f"{name} {a} {b} dc 0 trrandom(2 {RING_NOISE_TS:.3e} 0 {sigma:.6e} 0)"


# ---------------------------------------------------------------------------------------------------------
# all three parts


def pin_gains(g, vco, centre):
    """(K_fine, K_coarse, K_centre Hz/A, g_fine, g_coarse A/V, DAC step A) from the gains deck's values."""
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
    return vco.kvco_fine / g_fine, vco.kvco_coarse / g_coarse, df_code / lsb, g_fine, g_coarse, lsb


def measure_noise(ctx, vco, pump_code, log):
    centre = vco.centre_code
    if centre is None or vco.vlp_lock is None:
        raise BenchError("the VCO's parameters name no centring code or lock point")
    vref = 0.5 * ctx.vdd

    # (1) the pins
    text = ctx.run("charac_noise_gains", gains_deck(ctx, centre), minutes=10)
    g = measured(text, ["g_if_m", "g_if_p", "g_ic_m", "g_ic_p", "g_ie_0", "g_ie_1", "g_if_0", "g_ic_0"])
    k_fine, k_coarse, k_centre, g_fine, g_coarse, lsb = pin_gains(g, vco, centre)
    # the pins' currents at the lock point: vctl = vref, the coarse node vlp_lock above vrf
    i_pins = {"ifine": g["g_if_0"], "icoarse": g["g_ic_0"] + g_coarse * vco.vlp_lock, "icentre": g["g_ie_0"]}
    log.append(f"noise: pins' gains fine {k_fine / 1e12:.4g} MHz/uA, coarse {k_coarse / 1e12:.4g} MHz/uA, "
               f"centre {k_centre / 1e12:.4g} MHz/uA; g_fine {g_fine * 1e6:.3f} uA/V, g_coarse {g_coarse * 1e6:.3f} uA/V, "
               f"DAC step {lsb * 1e6:.3f} uA; pins at lock " + ", ".join(f"{p} {v * 1e6:.2f} uA" for p, v in i_pins.items()))
    _timed(log, "noise pins", ctx.run, "charac_noise", noise_deck(ctx, centre, pump_code, k_fine, k_coarse, k_centre), 10)
    f, s_pins, contrib = noise_from_raw(ctx.dir / "charac_noise.raw")
    blocks = split(contrib, pin_block, "the pins' noise")

    # (2) the tails: gains at the lock point, then the probed VCO's .noise
    deck, title, runs = tail_gains_deck(ctx, centre, vco.vlp_lock, vref)
    _timed(log, "noise tail gains", ctx.run, title, deck, 20)
    k_tails, f_runs = tail_gains(_plots(ctx.dir / f"{title}.raw", len(runs)), runs)
    log.append("noise: tails' gains " + ", ".join(
        f"{t} {k / 1e12:+.4g} MHz/uA ({f_runs[(t, -1)] / 1e9:.5f} / {f_runs[(t, 1)] / 1e9:.5f} GHz at "
        f"-+{TAIL_DI * 1e6:g} uA)" for t, k in k_tails.items()))
    probe, groups = probed_vco(ctx.netlist.read_text())
    probe_path = ctx.dir / f"{PROBED_SUBCKT}.spice"
    probe_path.write_text(probe)
    text = _timed(log, "noise tails", ctx.run, "charac_tails_noise", tails_noise_deck(ctx, probe_path, i_pins, k_tails), 10)
    got = measured(text, [f"tail_i_{t}" for t in TAILS] + [f"out_v_{n}" for n in OUTPUTS])
    i_tails = {t: got[f"tail_i_{t}"] for t in TAILS}
    if not all(i > 0 for i in i_tails.values()):
        raise BenchError(f"tail currents at the operating point: {i_tails}")
    stages = stages_from_op(got, ctx.vcc)
    f_all, s_all, contrib_t = noise_from_raw(ctx.dir / "charac_tails_noise.raw")
    keep = f_all <= NOISE_F[1] * (1 + 1e-9)
    if int(keep.sum()) != f.size or np.any(np.abs(f_all[keep] / f - 1) > 1e-9):
        raise BenchError("the tails' and the pins' noise runs have different frequencies")
    s_tails = s_all[keep]
    tgroups = {g_: s[keep] for g_, s in split(contrib_t, tail_device_group(groups), "the tails' noise").items()}
    shot = sum(k_tails[t] ** 2 * 2 * Q_ELECTRON * i_tails[t] for t in TAILS)
    k10 = int(np.argmin(np.abs(np.log(f / 1e7))))
    k2f = int(np.argmin(np.abs(np.log(f_all / (2 * vcosearch.TARGET)))))
    log.append("noise: tails at lock " + ", ".join(f"{t} {i * 1e3:.4f} mA" for t, i in i_tails.items())
               + f"; S_f,tails at {f[k10] / 1e6:.0f} MHz {s_tails[k10]:.4g} Hz^2/Hz against {shot:.4g} from 2qI "
               f"in each tail (uncorrelated), at 1 kHz {s_tails[0]:.4g}; stages " + ", ".join(
                   f"{s} {i * 1e3:.4f} mA, load {r:.1f} ohm" for s, (i, r) in stages.items()))
    log.append(f"noise: the tails' current noise near 2 f0 weighted by their gains (not in the budget: module "
               f"docstring), {s_all[k2f]:.4g} Hz^2/Hz at {f_all[k2f] / 1e9:.2f} GHz, {s_all[k2f] / s_tails[k10]:.2f} of "
               f"the level at {f[k10] / 1e6:.0f} MHz")

    # (3) the output nodes: the seeded transient, its sources sized from (2)'s operating point
    sources = ring_sources(stages, ctx.temp)
    lines = [f"* ring noise (bench): trrandom gaussian currents at the outputs, amplitude x{RING_NOISE_GAIN:g} of the estimate"]
    lines += [trrandom_line(*s) for s in sources]
    deck, title = ring_deck(ctx, centre, vco.vlp_lock, vref, lines)
    _timed(log, "noise ring transient", ctx.run, title, deck, 20)
    plot = _plots(ctx.dir / f"{title}.raw", 1)[0]
    try:
        per = periods(_vector(plot, "time"), _vector(plot, "v(ip)"), _vector(plot, "v(in)"), settle=RING_SETTLE)
    except FreqError as error:
        raise BenchError(f"the noisy ring: {error}") from None
    if per.size < 40:
        raise BenchError(f"the noisy ring gave {per.size} periods, fewer than 40")
    sigma_t = float(np.std(per, ddof=1)) / RING_NOISE_GAIN
    f_ring = 1.0 / float(np.mean(per))
    log.append("noise: output-node sources " + ", ".join(f"{n} {math.sqrt(p) * 1e12:.2f} pA/rtHz" for n, _, _, p in sources))
    log.append(f"noise: ring period jitter from its output nodes {sigma_t * 1e15:.2f} fs rms (from "
               f"{np.std(per, ddof=1) * 1e15:.1f} fs at x{RING_NOISE_GAIN:g} amplitude) over {per.size} periods at "
               f"{f_ring / 1e9:.4f} GHz")
    return NoiseParams(f_hz=[float(x) for x in f], s_f_pins=[float(x) for x in s_pins],
                       s_f_tails=[float(x) for x in s_tails],
                       pin_blocks={b: [float(x) for x in s] for b, s in blocks.items()},
                       tail_groups={g_: [float(x) for x in s] for g_, s in tgroups.items()},
                       k_tails_hz_a={t: float(k) for t, k in k_tails.items()},
                       sigma_t_out_s=sigma_t, f_ring_hz=f_ring, ring_periods=int(per.size), k_fine_hz_a=k_fine,
                       k_coarse_hz_a=k_coarse, k_centre_hz_a=k_centre,
                       i_tails_a={t: float(i) for t, i in i_tails.items()})
