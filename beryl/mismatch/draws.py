"""Each instance's mismatch draw in a deck, read from ngspice's expanded listing and written back as
`alter` lines, so that what a mismatch sample is no longer depends on the seed or on the deck.

Under a seed the kit draws its mismatch inside each instance of its subcircuits, in the order ngspice
expands them (`.option seed=N` starts the sequence):
- MOS (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos; sg13g2_moslv_mod_mismatch.lib and its hv
  twin): the PSP instance's w, l (agauss about the drawn size, dw and dl), delvto (agauss about 0, sigma A
  / sqrt(m W L)) and factuo (agauss about 1);
- npn13G2 (sg13g2_hbt_mod_mismatch.lib): the VBIC instance's area, qarea = agauss(1, 0.1) per instance
  whatever its Nx or m;
- rppd, rsil, rhigh (resistors_mod_mismatch.lib): the r3_cmc instance's nsmm_rsh, nsmm_w and nsmm_l,
  gauss(1, 1) each (1 with the draw switched off);
- cap_cmim (capacitors_mod_mismatch.lib): the capacitor's scale.
An instance's `mm_ok = 0` switches its draw off, but the draws still come from one sequence: switching one
instance off, or adding or removing one, moves every later instance's draw (a scratch deck, 2026-12-22,
mos_tt_mismatch and hbt_typ_mismatch at seed 3: one MOS given mm_ok = 0 moved a later HBT's area from
1.0689 to 1.0064). So two decks of one seed, or one deck with one instance changed, are different samples.

`listing e` prints every device of the expanded netlist with its parameters evaluated: the draws.
read_listing() takes them; alter_lines() writes them back (`alter @DEVICE[PARAM]=VALUE` in the deck's
.control block, before its analysis; the kit's PSP, VBIC, r3_cmc and capacitor instances all take it, as
scratch decks showed: an altered delvto or area moved the device's current as the same draw does). A deck
with every instance's draw written so is the same sample under any seed's header (the kit's _mismatch
sections; under the nominal ones the resistors' mismatch switch sw_mman is 0; the tests check it), and any
instance can be put back to its nominal value alone (nominal()), which the bisection of a failing
sample uses (`python3 -m beryl.mismatch.draws bisect`). A block deck can take the lane's own draws for its
instances (rename), so that it measures the very sample the lane is.

A device line of a kind listed here that lacks one of its drawn parameters, or has one that is not a
number, raises DrawsError with the instance named.
"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import BenchError

# (kind, the device name's last part, the drawn parameters). The device names are those of the expanded
# netlist: n.<path>.nsg13_lv_nmos for a kit MOS, q.<path>.qnpn13g2 for an npn13G2, n.<path>.nr1 for a kit
# resistor (its r3_cmc instance), c.<path>.c1 for a cap_cmim.
KINDS = (
    ("mos", re.compile(r"^n\..*\.nsg13_(lv|hv)_(n|p)mos$"), ("w", "l", "delvto", "factuo")),
    ("hbt", re.compile(r"^q\..*\.qnpn13g2$"), ("area",)),
    ("res", re.compile(r"^n\..*\.nr1$"), ("nsmm_rsh", "nsmm_w", "nsmm_l")),
    ("cap", re.compile(r"^c\..*\.c1$"), ("scale",)),
)
# what a draw is with the kit's switch off (mm_ok = 0): w and l are the instance's own (nominal listing)
NOMINAL = {"delvto": 0.0, "factuo": 1.0, "area": 1.0, "nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0, "scale": 1.0}

_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
_PARAM = re.compile(r"(\w+)=\s*(\S+)")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class DrawsError(BenchError):
    """A listing or a deck whose draws can't be read or written."""


def kind(device):
    """The kind of a device name of the expanded netlist ('mos', 'hbt', 'res', 'cap'), or None."""
    for name, pattern, _ in KINDS:
        if pattern.match(device):
            return name
    return None


def _drawn(device):
    for name, pattern, params in KINDS:
        if pattern.match(device):
            return params
    return None


def read_listing(text, drawn=True):
    """{device: {param: value}} for every device of a drawn kind in ngspice's `listing e` text. A cap line
    without `scale` is not a cap_cmim (a plain capacitor, as the bench's) and is left out; any other device
    of a listed kind without one of its parameters, or with one that is not a number, raises DrawsError
    naming it. No device at all raises too. With drawn False (the listing under the nominal sections, whose
    HBT and capacitor lines carry no draw) a missing parameter is left out instead; nominal() asks for the
    ones it needs."""
    out = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        device = m[1].lower()
        params = _drawn(device)
        if params is None:
            continue
        found = {}
        for key, value in _PARAM.findall(m[2]):
            found.setdefault(key.lower(), value)
        if device.startswith("c.") and "scale" not in found:
            continue
        values = {}
        for p in params:
            if p not in found:
                if not drawn:
                    continue
                raise DrawsError(f"the listing gives {device} no {p}: its draw can't be read")
            if not _NUMBER.match(found[p]):
                raise DrawsError(f"the listing gives {device} {p}={found[p]!r}, not a number")
            values[p] = float(found[p])
        out[device] = values
    if not out:
        raise DrawsError("the listing holds no device of the kit's MOS, npn13G2, resistors or cap_cmim")
    return out


def nominal(drawn, nominal_listing):
    """The nominal value of every parameter of drawn: w and l as the nominal listing (the same deck under the
    header's nominal sections) gives them, the others NOMINAL's. A device missing from the nominal listing
    raises DrawsError."""
    out = {}
    for device, values in drawn.items():
        row = {}
        for p in values:
            if p in ("w", "l"):
                if device not in nominal_listing or p not in nominal_listing[device]:
                    raise DrawsError(f"{device} is not in the nominal listing: its nominal {p} is unknown")
                row[p] = nominal_listing[device][p]
            else:
                row[p] = NOMINAL[p]
        out[device] = row
    return out


def rename(values, old, new):
    """values with every device path under the instance path `old` (for instance 'xlane.xrx.xvco') moved to
    `new` ('xvco'): the lane's draws for a block deck that instantiates the block at another path. Devices
    outside `old` are left out."""
    old, new = old.lower().strip("."), new.lower().strip(".")
    out = {}
    for device, v in values.items():
        head, _, path = device.partition(".")
        if path == old or path.startswith(old + "."):
            out[f"{head}.{new}{path[len(old):]}"] = v
    return out


def alter_lines(values):
    """`alter @DEVICE[PARAM]=VALUE` for every device and parameter of values, sorted."""
    return [f"alter @{device}[{p}]={v!r}" for device in sorted(values) for p, v in values[device].items()]


def with_alters(deck, values):
    """The deck's text with alter_lines(values) at the start of its .control block (before its analysis)
    and again after each `reset` in it (ngspice's reset, which alterparam needs, expands the netlist again
    and takes every instance back to its own draw: a scratch deck, 2026-12-22). A deck with no .control
    block raises DrawsError."""
    m = re.search(r"(?im)^\.control\s*$", deck)
    if not m:
        raise DrawsError("the deck has no .control block to alter its instances in")
    block = "\n".join(alter_lines(values))
    head, tail = deck[:m.end()], deck[m.end():]
    tail = re.sub(r"(?im)^(\s*reset\s*)$", lambda r: r[1] + "\n" + block, tail)
    return head + "\n" + block + tail


def listing_deck(deck, name):
    """The deck with its .control block's commands replaced by `listing e > NAME` (its netlist as ngspice
    expands it, every parameter evaluated) and no analysis."""
    m = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck)
    if not m:
        raise DrawsError("the deck has no .control block")
    # quit 0: in batch mode a deck that runs no analysis otherwise ends with an error and exit 1; the
    # listing's long model cards are cut at ngspice's line width (a warning), its device lines are not
    return deck[:m.start()] + f".control\nlisting e > {name}\nquit 0\n.endc" + deck[m.end():]


def capture(ctx, deck, name="draws"):
    """The draws of deck (its text, as it would run in ctx) and their nominal values: two listings in
    ctx.dir, under ctx's header and under its nominal twin's. Returns (drawn, nominal), each {device: {param:
    value}}. Without a seed every draw is nominal: both are the nominal listing's."""
    files = []
    for tag, c in (("", ctx), ("_nominal", ctx.nominal_twin())):
        text = deck.replace(f'.include "{ctx.header}"', f'.include "{c.header}"')
        ctx.run(f"{name}{tag}_listing", listing_deck(text, f"{name}{tag}.lst"), minutes=5)
        path = ctx.dir / f"{name}{tag}.lst"
        if not path.is_file():
            raise DrawsError(f"ngspice wrote no listing {path}")
        files.append(read_listing(path.read_text(), drawn=not tag))
    drawn, nom_listing = files
    return drawn, nominal(drawn, nom_listing)


# ---------------------------------------------------------------------------------------------------------
# Bisection of a failing sample: which instances' draws make a deck fail

def failed(log, code):
    """Whether an ngspice run failed: a non-zero exit or an operating point not found."""
    return code != 0 or "Transient op failed" in log or "operating point could not be simulated" in log


def _run(folder, tag, deck, values, env=None):
    path = Path(folder) / f"{tag}.sp"
    path.write_text(with_alters(deck, values))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (Path(folder) / f"{tag}.log").write_text(log)
    return failed(log, done.returncode)


def groups(devices, depth):
    """devices grouped by their instance path's first `depth` levels (the device kind's prefix taken off)."""
    out = {}
    for d in sorted(devices):
        path = d.partition(".")[2].split(".")
        out.setdefault(".".join(path[:min(depth, len(path) - 1)]), []).append(d)
    return out


def bisect(deck, drawn, nom, folder, jobs=4, env=None, log=print):
    """The smallest set of devices whose draws, with every other device at its nominal value, still make
    deck fail: first by hierarchy (each group alone, one level deeper while exactly one group fails alone),
    then delta debugging (ddmin) on the devices of the last group. The deck with every draw must fail and
    the deck with none must not, else DrawsError. Returns (devices, the tests' record: [(tag, fails)])."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = []
    count = [0]

    def test(devices, label):
        count[0] += 1
        tag = f"t{count[0]:03d}"
        chosen = set(devices)
        values = {d: (drawn[d] if d in chosen else nom[d]) for d in drawn}
        fails = _run(folder, tag, deck, values, env)
        record.append((tag, label, len(chosen), fails))
        log(f"{tag} {label} ({len(chosen)} devices): {'fails' if fails else 'runs'}")
        return fails

    def batch(items):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(lambda kv: test(kv[1], kv[0]), items))

    every, none = batch([("every draw", list(drawn)), ("no draw", [])])
    if not every:
        raise DrawsError("the deck with every draw written back does not fail: nothing to bisect")
    if none:
        raise DrawsError("the deck with every draw nominal fails too: the draws do not make it fail")
    current = list(drawn)
    depth = 1
    while True:
        g = groups(current, depth)
        if len(g) <= 1:
            if depth > 12 or all(len(d.partition(".")[2].split(".")) <= depth + 1 for d in current):
                break
            depth += 1
            continue
        results = batch(list(g.items()))
        alone = [name for name, fails in zip(g, results) if fails]
        if len(alone) != 1:
            break
        current = g[alone[0]]
        depth += 1
    # ddmin on what is left (Zeller's delta debugging: complements, then halves)
    n = 2
    while len(current) >= 2:
        size = -(-len(current) // n)
        parts = [current[i:i + size] for i in range(0, len(current), size)]
        results = batch([(f"part {i + 1} of {len(parts)}", p) for i, p in enumerate(parts)])
        hit = next((p for p, f in zip(parts, results) if f), None)
        if hit is not None:
            current, n = hit, 2
            continue
        comps = [[d for d in current if d not in set(p)] for p in parts]
        results = batch([(f"all but part {i + 1} of {len(parts)}", c) for i, c in enumerate(comps)])
        hit = next((c for c, f in zip(comps, results) if f), None)
        if hit is not None:
            current, n = hit, max(n - 1, 2)
            continue
        if n >= len(current):
            break
        n = min(len(current), 2 * n)
    return current, record


def main(argv=None):
    ap = argparse.ArgumentParser(description="which instances' mismatch draws make a deck fail")
    sub = ap.add_subparsers(dest="verb", required=True)
    b = sub.add_parser("bisect", help="bisect a failing deck's draws (run in its own folder)")
    b.add_argument("deck", help="the failing deck, as the bench wrote it (its .include lines absolute)")
    b.add_argument("--listing", required=True, help="`listing e` of the deck under its seed's header")
    b.add_argument("--nominal-listing", required=True, help="`listing e` of the deck under the nominal header")
    b.add_argument("--folder", required=True, help="where the tests' decks and logs go")
    b.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    try:
        drawn = read_listing(Path(args.listing).read_text())
        nom = nominal(drawn, read_listing(Path(args.nominal_listing).read_text(), drawn=False))
        found, record = bisect(Path(args.deck).read_text(), drawn, nom, args.folder, jobs=args.jobs)
    except (OSError, DrawsError) as error:
        print(f"draws: {error}", file=sys.stderr)
        return 1
    Path(args.folder, "bisect.json").write_text(json.dumps(dict(found=found, tests=record), indent=1) + "\n")
    print("the draws that make the deck fail, with every other instance nominal:")
    for d in found:
        print(f"  {d}: {drawn[d]} (nominal {nom[d]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
