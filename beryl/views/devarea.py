"""The device area of a block from its netlists (circuits/*.spice): the sum over its devices, through every
level of subcircuits, of each MOS device's gate area (w l m), each resistor's and each MIM capacitor's
body (w l m), the HBTs' emitter count (Nx m) and the kit's ESD diodes' count. It is what the devices themselves cover, not a layout's
area (a drawn cell's area is several times its device area: wells, spacing, routing), so it compares
blocks with one another, as the README's two-lane slice does for what is shared.

    python3 -m beryl.views.devarea div40 pfd refsel        # one line a block: um2 of MOS, R, C and the HBT count
    python3 -m beryl.views.devarea lane --drawn vco,tune,ctle   # and the part of it inside the drawn cells'
                                                                # instances, with each one's count

A subcircuit that no file defines, a device of a kind not known here, or a size that can't be read raises
DevAreaError.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ROOT / "circuits"

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RES = ("rppd", "rsil", "rhigh")
CAP = ("cap_cmim",)
HBT = ("npn13g2",)
ESD = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")   # the kit's fixed ESD cells: counted
SKIP = ("cparasitic",)          # the wires' estimated loads (and C and R elements), not devices
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class DevAreaError(ValueError):
    pass


@dataclass
class Area:
    mos_um2: float = 0.0
    res_um2: float = 0.0
    cap_um2: float = 0.0
    hbt: float = 0.0
    esd: float = 0.0

    def add(self, other, times=1.0):
        self.mos_um2 += times * other.mos_um2
        self.res_um2 += times * other.res_um2
        self.cap_um2 += times * other.cap_um2
        self.hbt += times * other.hbt
        self.esd += times * other.esd

    @property
    def total_um2(self):
        return self.mos_um2 + self.res_um2 + self.cap_um2


def number(text):
    """A SPICE number with an optional scale suffix (2e-6, 2u, 0.45u, 10); anything else raises."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise DevAreaError(f"not a number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def subcircuits(texts):
    """{name: [instance lines]} of every .subckt in the texts, continuation lines joined; each body's
    first entry is the header's parameter defaults ({name: text})."""
    out, name = {}, None
    for text in texts:
        lines = []
        for raw_line in text.splitlines():
            line = raw_line.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                out[name] = [dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)]
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name is not None and words[0][0].lower() in "xcrmq":
                out[name].append(words)
    return out


def area(name, subckts, given=None, _depth=0, drawn=None):
    """The device area of subcircuit name (an Area); given: the instance's parameters ({name: text}).
    drawn: {cell: [Area, count]} of drawn cells, each instance of which inside name adds its area (times
    its m) and its count there as well as into the total."""
    if _depth > 20:
        raise DevAreaError(f"subcircuits nest deeper than 20 levels at {name}")
    body = subckts.get(name.lower())
    if body is None:
        raise DevAreaError(f"no subcircuit {name!r} in the netlists read")
    scope = dict(body[0], **(given or {}))
    total = Area()
    for words in body[1:]:
        params = {}
        cut = len(words)
        for i, w in enumerate(words):
            if "=" in w:
                cut = min(cut, i)
                key, _, value = w.partition("=")
                ref = re.fullmatch(r"\{(\w+)\}", value.strip().lower())
                params[key.lower()] = scope[ref.group(1)] if ref and ref.group(1) in scope else value
        kind = words[cut - 1].lower()
        if kind in SKIP or words[0][0].lower() in "cr":
            continue                      # a wire's estimate: cparasitic, or a C or R element
        try:
            m = number(params.get("m", "1"))
            if kind in MOS:
                total.mos_um2 += number(params["w"]) * number(params["l"]) * m * 1e12
            elif kind in RES:
                total.res_um2 += number(params["w"]) * number(params["l"]) * m * 1e12
            elif kind in CAP:
                total.cap_um2 += number(params["w"]) * number(params["l"]) * m * 1e12
            elif kind in HBT:
                total.hbt += number(params.get("nx", "1")) * m
            elif kind in ESD:
                total.esd += m
            elif kind in subckts:
                inner = {k: v for k, v in params.items() if k != "m"}
                if drawn is not None and kind in drawn:
                    part = area(kind, subckts, inner, _depth + 1)
                    drawn[kind][0].add(part, m)
                    drawn[kind][1] += m
                    total.add(part, m)
                else:
                    total.add(area(kind, subckts, inner, _depth + 1, drawn), m)
            else:
                raise DevAreaError(f"{name}: {words[0]} is a {kind}, a device this count does not know")
        except KeyError as error:
            raise DevAreaError(f"{name}: {words[0]} ({kind}) has no {error.args[0]}") from None
    return total


def main(argv=None):
    ap = argparse.ArgumentParser(description="the device area of blocks, from circuits/")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--drawn", default="", help="drawn cells, comma-separated: the part of each block in their instances")
    args = ap.parse_args(argv)
    names = [n.strip().lower() for n in args.drawn.split(",") if n.strip()]
    try:
        subckts = subcircuits(p.read_text() for p in sorted(CIRCUITS.glob("*.spice")))
        unknown = [n for n in names if n not in subckts]
        if unknown:
            raise DevAreaError(f"no subcircuit {', '.join(map(repr, unknown))} in the netlists read")
        rows = []
        for c in args.cells:
            drawn = {n: [Area(), 0.0] for n in names} if names else None
            rows.append((c, area(c, subckts, drawn=drawn), drawn))
    except DevAreaError as error:
        print(f"devarea: {error}", file=sys.stderr)
        return 1
    for cell, a, drawn in rows:
        print(f"{cell}: MOS {a.mos_um2:.1f} um2, R {a.res_um2:.1f} um2, C {a.cap_um2:.1f} um2, "
              f"total {a.total_um2:.1f} um2, {a.hbt:g} HBT emitters, {a.esd:g} ESD diodes")
        if drawn is None:
            continue
        inside = Area()
        for name in names:
            part, count = drawn[name]
            inside.add(part)
            print(f"  {name}: {count:g} in {cell}, devices {part.total_um2:.1f} um2 in all, {part.hbt:g} HBT emitters")
        share = 100 * inside.total_um2 / a.total_um2 if a.total_um2 else 0.0
        print(f"  in the drawn cells: {inside.total_um2:.1f} um2 of {a.total_um2:.1f} um2 ({share:.1f} %), "
              f"{inside.hbt:g} of {a.hbt:g} HBT emitters")
    return 0


if __name__ == "__main__":
    sys.exit(main())
