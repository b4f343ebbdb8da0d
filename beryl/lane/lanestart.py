"""The lane's power-up start: the supplies ramped from zero with the bias networks' states preset, and the
transient from there. No operating point of the whole lane is solved, for the nominal lane and every
mismatch sample alike.

Why (docs/failures/lane-mismatch-operating-point.md): the lane holds dozens of latches, dividers and a
ring, each with more than one DC solution; ngspice's search for the operating point (gmin and source
stepping) passes their folds, and whether it comes through follows no circuit property. On the first
mismatch seed at tt it failed for the draws of two devices alone, the cross-coupled pair of one
demultiplexer latch (xdme.xb1.xqx1 and xqx2, every other instance at its nominal value: beryl.mismatch.draws'
bisection), whose latch is transparent at the solution with its cross pair nearly off: the solution is
sound and unique there, only the path to it breaks, and a quarter of every draw broke it as well. Silicon
has no such search: it powers up. So does the lane's bench:

1. At t = 0 every node is at 0 V (`tran ... uic`: no operating point); the supplies vcc and vdd and every
   CMOS pin that the logic drives (the codes, half, idle, rstdiv, en, the bench's calclk) ramp from 0 to
   their levels over RAMP_NS, as the logic's outputs rise with vdd.
2. The bias networks, whose time constants a power-up in silicon settles over microseconds before the
   logic's first step (tune's coarse low-pass near 2 us, the VCO's tail-bias filter near 1 us, the
   centring DAC's filter near 0.3 us, the bias dividers near 60 ns, the pump's error amplifiers tens of
   ns), are held by bench presets at their operating point until CLAMP_NS and released by RELEASE_NS:
   each node a conductance CLAMP_S to its value, fading to nothing from CLAMP_NS to RELEASE_NS. They are
   CLAMPED_BLOCKS' nodes, the CTLE's bias nodes (BIAS_NODES), the VCO's bias side (every net of it that
   touches no HBT: its tail sinks' gates, their mirror and filters, whatever names the extraction gave
   them: BIAS_SIDE, bias_side) and the receiver's nets between them (RX_NETS). Their values are the operating point of the same netlist with only those
   blocks and the termination in it (bias_deck: the receiver's other blocks, which hold the latches,
   dividers and the data path after the CTLE, taken out; the ring itself stays, at its balanced point, and
   the CTLE's inputs sit at vcm through the termination's legs), at the lane's own draws under a mismatch
   sample (beryl.mismatch.draws): a circuit with one solution, which ngspice finds in seconds (under KLU, the
   lane's solver; where KLU's search for it fails, as it did for the slow corner's closed loop in a CI run of
   5102680 while the Sparse 1.3 solver found it in its first gmin stepping, it is solved again under Sparse:
   sparse_fallback, a line of the bench's summary says so). Nothing of the
   presets acts after RELEASE_NS, and no bench element stands in for a block after it.
3. The rest powers up with the supplies from zero as in silicon: the ring is kicked by a bench current
   during the ramp (HOLD_VCO from vin to vip, until HOLD_NS), the data path by another (HOLD_DATA, ctn to
   ctp), the dividers stay in reset (rstdiv high) and the pump off (en = 0) until the deck's own times
   after the start.
4. Every HBT starts at the ambient temperature (its self-heating node at 0) and warms within a few tens of
   ns (the kit's rth cth is near 5 ns for every Nx): the VCO's drift over that is what the lane bench's
   VCO-alone run measures, from the same start.
5. The bench transmitter is DC-coupled (its 10 nF of AC coupling would hold a charge that the start can't
   set), its common mode a bench source at the receiver's own common-mode operating point (vcm), ramped
   with vcc; after the start the receiver's input sits where the AC-coupled bench had it.
Every time that a deck's sources and readers name is after START_NS, the start's end: the decks add it,
shifted() takes it off the read plot's time axis.
"""

import re
from pathlib import Path

import numpy as np

from ..kit import BenchError, CIRCUITS
from ..measure import raw
from ..mismatch import draws

START_NS = 2.5        # the start's end: every time of the decks' sources and readers counts from here
RAMP_NS = 1.0         # supplies and pins from 0 to their levels
CLAMP_NS = 1.8        # the presets hold until here
RELEASE_NS = 2.2      # and are gone from here
HOLD_NS = 1.2         # the ring's and the data path's kicks end here (within 0.1 ns)
CLAMP_S = 1.0         # each preset's conductance: 1 ohm to its value (the 13 pF of tune's coarse node to vdd
                      # takes 16 mA while vdd ramps: 16 mV of error at 1 ohm; 0.3 V at 20 ohm, seen)
HOLD_VCO = "2.4m"     # stage A's loads are about 64 ohm: 2.4 mA moves each output by about a swing
HOLD_DATA = "150u"    # the CTLE's loads are about 250 ohm: about 40 mV a side at the detector's input

# the receiver's (lanerx's) instances whose every node is preset; of others, the bias nodes that are (the
# VCO's tail-bias mirror and filters; the CTLE's tail gate and cascode base, about 4 and 2 ns each, which
# left to the ramp had the CTLE off until 0.5 ns after the start); the receiver's nets between them
CLAMPED_BLOCKS = ("xbias", "xlpf", "xcp", "xtune", "xdac")
BIAS_NODES = {"xctle": ("ng", "vcb")}
# the VCO's nets that touch no npn13G2 (its MOS tail sinks' gates, their mirror and the filters between,
# named or, as extracted, net_X_Y pieces): its bias side, every one of them preset (bias_side)
BIAS_SIDE = {"xvco": "vco"}
RX_NETS = ("vref", "vctl", "vcm", "ifine", "icoarse", "icentre")
# what the bias deck keeps of the receiver: the clamped blocks, the VCO and its load clkbuf, the termination
# and the CTLE (its inputs at vcm through the termination's legs)
KEPT = CLAMPED_BLOCKS + ("xvco", "xckb", "xterm", "xctle")
# the cp's inputs, from hogge_pd's XORs, which the bias deck leaves out: held at the pump bench's idle level
# (level L: common mode 0.7 V, 0.2 V single-ended swing, UP and DN both off; beryl.charac's cp deck)
PUMP_IDLE = {"upp": 0.6, "upn": 0.8, "dnp": 0.6, "dnn": 0.8}
# internal nodes of the kit's subcircuits (a cap_cmim's plate behind its 55 mohm, a resistor's or an HBT's
# thermal node, an HBT's substrate node): followers of the nets they hang on, not preset
_INTERNAL = re.compile(r"\.x[^.]+\.(1|dt|t|s1)$")


def ramp(level):
    """A bench source's PWL that ramps from 0 to level over the start's RAMP_NS and holds it."""
    return f"PWL(0 0 {RAMP_NS:g}n {level})"


def at(ns):
    """A deck time (ns after the start) as ngspice's time of the run (ps, rounded), for PWL points."""
    return f"{(START_NS + ns) * 1e3:.0f}p"


def _subckts(netlist):
    """{name: (ports, [instance tokens])} of every subcircuit in a netlist's text."""
    out, name = {}, None
    for line in _joined(netlist):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1:
            name = tok[1].lower()
            out[name] = ([x.lower() for x in tok[2:] if "=" not in x], [])
        elif tok[0].lower() == ".ends":
            name = None
        elif name is not None:
            out[name][1].append(tok)
    return out


def _hbt_nets(subs, cell, seen=()):
    """The nets of subcircuit cell that touch an npn13G2 terminal, through its instances of other
    subcircuits of the netlist too."""
    ports, body = subs[cell]
    touched = set()
    for tok in body:
        if tok[0][0] not in "xX":
            continue
        nodes = [x.lower() for x in tok[1:] if "=" not in x]
        model = nodes[-1] if nodes else ""
        if model == "npn13g2":
            touched.update(nodes[:4])
        elif model in subs and model not in seen:
            inner = _hbt_nets(subs, model, seen + (cell,))
            sub_ports = subs[model][0]
            touched.update(n for n, p in zip(nodes[:-1], sub_ports) if p in inner)
    return touched


def bias_side(netlist, cell):
    """The nets of subcircuit `cell` in a cells netlist's text that touch no npn13G2 terminal, in it or in any
    subcircuit it instantiates (ports and inner nets alike; the supplies and ground left out). A netlist
    without that subcircuit raises."""
    subs = _subckts(netlist)
    if cell not in subs:
        raise BenchError(f"the cells netlist has no subcircuit {cell}: its bias side can't be found")
    ports, body = subs[cell]
    nets = set(ports)
    for tok in body:
        nodes = [x.lower() for x in tok[1:] if "=" not in x]
        nets.update(nodes[:-1] if tok[0][0] in "xX" else nodes[:2])
    return {n for n in nets - _hbt_nets(subs, cell) if n not in ("vss", "vdd", "vcc", "0")}


def clamped(node, rx, sides=None):
    """Whether a node path of the deck (no v(...)) is preset, for the receiver at instance path rx; sides:
    {instance: bias_side nets} of BIAS_SIDE's blocks (without it, none of theirs)."""
    if not node.startswith(rx + "."):
        return False
    rest = node[len(rx) + 1:]
    parts = rest.split(".")
    if len(parts) == 1:
        return parts[0] in RX_NETS
    if _INTERNAL.search("." + rest):
        return False
    if parts[0] in CLAMPED_BLOCKS:
        return True
    if len(parts) == 2 and parts[1] in BIAS_NODES.get(parts[0], ()):
        return True
    return len(parts) == 2 and parts[1] in (sides or {}).get(parts[0], ())


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def reduced_receiver(text):
    """lanerx's netlist with only KEPT's instances, the wire capacitors between their nets, bench sources
    for the pump's inputs at PUMP_IDLE, and 1 Gohm to vss on every other port (nothing else drives it)."""
    lines = _joined(text)
    head = [l for l in lines if l.lower().startswith(".subckt lanerx")]
    if len(head) != 1:
        raise BenchError("lanerx's netlist has no one .subckt lanerx line")
    ports = head[0].split()[2:]
    body, nets = [], set()
    for l in lines:
        tok = l.split()
        if tok and tok[0].lower() in KEPT:
            body.append(l)
            nets.update(t for t in tok[1:-1] if "=" not in t)
    missing = set(KEPT) - {l.split()[0].lower() for l in body}
    if missing:
        raise BenchError(f"lanerx has no instance {', '.join(sorted(missing))}: the start's bias deck can't be made")
    for l in lines:
        tok = l.split()
        if tok and tok[0].lower().startswith("cw_") and all(n in nets or n == "vss" for n in tok[1:3]):
            body.append(l)
    body += [f"Vstart_{n} {n} vss {v}" for n, v in PUMP_IDLE.items()]
    used = nets | set(PUMP_IDLE) | {"vss"}
    body += [f"Rstart_{p} {p} vss 1e9" for p in ports if p not in used]
    return "\n".join(["* lanerx with only the blocks of the lane's power-up presets (beryl.lane.lanestart.reduced_receiver)",
                      head[0], *body, ".ends lanerx"]) + "\n"


def reduced_parent(text, name):
    """A parent's netlist (lane, lanes2) with only its lanerx instances; its other instances out (and 1 Gohm
    to vss on each of its ports that then has nothing on it)."""
    lines = _joined(text)
    head = [l for l in lines if l.lower().startswith(f".subckt {name} ")]
    if len(head) != 1:
        raise BenchError(f"{name}'s netlist has no one .subckt {name} line")
    body, nets = [], set()
    for l in lines:
        tok = l.split()
        if tok and tok[0][0] in "xX" and tok[-1].lower() == "lanerx":
            body.append(l)
            nets.update(tok[1:-1])
    ports = head[0].split()[2:]
    body += [f"Rstart_{p} {p} {'vss' if 'vss' in ports else '0'} 1e9" for p in ports if p not in nets and p not in ("vss",)]
    return "\n".join([f"* {name} with only its receivers (beryl.lane.lanestart.reduced_parent)", head[0], *body,
                      f".ends {name}"]) + "\n"


_PWL = re.compile(r"^(\s*\S+\s+\S+\s+\S+\s+)PWL\(([^()]*)\)\s*$", re.I)
_SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def _seconds(token):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([pnu]?)", token)
    if not m:
        raise BenchError(f"a PWL time {token!r} that the start's bias deck can't read")
    return float(m[1]) * _SCALE[m[2]]


def _after_ramp(line):
    """A one-line PWL source as a DC source at its value when the ramp has ended (the last point at or before
    RAMP_NS): the bias deck's operating point is the lane's just after its supplies and pins came up."""
    m = _PWL.match(line)
    if not m:
        return line
    tok = m[2].split()
    if len(tok) < 2 or len(tok) % 2:
        raise BenchError(f"a PWL the start's bias deck can't read: {line.strip()}")
    value = tok[1]
    for k in range(0, len(tok), 2):
        if _seconds(tok[k]) <= RAMP_NS * 1e-9 * (1 + 1e-9):
            value = tok[k + 1]
    return f"{m[1]}{value}"


_IC = re.compile(r"v\(([^()\s]+)\)\s*=\s*([-+0-9.eE]+)")


def _held(line):
    """An .ic line as bench sources that hold its nodes in the bias deck's operating point (ngspice takes an
    .ic into a transient's operating point only, not into `op`): the coarse state, which the lane's deck
    writes as an .ic, is the bias deck's too."""
    if not re.match(r"(?i)^\s*\.ic\b", line):
        return line
    pairs = _IC.findall(line)
    if not pairs:
        raise BenchError(f"an .ic line the start's bias deck can't read: {line.strip()}")
    return "\n".join(f"Vstart_ic_{k}_{re.sub(r'[^a-z0-9]', '_', n.lower())} {n} 0 {v}" for k, (n, v) in enumerate(pairs))


def bias_deck(deck, folder):
    """The bias deck of a lane deck's text: the same deck with lanerx and its parents as reduced_receiver and
    reduced_parent write them (into folder), its start's presets and kicks out, its supplies and pins at
    their levels after the ramp (_after_ramp), its .ic nodes held by sources (_held), and an operating point
    in place of its analysis, every node written to start_op.raw."""
    folder = Path(folder)
    out = deck
    for name, make in (("lanerx", reduced_receiver), ("lane", None), ("lanes2", None)):
        src = CIRCUITS / f"{name}.spice"
        given = f'.include "{src}"'
        if given not in out:
            continue
        text = src.read_text()
        reduced = make(text) if make else reduced_parent(text, name)
        path = folder / f"{name}_start.spice"
        path.write_text(reduced)
        out = out.replace(given, f'.include "{path}"')
    if str(folder / "lanerx_start.spice") not in out:
        raise BenchError("the deck includes no circuits/lanerx.spice: it is not a lane's deck")
    out = "\n".join(_held(_after_ramp(l)) for l in out.splitlines() if not re.match(r"(?i)^\s*(Ihold_|Bstart)", l)) + "\n"
    m = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", out)
    if not m:
        raise BenchError("the deck has no .control block")
    return out[:m.start()] + ".control\nop\nwrite start_op.raw all\n.endc" + out[m.end():]


_OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed|gmin stepping failed", re.I)
_KLU = re.compile(r"(?im)^(\s*\.options?\b[^\n]*?)\s+klu\b")


def op_failed(message):
    """Whether an ngspice failure's message is its operating point's search giving up."""
    return bool(_OP_FAILED.search(message))


def sparse_fallback(text):
    """The bias deck with KLU taken out of its .options, so that ngspice solves it with its default Sparse 1.3;
    a deck with no KLU option raises (there is nothing to fall back from)."""
    out, n = _KLU.subn(r"\1", text)
    if not n:
        raise BenchError("the bias deck names no KLU solver to fall back from")
    return out


def targets(ctx, deck, receivers, values=None, name="lane_start_op"):
    """{node: V}: the preset values of every receiver at the instance paths `receivers` (e.g. ['xlane.xrx']),
    from the bias deck of `deck` (its text as it runs), at the devices' draws `values` (beryl.mismatch.draws; None for
    a nominal run): the operating point of the kept blocks. A receiver with no preset node raises."""
    text = bias_deck(deck, ctx.dir)
    if values:
        kept = {d: v for d, v in values.items()
                if any(d.partition(".")[2].startswith(f"{rx}.{b}.") for rx in receivers for b in KEPT)}
        text = draws.with_alters(text, kept)
    try:
        ctx.run(name, text, minutes=10)
    except BenchError as error:
        if not op_failed(str(error)):
            raise
        text = sparse_fallback(text)
        ctx.run(f"{name}_sparse", text, minutes=10)
        ctx.__dict__.setdefault("lane_step_notes", []).append(
            f"{name}: the start's bias deck found no operating point under KLU; solved under Sparse 1.3 ({name}_sparse)")
    try:
        cells = Path(ctx.netlist).read_text()
    except OSError as error:
        raise BenchError(f"the cells netlist can't be read: {error}") from None
    sides = {inst: bias_side(cells, cell) for inst, cell in BIAS_SIDE.items()}
    p = raw.last_plot(ctx.dir / "start_op.raw", "operating")
    out = {}
    for n in p.names:
        if not (n.startswith("v(") and n.endswith(")")) or "#" in n:
            continue
        node = n[2:-1]
        if any(clamped(node, rx, sides) for rx in receivers):
            value = float(np.asarray(p[n])[0])
            if not np.isfinite(value):
                raise BenchError(f"the start's bias deck gives {node} no finite voltage")
            out[node] = value
    for rx in receivers:
        if not any(k.startswith(rx + ".") for k in out):
            raise BenchError(f"the start's bias deck gives the receiver {rx} no preset node")
    return out


def clamp_lines(values, tag=""):
    """The bench presets (item 2 of the module's procedure): one behavioural current a node, CLAMP_S times
    its distance from its value, full until CLAMP_NS and fading to nothing at RELEASE_NS."""
    win = (f"(time<{CLAMP_NS:g}n ? 1 : (time<{RELEASE_NS:g}n ? ({RELEASE_NS:g}n-time)/{RELEASE_NS - CLAMP_NS:g}n : 0))")
    lines = [f"* bench presets of the power-up start (beryl.lane.lanestart, item 2): {len(values)} nodes held at their "
             f"operating point until {CLAMP_NS:g} ns, released by {RELEASE_NS:g} ns"]
    lines += [f"Bstart{tag}_{k} {node} 0 I={{{CLAMP_S:g}*(v({node})-({v:.7g}))*{win}}}"
              for k, (node, v) in enumerate(sorted(values.items()))]
    return lines


def kick_lines(rx, tag=""):
    """The ring's and the data path's kicks during the ramp (item 3) at the receiver rx."""
    pwl = "PWL(0 {a} " + f"{HOLD_NS:g}n" + " {a} " + f"{HOLD_NS + 0.1:g}n" + " 0)"
    return ["* start-up kicks (bench): a current from the first node to the second raises the second, during the ramp",
            f"Ihold_vco{tag} {rx}.vin {rx}.vip {pwl.format(a=HOLD_VCO)}",
            f"Ihold_data{tag} {rx}.ctn {rx}.ctp {pwl.format(a=HOLD_DATA)}"]


class _Shifted:
    """A raw plot whose time axis is shifted by -START_NS (the deck's times after the start)."""

    def __init__(self, plot):
        self._plot = plot
        self.names = plot.names

    def __contains__(self, key):
        return key in self._plot

    def __getitem__(self, key):
        v = self._plot[key]
        return np.asarray(v) - START_NS * 1e-9 if key == "time" else v

    def __len__(self):
        return len(self._plot)


def shifted(path):
    """The transient plot of a lane run (path), its time axis counted from the start's end (START_NS)."""
    return _Shifted(raw.last_plot(path, "transient"))
