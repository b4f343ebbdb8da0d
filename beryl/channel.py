"""The bench channel: the project's own uncoupled RLGC line pair, and the generator of its netlist.

    python3 -m beryl.channel [--out channel/channel.spice] [--plot docs/channel-loss.png]

A bench part, never inside the IP. The differential channel is two identical single-ended lines with
no coupling, each (transmitter end first):

    200 fF pad and ESD | connector, 45 ohm, 4 mm | trace, 50 ohm RLGC, 80 mm | connector | (200 fF)

The receiver end's 200 fF is the IP's own pad_esd in the lane, so the netlist leaves it out; the
S-parameters and the loss figure made here put a 200 fF shunt at the far end in its place.

The trace's targets per unit length are causal:
    series   Z'(w) = jwL' + Rdc' sqrt(1 + jw (Ks'/Rdc')^2)   Rdc' at DC, Ks' sqrt(jw) above the
                                                             skin onset (near 50 MHz): R rising as sqrt(f)
    shunt    Y'(w) = jw C'(w)                                wideband Debye dielectric, loss tangent
                                                             near tan_d from 50 MHz to 50 GHz: G rising with f
and their realisation in each ladder section is
    series   R0 + jwL0 + sum_k (Rk || jwLk)                  parallel R-L branches, fixed corners
    shunt    jwC0 + sum_k jwCk / (1 + jwRkCk)                series R-C shunt branches, fixed corners
with the branch values fitted to the targets by non-negative least squares from 10 MHz to 25 GHz.
The connectors are lossless LC sections. Sections are symmetric T sections (Z/2, Y, Z/2), 4.8 ps
(trace) and 5.5 ps (connector) each, 112 a line; the ladder's cut-off (about 60 GHz) lies well
above the 15 GHz to which it is meant to hold: it stays within 0.8 dB of the distributed line to
15 GHz (0.2 dB to 10 GHz). The skin and dielectric strengths are scaled together (65 % of the
trace's loss at 5 GHz from the conductor) so that the differential insertion loss at 5 GHz,
50 ohm reference a side, far-end 200 fF included, is 15 dB.

S-parameters: the sections' ABCD matrices are cascaded, scikit-rf turns the result into a Network
(a2s), and the four-port of the two lines into mixed mode (se2gmm: SDD21, SDD11). The distributed
line (skrf DefinedGammaZ0 with the target Z' and Y') is kept for comparison.
LTRA, TXL and CPL are not used: LTRA stalls and TXL and CPL have no valid ac analysis.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
PLOT = ROOT / "docs" / "channel-loss.png"
COMMAND = "python3 -m beryl.channel"

Z_REF = 50.0          # S-parameter reference, ohm a side
PAD_F = 200e-15       # pad and ESD at each end
LOSS_DB = 15.0        # differential insertion loss at F_LOSS
F_LOSS = 5e9


class ChannelError(ValueError):
    """A channel model or netlist that can't be made or doesn't match."""


@dataclass
class Params:
    z_trace: float = 50.0          # ohm
    z_conn: float = 45.0           # ohm, single-ended (90 ohm differential)
    trace_mm: float = 80.0
    trace_ps_mm: float = 6.3       # delay per mm (effective permittivity near 3.6)
    trace_sections: int = 104
    conn_mm: float = 4.0
    conn_ps_mm: float = 5.5
    conn_sections: int = 4
    rdc_ohm_mm: float = 0.14       # DC resistance of the trace, ohm per mm (skin onset near 50 MHz)
    skin_share: float = 0.65       # share of the trace's loss at 5 GHz from the conductor
    loss_db: float = LOSS_DB
    pad_f: float = PAD_F
    skin_corners: tuple = (0.03e9, 0.25e9, 2e9, 15e9, 100e9)   # R-L branch corners R/(2 pi L)
    diel_band: tuple = (50e6, 50e9)                       # where the loss tangent is flat
    diel_corners: tuple = (0.1e9, 0.8e9, 6e9, 40e9)       # R-C branch corners 1/(2 pi R C)

    def check(self):
        for name in ("z_trace", "z_conn", "trace_mm", "trace_ps_mm", "conn_mm", "conn_ps_mm", "loss_db", "pad_f"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ChannelError(f"parameter {name} must be a positive number, got {v!r}")
        if not 0 < self.skin_share < 1:
            raise ChannelError(f"skin_share must lie between 0 and 1, got {self.skin_share!r}")
        if self.rdc_ohm_mm < 0:
            raise ChannelError("rdc_ohm_mm must not be negative")
        for name in ("trace_sections", "conn_sections"):
            v = getattr(self, name)
            if not (isinstance(v, int) and v >= 1):
                raise ChannelError(f"parameter {name} must be a whole number of sections, got {v!r}")
        if self.trace_sections + 2 * self.conn_sections > 120:
            raise ChannelError("more than 120 ladder sections a line")


@dataclass
class Section:
    """One symmetric T section: series Z/2, shunt Y, series Z/2 (values for the whole section)."""
    l0: float                      # series inductance, H
    r0: float = 0.0                # series resistance, ohm
    rl: list = field(default_factory=list)   # [(Rk, Lk)] parallel R-L branches in series
    c0: float = 0.0                # shunt capacitance, F
    rc: list = field(default_factory=list)   # [(Rk, Ck)] series R-C branches in shunt

    def z(self, w):
        z = self.r0 + 1j * w * self.l0
        for r, l in self.rl:
            z = z + (r * 1j * w * l) / (r + 1j * w * l)
        return z

    def y(self, w):
        y = 1j * w * self.c0
        for r, c in self.rc:
            y = y + (1j * w * c) / (1 + 1j * w * r * c)
        return y


@dataclass
class Model:
    params: Params
    conn: Section
    trace: Section
    ks: float        # skin coefficient, ohm per m per sqrt(rad/s)
    tan_d: float

    # ---- per unit length targets of the trace
    def trace_lc(self):
        p = self.params
        td = p.trace_ps_mm * 1e-12 / 1e-3      # s per m
        return p.z_trace * td, td / p.z_trace  # L', C'

    def z_target(self, w):
        lp, _ = self.trace_lc()
        return 1j * w * lp + skin_z(self.params.rdc_ohm_mm * 1e3, self.ks, w)


    def y_target(self, w):
        _, cp = self.trace_lc()
        return 1j * w * dielectric_c(cp, self.tan_d, self.params.diel_band, w)


def skin_z(rdc, ks, w):
    """Internal impedance per unit length of a conductor: rdc at DC, ks sqrt(jw) (R and internal
    reactance equal, rising as sqrt(f)) well above the corner (rdc/ks)^2. Causal."""
    return rdc * np.sqrt(1 + 1j * np.asarray(w, float) * (ks / rdc) ** 2) if rdc > 0 else ks * np.sqrt(1j * w)


def dielectric_c(c5, tan_d, band, w):
    """Complex capacitance per unit length of a wideband Debye (Djordjevic-Sarkar) dielectric:
    loss tangent near tan_d between the band's edges, real part c5 at 5 GHz. Causal, so C falls
    slowly with frequency as G rises."""
    w1, w2 = 2 * np.pi * band[0], 2 * np.pi * band[1]
    shape = lambda x: np.log((w2 + 1j * x) / (w1 + 1j * x)) / np.log(w2 / w1)
    dc = tan_d * c5 * np.log(w2 / w1) / (np.pi / 2)
    c_inf = c5 - dc * shape(2 * np.pi * F_LOSS).real
    return c_inf + dc * shape(np.asarray(w, float))


def _conn_section(p):
    td = p.conn_mm * p.conn_ps_mm * 1e-12 / p.conn_sections
    return Section(l0=p.z_conn * td, c0=td / p.z_conn)


def _fit(columns, target, w, weight):
    """Non-negative least squares of complex columns to a complex target, relative weight."""
    a = np.vstack([np.column_stack([c.real for c in columns]), np.column_stack([c.imag for c in columns])])
    b = np.concatenate([target.real, target.imag])
    ww = np.concatenate([weight, weight])
    x, _ = nnls(a * ww[:, None], b * ww)
    return x


FIT_W = 2 * np.pi * np.logspace(np.log10(10e6), np.log10(25e9), 200)


def _trace_section(p, ks, tan_d):
    """The ladder section of the trace for skin coefficient ks and loss tangent tan_d."""
    dx = p.trace_mm * 1e-3 / p.trace_sections
    td = p.trace_ps_mm * 1e-12 / 1e-3
    lp, cp = p.z_trace * td, td / p.z_trace
    w = FIT_W
    sec = Section(l0=lp * dx, r0=p.rdc_ohm_mm * 1e3 * dx, c0=cp * dx)
    if ks > 0:
        # each branch Rk || Lk with corner wk = Rk/Lk: impedance Rk * (jw/wk) / (1 + jw/wk)
        cols = [(1j * w / wk) / (1 + 1j * w / wk) for wk in 2 * np.pi * np.array(p.skin_corners)]
        target = skin_z(p.rdc_ohm_mm * 1e3, ks, w) * dx - sec.r0
        x = _fit(cols, target, w, 1 / np.abs(target))
        sec.rl = [(r, r / wk) for r, wk in zip(x, 2 * np.pi * np.array(p.skin_corners)) if r > 0]
    if tan_d > 0:
        # each branch Rk + 1/(jwCk) with corner wk = 1/(RkCk) has admittance gk (jw/wk)/(1 + jw/wk),
        # gk = 1/Rk its conductance at high frequency. C0 is fitted with them, so that the
        # section's capacitance stays near C' across the band while its conductance is wC' tan_d.
        corners = 2 * np.pi * np.array(p.diel_corners)
        cols = [1j * w * cp * dx] + [(1j * w / wk) / (1 + 1j * w / wk) for wk in corners]
        target = 1j * w * dx * dielectric_c(cp, tan_d, p.diel_band, w)
        x = _fit(cols, target, w, 1 / np.abs(target))
        sec.c0 = x[0] * cp * dx
        sec.rc = [(1 / g, g / wk) for g, wk in zip(x[1:], corners) if g > 0]
    return sec


def _abcd_series(z):
    m = np.zeros((len(z), 2, 2), complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 0, 1] = z
    return m


def _abcd_shunt(y):
    m = np.zeros((len(y), 2, 2), complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def _chain(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("fij,fjk->fik", out, m)
    return out


def _power(m, n):
    out = np.broadcast_to(np.eye(2, dtype=complex), m.shape).copy()
    base = m.copy()
    while n:
        if n & 1:
            out = _chain(out, base)
        base = _chain(base, base)
        n >>= 1
    return out


def line_abcd(model, f, far_pad=True):
    """ABCD of one realised line (pads, connectors, trace ladder) at frequencies f (Hz)."""
    p = model.params
    w = 2 * np.pi * np.asarray(f, float)
    parts = [_abcd_shunt(1j * w * p.pad_f)]
    for sec, n in ((model.conn, p.conn_sections), (model.trace, p.trace_sections), (model.conn, p.conn_sections)):
        half = _abcd_series(sec.z(w) / 2)
        t = _chain(half, _abcd_shunt(sec.y(w)), half)
        parts.append(_power(t, n))
    if far_pad:
        parts.append(_abcd_shunt(1j * w * p.pad_f))
    return _chain(*parts)


def line_abcd_ideal(model, f, far_pad=True):
    """ABCD of the distributed target line: the trace as a true RLGC line (skrf), same connectors."""
    import skrf
    p = model.params
    fr = skrf.Frequency.from_f(np.maximum(np.asarray(f, float), 1.0), unit="hz")
    w = 2 * np.pi * fr.f
    zp, yp = model.z_target(w), model.y_target(w)
    media = skrf.media.DefinedGammaZ0(fr, gamma=np.sqrt(zp * yp), z0=np.sqrt(zp / yp), z0_port=Z_REF)
    trace = media.line(p.trace_mm * 1e-3, unit="m").a
    lc_conn = skrf.media.DefinedGammaZ0(fr, gamma=1j * w * p.conn_ps_mm * 1e-12 / 1e-3, z0=p.z_conn, z0_port=Z_REF)
    conn = lc_conn.line(p.conn_mm * 1e-3, unit="m").a
    parts = [_abcd_shunt(1j * w * p.pad_f), conn, trace, conn]
    if far_pad:
        parts.append(_abcd_shunt(1j * w * p.pad_f))
    return _chain(*parts)


def line_network(abcd, f):
    import skrf
    fr = skrf.Frequency.from_f(np.maximum(np.asarray(f, float), 1.0), unit="hz")
    return skrf.Network(frequency=fr, s=skrf.network.a2s(abcd, Z_REF), z0=Z_REF)


def differential(abcd, f):
    """Mixed-mode skrf Network of the uncoupled pair: ports D1 (inp,inn), D2 (outp,outn), C1, C2."""
    import skrf
    line = line_network(abcd, f)
    s = np.zeros((len(line.f), 4, 4), complex)
    # single-ended order inp, inn, outp, outn: line p from port 0 to 2, line n from 1 to 3;
    # se2gmm(p=2) makes the pairs (0, 1) and (2, 3) the differential ports D1 and D2
    for a, b in ((0, 2), (1, 3)):
        s[:, a, a], s[:, a, b], s[:, b, a], s[:, b, b] = line.s[:, 0, 0], line.s[:, 0, 1], line.s[:, 1, 0], line.s[:, 1, 1]
    four = skrf.Network(frequency=line.frequency, s=s, z0=Z_REF)
    four.se2gmm(p=2)
    return four


def sdd21(abcd, f):
    return differential(abcd, f).s[:, 1, 0]


def sdd11(abcd, f):
    return differential(abcd, f).s[:, 0, 0]


def loss_db(model, f=F_LOSS):
    return float(-20 * np.log10(np.abs(sdd21(line_abcd(model, [f]), [f])[0])))


def build(p=None):
    """The realised model with the loss at 5 GHz set to p.loss_db."""
    p = p or Params()
    p.check()
    w5 = 2 * np.pi * F_LOSS
    td = p.trace_ps_mm * 1e-12 / 1e-3
    # unit strengths: skin coefficient giving 1 Np/m of conductor attenuation at 5 GHz, loss tangent
    # giving 1 Np/m of dielectric attenuation (alpha_c = R/(2 Z0), alpha_d = w tan_d td / 2)
    ks1 = 2 * p.z_trace / math.sqrt(w5)
    tan1 = 2 / (w5 * td)
    conn = _conn_section(p)

    def model_for(scale):
        ks = ks1 * scale * p.skin_share
        tan_d = tan1 * scale * (1 - p.skin_share)
        return Model(p, conn, _trace_section(p, ks, tan_d), ks, tan_d)

    target = p.loss_db
    lo, hi = 1e-3, 100.0
    f_lo, f_hi = loss_db(model_for(lo)) - target, loss_db(model_for(hi)) - target
    if f_lo > 0 or f_hi < 0:
        raise ChannelError(f"no loss scale gives {target} dB at 5 GHz")
    scale = brentq(lambda s: loss_db(model_for(s)) - target, lo, hi, xtol=1e-9)
    return model_for(scale)


# ---------------------------------------------------------------- netlist

def _v(x):
    return f"{x:.9g}"


def netlist_text(model):
    p = model.params
    lines = [
        "* channel: the bench channel, an uncoupled RLGC line pair (bench part, never inside the IP).",
        f"* GENERATED by `{COMMAND}` (beryl/channel.py). Do not edit: change the generator and run it again.",
        "*",
        "* Each line: 200 fF pad and ESD at the transmitter end, a 45 ohm connector (4 mm, lossless LC),",
        f"* a 50 ohm trace ({p.trace_mm:g} mm) as {p.trace_sections} T sections with skin loss (parallel R-L branches",
        "* in series) and dielectric loss (series R-C shunt branches), and a connector at the receiver end.",
        "* The receiver end's 200 fF is the IP's pad_esd, so it is left out here.",
        f"* Differential insertion loss at 5 GHz with a 200 fF far-end shunt, 50 ohm a side: {loss_db(model):.3f} dB.",
        f"* Skin coefficient {model.ks:.6g} ohm/m/sqrt(rad/s), loss tangent {model.tan_d:.6g},",
        f"* DC resistance {p.rdc_ohm_mm * p.trace_mm:.4g} ohm a line. Reference node 0.",
        "* Ports: inp inn (transmitter end), outp outn (receiver end).",
        ".subckt channel inp inn outp outn",
        "Xp inp outp channel_line",
        "Xn inn outn channel_line",
        ".ends channel",
        "",
        ".subckt channel_line in out",
        f"Cpad in 0 {_v(p.pad_f)}",
    ]
    count = {"n": 0}

    def node():
        count["n"] += 1
        return f"n{count['n']}"

    def series(parts, a, b, tag):
        """Series elements from node a to b: sum of (section, share) halves and wholes."""
        l0 = sum(sec.l0 * k for sec, k in parts)
        r0 = sum(sec.r0 * k for sec, k in parts)
        elems = [("L", f"L{tag}", l0)]
        if r0 > 0:
            elems.append(("R", f"R{tag}", r0))
        for sec, k in parts:
            elems += [("B", f"{tag}s{i}", (r * k, l * k)) for i, (r, l) in enumerate(sec.rl, 1)]
        out, cur = [], a
        for i, (kind, name, val) in enumerate(elems):
            nxt = b if i == len(elems) - 1 else node()
            if kind == "B":
                out.append(f"R{name} {cur} {nxt} {_v(val[0])}")
                out.append(f"L{name} {cur} {nxt} {_v(val[1])}")
            else:
                out.append(f"{name} {cur} {nxt} {_v(val)}")
            cur = nxt
        return out

    def shunt(sec, a, tag):
        out = [f"C{tag} {a} 0 {_v(sec.c0)}"]
        for i, (r, c) in enumerate(sec.rc, 1):
            m = node()
            out.append(f"R{tag}d{i} {a} {m} {_v(r)}")
            out.append(f"C{tag}d{i} {m} 0 {_v(c)}")
        return out

    # T sections merged: Z/2, then (Y, Z) for each inner boundary, Y, Z/2. At the connector-trace
    # boundaries the two halves are put in series.
    secs = [model.conn] * p.conn_sections + [model.trace] * p.trace_sections + [model.conn] * p.conn_sections
    lines.append(f"* sections 1-{p.conn_sections}: connector; {p.conn_sections + 1}-{p.conn_sections + p.trace_sections}:"
                 f" trace; then the connector. Node sK is the shunt node of section K.")
    cur = "in"
    for k, sec in enumerate(secs, 1):
        mid = f"s{k}"
        if k == 1:
            parts = [(sec, 0.5)]
        elif secs[k - 2] is sec:
            parts = [(sec, 1.0)]
        else:
            parts = [(secs[k - 2], 0.5), (sec, 0.5)]
        lines += series(parts, cur, mid, f"z{k}")
        lines += shunt(sec, mid, f"y{k}")
        cur = mid
    lines += series([(secs[-1], 0.5)], cur, "out", f"z{len(secs) + 1}")
    lines.append(".ends channel_line")
    return "\n".join(lines) + "\n"


_ELEM = re.compile(r"^([RLC])(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_elements(text):
    """[(name, n1, n2, value)] of the R, L and C lines of channel_line; anything unreadable raises."""
    body, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt channel_line"):
            inside = True
            continue
        if line.lower().startswith(".ends channel_line"):
            inside = False
            continue
        if not inside:
            continue
        m = _ELEM.match(line)
        if not m:
            raise ChannelError(f"unreadable netlist line: {raw!r}")
        try:
            value = float(m[5])
        except ValueError:
            raise ChannelError(f"element {m[1]}{m[2]} has no number for its value: {m[5]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise ChannelError(f"element {m[1]}{m[2]} has a bad value {value!r}")
        body.append((m[1] + m[2], m[3], m[4], value))
    if not body:
        raise ChannelError("no channel_line subcircuit in the netlist")
    return body


def check_netlist(text, model=None):
    """Raise ChannelError unless text is the netlist of the model (every element, every value)."""
    head = text.splitlines()[:3]
    if not any("GENERATED by" in line and COMMAND in line for line in head):
        raise ChannelError("the netlist does not say it is generated")
    want = parse_elements(netlist_text(model or build()))
    got = parse_elements(text)
    if len(got) != len(want):
        raise ChannelError(f"the netlist has {len(got)} elements, the model {len(want)}")
    for g, w in zip(got, want):
        if g[:3] != w[:3]:
            raise ChannelError(f"element {g[0]} {g[1]} {g[2]} where the model has {w[0]} {w[1]} {w[2]}")
        if abs(g[3] - w[3]) > 1e-6 * w[3]:
            raise ChannelError(f"element {g[0]} is {g[3]:g} where the model has {w[3]:g}")
    return True


# ---------------------------------------------------------------- pulse response and plot

def pulse_response(model, t_end=20e-9, dt=1e-12, width=100e-12, edge=10e-12, amp=1.0, delay=50e-12, f_max=40e9):
    """Differential far-end voltage for a differential source of +-amp (behind 50 ohm a side)
    sending a trapezoid pulse (width at half height, 0-100% edges): the inverse FFT of SDD21 times
    the pulse's spectrum. Returns t, v. The window t_end must be long enough for the tail to die;
    SDD21 is taken as 0 above f_max (the ladder passes nothing there: it is past its cut-off)."""
    n = int(round(t_end / dt))
    f = np.fft.rfftfreq(n, dt)
    h = np.zeros(len(f), complex)
    keep = f <= f_max
    h[keep] = sdd21(line_abcd(model, f[keep]), f[keep])
    h[0] = h[0].real
    # trapezoid = rect(width) convolved with rect(edge)/edge, delayed to its centre
    spec = amp * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * (delay + width / 2 + edge / 2))
    # the differential source is +-amp, so the differential EMF is 2 amp, and the incident wave
    # on the differential port is half the EMF: Vdiff_out = SDD21 * (2 amp) / 2
    v = np.fft.irfft(h * spec / dt, n)
    return np.arange(n) * dt, v


def plot(model, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 20e9, 400)
    d = differential(line_abcd(model, f), f)
    ideal = sdd21(line_abcd_ideal(model, f), f)
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    ax.plot(f / 1e9, 20 * np.log10(np.abs(d.s[:, 1, 0])), label="|SDD21| ladder")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(ideal)), "--", lw=0.8, label="|SDD21| distributed RLGC")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(d.s[:, 0, 0])), label="|SDD11| ladder")
    ax.axvline(5, color="grey", lw=0.5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_xlim(0, 20)
    ax.set_ylim(-60, 0)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"bench channel, 50 ohm a side, 200 fF each end: {loss_db(model):.2f} dB at 5 GHz", fontsize=8)
    fig.text(0.99, 0.01, f"model made by {COMMAND}", fontsize=6, ha="right", color="grey")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def summary(model):
    f = np.linspace(10e6, 15e9, 300)
    lad = 20 * np.log10(np.abs(sdd21(line_abcd(model, f), f)))
    ide = 20 * np.log10(np.abs(sdd21(line_abcd_ideal(model, f), f)))
    rl = -20 * np.log10(np.abs(sdd11(line_abcd(model, f), f)))
    p = model.params
    return {
        "channel_loss_5g_db": loss_db(model),
        "channel_loss_dc_db": float(-20 * np.log10(np.abs(sdd21(line_abcd(model, [0.0]), [0.0])[0]))),
        "ladder_vs_rlgc_max_db": float(np.max(np.abs(lad - ide))),
        "channel_rl_min_db": float(rl.min()),
        "sections_per_line": p.trace_sections + 2 * p.conn_sections,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description="write the bench channel's netlist and loss plot")
    ap.add_argument("--out", type=Path, default=NETLIST)
    ap.add_argument("--plot", type=Path, default=PLOT)
    ap.add_argument("--loss-db", type=float, default=LOSS_DB, help="differential loss at 5 GHz")
    ap.add_argument("--check", action="store_true", help="check the netlist at --out instead of writing it")
    args = ap.parse_args(argv)
    try:
        model = build(Params(loss_db=args.loss_db))
        if args.check:
            if not args.out.is_file():
                raise ChannelError(f"no netlist {args.out}")
            check_netlist(args.out.read_text(), model)
            print(f"{args.out} matches the model")
            return 0
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(netlist_text(model))
        plot(model, args.plot)
    except ChannelError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for k, v in summary(model).items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
