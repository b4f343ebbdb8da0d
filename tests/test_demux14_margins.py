"""The demux14 bench's stage margins (the block between '* ---- margin block begin' and '* ---- margin block
end' in benches/demux14.sp): run in ngspice on a stand-in for demux14 whose nets are PWL squares with
crossings at known times, its figures must equal the same definitions computed here (setup, hold and
track per stage, each the smallest over the stage's latches and sampling edges). A net that is missing
fails the run; nets that never cross give -999, never a figure that looks like a margin."""

import os
import random
import re
from pathlib import Path

import pytest

from beryl import kit

ROOT = Path(__file__).resolve().parent.parent

# latch: (input net, output net, first sampling edge ps, period ps, stage), as demux14.spice wires them and
# the bench clocks them (ck crossing up at 300 + 400 k ps and down at 500 + 400 k; k2 up at 1000 + 800 m and
# down at 1400 + 800 m)
LATCHES = {
    "xa1": ("d", "a1", 300, 400, "s1m"), "xb1": ("d", "b1", 500, 400, "s1m"),
    "xa2": ("a1", "sa", 500, 400, "s1s"), "xb2": ("b1", "b2", 300, 400, "s1s"), "xb3": ("b2", "sb", 500, 400, "s1s"),
    "xe1": ("sb", "e1", 1000, 800, "s2m"), "xf1": ("sb", "f1", 1400, 800, "s2m"),
    "xg1": ("sa", "g1", 1000, 800, "s2m"), "xh1": ("sa", "h1", 1400, 800, "s2m"),
    "xe2": ("e1", "q2", 1400, 800, "s2s"), "xf2": ("f1", "f2", 1000, 800, "s2s"), "xf3": ("f2", "q0", 1400, 800, "s2s"),
    "xg2": ("g1", "q3", 1400, 800, "s2s"), "xh2": ("h1", "h2", 1000, 800, "s2s"), "xh3": ("h2", "q1", 1400, 800, "s2s"),
}
TOP = {"d", "q0", "q1", "q2", "q3"}          # nets at the bench's top level; the rest are inside xdut
NETS = sorted({n for i, o, *_ in LATCHES.values() for n in (i, o)})


def margin_block():
    text = (ROOT / "benches" / "demux14.sp").read_text()
    found = re.search(r"^\* ---- margin block begin.*?^\* ---- margin block end\n", text, re.M | re.S)
    assert found, "benches/demux14.sp has no margin block"
    template = (ROOT / "benches" / "stimulus" / "demux14.template.sp").read_text()
    assert found.group(0) in template, "benches/demux14.sp's margin block is not its template's"
    return found.group(0)


def crossings(rng):
    """Crossing times (ps) of one net: gaps of 60 to 900 ps, none within 3 ps of a bench clock edge."""
    out, t = [], 1500.0 + rng.uniform(0, 300)
    while t < 13300:
        if min(abs((t - 100) % 200), 200 - abs((t - 100) % 200)) > 3 and min(abs(t % 200), 200 - abs(t % 200)) > 3:
            out.append(round(t, 1))
        t += rng.uniform(60, 900)
    return out


def pwl(times, edge=10.0):
    """A +-0.15 V square crossing zero at each of times (ps), 'edge' ps from one level to the other."""
    level, pts = -0.15, [(0.0, -0.15)]
    for t in times:
        pts += [(t - edge / 2, level), (t + edge / 2, -level)]
        level = -level
    return " ".join(f"{t * 1e-12:.4e} {v}" for t, v in pts)


def expected(cross):
    want = {}
    for inp, outp, t0, per, stage in LATCHES.values():
        te = t0
        while te < 2200:
            te += per
        cin = [c for c in cross[inp] if 1900 <= c < 13100]
        cout = [c for c in cross[outp] if 1900 <= c < 13100]
        while te < 12700:
            before = [c for c in cin if c <= te]
            after = [c for c in cin if c > te]
            obefore = [c for c in cout if c <= te]
            for key, value in ((f"{stage}_setup", before and te - before[-1]), (f"{stage}_hold", after and after[0] - te),
                               (f"{stage}_track", obefore and te - obefore[-1])):
                if value != []:
                    want[key] = min(want.get(key, 1e9), value)
            te += per
    return want


def deck(cross, leave_out=None):
    inner, top = [], []
    for net in NETS:
        if net == leave_out:
            continue
        lines = top if net in TOP else inner
        wave = f"PWL({pwl(cross[net])})" if cross[net] else "-0.15"
        lines += [f"v{net}p {net}p 0 {wave}", f"v{net}n {net}n 0 0", f"r{net}p {net}p 0 1k", f"r{net}n {net}n 0 1k"]
    return ("* demux14 margin block on PWL stand-ins\n.subckt standin g\n" + "\n".join(inner) + "\n.ends\n"
            "xdut 0 standin\n" + "\n".join(top) + "\n"
            ".control\ntran 1p 13.5n 0 2p\n" + margin_block() + ".endc\n.end\n")


def run(tmp_path, text):
    ctx = kit.Context.__new__(kit.Context)
    ctx.dir = tmp_path
    ctx.env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    log = ctx.run("margins", text)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^dmx14_(\w+?)(?:_ps)? = (\S+)$", log, re.M)}


def test_known_crossings_give_the_stage_margins(tmp_path):
    rng = random.Random(25)
    cross = {net: crossings(rng) for net in NETS}
    want = expected(cross)
    assert len(want) == 12
    got = run(tmp_path, deck(cross))
    for key, value in want.items():
        assert got[key] == pytest.approx(value, abs=0.5), key
    assert got["margin_edges"] > 300


def test_a_missing_net_fails(tmp_path):
    rng = random.Random(25)
    cross = {net: crossings(rng) for net in NETS}
    with pytest.raises(kit.BenchError):
        run(tmp_path, deck(cross, leave_out="h2"))


def test_nets_that_never_cross_give_minus_999(tmp_path):
    got = run(tmp_path, deck({net: [] for net in NETS}))
    for stage in ("s1m", "s1s", "s2m", "s2s"):
        for what in ("setup", "hold", "track"):
            assert got[f"{stage}_{what}"] == -999
    assert got["margin_edges"] == 0
