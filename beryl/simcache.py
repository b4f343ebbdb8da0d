"""ngspice runs kept by the content of what they simulate, so that one deck is simulated once in a run.

Under `signoff run` the lane, model and logic benches each measure the same blocks at the same corner
(the VCO's coarse search, curve and lock, the detector with its pump, the pulse response): the same
deck, on the same kit sections and the same cells, written into three run folders. A planted fault's
copy of the project then runs its benches again, and most of their decks do not reach the patched cell.
Each such deck is simulated once; the others take its log and its raw files.

The key of a run is a SHA-256 of everything ngspice reads for it:
- the deck, its comment lines and blank lines dropped, the run folder's path written as $DIR and the
  project's as $ROOT;
- for each .include of a file outside the kit: that file's text (normalised the same way), taken in turn
  for the files it includes; for the cells netlists (signoff's, the bench's merged copy, and the leaf
  blocks a drawn block's bench takes from circuits/ as its surroundings), only the subcircuits that the
  deck and its other files reach, instance by instance, wherever they are defined (a bench that holds
  more cells than a deck uses gets the same key as one that holds fewer, and a surrounding block the
  same as that block given in signoff's netlist), and their lines outside any subcircuit;
- a .lib or .include inside the kit ($PDK_ROOT) as its line: the installed kit does not change in a run;
- the .spiceinit that ngspice starts with (models compiled for the kit, threads).
The header's seed, temperature and parameters are in it, so two corners or two mismatch seeds never
share a key. What a run writes is what its deck's `write` and `wrdata` commands name.

An entry is a folder under build/simcache/KEY: the log and the written files, and entry.json with their
sizes, written last. An entry with a file missing or of another size is not used (a copy of the project
may leave large files out), and the deck is simulated again. A run that fails is never kept. Two
processes that want one key at once take a lock on it: one simulates, the other waits and copies.

Only under signoff ($SIGNOFF_DIR set; BERYL_SIMCACHE=0 turns it off): by hand and in the tests every
deck is simulated.
"""

import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "simcache"

_INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$', re.I)
_OUTPUT = re.compile(r"^\s*(write|wrdata)\s+(\S+)", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)


class CacheError(RuntimeError):
    """A deck whose inputs can't be read for its key."""


def enabled():
    return bool(os.environ.get("SIGNOFF_DIR")) and os.environ.get("BERYL_SIMCACHE", "1") != "0"


def _kit():
    return os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))


def logical_lines(text):
    """The deck's lines with continuation lines (+) joined, comment and blank lines dropped, trailing
    space stripped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(line)
    return out


def canonical(line):
    """A netlist line in lower case with single spaces; a bare .ends; an X instance's name=value
    parameters sorted, m=1 (the default) left out, as beryl.kit.merge_parallel may rewrite them."""
    words = line.lower().split()
    if not words:
        return ""
    if _ENDS.match(words[0]):
        return ".ends"
    first = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if words[0][0] == "x" and all("=" in w and not w.startswith("=") for w in words[first:]):
        return " ".join(words[:first] + sorted(w for w in words[first:] if w != "m=1"))
    return " ".join(words)


def subcircuits(text):
    """{name (lower case): its logical lines} of a netlist's .subckt blocks, and under the name "" the
    lines outside every block; a .subckt without its .ends raises CacheError. The lines are in lower
    case with single spaces and a bare .ends, as signoff writes a netlist it gathers (SPICE reads them
    alike)."""
    found, name, body = {"": []}, None, []
    for line in logical_lines(text):
        line = canonical(line)
        if name is None:
            m = _SUBCKT.match(line)
            if m:
                name, body = m[1].lower(), [line]
            else:
                found[""].append(line)
        else:
            body.append(line)
            if _ENDS.match(line):
                found[name] = body
                name = None
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return found


def instance_targets(lines):
    """The subcircuit names that the X instances among lines call (the last word before the first
    name=value), lower case."""
    names = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        plain = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            plain.append(word)
        if plain:
            names.add(plain[-1].lower())
    return names


def reached(blocks, start):
    """The names of blocks reached from the names in start, through their own instances."""
    seen, todo = set(), [n for n in start if n in blocks]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo += [n for n in instance_targets(blocks[name]) if n in blocks and n not in seen]
    return seen


def key(deck, folder, netlists, spiceinit=None):
    """The hex key of a deck run in folder. netlists: the cells netlists it may include (those are keyed
    by the subcircuits reached). A file it includes that can't be read raises CacheError."""
    folder = Path(folder)
    kit = _kit()
    cells = {os.path.realpath(p) for p in netlists}
    names = {str(folder.resolve()): "$DIR", str(folder): "$DIR", str(ROOT): "$ROOT"}

    def clean(line):
        for path, token in names.items():
            line = line.replace(path, token)
        return line

    parts, lines_seen, netlist_texts = [], [], []

    def take(text, depth):
        if depth > 8:
            raise CacheError("includes nested more than 8 deep")
        for line in logical_lines(text):
            m = _INCLUDE.match(line)
            if not m:
                parts.append(clean(line))
                lines_seen.append(line)
                continue
            target = Path(m[2]) if os.path.isabs(m[2]) else folder / m[2]
            real = os.path.realpath(target)
            if real.startswith(kit + os.sep):
                parts.append(line)
            elif real in cells:
                try:
                    netlist_texts.append(Path(real).read_text())
                except OSError as error:
                    raise CacheError(f"the netlist {target} can't be read: {error}") from None
            else:
                try:
                    inner = Path(real).read_text()
                except OSError as error:
                    raise CacheError(f"{target}, included, can't be read: {error}") from None
                parts.append(f".include <{clean(m[2])}>")
                take(inner, depth + 1)

    take(deck, 0)
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part.encode() + b"\n")
    blocks, top = {}, []
    for text in netlist_texts:
        found = subcircuits(text)
        top += found.pop("")
        for name, body in found.items():
            if name in blocks and blocks[name] != body:
                raise CacheError(f"subcircuit {name} is defined twice, differently")
            blocks[name] = body
    digest.update(b"\0top\0" + "\n".join(clean(x) for x in top).encode())
    for name in sorted(reached(blocks, instance_targets(lines_seen))):
        digest.update(b"\0subckt\0" + "\n".join(clean(x) for x in blocks[name]).encode())
    if spiceinit is not None and Path(spiceinit).is_file():
        digest.update(b"\0spiceinit\0" + "\n".join(clean(x) for x in logical_lines(Path(spiceinit).read_text())).encode())
    return digest.hexdigest()


def outputs(deck):
    """The files a deck's write and wrdata commands name (relative names, in its run folder)."""
    return sorted({m[2] for line in deck.splitlines() if (m := _OUTPUT.match(line))})


@contextlib.contextmanager
def held(digest):
    """The lock on one key, held while it is simulated or copied."""
    CACHE.mkdir(parents=True, exist_ok=True)
    with open(CACHE / f"{digest}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def fetch(digest, folder):
    """The log text of a whole entry, its files copied into folder; None when there is no whole entry."""
    entry = CACHE / digest
    try:
        index = json.loads((entry / "entry.json").read_text())
        for name, size in index["files"].items():
            if (entry / name).stat().st_size != size:
                return None
        log = (entry / "run.log").read_text()
    except (OSError, ValueError, KeyError, TypeError):
        return None
    for name in index["files"]:
        shutil.copyfile(entry / name, Path(folder) / name)
    return log


def store(digest, folder, deck, log):
    """Keep a run that passed: its log and the files its deck writes. A run that did not write each of
    them, or that names one outside its folder, is not kept (False)."""
    names = outputs(deck)
    if any("/" in n or n.startswith(".") or not (Path(folder) / n).is_file() for n in names):
        return False
    entry = CACHE / digest
    shutil.rmtree(entry, ignore_errors=True)
    entry.mkdir(parents=True)
    files = {}
    for name in names:
        shutil.copyfile(Path(folder) / name, entry / name)
        files[name] = (entry / name).stat().st_size
    (entry / "run.log").write_text(log)
    (entry / "entry.json").write_text(json.dumps({"files": files}))
    return True
