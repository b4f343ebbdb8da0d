"""Writes benches/demux15.sp: the demux15 bench's stimulus and its table of expected bits.

    python3 benches/stimulus/demux15.py        (from the project root)

The deck's text outside the generated parts is TEMPLATE below. Lane k carries d_k(n) =
b[(8n + k) mod 127], n = 0 .. NB-1, with b = beryl.measure.prbs.prbs7(127): d_k is the k-th bit of each
group of eight, as in the lane. Bit n is centred on the rising edge n of ck1g25 (1.0 ns + n x
800 ps): its edges sit at the falling edges, 400 ps either side, 50 ps long (0-100 %).

Bits 11 .. 20 (words 3 and 4) carry the input-margin scan: an edge before bit n (where d(n-1) !=
d(n)) may be moved later so that it ends only s before the pin's rising edge n (a setup test of
bit n with setup s), or the edge after bit n may be moved earlier so that it comes h after the
rising edge n (a hold test of bit n with hold h). The values cycle through SETUP_PS and HOLD_PS
over the lanes and bits in order; all other bits are nominal. A moved edge only lengthens its
neighbour bit, so the neighbours stay nominal.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from beryl.measure.prbs import prbs7  # noqa: E402
NB = 27
T0 = 1.0e-9
UI = 800e-12
EDGE = 50e-12
SCAN = range(11, 21)
SETUP_PS = [200, 150, 100, 75, 50, 25, 0, -25, -50, -75, -100, -150]
HOLD_PS = [300, 250, 200, 175, 150, 125, 100, 75, 50, 25, 0, -50]

B = prbs7(127)


def lane_bits(k):
    return np.array([B[(8 * n + k) % 127] for n in range(NB)], dtype=int)


def plan():
    """edges[k][n]: time of the edge before bit n; kind/val[k][n]: 0 nominal, 1 setup, 2 hold.
    Each edge of the scan words (between bits e-1 and e, where they differ) carries one test,
    alternately a setup test of bit e and a hold test of bit e-1; no bit gets two."""
    edges = [[T0 + (n - 0.5) * UI for n in range(NB + 1)] for _ in range(8)]
    kind = np.zeros((8, NB), dtype=int)
    val = np.zeros((8, NB))
    si = hi = turn = 0
    for k in range(8):
        d = lane_bits(k)
        for e in range(SCAN.start, SCAN.stop + 1):
            if d[e] == d[e - 1]:
                continue
            hold_ok = e - 1 in SCAN and kind[k, e - 1] == 0
            setup_ok = e in SCAN
            if (turn % 2 == 1 and hold_ok) or not setup_ok:
                if not hold_ok:
                    continue
                h = HOLD_PS[hi % len(HOLD_PS)] * 1e-12
                hi += 1
                edges[k][e] = T0 + (e - 1) * UI + h + EDGE / 2   # starts h after edge e-1 of ck
                kind[k, e - 1], val[k, e - 1] = 2, h
            else:
                s = SETUP_PS[si % len(SETUP_PS)] * 1e-12
                si += 1
                edges[k][e] = T0 + e * UI - s - EDGE / 2         # ends s before edge e of ck
                kind[k, e], val[k, e] = 1, s
            turn += 1
    return edges, kind, val


def pwl_text(k, edges):
    d = lane_bits(k)
    pts = [(0.0, 0)]
    prev = 0
    for n in range(NB):
        if d[n] != prev:
            t = edges[n]
            pts.append((t - EDGE / 2, prev))
            pts.append((t + EDGE / 2, d[n]))
            prev = d[n]
    pts.append((T0 + NB * UI, prev))
    return "\n".join(f"+ {t:.6e} {{{v}*vdd}}" for t, v in pts)


def deck(template):
    edges, kind, val = plan()
    src = "\n".join(f"vd{k} d_{k} 0 PWL(\n{pwl_text(k, edges[k])}\n+ )" for k in range(8))
    loads = "\n".join([f"xw{q} q_{q} 0 cparasitic c=10f" for q in range(40)] + ["xwclk clk250 0 cparasitic c=10f"])
    allb = " ".join(str(x) for k in range(8) for x in lane_bits(k))
    kinds = " ".join(str(x) for x in kind.reshape(-1))
    # compose reads "a -b" as a subtraction: negative values go in parentheses
    vals = " ".join(f"({x:.3e})" if x < 0 else f"{x:.3e}" for x in val.reshape(-1))
    vec = f"compose allbits values {allb}\ncompose skind values {kinds}\ncompose sval values {vals}"
    return template.replace("@SOURCES@", src).replace("@LOADS@", loads).replace("@VECTORS@", vec)


if __name__ == "__main__":
    tpl = (ROOT / "benches" / "stimulus" / "demux15.template.sp").read_text()
    (ROOT / "benches" / "demux15.sp").write_text(deck(tpl))
