"""The kit and ngspice, for the project's own benches.

Under `signoff run` or `signoff sim` a command bench gets its corner's model header and the
cells' netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and ngspice finds its start-up file
through $SPICE_USERINIT_DIR. Run by hand (`make bench B=ctle CORNER=tt`), the same three are
made here: the header lists the same kit sections for the corner that signoff/lane.limits.toml
defines, and the netlist is every leaf block of circuits/.

ngspice always runs single-threaded (num_threads=1), one process per call.
"""

import copy
import os
import re
import subprocess
import tempfile
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LIMITS = ROOT / "signoff" / "lane.limits.toml"

# Blocks that instantiate other blocks. signoff lists only leaf blocks as cells, so that a
# block once drawn is replaced by its extraction; decks include these files themselves.
PARENTS = ("term_cal", "hogge_pd", "div2", "div2_lp", "div40", "ckhalf", "demux14", "lanerx", "lane", "lanes2")

# Model files the kit keeps outside its corner libraries, which the lane needs (ESD diodes).
EXTRA_MODELS = ("sg13g2_esd.lib",)


# Each run's `minutes` is about twice its time on this machine alone. Under `signoff run` some sixty processes
# share the eight cores and a bench at the lowest priority (BENCH_NICE, below) may get a few per cent of a core
# until the long chains have ended, most of a CI run: in one CI run the model bench's ring-noise transient
# passed its 20 minutes at tt and slow (docs/failures/ci-charac-ring-time-out.md). The guard, a hang guard,
# is that times LOAD_FACTOR; the bench's own `minutes` in signoff/*.toml bounds the whole.
LOAD_FACTOR = 8

# CPU priority (os.nice increments; a bench's ngspice runs inherit its own). A whole CI run does about 29 000 s
# of CPU on the eight cores (CI's run at 8940918: 28 994 s, 660 % of the cores over 73 min), so it can't end
# before some 60 min, and it ends with the longest chain of decks that must run one after another: the two-lane
# slice's (its cold-start logic case, its open-loop runs, then the closed loop of both lanes, about 2 150 s of
# CPU alone). The scheduler shares a core by weight, and a nice step is only a factor of 1.25: at the earlier
# steps (0 for the slice, 1, 2 and 5 for the others) the slice got a third to a half of a core while forty to
# sixty other processes ran (that run: its open-loop run took 880 s of wall time for about 230 s of CPU, its
# closed loop began at 24 min and ran 49 min of wall time for about 36 min of CPU, nearly alone on the machine
# for its last 15 min, and set the run's end). So the chains are kept further apart: the slice keeps the top
# (none given up; its three logic cases that the transistor slice does not wait for run at BENCH_NICE,
# benches/lanes2.py); the lane bench (its open-loop runs, then the closed loop, some 1 500 s a corner or
# sample) gives up LANE_NICE; the model, idle and flow benches (the VCO's search and noise chain of some
# 1 100 s; two whole-lane runs; the stock flow's some 1 300 s) MODEL_NICE; every other bench (short runs, many
# of them on 30 seeds) BENCH_NICE, the lowest, a weight of 15 against the slice's 1024, so that they fill the
# cores the long chains leave (their time-outs are hang guards: 90 minutes in signoff/*.toml, LOAD_FACTOR
# above). At BENCH_NICE = 10 (a weight of 110) some forty short processes still held the slice to 0.6 of a
# core through the first half of a CI run (a run of 7ae78a5, stopped at 27 min). The work and the figures are
# the same at any priority.
BENCH_NICE = 19
LANE_NICE = 2
MODEL_NICE = 4


def yield_to_the_lane(step=BENCH_NICE):
    """Lower this process's CPU priority by step (BENCH_NICE unless given: LANE_NICE for the lane bench,
    MODEL_NICE for the model and idle benches)."""
    os.nice(step)


class BenchError(RuntimeError):
    """A bench that can't give a figure: bad input, a failed simulation, a missing file."""


# ---------------------------------------------------------------------------------------------------------
# Parallel devices of an extracted netlist, merged for speed
#
# Magic extracts each unit of a drawn array as a device of its own: the drawn VCO's mirrors and tails, which
# the schematic writes as one instance with m = 24, come back as 24 instances with the same four nets and
# the same sizes and junction areas (only the end units of a row have other areas). Each is one more
# evaluation of the kit's PSP model at every time step, and the extracted VCO and tune hold 1026 MOS
# instances where the schematics write 30 (440 and 31 when this was timed, before their redesign): three transients of the VCO
# bench took 194 s on the extraction as signoff gives it and 50 s after this merge, with the same
# frequencies (to 0.1 kHz at 5 GHz), pin currents and .noise spectrum (to 1e-8). The merge is exact:
# instances of one of the kit's MOS models inside one
# subcircuit, with the same four nets in the same order and every parameter but m equal as written, are
# one instance with m the sum of theirs; in the kit's models m scales every current, charge and noise
# source. Nothing else is touched: other devices, capacitors, nets and their names stay as extracted.
# Under mismatch (a run with a seed) the MOS units only. The kit draws a MOS instance's threshold and
# mobility mismatch with a sigma of A / sqrt(m W L) (sg13g2_moslv_mod_mismatch.lib: delvto, factuo), so one
# instance of m units draws the mismatch of their parallel sum, to first order the same as m units drawing
# their own: this is the sigma that the schematic's one instance with m = 24 gets (a scratch deck,
# 2026-12-21, mos_tt_mismatch, 40 seeds: four units of 2u / 0.5u at vgs = vds = 0.6 V against one instance
# of m = 4, drain current sigma / mean 1.12 % and 1.15 %); only its width and length draws (dw, dl, 4 nm and
# 2 nm, not scaled by m) become one draw for the group. The kit's npn13G2 draws one area (qarea, agauss(1,
# 0.1)) per instance whatever its Nx or m (sg13g2_hbt_mod_mismatch.lib), so a merged group of m units would
# draw one area for all of them, sqrt(m) times the sigma of the m units' average that a layout's units
# give: under a seed the npn13G2 units stay the instances they are drawn as, each with its own draw
# (merge_parallel's hbt=False). Without a seed every merge is exact.

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MERGED_MODELS = MOS_MODELS + ("npn13g2",)
# npn13G2 (the kit's subcircuit, four nets: c b e bn): the drawn VCO's pair and cascode units are Nx = 1
# copies on the same nets, and m on its instance scales the VBIC device within it; three units against
# one of m = 3 (a driven stage with a 200 ohm load, its operating point and a transient, hbt_typ) gave
# the same supply current to 1.4e-5 and the same waveform to 1e-6 V (a scratch deck, 2026-12-20)
_INTEGER = re.compile(r"^[0-9]+$")


def _mos_key(tokens, models=MERGED_MODELS):
    """(model, nets, parameters but m) and m of an instance line's tokens, or None for a line that is not a
    plain instance of one of models (four nets, every parameter name=value, m a whole number if given):
    the kit's MOS and npn13G2 subcircuits."""
    if len(tokens) < 6 or tokens[0][0] not in "xX":
        return None
    heads = [i for i, tok in enumerate(tokens) if "=" not in tok]
    if heads != list(range(heads[-1] + 1)) or len(heads) != 6 or tokens[5].lower() not in models:
        return None
    params, m = [], 1
    for tok in tokens[6:]:
        name, _, value = tok.partition("=")
        if not name or not value:
            return None
        if name.lower() == "m":
            if not _INTEGER.match(value):
                return None
            m = int(value)
        else:
            params.append((name.lower(), value))
    return (tokens[5].lower(), tuple(tokens[1:5]), tuple(params)), m


def merge_parallel(text, hbt=True):
    """The netlist text with every group of parallel identical MOS instances (see above) written as one
    instance with m the group's sum, at the place of the group's first; (text, instances before, after).
    With hbt (the default) npn13G2 units merge too; without it (a run under mismatch) they are left as they
    are and not counted. Continuation lines are joined first; a group never spans two subcircuits."""
    models = MERGED_MODELS if hbt else MOS_MODELS
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    out, groups = [], {}
    before = after = 0

    def close():
        for slot, tokens, m in groups.values():
            kept = tokens[:6] + [tok for tok in tokens[6:] if tok.partition("=")[0].lower() != "m"]
            out[slot] = " ".join(kept + ([f"m={m}"] if m != 1 else []))
        groups.clear()

    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() in (".subckt", ".ends", ".end"):
            close()
        found = _mos_key(tokens, models) if tokens else None
        if found is None:
            out.append(line)
            continue
        key, m = found
        before += 1
        if key in groups:
            groups[key][2] += m
            continue
        after += 1
        groups[key] = [len(out), tokens, m]
        out.append(line)
    close()
    return "\n".join(out) + "\n", before, after


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise BenchError("PDK_ROOT must point at the folder that holds ihp-sg13g2")
    return Path(root)


def models_dir():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corners():
    """{name: corner table} from the locked limits file."""
    if not LIMITS.is_file():
        raise BenchError(f"{LIMITS} is missing: copy the locked limits first")
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"]}


def corner(name):
    found = corners()
    if name not in found:
        raise BenchError(f"unknown corner {name!r}; the corners are {', '.join(found)}")
    return found[name]


def header_text(name, seed=None):
    """The model header for one corner, in the form signoff writes it."""
    c = corner(name)
    folder, end = models_dir(), "_mismatch" if seed else ""
    proc = c["process"]
    sections = {"MOSlv": f"mos_{proc}{end}", "MOShv": f"mos_{proc}{end}", "RES": f"res_{c['res']}{end}",
                "CAP": f"cap_{c['cap']}{end}", "HBT": f"hbt_{c['hbt']}{end}",
                "DIO": f"dio_{proc if proc in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {name}" + (f" sample {seed}" if seed else "")]
    lines += [f".lib {folder}/corner{f}.lib {s}" for f, s in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    lines += [f'.include "{folder / m}"' for m in EXTRA_MODELS]
    return "\n".join(lines) + "\n"


def leaf_files():
    files = sorted(p for p in CIRCUITS.glob("*.spice") if p.stem not in PARENTS)
    if not files:
        raise BenchError(f"no circuits in {CIRCUITS}")
    return files


def parent_includes(names=PARENTS):
    """.include lines for the hierarchical blocks that exist, children first."""
    order = [n for n in PARENTS if n in names]
    return "".join(f'.include "{CIRCUITS / (n + ".spice")}"\n' for n in order if (CIRCUITS / (n + ".spice")).is_file())


def spiceinit_text():
    osdi = sorted((pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def merged_netlist(given, folder, seed=None):
    """signoff's cells netlist with its parallel MOS and npn13G2 instances merged (merge_parallel), written
    as FOLDER/cells_merged.spice with a comment line that says so; the given file itself when nothing
    merges. The decks then include the file returned. Under mismatch (seed) the MOS units only: each
    npn13G2 unit keeps its own area draw (see above)."""
    try:
        text = given.read_text()
    except OSError as error:
        raise BenchError(f"the cells netlist can't be read: {error}") from None
    merged, before, after = merge_parallel(text, hbt=not seed)
    if before == after:
        return given
    path = Path(folder) / "cells_merged.spice"
    if seed:
        what = (f"its {before} MOS instances of the kit's models written as {after} (parallel identical MOS "
                f"units merged into m; beryl.kit.merge_parallel). Under mismatch (seed {seed}) MOS units only: "
                "each npn13G2 unit is its own instance, drawing its own area as a layout's units do")
    else:
        what = (f"its {before} MOS and npn13G2 instances of the kit's models written as {after} (parallel "
                "identical units merged into m; beryl.kit.merge_parallel)")
    path.write_text(f"* {given}, with {what}\n" + merged)
    return path


def _has_mismatch(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BenchError(f"the model header can't be read: {error}") from None
    return re.search(r"(?im)^\.lib\s+\S+\s+\w+_mismatch\s*$", text) is not None


class Context:
    """Where a bench runs, and the corner header and cells netlist it includes."""

    surroundings = ()     # leaf blocks taken from circuits/ around the blocks under test (signoff only)

    def __init__(self, bench, corner_name=None, seed=None, surroundings=()):
        env = os.environ
        self.surroundings = tuple(surroundings)
        if env.get("SIGNOFF_HEADER"):
            self.signoff = True
            self.corner = env["SIGNOFF_CORNER"]
            self.seed = int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED") else None
            self.dir = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"])
            self.given = Path(env["SIGNOFF_NETLIST"])
            if self.seed and not _has_mismatch(self.header):
                raise BenchError(f"seed {self.seed} given, but the header {self.header} loads no _mismatch section: "
                                 "a mismatch sample would be the nominal circuit")
            self.netlist = merged_netlist(self.given, self.dir, self.seed)
            self.env = dict(env)
        else:
            self.signoff = False
            self.corner = corner_name or "tt"
            self.seed = seed
            tag = self.corner + (f"_sample_{seed}" if seed else "")
            self.dir = ROOT / "build" / "bench" / bench / tag
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(header_text(self.corner, seed))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text("* the leaf blocks of circuits/\n" + "".join(f.read_text() + "\n" for f in leaf_files()))
            self.given = self.netlist
            (self.dir / ".spiceinit").write_text(spiceinit_text())
            self.env = dict(env, SPICE_USERINIT_DIR=str(self.dir), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
        self.values = corner(self.corner)

    @property
    def vdd(self):
        return float(self.values["vdd"])

    @property
    def vcc(self):
        return float(self.values["params"]["vcc"])

    @property
    def temp(self):
        return float(self.values["temp"])

    def nominal_twin(self):
        """This context without mismatch: itself when it has no seed; under a seed a copy whose header is
        this one's with each kit section's _mismatch variant written as the nominal section and the seed
        as 1 (as signoff writes the corner's nominal header), in DIR/header_nominal.spice, and no seed.
        The same cells and run folder: its runs need names of their own."""
        if not self.seed:
            return self
        text = self.header.read_text()
        nominal, sections = re.subn(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
        nominal = re.sub(r"(?im)^\.option\s+seed\s*=\s*\d+", ".option seed=1", nominal)
        if not sections or "_mismatch" in nominal.lower():
            raise BenchError(f"the header {self.header} of seed {self.seed} has no mismatch section to take out")
        twin = copy.copy(self)
        twin.header = self.dir / "header_nominal.spice"
        twin.header.write_text(f"* {self.corner} without mismatch, from {self.header.name} (beryl.kit nominal_twin)\n"
                               + nominal)
        twin.seed = None
        return twin

    def extracted(self):
        """The cells whose layouts signoff extracted in this run's netlist ('* NAME, extracted by Magic' before
        their subcircuit, as signoff writes it), sorted; none by hand, where every block is from circuits/."""
        try:
            text = self.given.read_text()
        except OSError as error:
            raise BenchError(f"the cells netlist can't be read: {error}") from None
        return sorted(m[1] for m in re.finditer(r"^\*\s+(\w+), extracted by Magic\s*$", text, re.M))

    def source(self):
        """What a bench at this context simulates, for a figure's source: 'transistors (vco and tune
        extracted, C; other blocks schematic)' or 'transistors (schematic)'."""
        cells = self.extracted()
        if not cells:
            return "transistors (schematic)"
        return f"transistors ({' and '.join(cells)} extracted, C; other blocks schematic)"

    def includes(self, parents=PARENTS, as_given=False):
        """The lines a deck starts with: models, the leaf cells, the bench's surroundings, then the parents
        it needs. The leaf cells are the netlist with its parallel units merged (merged_netlist), or with
        as_given the netlist as signoff gave it (the whole lane's decks: see beryl.lane.lanedeck)."""
        cells = getattr(self, "given", self.netlist) if as_given else self.netlist
        return (f'.include "{self.header}"\n.include "{cells}"\n' + self.surrounding_includes()
                + parent_includes(parents))

    def surrounding_files(self):
        """The files of the leaf blocks taken as surroundings (see surrounding_includes)."""
        if not self.surroundings or not self.signoff:
            return []
        leaves = {p.stem: p for p in leaf_files()}
        return [leaves[n] for n in self.surroundings if n in leaves]

    def surrounding_includes(self):
        """.include lines for the leaf blocks that a drawn block's own bench takes as its surroundings
        from circuits/ (the schematics of a stimulus or a load, such as the centring DAC that feeds the
        VCO), under signoff only: a block already in $SIGNOFF_NETLIST, or no leaf block of that name, is
        an error, so the blocks under test always come from signoff's netlist."""
        if not self.surroundings or not self.signoff:
            return ""
        leaves = {p.stem: p for p in leaf_files()}
        text = self.netlist.read_text().lower() if self.netlist.is_file() else ""
        lines = []
        for name in self.surroundings:
            if name not in leaves:
                raise BenchError(f"surroundings: no leaf block {name} in {CIRCUITS}")
            if re.search(rf"^\s*\.subckt\s+{re.escape(name.lower())}\s", text, re.M):
                raise BenchError(f"surroundings: {name} is in the signoff netlist already; list it in the bench's cell")
            lines.append(f'.include "{leaves[name]}"\n')
        return "".join(lines)

    def run(self, name, deck, minutes=30):
        """Write deck to NAME.sp in the run folder, run ngspice in batch mode, return its log text.
        Any ngspice error, a time-out or a non-zero exit raises BenchError. A run's length is its own
        (the deck's time steps); minutes, times LOAD_FACTOR, only guards against a hung ngspice. Every
        deck is simulated: benches share no results and keep none."""
        text = deck if deck.rstrip().endswith(".end") else deck + "\n.end\n"
        path = self.dir / f"{name}.sp"
        path.write_text(text)
        return self._simulate(name, path, minutes)

    def times(self):
        """[(run name, CPU s, wall s)] of this context's ngspice runs so far, in the order they ended: the
        CPU time is ngspice's own (user and system, from the operating system's account of the process)."""
        return list(self.__dict__.get("_times", ()))

    def _simulate(self, name, path, minutes):
        log = self.dir / f"{name}.log"
        limit = minutes * 60 * LOAD_FACTOR
        start = time.monotonic()
        with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
            try:
                proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.dir, env=self.env, stdout=out,
                                        stderr=err, stdin=subprocess.DEVNULL)
            except FileNotFoundError:
                raise BenchError("ngspice is not installed") from None
            stopped = threading.Event()

            def stop():
                stopped.set()
                proc.kill()

            timer = threading.Timer(limit, stop)
            timer.start()
            try:
                _, status, usage = os.wait4(proc.pid, 0)     # the process's own CPU account
            finally:
                timer.cancel()
            proc.returncode = os.waitstatus_to_exitcode(status)
            out.seek(0)
            err.seek(0)
            text = out.read() + err.read()
        wall = time.monotonic() - start
        cpu = usage.ru_utime + usage.ru_stime
        self.__dict__.setdefault("_times", []).append((name, cpu, wall))
        log.write_text(text)
        if stopped.is_set():
            raise BenchError(f"ngspice {name} timed out after {minutes * LOAD_FACTOR} minutes")
        bad = spice_errors(text)
        if proc.returncode != 0 or bad:
            raise BenchError(f"ngspice {name} failed (exit {proc.returncode}): {bad[:2]}; see {log}")
        return text


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname",
                    re.M)


def spice_errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


def measured(text, names):
    """{name: float} for 'name = number' lines of an ngspice log; a missing or failed name raises."""
    found = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m and m[1].lower() in names:
            found[m[1].lower()] = float(m[2])
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found
