"""The VCO's noise at one corner, from block simulations at that corner (transistors): the parameter set's
NoiseParams (beryl.model.params), which the link model's timing budget (beryl.model.budget) takes.

    noise = measure_noise(ctx, vco, pump_code, log)     # vco: VcoParams from beryl.charac.vco

The VCO's frequency deviation is read as three uncorrelated parts, each a one-sided PSD S_f in Hz^2/Hz:

    S_f = S_f,pins + S_f,tails + 2 f0^3 sigma_T,out^2

(sigma_T,out: the ring's period jitter from the white noise at its output nodes and at its pairs' bases.)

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

(2) The tails: the four currents that set the ring's delay (the stage tails, TAILS), in two parts,
S_f,tails = S_f,qs + S_f,2f0. (2a) Each taken as quasi-static FM, df = K_t i_t. K_t, Hz per A into the
tail, is measured at the lock point (the code and coarse node of beryl.charac.vcosearch's lock deck, vctl =
vref) by short transients with a bench current of -+TAIL_DI drawn out of the tail net (x<vco>.tia ...:
top-level elements name the flattened nodes), which adds to the current the stage's pairs carry: K_t =
(f(+dI) - f(-dI)) / (2 dI). The tails' noise currents come from a .noise (Sparse) of the VCO alone, its
pins fed by noiseless bench DC currents at their lock values (so nothing upstream is in: that is the
pins' part), in a probed copy of the VCO's subcircuit written into the run folder (probed_vco: a 0 V
bench source in series with each cascode's collector lead, each ring transistor's base on a lead net of
its own, closed here by a 0 V bench source; nothing else changed), and a bench
behavioural source v(nf) = sum_t K_t i(probe_t): the correlated parts (one reference feeds both latch
tails, another both input tails; the pin mirrors feed all four) add with their signs. It holds every
device of the VCO that sets a tail's current, white and flicker: the references x and y (rppd into
diodes), the tail mirrors, the VCO's own pin mirrors (diodes and outputs) and the npn cascodes (shot,
flicker, base resistance). The per-device output noise splits it by device group (tail_group:
references, tail mirrors, pin mirrors, cascodes; ring for the devices on the outputs, the ring's pairs
and loads, whose noise hardly reaches the cascodes' collector currents; other for the rest). The same
run's operating point gives each stage's current (its two tails) and its load resistance, (vcc - v(out))
over half the stage's current at the balanced point.

(2b) Near 2 f0: each stage's tails set its delay at both of its transitions a period, so the ring also
turns a tail current near 2 f0 into frequency deviation at its offset from 2 f0 (near f0 the gain is a
tenth of that, and the budget leaves it out). The gain K2_t (complex, Hz/A: the FM's phasor over the
current's, both seen from the ring's own phase) is measured at the lock point by short transients of
the same lock deck (conversion_deck), a bench sinusoidal current of K2_AMP drawn out of one tail net a
run at 2 TARGET + K2_DF (the upper sideband) or 2 TARGET - K2_DF (lower), 1 ps steps to K2_STOP:
conversion_fm fits the ring's rising I crossings after K2_SETTLE (beryl.measure.freq) by a line, a quadratic
drift and a sinusoid (and its second harmonic) in the tone's phase less twice the ring's, so that the
phase of K2 has the same reference in every run. The runs measure tia and tla (CONVERSION_TAILS);
stage b switches a quarter period after stage a, half a period of 2 f0, so tib and tlb take their
stage-a twin's gain negated (STAGE_B). The same .noise run as (2a) goes on, linearly from TWO_F0 -
TAILS_2F0_SPAN to TWO_F0 + TAILS_2F0_SPAN, with each sideband's sum_t K2_t i(probe_t): a complex weight
needs three real outputs (quadrature_lines: the weights' real parts, their imaginary parts, and the
real parts plus j f/(2 f0) times the imaginary parts through a bench capacitor read by a 0 V bench
source), which quadrature_from_raws combines into |sum_t K2_t i_t|^2 for the total and for every
device, so that correlated parts keep their signs and phases. NoiseParams carries both sidebands'
spectra (s_w2_upper, s_w2_lower) with their device groups and the gains; beryl.model.budget folds them
onto the offset, S_f,2f0(f) = S_w2,upper(2 f0 + f) + S_w2,lower(2 f0 - f) (its docstring: the
assumptions).

(3) The output nodes and the ring pairs' bases: a transient of the VCO at the lock point
(beryl.charac.vcosearch's deck, its VCO the probed copy) with seeded trrandom gaussian sources (bench), all of
them current sources, raised by RING_NOISE_GAIN in amplitude so that the jitter stands far above the
simulator's own (about 6 fs); sigma_T,out = the rms period jitter / RING_NOISE_GAIN over the periods
after 1 ns. The sources, stationary estimates sized from the operating point of (2), not from .noise:
- at each of the ring's four outputs 4kT/R_load + 2q I_stage/2 (the load's thermal noise and the
  collector shot noise of the two transistors on that node; ring_sources);
- at each of the ring's eight transistors (ring_plan: the npn instances whose collector and base are
  output nodes, an input pair and a latch pair a stage; a transistor is its Nx=1 units in parallel, three
  on the drawn VCO) its base resistance's thermal noise 4kT rb, a voltage in series with its base lead,
  and its base shot noise 2q Ib, a current from the lead into the emitter (base_sources). rb is one
  unit's rbx + rbi at zero bias and the corner's temperature, computed from the kit's VBIC parameters in
  the kit's model file as the corner header loads it (kit_base_resistance: at tt 25.86 + 82.11 = 107.97
  ohm a unit, 35.99 ohm for three), over the units in parallel; Ib is the transistor's base current at
  the balanced operating point, read through the 0 V source that closes its lead in the operating-point
  deck (tails_op_deck). The series voltage is in its Norton form, a bench resistor of RB_SERIES_R (0.1
  ohm) closing the lead with a trrandom current across it (ring_noise_lines): in one deck ngspice leaves
  trrandom current sources' noise wrong beside trrandom voltage sources (the review's runs: 2 to 12 % of
  their sigma; known-traps.md), so the deck holds current sources only, and ring_deck refuses a deck that
  mixes the two kinds (check_trrandom_kinds).
The tails have no source here: they are (2).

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

Checked (scratch runs of these decks on the extracted VCO, 2026-12-20; docs/failures/
charac-noise-tails-near-2f0.md): a 5 uA sinusoid into tia at tt gives FM of 8.55, 8.55 and 8.01 MHz/uA
at 100, 400 and 1000 MHz against K_tia = 8.65 MHz/uA from the DC steps, so the tails act
quasi-statically over the span the budget integrates (conversion_fm on a 400 MHz tone, harmonic 0:
8.64 MHz/uA at +1.8 degrees, the reader's sign and phase); the fine pin's gain computed from the tails'
gains and the fine mirror's ratios (14/8 into each latch tail, 10/8 into each input tail) is -8.97
MHz/uA against the -8.31 measured at the pin. Near 2 f0, at 2 f0 -+ 400 MHz (upper / lower), the input
tails convert 8.0 / 8.4 MHz/uA and the latch tails 4.7 / 5.3 at tt (slow 6.9 / 7.2 and 4.2 / 4.8, fast
8.5 / 9.0 and 5.4 / 5.9); all four tails measured at the three corners: stage b's within 2.3 % of stage
a's in magnitude and 180 -+ 6 degrees from it in phase. The gain moves smoothly with the tone's
frequency (tla at tt: 6.2, 5.7, 5.3, 5.1 MHz/uA at 8, 9, 9.6, 9.8 GHz; 4.9, 4.7, 4.3, 3.6 at 10.2, 10.4,
11, 12 GHz), so the sum of the two sidebands' squares at -+ 400 MHz is the small-offset gain's to
second order. A 5 uA tone pulls the ring by about 4 MHz towards half the tone's frequency and reads
1 % lower than 2.5 uA (K2_AMP, fit residual under 10 fs), a 10 uA one by 20 MHz; 5 ns runs agree with
11 ns ones within 1 %. The ring transient with white 2qI sources in the four tails alone (three seeds,
706 periods) gives 612 fs of period jitter against 610 fs from quasi-static plus conversion with
these gains and 409 fs from the quasi-static part alone.

Left out: the conversion near f0 (0.8 MHz/uA at f0 + 400 MHz, about 1 % of the conversion's power)
and near 4 f0 and above, which the white-source check above finds small; the conversion gains'
change over the offsets (K2_t is measured at one offset: budget docstring); the tails' noise near 2 f0
is their .noise at the DC operating point, while the ring's switching makes it cyclostationary; the
output nodes' sources are stationary estimates, while the real ones are cyclostationary (the shot
noise follows the switching current, which an impulse sensitivity weighting would take); the ring
pairs' rb is the zero-bias one (VBIC's rbi falls as the base charge grows under forward bias, so the
bias-dependent value is smaller) and takes no emitter-area draw under mismatch; the ring pairs' own rb and
base shot noise also reach the tails' currents a little, so (2)'s 'ring' group counts that small share
once more; the VCO's own devices in (1) count once more
there through the small share of their noise that tune's output resistance takes (under 0.1 % of the
pins' power at tt); clkbuf, supply and substrate noise.
"""

import ast
import math
import operator
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import common, vcosearch
from .cp import l_levels
from ..kit import BenchError, measured
from ..measure.freq import FreqError, periods, rising_crossings
from ..measure.raw import RawError, read
from ..model.params import CENTRE_BITS, CENTRE_CODES, NoiseParams

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

# ---- the VCO's names this module assumes (module docstring)
VCO_SUBCKT = "vco"
VCO_INSTANCE = "xv"           # the VCO's instance in every deck here (beryl.charac.vcosearch's deck names it so too)
PINS = ("ifine", "icoarse", "icentre")
TAILS = {"tia": "xqcia", "tla": "xqcla", "tib": "xqcib", "tlb": "xqclb"}   # tail net: its npn cascode's name
                                                                            # on the schematic (the extraction
                                                                            # names its units X<n>)
NPN_MODELS = ("npn13g2",)     # a cascode unit: an npn instance whose collector is a tail net
STAGE_OF_TAIL = {"tia": "a", "tla": "a", "tib": "b", "tlb": "b"}
OUTPUTS = {"ip": "a", "in": "a", "qp": "b", "qn": "b"}                      # output node: its stage
PROBED_SUBCKT = "vco_tailprobe"
PROBE_SUFFIX = "_cprobe"      # the cascode's collector net in the probed copy
STAGE_COPY_SUFFIX = "_probed"  # the schematic's stage subcircuit, copied with its ring bases on lead nets

# ---- groups of the splits
PIN_BLOCKS = {"xbias": "bias", "xcp": "cp", "xlpf": "lpf", "xt": "tune", "xd": "centre_dac", VCO_INSTANCE: "vco"}
TAIL_GROUPS = ("references", "tail mirrors", "pin mirrors", "cascodes", "ring", "other")
BENCH_DEVICES = ("rnin",)     # the noise analysis's nominal input resistor, on a node of its own
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")

NOISE_F = (1e3, 1e9)          # .noise span of the spectra the budget takes
TWO_F0 = 2 * vcosearch.TARGET  # the tails' conversion folds their noise about here
TAILS_2F0_SPAN = NOISE_F[1]   # the tails' .noise near 2 f0 runs from TWO_F0 - this to TWO_F0 + this, linearly,
TAILS_2F0_POINTS = 81         # 25 MHz apart (their spectrum there varies over GHz: a pole of the cascodes' nodes)
QUAD_SCALE = 1e-12            # V per Hz of the complex-weighted outputs (1 V a THz: weights near 1 keep the
                              # operating point's matrix well conditioned; at 1 V a Hz it failed to converge)
TAU_QUAD = 1 / (2 * math.pi * TWO_F0)  # s: the bench capacitor (F, read as a current times 1 ohm) that turns a
                                        # weight's imaginary part into j (f / 2 f0)
QUAD_TOLERANCE = 1e-6         # a device's combined power may come out below zero by this share of its parts only
NOISE_POINTS = 10             # per decade
NOISE_OPTIONS = ".options sparse"
SUM_TOLERANCE = 1e-3          # the per-device contributions must add up to the total within this
G_DV = 0.05                   # vctl - vref steps for the pins' gains (as beryl.charac.vcosearch's fine Kvco)
TAIL_DI = 5e-6                # bench current drawn out of a tail net for its gain, -+ (about 1 % of a tail)
# the tail-gain runs: 1 ps steps to 2 ns, the frequency over the last 1 ns (5 periods); at tt their gains
# were within 0.04 % of those from 3 ns runs measured over 2 ns (beryl.charac.vcosearch's fine Kvco runs)
TAIL_STOP, TAIL_STEP, TAIL_SETTLE, TAIL_MIN_CYCLES = 2.0e-9, 1e-12, 1.0e-9, 4
# the tails' conversion near 2 f0: a tone of K2_AMP at 2 TARGET +- K2_DF into one tail a run, 1 ps steps to
# K2_STOP, its FM read from the crossings after K2_SETTLE
SIDEBANDS = {"upper": 1, "lower": -1}
CONVERSION_TAILS = ("tia", "tla")              # measured; stage b's by symmetry (STAGE_B)
STAGE_B = {"tib": "tia", "tlb": "tla"}          # stage b's tail: stage a's like it, whose conversion gain it negates
K2_DF, K2_AMP = 400e6, 2.5e-6
K2_STOP, K2_STEP, K2_SETTLE, K2_MIN_CYCLES, K2_ITERATIONS = 5.0e-9, 1e-12, 1.0e-9, 10, 4
K2_INDEX_MAX = 0.15           # a reading whose phase modulation index is above this is not linear: it fails
K2_RESIDUAL_MAX = 0.1         # nor one whose fit leaves more than this share of the crossings' modulation
RING_NOISE_GAIN = 5.0         # amplitude scale of the ring's injected noise (x3 and x10 agreed within their statistics at tt)
RING_NOISE_TS = 2e-12         # trrandom hold time: white to far above 5 GHz
RING_STOP, RING_SETTLE, RING_STEP = 23e-9, 1e-9, 1e-12
# the ring pairs' base noise (part 3): each ring transistor's base lead moved to a net of its own in the probed
# copy (BASE_SUFFIX), closed by a 0 V bench source in the .noise and operating-point decks and, in the ring
# transient, by a bench resistor of RB_SERIES_R with a trrandom current across it (ring_noise_lines: the Norton
# form of the series noise voltage; one kind of source in the deck, check_trrandom_kinds)
BASE_SUFFIX = "_rbase"
# ohm: the series resistor of that Norton form, 0.3 % of a ring transistor's 36 ohm of rb at tt. A branch
# element in the leads broke the ring deck's transient operating point (its .ic on ip and in): 0 V sources,
# or VCVSs (gain 1, controlled by a trrandom current into a resistor to ground: 1 kohm failed at tt, 1 ohm
# failed at slow), made ngspice's gmin and source stepping fail at slow, where the deck without them
# converges; the resistor closure (1 or 0.1 ohm) converged at tt and slow (scratch runs of the model bench's
# charac_ring deck, extracted VCO)
RB_SERIES_R = 0.1
RING_TRANSISTORS = 8          # two stages, each an input pair and a latch pair
HBT_CORNER_LIB = "cornerhbt.lib"   # the kit's HBT corner file, as the corner header's .lib line names it
HBT_SUBCKT, HBT_MODEL = "npn13g2", "npn13g2_nx_vbic"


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
    if model in NPN_MODELS and nets and nets[0] in TAILS:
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


@dataclass(frozen=True)
class RingTransistor:
    """One transistor of the ring's pairs (an input pair's or a latch pair's half): its units (instance paths
    under the VCO: the extraction's X<n>, or the schematic's xsa.xq1 with its m), how many Nx = nx units
    sit in parallel (instances times m), and its nets as top-level nodes of a deck whose VCO instance is
    VCO_INSTANCE with its outputs on nets of the same names: the base (an output node), the base lead in
    the probed copy (probed_vco: a net of its own, which each deck closes), the emitter (a tail net) and
    the collector (an output node)."""
    key: str
    units: tuple
    count: int
    nx: float
    base: str
    lead: str
    emitter: str
    collector: str


def _instance_params(line):
    """{name: value} of an instance line's name=value tokens, names in lower case."""
    out = {}
    for tok in line.split()[1:]:
        if "=" in tok:
            k, _, v = tok.partition("=")
            out[k.lower()] = v
    return out


def _number_param(line, name, default):
    value = _instance_params(line).get(name)
    if value is None:
        return default
    try:
        got = float(value)
    except ValueError:
        raise BenchError(f"the VCO's line {line!r}: {name}={value} is not a number") from None
    if not got > 0:
        raise BenchError(f"the VCO's line {line!r}: {name}={value} is not positive")
    return got


def _ring_units(lines, devs, port_map):
    """[(unit name, c, b, e, units, nx)] of the npn instances among lines whose collector and base are output
    nodes, the nets mapped to the VCO's through port_map (identity at the VCO's own level)."""
    out = []
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.;+":
            continue
        name = tokens[0].lower()
        model, nets = devs.get(name, (None, []))
        if model not in NPN_MODELS or len(nets) < 3:
            continue
        c, b, e = (port_map.get(n, n) for n in nets[:3])
        if c in OUTPUTS and b in OUTPUTS:
            m = _number_param(line, "m", 1.0)
            if m != int(m):
                raise BenchError(f"the VCO's line {line!r}: m is not a whole number")
            out.append((name, nets[1], c, b, e, int(m), _number_param(line, "nx", 1.0)))
    return out


def _top_node(net, ports, where):
    """A VCO-level net as a deck's top-level node: an output port by its own name (every deck here puts the
    VCO's outputs on nets of the same names), an inner net as VCO_INSTANCE.net."""
    if net in ports:
        if net not in OUTPUTS:
            raise BenchError(f"{where}: a ring transistor's net {net} is a VCO port other than an output")
        return net
    return f"{VCO_INSTANCE}.{net}"


def ring_plan(text):
    """(the ring's transistors [RingTransistor], flat edits {unit: base lead net}, nested edits {stage
    subcircuit: {unit: base lead net}}, the VCO's stage instances) from the cells netlist's text. The ring's
    transistors are the npn instances whose collector and base are output nodes: in the extraction flat in
    the VCO (units of one transistor share their three nets), in the schematic inside the VCO's instances of
    a stage subcircuit (vco_stage, whose ports map to the VCO's nets). BenchError unless there are
    RING_TRANSISTORS of them, each output node the base of two and the collector of two, each emitter a tail
    net and each tail the emitter of two."""
    lines = subckt_lines(text)
    ports = [n.lower() for n in lines[0].split()[2:]]
    devs = devices(lines)
    nets = {n for _, ns in devs.values() for n in ns}
    groups = {}                      # (instance path prefix, c, b, e): [unit paths], units, nx, local base, lead
    flat, nested, stages = {}, {}, set()
    for name, local_b, c, b, e, m, nx in _ring_units(lines, devs, {}):
        groups.setdefault(("", c, b, e), []).append((name, local_b, m, nx))
    for name, (model, inst_nets) in devs.items():
        if name[0] != "x" or model in NPN_MODELS + MOS_MODELS + RESISTOR_MODELS or not set(inst_nets) & set(OUTPUTS):
            continue
        if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(model)}\s", text):
            continue
        sub = subckt_lines(text, model)
        sub_ports = [n.lower() for n in sub[0].split()[2:]]
        if len(sub_ports) != len(inst_nets):
            raise BenchError(f"the VCO's instance {name} of {model} has {len(inst_nets)} nets for {len(sub_ports)} ports")
        port_map = dict(zip(sub_ports, inst_nets))
        units = _ring_units(sub, devices(sub), port_map)
        if units:
            stages.add(name)
            edits = nested.setdefault(model, {})
            for unit, local_b, c, b, e, m, nx in units:
                edits[unit] = f"{local_b}{BASE_SUFFIX}_{unit}"
                groups.setdefault((name, c, b, e), []).append((f"{name}.{unit}", local_b, m, nx))
    ring = []
    for k, ((inst, c, b, e), units) in enumerate(sorted(groups.items(), key=lambda kv: (kv[0][2], kv[0][3], kv[0][1], kv[0][0]))):
        nxs = {nx for _, _, _, nx in units}
        if len(nxs) != 1:
            raise BenchError(f"the ring transistor on {c}, {b}, {e} has units of different Nx: {sorted(nxs)}")
        if inst:
            # in a stage subcircuit one instance line (its m units) is one transistor, on a lead of its own
            lead_nets = sorted({f"{inst}.{local_b}{BASE_SUFFIX}_{u.split('.')[-1]}" for u, local_b, _, _ in units})
        else:
            lead = f"{b}{BASE_SUFFIX}{k}"
            if lead in nets:
                raise BenchError(f"the VCO already has a net {lead}")
            for u, _, _, _ in units:
                flat[u] = lead
            lead_nets = [lead]
        if len(lead_nets) != 1:
            raise BenchError(f"the ring transistor on {c}, {b}, {e} in {inst} is written as {len(lead_nets)} instance lines")
        ring.append(RingTransistor(key=f"q{k}", units=tuple(u for u, _, _, _ in units),
                                   count=sum(m for _, _, m, _ in units), nx=nxs.pop(),
                                   base=_top_node(b, ports, "the ring"),
                                   lead=f"{VCO_INSTANCE}.{lead_nets[0]}", emitter=_top_node(e, ports, "the ring"),
                                   collector=_top_node(c, ports, "the ring")))
    where = "the VCO's ring"
    if len(ring) != RING_TRANSISTORS:
        raise BenchError(f"{where}: {len(ring)} transistors whose collector and base are output nodes, not "
                         f"{RING_TRANSISTORS}")
    for node in OUTPUTS:
        nb = sum(q.base == node for q in ring)
        nc = sum(q.collector == node for q in ring)
        if nb != 2 or nc != 2:
            raise BenchError(f"{where}: the output {node} is the base of {nb} and the collector of {nc} transistors, "
                             "not two and two")
    for tail in TAILS:
        ne = sum(q.emitter == f"{VCO_INSTANCE}.{tail}" for q in ring)
        if ne != 2:
            raise BenchError(f"{where}: the tail {tail} is the emitter of {ne} ring transistors, not two")
    return ring, flat, nested, stages


def ring_transistors(text):
    """The ring's transistors (ring_plan), as the probed copy's decks see them."""
    return ring_plan(text)[0]


def _with_token(line, index, value):
    tokens = line.split()
    return " ".join(tokens[:index] + [value] + tokens[index + 1:])


def _model_index(line):
    """The index of an instance line's model (subcircuit) token: the last before the first name=value."""
    tokens = line.split()
    k = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    return k - 1


def probed_vco(text):
    """(the probed copy's text, {device: group}) from the cells netlist's text: the VCO subcircuit renamed
    PROBED_SUBCKT, with two kinds of measurement probe and nothing else changed:
    - the collectors of each tail's cascode units (the npn instances whose collector is the tail net: the
      schematic's xqcia .. with m, or the extraction's units) moved to a net of their own, reached from the
      tail net through a 0 V bench source vprobe_<tail> (its current, from the tail net into the
      collectors, is the tail's current);
    - the base of each ring transistor (ring_plan) moved to a lead net of its own (BASE_SUFFIX), which the
      copy leaves open: every deck of the copy closes each lead from the top level (a 0 V bench source in the
      .noise and operating-point decks, whose current is the transistor's base current; the base noise's
      series resistor and current in the ring transient). In the schematic the ring sits in stage instances: their subcircuit is
      copied as <stage>_probed with its units' bases so moved, and the copy's stage instances name it.
    BenchError if a tail has no cascode unit or its net reaches nothing else, or the ring is not the one
    ring_plan expects."""
    lines = subckt_lines(text)
    head = lines[0].split()
    devs = devices(lines)
    nets = {n for _, ns in devs.values() for n in ns}
    for tail in TAILS:
        if tail + PROBE_SUFFIX in nets:
            raise BenchError(f"the VCO already has a net {tail + PROBE_SUFFIX}")
    found = {}
    for name, (model, dnets) in devs.items():
        if model in NPN_MODELS and dnets and dnets[0] in TAILS:
            found.setdefault(dnets[0], []).append(name)
    missing = [t_ for t_ in TAILS if t_ not in found]
    if missing:
        raise BenchError("the VCO subcircuit has no cascode (an npn whose collector is the tail net) on "
                         + ", ".join(missing))
    for tail, units in found.items():
        if not any(tail in ns for n, (_, ns) in devs.items() if n not in units):
            raise BenchError(f"the VCO's tail net {tail} reaches nothing but its cascode")
    ports = [n.lower() for n in head[2:]]
    for node in OUTPUTS:
        if node not in ports:
            raise BenchError(f"the VCO subcircuit has no port {node}")
    ring, flat, nested, stages = ring_plan(text)
    out = [" ".join([".subckt", PROBED_SUBCKT] + head[2:])]
    for line in lines[1:-1]:
        tokens = line.split()
        name = tokens[0].lower() if tokens else ""
        model, dnets = devs.get(name, (None, []))
        if model in NPN_MODELS and dnets and dnets[0] in TAILS:
            out.append(" ".join([tokens[0], dnets[0] + PROBE_SUFFIX] + tokens[2:]))
        elif name in flat:
            out.append(_with_token(line, 2, flat[name]))
        elif name in stages:
            out.append(_with_token(line, _model_index(line), model + STAGE_COPY_SUFFIX))
        else:
            out.append(line)
    probes = [f"* bench probe: the tail {tail}'s current, into its cascode units' collectors ({', '.join(found[tail])})"
              f"\nvprobe_{tail} {tail} {tail}{PROBE_SUFFIX} 0" for tail in TAILS]
    out[1:1] = "\n".join(probes).split("\n")
    out.append(".ends")
    for stage, edits in sorted(nested.items()):
        sub = subckt_lines(text, stage)
        out.append(" ".join([".subckt", stage + STAGE_COPY_SUFFIX] + sub[0].split()[2:]))
        for line in sub[1:-1]:
            tokens = line.split()
            name = tokens[0].lower() if tokens else ""
            out.append(_with_token(line, 2, edits[name]) if name in edits else line)
        out.append(".ends")
    header = (f"* {PROBED_SUBCKT}: the cells netlist's {VCO_SUBCKT} subcircuit with a 0 V bench source in series "
              "with each tail's cascode collectors and each ring transistor's base on a lead net of its own, which "
              "the deck closes (beryl.charac.vconoise.probed_vco, measurement probes; nothing else changed): "
              + ", ".join(f"{q.key} {'+'.join(q.units)} base {q.base} lead {q.lead}" for q in ring))
    return "\n".join([header] + out) + "\n", groups_of(devs)


def base_closures(ring):
    """The probed copy's base leads closed by 0 V bench sources vrb_<key> (base net to lead: its current is
    the transistor's base current), for the decks that take no base noise (.noise and operating points)."""
    return ["* bench: each ring transistor's base lead closed by a 0 V source (its current: the base current)"] + \
           [f"vrb_{q.key} {q.base} {q.lead} 0" for q in ring]


# ---------------------------------------------------------------------------------------------------------
# the ring pairs' base resistance, from the kit's model files


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow}


def _evaluate(expr, names, where):
    """A model file's parameter expression (numbers, names, + - * / ** and brackets) with names {lower: value};
    BenchError on anything else or an unknown name."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise BenchError(f"{where}: {expr!r} names {node.id}, which the kit's corner section does not set")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = walk(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        raise BenchError(f"{where}: {expr!r} is not an expression this reader evaluates")
    try:
        tree = ast.parse(expr.strip().strip("'\""), mode="eval")
    except SyntaxError:
        raise BenchError(f"{where}: {expr!r} is not an expression") from None
    value = walk(tree)
    if not math.isfinite(value):
        raise BenchError(f"{where}: {expr!r} is {value}")
    return value


def _lib_section(path, section):
    """The lines of .LIB SECTION through its .ENDL in a kit file."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"the kit's HBT corner file can't be read: {error}") from None
    start = [i for i, l in enumerate(lines) if re.match(rf"\s*\.lib\s+{re.escape(section)}\s*$", l, re.I)]
    if len(start) != 1:
        raise BenchError(f"{path}: {len(start)} sections named {section}, not one")
    for j in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.endl\b", lines[j], re.I):
            return lines[start[0] + 1:j]
    raise BenchError(f"{path}: the section {section} has no .ENDL")


def kit_base_resistance(header, nx, temp_c):
    """(rb, info): the zero-bias base resistance rbx + rbi of one npn13G2 unit of nx emitters at temp_c, ohm,
    computed from the kit's own files as the corner header loads them: the header's .lib line of the HBT
    corner file (cornerHBT.lib, its section hbt_typ, hbt_wcs, hbt_bcs or a _mismatch one), that section's
    .param values (vbic_rbx among them) and the model file it includes (sg13g2_hbt_mod.lib, or its mismatch
    twin), whose npn13G2 subcircuit holds the VBIC model npn13G2_NX_vbic with rbx and rbi as expressions of
    Nx and vbic_rbx, tnom, and the temperature exponent xrb (ngspice's VBIC takes it for xrbx and xrbi when
    those are not given): rb(T) = rbx (T/Tnom)^xrbx + rbi (T/Tnom)^xrbi. At zero bias VBIC's rbi is not
    divided by a base charge above 1 (qb = 1): under forward bias qb grows and rbi falls, so this is the
    larger value. The emitter-area draw of a mismatch sample (area = qarea) is not in it.
    info: {'file', 'section', 'rbx', 'rbi', 'xrbx', 'xrbi', 'tnom', 'vbic_rbx'}. BenchError on a header
    without that .lib line, a section or model not found, or a value that is not a number."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BenchError(f"the corner header can't be read: {error}") from None
    libs = [(m[1].strip("'\""), m[2]) for m in re.finditer(r"(?im)^\s*\.lib\s+(\S+)\s+(\w+)\s*$", text)
            if Path(m[1].strip("'\"")).name.lower() == HBT_CORNER_LIB]
    if len(libs) != 1:
        raise BenchError(f"the corner header {header} loads the kit's {HBT_CORNER_LIB} {len(libs)} times, not once")
    lib, section = Path(libs[0][0]), libs[0][1]
    names, include = {}, None
    for line in _lib_section(lib, section):
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if m:
            try:
                names[m[1].lower()] = float(m[2])
            except ValueError:
                names[m[1].lower()] = None          # a statistical expression: an error only if the model takes it
            continue
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            if include is not None:
                raise BenchError(f"{lib}: the section {section} includes more than one model file")
            include = lib.parent / m[1].strip("'\"")
    if include is None:
        raise BenchError(f"{lib}: the section {section} includes no model file")
    for k in [k for k, v in names.items() if v is None]:
        del names[k]
    try:
        model_text = include.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"the kit's HBT model file can't be read: {error}") from None
    sub = subckt_lines(model_text, HBT_SUBCKT)
    models = [l for l in sub if re.match(rf"\s*\.model\s+{re.escape(HBT_MODEL)}\s", l, re.I)]
    if len(models) != 1:
        raise BenchError(f"{include}: the subcircuit {HBT_SUBCKT} holds {len(models)} models {HBT_MODEL}, not one")
    params = {m[1].lower(): m[2] for m in re.finditer(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", models[0])}
    where = f"{include.name} ({section})"
    env = dict(names, nx=float(nx))
    got = {}
    for key in ("rbx", "rbi", "tnom"):
        if key not in params:
            raise BenchError(f"{where}: the model {HBT_MODEL} sets no {key}")
        got[key] = _evaluate(params[key], env, where)
    xrb = _evaluate(params["xrb"], env, where) if "xrb" in params else 0.0
    got["xrbx"] = _evaluate(params["xrbx"], env, where) if "xrbx" in params else xrb
    got["xrbi"] = _evaluate(params["xrbi"], env, where) if "xrbi" in params else xrb
    if not (got["rbx"] >= 0 and got["rbi"] >= 0 and got["rbx"] + got["rbi"] > 0):
        raise BenchError(f"{where}: rbx {got['rbx']} and rbi {got['rbi']} ohm")
    rt = (temp_c + 273.15) / (got["tnom"] + 273.15)
    rb = got["rbx"] * rt ** got["xrbx"] + got["rbi"] * rt ** got["xrbi"]
    got.update(file=str(include), section=section, vbic_rbx=names.get("vbic_rbx"))
    return rb, got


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
    f = np.real(common.vector(p, "frequency"))
    s = np.abs(common.vector(p, "onoise_spectrum")) ** 2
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
    up = l_levels(0, 0)
    c = common.bits(centre, CENTRE_BITS)
    b0, b1 = common.bits(pump_code, 2)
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
    """The pins' gains in the VCO bench's own arrangement (beryl.charac.vcosearch: vctl = vref + dv from a floating
    bench source, so that vref carries no current), in which kvco_fine and kvco_coarse were measured; and
    the pins' currents at vctl = vref (g_if_0, g_ic_0, g_ie_0)."""
    c = common.bits(centre, CENTRE_BITS)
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
    nxt = common.bits(min(centre + 1, CENTRE_CODES - 1), CENTRE_BITS)
    lines += [f"alter vcd{k} dc = {bit * ctx.vdd}" for k, bit in enumerate(nxt)]
    lines += ["op", "let a = i(vse)", 'echo "g_ie_1 = $&a"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _noise_control(raw, f_hi=NOISE_F[1]):
    return _noise_runs([(raw, "nf", f"dec {NOISE_POINTS} {NOISE_F[0]:.3e} {f_hi:.3e}")])


def _noise_runs(runs):
    """The nominal input and the control lines of one or more .noise runs, each (raw file, output node,
    sweep), every vector of each run's noise plot written (the k-th run's spectra are ngspice's plot
    noise<2k-1>, its integrated noise noise<2k>)."""
    lines = ["* the analysis's nominal input: a bench source on a node of its own", "vnin nin 0 dc 0 ac 1",
             "rnin nin 0 1k", NOISE_OPTIONS, ".control", "set filetype=binary"]
    for k, (raw, node, sweep) in enumerate(runs):
        lines += [f"noise v({node}) vnin {sweep} 1", f"setplot noise{2 * k + 1}", f"write {raw} all"]
    return lines + [".endc", ".end"]


def quadrature_lines(tag, weights, current, scale=QUAD_SCALE):
    """Bench lines for the complex weights {tail: w} of the currents {tail: expression}, in volts per unit
    of the weighted sum given by scale: three outputs of real weights, v(n<tag>a) = scale sum Re(w) i,
    v(n<tag>b) = scale sum Im(w) i and v(n<tag>c) = v(n<tag>a) + 1 ohm x the current of a noiseless bench
    capacitor of TAU_QUAD farads driven by v(n<tag>b), i.e. scale (sum Re(w) i + j 2 pi f TAU_QUAD sum Im(w) i)
    (a capacitor: the outputs' DC values drive no DC current); quadrature_from_raws turns their three
    .noise spectra into |sum w i|^2."""
    re = " + ".join(f"{w.real * scale:.6e}*{current[t]}" for t, w in weights.items())
    im = " + ".join(f"{w.imag * scale:.6e}*{current[t]}" for t, w in weights.items())
    return [f"b{tag}a n{tag}a 0 v = {re}", f"b{tag}b n{tag}b 0 v = {im}", f"c{tag}q n{tag}b n{tag}q {TAU_QUAD:.6e}",
            f"v{tag}q n{tag}q 0 0", f"b{tag}c n{tag}c 0 v = v(n{tag}a) + i(v{tag}q)"]


def quadrature_power(f, sa, sb, sc, tau=TAU_QUAD):
    """|A + jB|^2 from the spectra of A, B and A + jcB (c = 2 pi f tau): |A|^2 + |B|^2 - 2 Im(A* B), with
    -2 Im(A* B) = (|A + jcB|^2 - |A|^2 - c^2 |B|^2) / c. Each argument is one spectrum (an array on f)."""
    c = 2 * np.pi * np.asarray(f, dtype=float) * tau
    return sa + sb + (sc - sa - c ** 2 * sb) / c


def quadrature_from_raws(paths, where, scale=QUAD_SCALE):
    """(f, S, {device: S}) of |sum w i|^2 from the three raw files of quadrature_lines' outputs a, b, c
    (noise_from_raw each; the same frequencies and devices in all three), the outputs' scale taken out. A
    device's combined power may fall below zero by QUAD_TOLERANCE of its parts' only (then it is taken as
    zero): more is a garbled run."""
    got = [noise_from_raw(p) for p in paths]
    got = [(f_, s_ / scale ** 2, {k: v / scale ** 2 for k, v in d_.items()}) for f_, s_, d_ in got]
    f = got[0][0]
    for g in got[1:]:
        if g[0].size != f.size or np.any(np.abs(g[0] / f - 1) > 1e-9):
            raise BenchError(f"{where}: the three runs have different frequencies")
        if set(g[2]) != set(got[0][2]):
            raise BenchError(f"{where}: the three runs name different devices")
    total = quadrature_power(f, got[0][1], got[1][1], got[2][1])
    scale = got[0][1] + got[1][1]
    if np.any(total <= QUAD_TOLERANCE * scale):
        raise BenchError(f"{where}: the combined spectrum is not positive")
    devs = {}
    for name in got[0][2]:
        sa, sb, sc = (g[2][name] for g in got)
        s = quadrature_power(f, sa, sb, sc)
        if np.any(s < -QUAD_TOLERANCE * (sa + sb)):
            raise BenchError(f"{where}: the device {name} combines to a negative power")
        devs[name] = np.maximum(s, 0.0)
    return f, total, devs


PUMP_INSTANCE = "xcp"
TUNE_LINE = "xt vctl vref tf tc vdd 0 tune"


def pump_op_deck(ctx, centre, pump_code):
    """The noise deck's loop node alone (_noise_circuit up to tune: bias for vref, the idle pump, lpf and the
    wire; tune's input, a gate, carries no DC) with its operating point printed, every net's voltage."""
    circuit = _noise_circuit(ctx, centre, pump_code)
    if TUNE_LINE not in circuit:
        raise BenchError("the noise circuit has no tune line to cut the loop node's deck at")
    lines = ["* charac noise pump op: the loop node alone (bias, the idle pump, lpf, wire), its operating point"]
    lines += circuit[:circuit.index(TUNE_LINE)]
    return "\n".join(lines + [".control", "op", "print all", ".endc", ".end"]) + "\n"


_NODE = re.compile(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def pump_nodeset(log):
    """.nodeset lines for vctl and every net of the pump (xcp.NET, not a device's inner node) from
    pump_op_deck's printed operating point. The noise deck starts from them: with the drawn pump extracted,
    ngspice found no operating point of the whole deck (pump, tune, DAC and VCO) at slow from its own start,
    and did from the pump's own nets (docs/failures/vconoise-pump-extracted-op.md). BenchError if the log has
    no vctl or no net of the pump."""
    found = {m[1].lower(): float(m[2]) for m in _NODE.finditer(log)}
    nets = sorted(n for n in found if n.startswith(PUMP_INSTANCE + "."))
    if "vctl" not in found or not nets:
        raise BenchError("the loop node's operating point printed no vctl or no net of the pump")
    return [f".nodeset v({n})={found[n]:.10e}" for n in ["vctl"] + nets]


def noise_deck(ctx, centre, pump_code, k_fine, k_coarse, k_centre, nodeset=()):
    lines = ["* charac noise: the VCO's frequency noise from the current into its pins (.noise, Sparse)"]
    lines += _noise_circuit(ctx, centre, pump_code)
    if nodeset:
        lines += ["* the operating point's start: the loop node's own (pump_op_deck, pump_nodeset)"] + list(nodeset)
    lines += ["* bench behavioural source: the VCO's frequency deviation in Hz, one volt a hertz",
              f"bnf nf 0 v = {k_fine:.6e}*i(vsf) + {k_coarse:.6e}*i(vsc) + {k_centre:.6e}*i(vse)"]
    lines += _noise_control("charac_noise.raw")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------------------
# the tails: gains, operating point and .noise


def tail_gains_deck(ctx, centre, vlp, vref):
    """beryl.charac.vcosearch's lock deck with a bench current source out of each tail net (parameters ig_<tail>),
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


def conversion_deck(ctx, centre, vlp, vref, tails=CONVERSION_TAILS, df=None, amp=None, stop=None):
    """beryl.charac.vcosearch's lock deck with a bench sinusoidal current source out of each tail net (amplitude
    parameters ka_<tail>, frequency kf) and one short transient for each tail and sideband: a tone of
    K2_AMP at 2 TARGET +- K2_DF into that tail alone; (deck text, title, runs), runs (tail, sideband,
    tone frequency, amplitude, parameters)."""
    df = K2_DF if df is None else df
    amp = K2_AMP if amp is None else amp
    stop = K2_STOP if stop is None else stop
    title = "charac_tail_conversion"
    zero = {f"ka_{t}": 0.0 for t in TAILS}
    runs = []
    for tail in tails:
        if tail not in TAILS:
            raise BenchError(f"no tail {tail}")
        for side, sign in SIDEBANDS.items():
            f_tone = 2 * vcosearch.TARGET + sign * df
            runs.append((tail, side, f_tone, amp, dict(dv=0.0, kf=f_tone, **vcosearch.coarse_hold(ctx, vlp),
                                                       **vcosearch.code_bits(centre),
                                                       **dict(zero, **{f"ka_{tail}": amp}))))
    body = vcosearch.runs_body(title, [r[-1] for r in runs], stop, K2_STEP)
    text = vcosearch.deck(ctx, title, body, hold_vlp=True)
    sources = ["* bench sinusoidal currents drawn out of the VCO's tail nets (added to the current its pairs carry)",
               ".param kf=1e10 " + " ".join(f"{k}=0" for k in zero)]
    sources += [f"ik2_{t} {VCO_INSTANCE}.{t} 0 dc 0 sin(0 {{ka_{t}}} {{kf}} 0)" for t in TAILS]
    return text.replace(".options method=gear", "\n".join(sources) + "\n.options method=gear"), title, runs


def conversion_fm(t, vp, vn, f_tone, amp, settle, harmonic=2, td=0.0, min_cycles=None):
    """The FM gain (complex, Hz/A) of a tone amp sin(2 pi f_tone (t - td)) (A, drawn out of a tail)
    that the ring turns into frequency deviation at f_tone - harmonic f_ring, read from the rising
    crossings t_k of vp - vn after settle (beryl.measure.freq), and {'f_ring', 'df', 'residual_s', 'beta',
    'crossings'}.

    The crossings are fitted by t_k = t_0 + k T + Re{X exp(j Phi_k)}, Phi_k the tone's phase at the
    unperturbed crossing t_0 + k T less harmonic times the ring's phase there (2 pi k: the ring's phase
    is 0 at its rising I crossings), refitted until t_0 and T settle. A frequency deviation Re{F exp(j
    Phi(t))}, Phi rising at Delta = 2 pi (f_tone - harmonic f_ring), moves the crossings by
    -Re{F exp(j Phi) / (j Delta f_ring)}, so F = -j Delta f_ring X and the gain is F / amp: its phase is
    that of the FM against the tone's current phasor seen from the ring's own phase, the same reference
    for every tail (the runs start alike). harmonic 0 reads the quasi-static FM of a low tone (a positive
    real gain for a tail that raises the frequency as current is drawn out)."""
    try:
        tk = rising_crossings(t, vp, vn, settle)
    except FreqError as error:
        raise BenchError(f"the ring under a tone: {error}") from None
    need = K2_MIN_CYCLES if min_cycles is None else min_cycles
    if tk.size < need + 1:
        raise BenchError(f"the ring under a tone gave {tk.size} rising crossings after {settle:.3g} s, fewer than "
                         f"{need + 1}")
    if not (f_tone > 0 and amp > 0):
        raise BenchError(f"a conversion gain needs a tone of positive frequency and amplitude, not {f_tone!r}, {amp!r}")
    k = np.arange(tk.size, dtype=float)
    slope, t0 = np.polyfit(k, tk, 1)
    for _ in range(K2_ITERATIONS):
        phi = 2 * np.pi * f_tone * (t0 + k * slope - td) - np.pi / 2 - harmonic * 2 * np.pi * k
        a = np.column_stack([np.ones_like(k), k, (k / k[-1]) ** 2, np.cos(phi), np.sin(phi),
                             np.cos(2 * phi), np.sin(2 * phi)])
        coef = np.linalg.lstsq(a, tk, rcond=None)[0]
        t0, slope = coef[0], coef[1]
    f_ring = 1.0 / slope
    delta = 2 * np.pi * (f_tone - harmonic * f_ring)
    if abs(delta) * (tk[-1] - tk[0]) < 2 * np.pi or abs(delta) > np.pi * f_ring:
        raise BenchError(f"the tone at {f_tone / 1e9:.5f} GHz is {delta / 2 / np.pi / 1e6:+.1f} MHz from {harmonic} "
                         f"x the ring's {f_ring / 1e9:.5f} GHz: not a frequency this window resolves")
    x = coef[3] - 1j * coef[4]
    fm = -1j * delta * f_ring * x
    res = tk - a @ coef
    info = {"f_ring": f_ring, "df": delta / (2 * np.pi), "residual_s": float(np.std(res)),
            "beta": float(abs(fm) / abs(delta / (2 * np.pi))), "crossings": int(tk.size)}
    if not np.isfinite(fm) or info["beta"] > K2_INDEX_MAX or info["residual_s"] > K2_RESIDUAL_MAX * abs(x):
        raise BenchError(f"the ring under a {amp * 1e6:.3g} uA tone at {f_tone / 1e9:.5f} GHz: modulation index "
                         f"{info['beta']:.3g} (at most {K2_INDEX_MAX}), fit residual {info['residual_s'] * 1e15:.1f} fs "
                         f"against {abs(x) * 1e15:.1f} fs of modulation (at most {K2_RESIDUAL_MAX:.0%}): not a linear reading")
    return complex(fm / amp), info


def conversion_gains(plots, runs):
    """{sideband: {tail: complex Hz/A}} and {(tail, sideband): info} from the conversion deck's plots
    (conversion_fm on the I crossings after K2_SETTLE)."""
    if len(plots) != len(runs):
        raise BenchError(f"the conversion deck gave {len(plots)} runs for {len(runs)}")
    out, info = {side: {} for side in SIDEBANDS}, {}
    for plot, (tail, side, f_tone, amp, _) in zip(plots, runs):
        k, got = conversion_fm(common.vector(plot, "time"), common.vector(plot, "v(ip)"), common.vector(plot, "v(in)"), f_tone, amp,
                               K2_SETTLE)
        out[side][tail] = k
        info[(tail, side)] = got
    for side, table in out.items():
        if set(table) != set(CONVERSION_TAILS):
            raise BenchError(f"the conversion deck measured the tails {sorted(table)} for the {side} sideband, not "
                             f"{list(CONVERSION_TAILS)}")
    return out, info


def complete_conversion(k2):
    """Every tail's conversion gain from the measured ones: stage b's tails switch a quarter period after
    stage a's (the quadrature ring), half a period of 2 f0, so each takes the negated gain of its stage-a
    twin (STAGE_B; module docstring)."""
    out = {}
    for side, table in k2.items():
        row = dict(table)
        for tail, twin in STAGE_B.items():
            if twin not in table:
                raise BenchError(f"no conversion gain of {twin} for the {side} sideband")
            row.setdefault(tail, -table[twin])
        missing = [t for t in TAILS if t not in row]
        if missing:
            raise BenchError(f"no conversion gain for the tails {missing}")
        out[side] = {t: complex(row[t]) for t in TAILS}
    return out


def tails_2f0_raw(side, part):
    return f"charac_tails_2f0_{side}_{part}.raw"


def tails_noise_deck(ctx, probe_path, i_pins, ring, k_tails, k2=None):
    """.noise of the VCO alone (the probed copy, its ring's base leads closed by 0 V bench sources:
    base_closures of ring), its pins fed by noiseless bench currents at their lock values: v(nf) = sum_t
    K_t i(probe_t) from NOISE_F[0] to NOISE_F[1], and, with k2 ({sideband: {tail: complex Hz/A}}), each
    sideband's sum_t K2_t i(probe_t) from TWO_F0 - TAILS_2F0_SPAN to TWO_F0 + TAILS_2F0_SPAN
    (quadrature_lines: three runs a sideband); its control section first prints the operating point: the
    tails' currents, the outputs' voltages and each ring transistor's base current (ring_ib_<key>)."""
    current = {t: f"i(v.{VCO_INSTANCE}.vprobe_{t})" for t in TAILS}
    lines = ["* charac tails noise: the VCO's frequency noise from its own tail currents (.noise, Sparse)",
             ctx.includes(()), f'.include "{probe_path}"', "vccv vcc 0 {vcc}", "vddv vdd 0 {vdd}",
             "* noiseless bench currents into the VCO's pins at their lock values (upstream blocks are the pins' part)"]
    lines += [f"ipin_{p} 0 {p} dc {i_pins[p]:.6e}" for p in PINS]
    lines += [f"{VCO_INSTANCE} ifine icoarse icentre ip in qp qn vcc vdd 0 {PROBED_SUBCKT}"] + base_closures(ring)
    lines += ["* bench behavioural source: the VCO's frequency deviation in Hz, one volt a hertz",
              "bnf nf 0 v = " + " + ".join(f"{k_tails[t]:.6e}*{current[t]}" for t in TAILS)]
    runs = [("charac_tails_noise.raw", "nf", f"dec {NOISE_POINTS} {NOISE_F[0]:.3e} {NOISE_F[1]:.3e}")]
    if k2 is not None:
        sweep = f"lin {TAILS_2F0_POINTS} {TWO_F0 - TAILS_2F0_SPAN:.6e} {TWO_F0 + TAILS_2F0_SPAN:.6e}"
        for side in SIDEBANDS:
            tag = f"k{side[0]}"
            lines += [f"* bench outputs: the tails' currents weighted by their {side}-sideband conversion gains "
                      "(Hz/A, complex)"] + quadrature_lines(tag, k2[side], current)
            runs += [(tails_2f0_raw(side, part), f"n{tag}{part}", sweep) for part in "abc"]
    control = _noise_runs(runs)
    k = control.index(".control")
    op = ["op"]
    for t in TAILS:
        op += [f"let a = {current[t]}", f'echo "tail_i_{t} = $&a"']
    for node in OUTPUTS:
        op += [f"let a = v({node})", f'echo "out_v_{node} = $&a"']
    for q in ring:
        op += [f"let a = i(vrb_{q.key})", f'echo "ring_ib_{q.key} = $&a"']
    lines += control[:k + 1] + op + control[k + 1:]
    return "\n".join(lines) + "\n"


def tails_op_deck(ctx, probe_path, i_pins, ring):
    """The tails deck's circuit (tails_noise_deck: the probed VCO alone, its pins fed at their lock values)
    with its operating point printed and no .noise run: the stages' currents and loads and the ring
    transistors' base currents for the ring's transient sources, before the tails' gains are known (the
    behavioural output's weights, here 0, load nothing)."""
    text = tails_noise_deck(ctx, probe_path, i_pins, ring, {t: 0.0 for t in TAILS})
    keep = [line for line in text.splitlines() if not line.startswith(("noise v(", "setplot ", "write "))]
    return "\n".join(keep).replace("* charac tails noise:", "* charac tails op:", 1) + "\n"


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
# the output nodes and the ring pairs' bases: the seeded transient


def ring_deck(ctx, centre, vlp, vref, sources, probe_path):
    """beryl.charac.vcosearch's lock deck with its VCO as the probed copy (probe_path: probed_vco's file, its tail
    probes 0 V sources, its ring's base leads closed by the base sources' resistors), the noise sources' lines
    added and one long transient; vlp: the coarse state at lock (V of vctl - vref), held on tune's coarse
    node through vcosearch's coarse map. BenchError if the deck's trrandom sources are not all of one kind
    (check_trrandom_kinds)."""
    title = "charac_ring"
    run = dict(dv=0.0, **vcosearch.coarse_hold(ctx, vlp), **vcosearch.code_bits(centre))
    body = vcosearch.transient(title, run, RING_STOP, RING_STEP)
    text = vcosearch.deck(ctx, title, body, hold_vlp=True)
    vco_line = f"{VCO_INSTANCE} ifine icoarse icentre ip in qp qn vccv vddv 0 {VCO_SUBCKT}"
    if text.count(vco_line + "\n") != 1:
        raise BenchError(f"the VCO bench's lock deck has no line {vco_line!r} to take the probed copy")
    text = text.replace(vco_line + "\n", f'.include "{probe_path}"\n{vco_line[:-len(VCO_SUBCKT)]}{PROBED_SUBCKT}\n')
    text = text.replace(".options method=gear", "\n".join(sources) + "\n.options method=gear")
    check_trrandom_kinds(text, title)
    return text, title


def ring_sources(stages, temp_c):
    """Noise current sources at the ring's outputs, one a node: the load's thermal noise and the collector
    shot noise of the two transistors on it, 4kT/R_load + 2q I_stage/2 (stationary estimates), each
    (name, 'current', node a, node b, one-sided PSD A^2/Hz). stages: {stage: (current A, load ohm)}."""
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    out = []
    for node, st in OUTPUTS.items():
        i, r = stages[st]
        out.append((f"inr_{node}", "current", "vccv", node, kt4 / r + 2 * Q_ELECTRON * i / 2))
    return out


def base_sources(ring, rb, ib, temp_c):
    """Noise sources at the ring transistors' bases, two a transistor: its base resistance's thermal noise
    4kT rb_q, a voltage in series with its base lead ('series', base net, lead; V^2/Hz), rb_q = rb[nx] /
    count (rb: {nx: ohm of one unit}, kit_base_resistance; the transistor's units in parallel), and its
    base shot noise 2q Ib_q, a current from the lead into the emitter ('current'; A^2/Hz), Ib_q from ib
    ({key: A}, the balanced operating point's base current). Each (name, kind, node a, node b, PSD)."""
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    out = []
    for q in ring:
        if q.nx not in rb or not rb[q.nx] > 0:
            raise BenchError(f"no base resistance for the ring transistor {q.key}'s units (Nx {q.nx:g})")
        if not ib.get(q.key, 0) > 0:
            raise BenchError(f"no base current for the ring transistor {q.key}")
        out.append((f"rb_{q.key}", "series", q.base, q.lead, kt4 * rb[q.nx] / q.count))
        out.append((f"ibs_{q.key}", "current", q.lead, q.emitter, 2 * Q_ELECTRON * ib[q.key]))
    return out


def base_currents(got, ring):
    """{key: A}: each ring transistor's base current at the balanced operating point (the op deck's
    ring_ib_<key>), BenchError unless it is positive and below a tenth of its tail's half (a current gain
    of at least 10)."""
    out = {}
    for q in ring:
        ib = got[f"ring_ib_{q.key}"]
        tail = q.emitter.split(".")[-1]
        ic = got[f"tail_i_{tail}"] / 2
        if not (ib > 0 and ib < ic / 10):
            raise BenchError(f"the ring transistor {q.key} ({'+'.join(q.units)}) draws {ib * 1e6:.4g} uA of base "
                             f"current at the operating point, its half of {tail} {ic * 1e6:.4g} uA")
        out[q.key] = ib
    return out


def trrandom_line(name, a, b, psd):
    """A trrandom gaussian source (seeded by the header's .option seed) of one-sided PSD psd (white to far
    above 5 GHz: a value held RING_NOISE_TS, sigma^2 = S / (2 TS)), raised by RING_NOISE_GAIN in amplitude."""
    sigma = RING_NOISE_GAIN * math.sqrt(psd / (2 * RING_NOISE_TS))
    return f"{name} {a} {b} dc 0 trrandom(2 {RING_NOISE_TS:.3e} 0 {sigma:.6e} 0)"


def ring_noise_lines(sources):
    """The deck lines of the ring's noise sources, (name, kind, a, b, PSD) each, every one a trrandom
    current source: in one deck ngspice leaves trrandom current sources' noise wrong beside trrandom voltage
    sources (known-traps.md: 2 to 12 % of their sigma), so no voltage source is trrandom here.
    - 'current' (A^2/Hz): i<...> from a to b, as trrandom_line (its name must begin with i).
    - 'series' (V^2/Hz), a noise voltage in series between nets a and b, in its Norton form: a bench
      resistor r<name> of RB_SERIES_R from a to b (which closes the lead) and across it a trrandom current
      i<name> of PSD / RB_SERIES_R^2, so that v(a) - v(b) holds RB_SERIES_R times that current, the noise
      voltage, whatever the nets' impedances. A transient has no device noise, so the resistor adds none; it
      adds RB_SERIES_R to the base's series resistance (0.3 % of a ring transistor's rb at tt) and no branch
      equation, which the ring deck's transient operating point needs (RB_SERIES_R's comment).
    BenchError on a name twice, a current source whose name does not begin with i, or an unknown kind."""
    lines, names = [], set()
    for name, kind, a, b, psd in sources:
        if not psd > 0:
            raise BenchError(f"the noise source {name} has PSD {psd!r}")
        if kind == "current":
            if not name.lower().startswith("i"):
                raise BenchError(f"the noise current {name} must be an i element")
            new = [trrandom_line(name, a, b, psd)]
        elif kind == "series":
            new = [f"r{name} {a} {b} {RB_SERIES_R:g}", trrandom_line(f"i{name}", a, b, psd / RB_SERIES_R ** 2)]
        else:
            raise BenchError(f"the noise source {name} is of no known kind: {kind!r}")
        for line in new:
            element = line.split()[0].lower()
            if element in names:
                raise BenchError(f"the ring's noise sources name {element} twice")
            names.add(element)
        lines += new
    return lines


def check_trrandom_kinds(text, where="the deck"):
    """The kind of the deck's trrandom sources ('i', 'v', or None for none), BenchError if it holds both
    trrandom voltage and current sources (ngspice then leaves the current sources' noise wrong: known-traps.md)
    or a trrandom on an element that is neither."""
    kinds = {}
    for line in _joined(text):
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.;" or "trrandom" not in line.lower():
            continue
        if not re.search(r"(?i)\btrrandom\s*\(", line):
            continue
        kind = tokens[0][0].lower()
        if kind not in "iv":
            raise BenchError(f"{where}: a trrandom source on {tokens[0]}, which is neither a voltage nor a current source")
        kinds.setdefault(kind, []).append(tokens[0])
    if len(kinds) > 1:
        raise BenchError(f"{where} mixes trrandom voltage sources ({', '.join(kinds['v'][:4])}) with trrandom current "
                         f"sources ({', '.join(kinds['i'][:4])}): ngspice leaves the current sources' noise wrong "
                         "beside voltage sources; use one kind")
    return next(iter(kinds), None)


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
    start = pump_nodeset(ctx.run("charac_noise_pump_op", pump_op_deck(ctx, centre, pump_code), minutes=10))
    common.timed(log, "noise pins", ctx.run, "charac_noise",
                 noise_deck(ctx, centre, pump_code, k_fine, k_coarse, k_centre, start), 10)
    f, s_pins, contrib = noise_from_raw(ctx.dir / "charac_noise.raw")
    blocks = split(contrib, pin_block, "the pins' noise")

    # (2) the tails: gains at the lock point, then the probed VCO's .noise; and beside it (3) the seeded
    # transient with the output nodes' and the ring pairs' bases' sources (the bench's longest run), sized from
    # the probed VCO's operating point (stages, base currents), which a run of its own gives first, and the
    # kit's base resistance: one ngspice more than the bench's pool while (2) runs
    text = ctx.netlist.read_text()
    probe, groups = probed_vco(text)
    ring = ring_transistors(text)
    probe_path = ctx.dir / f"{PROBED_SUBCKT}.spice"
    probe_path.write_text(probe)
    got_op = measured(ctx.run("charac_tails_op", tails_op_deck(ctx, probe_path, i_pins, ring), minutes=10),
                      [f"tail_i_{t}" for t in TAILS] + [f"out_v_{n}" for n in OUTPUTS]
                      + [f"ring_ib_{q.key}" for q in ring])
    stages = stages_from_op(got_op, ctx.vcc)
    ib = base_currents(got_op, ring)
    rb = {}
    for nx in sorted({q.nx for q in ring}):
        rb[nx], info = kit_base_resistance(ctx.header, nx, ctx.temp)
        log.append(f"noise: base resistance of one npn13G2 unit (Nx {nx:g}) at zero bias and {ctx.temp:g} C from the kit's "
                   f"{Path(info['file']).name} ({info['section']}, vbic_rbx {info['vbic_rbx']}): rbx {info['rbx']:.3f} + "
                   f"rbi {info['rbi']:.3f} ohm at tnom {info['tnom']:g} C, xrb {info['xrbx']:g} / {info['xrbi']:g}: "
                   f"{rb[nx]:.3f} ohm")
    sources = ring_sources(stages, ctx.temp) + base_sources(ring, rb, ib, ctx.temp)
    log3 = []
    with ThreadPoolExecutor(max_workers=1) as beside:
        ringrun = beside.submit(_ring_jitter, ctx, centre, vco, vref, sources, probe_path, log3)
        k_tails, k2, i_tails, s_tails, tgroups, w2, f2 = _tails_part(ctx, centre, vco, vref, i_pins, f, probe_path,
                                                                      ring, groups, stages, log)
        per, sigma_t, f_ring = ringrun.result()
    log.extend(log3)
    log.append("noise: output-node sources " + ", ".join(f"{n} {math.sqrt(p) * 1e12:.2f} pA/rtHz"
                                                         for n, _, _, _, p in sources if n.startswith("inr_")))
    log.append("noise: ring transistors' base sources (4kT rb in series with the base, 2q Ib from base to emitter): "
               + ", ".join(f"{q.key} ({'+'.join(q.units)}, {q.count} x Nx {q.nx:g}) rb {rb[q.nx] / q.count:.3f} ohm "
                           f"Ib {ib[q.key] * 1e6:.3f} uA" for q in ring))
    log.append(f"noise: ring period jitter from its output nodes and its pairs' bases {sigma_t * 1e15:.2f} fs rms (from "
               f"{np.std(per, ddof=1) * 1e15:.1f} fs at x{RING_NOISE_GAIN:g} amplitude) over {per.size} periods at "
               f"{f_ring / 1e9:.4f} GHz")
    return NoiseParams(f_hz=[float(x) for x in f], s_f_pins=[float(x) for x in s_pins],
                       s_f_tails=[float(x) for x in s_tails], two_f0_hz=TWO_F0, f2_hz=[float(x) for x in f2],
                       s_w2_upper=[float(x) for x in w2["upper"][0]], s_w2_lower=[float(x) for x in w2["lower"][0]],
                       w2_groups_upper={g_: [float(x) for x in v] for g_, v in w2["upper"][1].items()},
                       w2_groups_lower={g_: [float(x) for x in v] for g_, v in w2["lower"][1].items()},
                       k2_tails_hz_a={side: {t: [float(k.real), float(k.imag)] for t, k in table.items()}
                                      for side, table in k2.items()},
                       pin_blocks={b: [float(x) for x in s] for b, s in blocks.items()},
                       tail_groups={g_: [float(x) for x in s] for g_, s in tgroups.items()},
                       k_tails_hz_a={t: float(k) for t, k in k_tails.items()},
                       sigma_t_out_s=sigma_t, f_ring_hz=f_ring, ring_periods=int(per.size), k_fine_hz_a=k_fine,
                       k_coarse_hz_a=k_coarse, k_centre_hz_a=k_centre,
                       i_tails_a={t: float(i) for t, i in i_tails.items()},
                       ring_bases={q.key: [float(rb[q.nx] / q.count), float(ib[q.key])] for q in ring})



def _tails_part(ctx, centre, vco, vref, i_pins, f, probe_path, ring, groups, stages, log):
    """measure_noise's part (2): the tails' gains at the lock point and their conversion near 2 f0, then the
    probed VCO's .noise (its operating point held to the stages measured before); (k_tails, k2, i_tails,
    s_tails, tail groups, w2, f2)."""
    deck, title, runs = tail_gains_deck(ctx, centre, vco.vlp_lock, vref)
    common.timed(log, "noise tail gains", ctx.run, title, deck, 20)
    k_tails, f_runs = tail_gains(common.plots(ctx.dir / f"{title}.raw", len(runs)), runs)
    log.append("noise: tails' gains " + ", ".join(
        f"{t} {k / 1e12:+.4g} MHz/uA ({f_runs[(t, -1)] / 1e9:.5f} / {f_runs[(t, 1)] / 1e9:.5f} GHz at "
        f"-+{TAIL_DI * 1e6:g} uA)" for t, k in k_tails.items()))
    deck, title, runs = conversion_deck(ctx, centre, vco.vlp_lock, vref)
    common.timed(log, "noise tail conversion", ctx.run, title, deck, 20)
    measured_k2, k2_info = conversion_gains(common.plots(ctx.dir / f"{title}.raw", len(runs)), runs)
    k2 = complete_conversion(measured_k2)
    log.append(f"noise: tails' conversion gains near 2 f0 (a {K2_AMP * 1e6:g} uA tone at 2 f0 -+ {K2_DF / 1e6:g} MHz; "
               "MHz/uA, degrees against the tone seen from the ring's I phase): " + "; ".join(
                   f"{t} {side} {abs(k2[side][t]) / 1e12:.4f} at {math.degrees(np.angle(k2[side][t])):+.1f}"
                   + (f" (ring {k2_info[(t, side)]['f_ring'] / 1e9:.5f} GHz, FM at {k2_info[(t, side)]['df'] / 1e6:+.1f} MHz, "
                      f"index {k2_info[(t, side)]['beta']:.3f}, fit residual {k2_info[(t, side)]['residual_s'] * 1e15:.1f} fs)"
                      if (t, side) in k2_info else f" (-{STAGE_B[t]}'s)")
                   for side in SIDEBANDS for t in TAILS))
    text = common.timed(log, "noise tails", ctx.run, "charac_tails_noise", tails_noise_deck(ctx, probe_path, i_pins, ring, k_tails, k2),
                  10)
    got = measured(text, [f"tail_i_{t}" for t in TAILS] + [f"out_v_{n}" for n in OUTPUTS])
    i_tails = {t: got[f"tail_i_{t}"] for t in TAILS}
    if not all(i > 0 for i in i_tails.values()):
        raise BenchError(f"tail currents at the operating point: {i_tails}")
    again = stages_from_op(got, ctx.vcc)
    if any(abs(again[k][j] / stages[k][j] - 1) > 1e-4 for k in stages for j in (0, 1)):
        raise BenchError(f"the tails' .noise deck and its operating-point run disagree on the stages: {again} "
                         f"against {stages}")
    f_t, s_tails, contrib_t = noise_from_raw(ctx.dir / "charac_tails_noise.raw")
    if f_t.size != f.size or np.any(np.abs(f_t / f - 1) > 1e-9):
        raise BenchError("the tails' and the pins' noise runs have different frequencies")
    group_of = tail_device_group(groups)
    tgroups = split(contrib_t, group_of, "the tails' noise")
    w2 = {}
    for side in SIDEBANDS:
        f2, s_w2, contrib_2 = quadrature_from_raws([ctx.dir / tails_2f0_raw(side, part) for part in "abc"],
                                                   f"the tails' noise near 2 f0 ({side} sideband)")
        w2[side] = (s_w2, split(contrib_2, group_of, f"the tails' noise near 2 f0 ({side} sideband)"))
    if abs(f2[0] - (TWO_F0 - TAILS_2F0_SPAN)) > 1e-6 * TWO_F0 or abs(f2[-1] - (TWO_F0 + TAILS_2F0_SPAN)) > 1e-6 * TWO_F0:
        raise BenchError(f"the tails' noise near 2 f0 ran from {f2[0]:.6g} to {f2[-1]:.6g} Hz, not 2 f0 -+ "
                         f"{TAILS_2F0_SPAN:.3g} Hz")
    shot = sum(k_tails[t] ** 2 * 2 * Q_ELECTRON * i_tails[t] for t in TAILS)
    shot2 = sum((abs(k2["upper"][t]) ** 2 + abs(k2["lower"][t]) ** 2) * 2 * Q_ELECTRON * i_tails[t] for t in TAILS)
    k10 = int(np.argmin(np.abs(np.log(f / 1e7))))
    k2f = int(np.argmin(np.abs(f2 - TWO_F0)))
    near = float(w2["upper"][0][k2f] + w2["lower"][0][k2f])
    log.append("noise: tails at lock " + ", ".join(f"{t} {i * 1e3:.4f} mA" for t, i in i_tails.items())
               + f"; S_f,tails quasi-static at {f[k10] / 1e6:.0f} MHz {s_tails[k10]:.4g} Hz^2/Hz against {shot:.4g} from "
               f"2qI in each tail (uncorrelated), at 1 kHz {s_tails[0]:.4g}; stages " + ", ".join(
                   f"{s} {i * 1e3:.4f} mA, load {r:.1f} ohm" for s, (i, r) in stages.items()))
    log.append(f"noise: the tails' noise near 2 f0 weighted by their conversion gains, at {f2[k2f] / 1e9:.3f} GHz: upper "
               f"{w2['upper'][0][k2f]:.4g}, lower {w2['lower'][0][k2f]:.4g} Hz^2/Hz, folded onto low offsets {near:.4g} "
               f"({near / s_tails[k10]:.2f} of the quasi-static level at {f[k10] / 1e6:.0f} MHz, against {shot2:.4g} from "
               f"2qI in each tail); at 2 f0 -+ {TAILS_2F0_SPAN / 1e9:g} GHz {w2['lower'][0][0]:.4g} / {w2['upper'][0][-1]:.4g}; "
               "by device group at 2 f0: " + ", ".join(
                   f"{g_} {(w2['upper'][1][g_][k2f] + w2['lower'][1][g_][k2f]) / near:.1%}" for g_ in sorted(w2["upper"][1])))
    return k_tails, k2, i_tails, s_tails, tgroups, w2, f2


def _ring_jitter(ctx, centre, vco, vref, sources, probe_path, log):
    """measure_noise's part (3): the seeded transient with the output nodes' and the ring pairs' bases'
    sources (ring_sources, base_sources); (periods, sigma_t, f_ring)."""
    lines = [f"* ring noise (bench): trrandom gaussian currents at the outputs, from the ring pairs' bases to their "
             f"emitters (base shot noise) and across a {RB_SERIES_R:g} ohm resistor in each base lead (base resistance, "
             f"its Norton form), amplitude x{RING_NOISE_GAIN:g} of the estimate; trrandom current sources only "
             "(beryl.charac.vconoise.ring_noise_lines)"]
    lines += ring_noise_lines(sources)
    deck, title = ring_deck(ctx, centre, vco.vlp_lock, vref, lines, probe_path)
    common.timed(log, "noise ring transient", ctx.run, title, deck, 20)
    plot = common.plots(ctx.dir / f"{title}.raw", 1)[0]
    try:
        per = periods(common.vector(plot, "time"), common.vector(plot, "v(ip)"), common.vector(plot, "v(in)"), settle=RING_SETTLE)
    except FreqError as error:
        raise BenchError(f"the noisy ring: {error}") from None
    if per.size < 40:
        raise BenchError(f"the noisy ring gave {per.size} periods, fewer than 40")
    sigma_t = float(np.std(per, ddof=1)) / RING_NOISE_GAIN
    f_ring = 1.0 / float(np.mean(per))
    return per, sigma_t, f_ring
