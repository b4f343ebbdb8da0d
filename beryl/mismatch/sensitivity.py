"""The offsets by cause: each instance's mismatch draw moved alone by one sigma on a bench's nominal deck, and
what it does to the bench's figures (the detector's lock point, benches/detector.py; the clock's duty-cycle
error and I-to-Q error, benches/clock.py).

    python3 -m beryl.mismatch.sensitivity run detector|clock [--corner tt] [--cells CELLS] --out DIR [--jobs 3]
                                 [--only DEVICE ...] [--mc RUN]
    python3 -m beryl.mismatch.sensitivity table RECORD.json [RECORD.json ...] [--mc RUN] [--top 10]

The decks are the benches' own (their functions build them and read their figures: benches/detector.py's
balance, benches/clock.py's quadrature), under the corner's header with the kit's _mismatch sections and every
instance's draw written as `alter` lines (beryl.mismatch.draws), each run in a folder of its own:

- the base: every draw at the nominal circuit's value (base_values): MOS w and l as the deck's listing under
  the nominal sections gives them, delvto 0, factuo 1; npn13G2 area 1; resistors' nsmm_rsh, nsmm_w and nsmm_l
  0; cap_cmim scale 1. (The resistors' 0 is not beryl.mismatch.draws.NOMINAL's 1, which is the kit's value with an
  instance's draw switched off, mm_ok = 0: under the _mismatch sections that is one sigma of rsh, w and l off
  the nominal sections' resistor. An rppd of 1 u x 5 u across 1 V at tt: 0.738202 mA under the nominal
  sections and at nsmm 0 under the _mismatch ones, 0.735218 mA at nsmm 1; a scratch deck, 2026-12-22. The
  kit draws nsmm as gauss(1, 1), so its resistors' mismatch also carries that one-sigma mean; a figure taken
  about the samples' mean does not see it.) The base's figures are compared with the bench's own nominal
  netlist's (the header's nominal sections, no alter lines): they must agree within the bench's tolerance.
- one move a run: one instance's draw moved by one sigma, every other at the base (moves):
    npn13G2   area + 0.1 (sg13g2_hbt_mod_mismatch.lib: qarea = agauss(1, 0.1), one draw an instance whatever
              its Nx or m)
    MOS       delvto + A / sqrt(m W L), W and L in um (the nominal listing's w, l and mult; A the kit's
              sg13g2_{lv,hv}_{n,p}mos_delvto_mm, read from sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib)
    resistor  nsmm_rsh + 1 (one sigma of its sheet resistance). Its w and l draws (nsmm_w, nsmm_l) move the
              same resistance: an operating point of the base deck, and one each with every resistor's
              nsmm_rsh, nsmm_w or nsmm_l at 1, give each resistor's r_dc change for each draw, and the
              resistor's contribution is its rsh move's effect times r_factor = sqrt(dr_rsh^2 + dr_w^2 +
              dr_l^2) / dr_rsh (1.27 for a 1 u x 2.5 u rppd: rsh 0.86 %, w 0.56 %, l 0.36 % at tt)
    cap_cmim  scale + 0.01 / sqrt(W L), W and L in um (capacitors_mod_mismatch.lib: cap_carea_mm = agauss(1,
              0.01), scale = 1 + (cap_carea_mm - 1) / sqrt(W L))
  Left out: the MOS factuo, w and l draws (factuo's sigma is 0.005 / sqrt(m W L) for an lv nmos against delvto's
  3.9 mV / sqrt(m W L): a current source at gm / Id = 8 / V moves 3 % of delvto's current variance with it).
- an instance's contribution to a figure is its move's figure less the base's (times r_factor for a
  resistor): the change at one sigma, linear, one-sided. Their root-sum-square is the linear estimate of
  the figure's sigma over seeds; --mc reads a signoff sim run's samples of the same bench (each sample's
  command.log, `NAME = value`) and gives their sample sigma (n - 1, as signoff's 3sigma statistic) beside it.

Every move's run that fails (no operating point, no lock point between the bench's phases) is recorded as
failed and the command exits 1 with the record written; so does a base that disagrees with the nominal
netlist, an instance of --only that the deck's listing does not hold, and a listing that can't be read.
The record (DIR/sensitivity.json) names the cells (schematic, or which cells signoff extracted) and each
run's folder. Benches share no results: each run simulates its own deck.
"""

import argparse
import copy
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import draws, matching
from .. import kit
from ..charac import detector
from ..kit import BenchError

ROOT = Path(__file__).resolve().parents[2]

HBT_SIGMA = 0.1                    # sg13g2_hbt_mod_mismatch.lib: qarea = agauss(1, 0.1, 1)
CAP_AREA_SIGMA = 0.01              # capacitors_mod_mismatch.lib: cap_carea_mm = agauss(1, 0.01, 1)
RES_STEP = 1.0                     # nsmm_rsh: one sigma
MOS_FILES = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}
AGREE = 0.2                        # the RSS against the samples' sigma: within 20 %

_DELVTO = re.compile(r"(?im)^\s*\.param\s+sg13g2_(lv|hv)_(n|p)mos_delvto_mm\s*=\s*([-+0-9.eE]+)\s*$")
_MOS = re.compile(r"^n\..*\.nsg13_(lv|hv)_(n|p)mos$")


class SensitivityError(BenchError):
    """A sensitivity that can't be measured: a listing, a deck or a record that can't be read."""


def _nice(device):
    """The instance path of an expanded-netlist device name: 'q.x1.xl1.xqt1.qnpn13g2' -> 'x1.xl1.xqt1'."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


# ---------------------------------------------------------------------------------------------------------
# the kit's sigmas and each instance's move


def delvto_coefficients(folder=None):
    """{(lv|hv, n|p): A in V um} from the kit's MOS mismatch files (sg13g2_lv_nmos_delvto_mm and the others);
    a file or a coefficient that is missing raises SensitivityError."""
    folder = Path(folder) if folder else kit.models_dir()
    out = {}
    for flavour, name in MOS_FILES.items():
        path = folder / name
        try:
            text = path.read_text()
        except OSError as error:
            raise SensitivityError(f"the kit's MOS mismatch file can't be read: {error}") from None
        for m in _DELVTO.finditer(text):
            if m[1].lower() == flavour:
                out[(flavour, m[2].lower())] = float(m[3])
    missing = [k for k in (("lv", "n"), ("lv", "p"), ("hv", "n"), ("hv", "p")) if k not in out]
    if missing:
        raise SensitivityError(f"no delvto coefficient for {', '.join(f'sg13g2_{f}_{t}mos' for f, t in missing)} "
                               f"in {folder}")
    return out


def read_geometry(listing_text):
    """{device: {'w', 'l', 'mult'}} of the kit's MOS and {device: {'w', 'l'}} of cap_cmim in a nominal listing
    (`listing e` under the nominal sections): the sizes the sigmas need. A MOS line without one of them, or
    with one that is not a number, raises SensitivityError."""
    out = {}
    for line in listing_text.splitlines():
        m = draws._LINE.match(line)
        if not m:
            continue
        device = m[1].lower()
        kind = draws.kind(device)
        if kind not in ("mos", "cap"):
            continue
        found = {}
        for key, value in draws._PARAM.findall(m[2]):
            found.setdefault(key.lower(), value)
        if kind == "cap" and ("w" not in found or "l" not in found):
            continue                                   # a plain capacitor, not a cap_cmim
        need = ("w", "l", "mult") if kind == "mos" else ("w", "l")
        row = {}
        for p in need:
            if p not in found or not draws._NUMBER.match(found[p]):
                raise SensitivityError(f"the nominal listing gives {device} no number for {p}: its sigma is unknown")
            row[p] = float(found[p])
        out[device] = row
    return out


def base_values(drawn, nominal_listing):
    """Every drawn parameter of drawn ({device: {param: value}}, beryl.mismatch.draws.read_listing) at the nominal
    circuit's value: w and l as the nominal listing ({device: {param: value}}) gives them, delvto 0, factuo 1,
    area 1, nsmm_rsh, nsmm_w, nsmm_l 0 (the r3_cmc model's nominal), scale 1. A device or size missing from
    the nominal listing raises SensitivityError."""
    fixed = {"delvto": 0.0, "factuo": 1.0, "area": 1.0, "nsmm_rsh": 0.0, "nsmm_w": 0.0, "nsmm_l": 0.0,
             "scale": 1.0}
    out = {}
    for device, values in drawn.items():
        row = {}
        for p in values:
            if p in ("w", "l"):
                if p not in nominal_listing.get(device, {}):
                    raise SensitivityError(f"{device} has no nominal {p} in the nominal listing")
                row[p] = nominal_listing[device][p]
            elif p in fixed:
                row[p] = fixed[p]
            else:
                raise SensitivityError(f"{device}: no nominal value for its draw {p}")
        out[device] = row
    return out


def moves(base, geometry, coefficients):
    """[(device, param, step)] for every instance of base: its one-sigma move (the module's note). A MOS or a
    cap_cmim missing from geometry raises SensitivityError."""
    out = []
    for device in sorted(base):
        kind = draws.kind(device)
        if kind == "hbt":
            out.append((device, "area", HBT_SIGMA))
        elif kind == "res":
            out.append((device, "nsmm_rsh", RES_STEP))
        elif kind == "mos":
            g = geometry.get(device)
            m = _MOS.match(device)
            if g is None or m is None:
                raise SensitivityError(f"{device}: no size in the nominal listing, so no delvto sigma")
            area = g["mult"] * g["w"] * g["l"] * 1e12
            if not area > 0:
                raise SensitivityError(f"{device}: m W L = {area:g} um2")
            out.append((device, "delvto", coefficients[(m[1], m[2])] / math.sqrt(area)))
        elif kind == "cap":
            g = geometry.get(device)
            if g is None:
                raise SensitivityError(f"{device}: no size in the nominal listing, so no scale sigma")
            # the listing's w and l of cmim_core are in um already (l=l/sf, sf = 1e-6)
            out.append((device, "scale", CAP_AREA_SIGMA / math.sqrt(g["w"] * g["l"])))
        else:
            raise SensitivityError(f"{device}: not a kind the kit draws")
    return out


def moved(base, device, param, step):
    """base with device's param moved by step (a copy); a device or param not in base raises."""
    if device not in base or param not in base[device]:
        raise SensitivityError(f"{device} {param} is not in the deck's draws")
    out = {d: dict(v) for d, v in base.items()}
    out[device][param] = base[device][param] + step
    return out


def select(move_list, only):
    """The moves of the instances named in only (instance paths, 'x1.xl1.xqt1', or device names); all when
    only is empty. A name that matches no instance raises SensitivityError."""
    if not only:
        return list(move_list)
    wanted = {o.lower() for o in only}
    out = [mv for mv in move_list if mv[0] in wanted or _nice(mv[0]) in wanted]
    found = {mv[0] for mv in out} | {_nice(mv[0]) for mv in out}
    missing = sorted(w for w in wanted if w not in found)
    if missing:
        raise SensitivityError(f"no instance {', '.join(missing)} in the deck's listing")
    return out


# ---------------------------------------------------------------------------------------------------------
# resistors: one sigma of rsh against one sigma of the whole resistance (rsh, w, l)

_RDC = re.compile(r"^@(\S+)\[r_dc\]\s*=\s*(\S+)\s*$", re.I)
_STAGE = re.compile(r"^stage (\w+)\s*$")
RES_DRAWS = ("nsmm_rsh", "nsmm_w", "nsmm_l")


def factor_block(base, resistors):
    """The .control lines of the resistors' operating points: the base, then each of RES_DRAWS at +1 on every
    resistor at once (a resistor's r_dc depends on its own draws), each stage's r_dc printed."""
    lines = draws.alter_lines(base)
    for stage in ("base",) + RES_DRAWS:
        if stage != "base":
            lines += [f"alter @{r}[{p}]={1.0 if p == stage else 0.0!r}" for r in resistors for p in RES_DRAWS]
        lines += ["op", f"echo \"stage {stage}\""] + [f"print @{r}[r_dc]" for r in resistors]
    return lines


def read_factors(log, resistors):
    """{resistor: (r_factor, dr_rsh / r, dr_w / r, dr_l / r)} from the log of factor_block's deck; a resistor
    without its four r_dc values, or whose rsh draw does not move it, raises SensitivityError."""
    stage, got = None, {}
    for line in log.splitlines():
        s = _STAGE.match(line.strip())
        if s:
            stage = s[1]
            continue
        m = _RDC.match(line.strip())
        if m and stage:
            got.setdefault(m[1].lower(), {})[stage] = float(m[2])
    out = {}
    for r in resistors:
        v = got.get(r, {})
        if any(s not in v for s in ("base",) + RES_DRAWS):
            raise SensitivityError(f"the resistors' operating points give {r} no r_dc for "
                                   f"{', '.join(s for s in ('base',) + RES_DRAWS if s not in v)}")
        d = [v[s] - v["base"] for s in RES_DRAWS]
        if not d[0] > 0:
            raise SensitivityError(f"{r}: its nsmm_rsh draw does not raise its resistance ({d[0]:g} ohm)")
        out[r] = (math.sqrt(sum(x * x for x in d)) / d[0],) + tuple(x / v["base"] for x in d)
    return out


def op_deck(deck, lines):
    """deck with its .control block's commands replaced by lines."""
    m = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck)
    if not m:
        raise SensitivityError("the deck has no .control block")
    return deck[:m.start()] + ".control\n" + "\n".join(lines) + "\n.endc" + deck[m.end():]


# ---------------------------------------------------------------------------------------------------------
# the benches


def _bench_module(name):
    spec = importlib.util.spec_from_file_location(f"beryl_bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class _Captured(Exception):
    pass


def captured(fn, ctx):
    """The text of the first deck that fn(ctx) runs (nothing is simulated)."""
    c = copy.copy(ctx)
    got = []

    def run(name, deck, minutes=30):
        got.append(deck)
        raise _Captured
    c.run = run
    try:
        fn(c)
    except _Captured:
        return got[0]
    raise SensitivityError("the bench ran no deck")


class Detector:
    """benches/detector.py: the lock point (UI) of hogge_pd with its pump, as the bench reads it."""
    name = "detector"
    figures = ("lock_ui",)
    tolerance = {"lock_ui": 1e-4}        # the base against the nominal netlist (UI)

    def __init__(self):
        self.bench = _bench_module("detector")

    def deck(self, ctx, nodesets=()):
        mode = self.bench.MODE
        return detector.detector_deck(ctx, mode, detector.PD_CODE[mode], matching.LOCK_PHASES, "detector", nodesets,
                                    matching.lock_bits())

    def op_deck(self, ctx):
        mode = self.bench.MODE
        return self.deck(ctx, detector.detector_nodesets(ctx, mode, detector.PD_CODE[mode], matching.lock_bits()))

    def measure(self, ctx):
        lock = self.bench.balance(ctx, "detector")[0]
        return {"lock_ui": lock}


class Clock:
    """benches/clock.py: cki's duty-cycle error (UI, 2 x the high time less half the period) and the I-to-Q
    error (deg) at clkbuf's outputs, as the bench reads them."""
    name = "clock"
    figures = ("duty_skew_ui", "quadrature_deg")
    tolerance = {"duty_skew_ui": 1e-4, "quadrature_deg": 0.01}

    def __init__(self):
        self.bench = _bench_module("clock")

    def deck(self, ctx):
        return captured(lambda c: self.bench.quadrature(c, "clock"), ctx)

    def op_deck(self, ctx):
        return self.deck(ctx)

    def measure(self, ctx):
        err, skew, _, _ = self.bench.quadrature(ctx, "clock")
        return {"duty_skew_ui": 2.0 * skew, "quadrature_deg": err}


BENCHES = {"detector": Detector, "clock": Clock}


# ---------------------------------------------------------------------------------------------------------
# running


def top_instances(deck):
    """The names (lower case) of the instances a deck's own text places at its top level (outside any
    .subckt of its own)."""
    names, depth = set(), 0
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0 and head[0] == "x":
            names.add(head)
    return names


def restrict(values, deck):
    """values of the devices that deck holds: those under one of its top-level instances (the bench's decks
    that find a part's operating point alone, such as the detector's without its pump, hold some only)."""
    tops = top_instances(deck)
    return {d: v for d, v in values.items() if d.split(".")[1] in tops}


def in_folder(ctx, folder, values=None):
    """A copy of ctx that runs in folder (made), every deck given the alter lines of values for the devices
    it holds (restrict); with values None, every deck as written."""
    c = copy.copy(ctx)
    c.dir = Path(folder)
    c.dir.mkdir(parents=True, exist_ok=True)
    if values is not None:
        plain = c.run

        def run(name, deck, minutes=30):
            held = restrict(values, deck)
            if not held:
                raise SensitivityError(f"{name}: the deck holds none of the instances whose draws are written")
            return plain(name, draws.with_alters(deck, held), minutes)
        c.run = run
    return c


def _drop_raw(folder):
    for p in Path(folder).glob("*.raw"):
        p.unlink()


def measure_all(measure, base, move_list, jobs=3, log=print):
    """The base's figures and each move's: measure(tag, values) -> {figure: value}, run jobs at a time.
    Returns (base figures, [(device, param, step, figures or None, error or None)]). The base failing raises."""
    if not (isinstance(jobs, int) and 1 <= jobs):
        raise SensitivityError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    base_figs = measure("base", base)
    done = [0]

    def one(k_mv):
        k, (device, param, step) = k_mv
        try:
            figs, error = measure(f"m{k:04d}", moved(base, device, param, step)), None
        except BenchError as e:
            figs, error = None, str(e)
        done[0] += 1
        log(f"[{done[0]}/{len(move_list)}] {_nice(device)} {param} {step:+.4g}: "
            + (", ".join(f"{n} {v:+.6g}" for n, v in figs.items()) if figs else f"failed: {error}"))
        return device, param, step, figs, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(one, enumerate(move_list)))
    return base_figs, rows


def contributions(base_figs, rows, factors, figures):
    """[{device, instance, kind, param, step, r_factor, contribution: {figure: change at one sigma}}] of the
    moves that ran, and the names of those that failed; a move of minus one sigma (a negative step) gives
    its change negated, so that a linear figure's contributions are the same either way. A figure a move's
    run did not give raises."""
    out, failed = [], []
    for device, param, step, figs, error in rows:
        if figs is None:
            failed.append(f"{_nice(device)}: {error}")
            continue
        k = factors.get(device, (1.0,))[0] if draws.kind(device) == "res" else 1.0
        contrib = {}
        for f in figures:
            if f not in figs or f not in base_figs:
                raise SensitivityError(f"{_nice(device)}'s run gave no {f}")
            contrib[f] = (figs[f] - base_figs[f]) * k * (1.0 if step > 0 else -1.0)
        out.append(dict(device=device, instance=_nice(device), kind=draws.kind(device), param=param, step=step,
                        r_factor=k, contribution=contrib))
    return out, failed


def rss(rows, figure):
    return math.sqrt(sum(r["contribution"][figure] ** 2 for r in rows))


def ranked(rows, figure):
    """rows sorted by |contribution to figure|, largest first (ties by instance name)."""
    return sorted(rows, key=lambda r: (-abs(r["contribution"][figure]), r["instance"]))


def by_block(rows, figure, depth=None):
    """{block: RSS of its instances' contributions}, largest first; a block is the instance path less its last
    level (the subcircuit instance the device sits in), or with depth its first depth levels."""
    out = {}
    for r in rows:
        path = r["instance"].split(".")
        key = ".".join(path[:depth] if depth else path[:-1]) or path[0]
        out[key] = out.get(key, 0.0) + r["contribution"][figure] ** 2
    return dict(sorted(((k, math.sqrt(v)) for k, v in out.items()), key=lambda kv: -kv[1]))


_FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def predicted(record, drawn):
    """{figure: the linear prediction of a sample's change from the nominal circuit}: each instance's
    contribution (its change at one sigma) times its draw in sigmas: npn13G2 (area - 1) / 0.1, MOS delvto / its
    sigma, cap_cmim (scale - 1) / its sigma; a resistor's rsh effect (its contribution / r_factor) times
    nsmm_rsh + (dr_w / dr_rsh) nsmm_w + (dr_l / dr_rsh) nsmm_l (the kit draws each nsmm about 1, so the
    resistors carry a mean shift). drawn: the sample's draws (beryl.mismatch.draws.read_listing). An instance of the
    record that the sample does not hold raises SensitivityError."""
    out = {f: 0.0 for f in record["figures"]}
    for r in record["rows"]:
        d = drawn.get(r["device"])
        if d is None:
            raise SensitivityError(f"the sample's listing has no {r['instance']}: not the netlist of the record")
        step = abs(r["step"])
        kind = r["kind"]
        if kind == "hbt":
            z = (d["area"] - 1.0) / step
        elif kind == "mos":
            z = d["delvto"] / step
        elif kind == "cap":
            z = (d["scale"] - 1.0) / step
        elif kind == "res":
            k, rsh, w, l = record["resistor_factors"][r["instance"]]
            z = (d["nsmm_rsh"] + (w / rsh) * d["nsmm_w"] + (l / rsh) * d["nsmm_l"]) / k
        else:
            raise SensitivityError(f"{r['instance']}: no kind {kind!r}")
        for f in out:
            out[f] += r["contribution"][f] * z
    return out


DECKS = {"detector": "detector.sp", "clock": "clock.sp"}


def check(record, run, out, jobs=3, log=print, circuits=None):
    """Each sample of a signoff sim run (RUN/spec/BENCH/*_sample_N) against the record's linear prediction
    from that sample's own draws (a `listing e` of the sample's deck, run in out/): [(sample, {figure:
    (measured, predicted)})]. circuits: a folder whose NAME.spice takes the place of each `.include` of
    .../circuits/NAME.spice in the decks (the parents as the run had them, when circuits/ has changed since).
    A sample without its deck or its figures raises."""
    bench = record["bench"]
    values = mc_samples(run, bench, record["figures"])
    folders = sorted(Path(run, "spec", bench).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(kit.spiceinit_text())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), OPENBLAS_NUM_THREADS="1")

    def one(folder):
        try:
            deck = (folder / DECKS[bench]).read_text()
        except OSError as error:
            raise SensitivityError(f"{folder}: {error}") from None
        name = folder.name
        if circuits:
            deck = re.sub(r'(?m)^\.include\s+"[^"]*/circuits/(\w+\.spice)"',
                          lambda m: f'.include "{Path(circuits).resolve() / m[1]}"', deck)
        (out / f"{name}.sp").write_text(draws.listing_deck(deck, f"{name}.lst"))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out, env=env, capture_output=True, text=True)
        if done.returncode != 0 or not (out / f"{name}.lst").is_file():
            raise SensitivityError(f"the listing of {folder} failed: {kit.spice_errors(done.stdout + done.stderr)[:2]}")
        return predicted(record, draws.read_listing((out / f"{name}.lst").read_text()))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        preds = list(pool.map(one, folders))
    rows = []
    for k, (folder, pred) in enumerate(zip(folders, preds)):
        rows.append((folder.name, {f: (values[f][k], pred[f]) for f in record["figures"]}))
        log(f"{folder.name}: " + ", ".join(f"{f} {values[f][k]:+.5f} measured, {pred[f]:+.5f} predicted"
                                           for f in record["figures"]))
    return rows


def check_table(record, rows):
    """The text of check()'s rows: for each figure the samples' sigma measured and predicted (n - 1, the same
    samples), their correlation and the residual's sigma."""
    lines = [f"# {record['bench']}: each sample's figure against the linear prediction from its own draws"]
    for f in record["figures"]:
        m = [r[1][f][0] for r in rows]
        p = [r[1][f][1] for r in rows]
        _, sm, n = sample_sigma(m)
        _, sp, _ = sample_sigma(p)
        _, sr, _ = sample_sigma([a - b for a, b in zip(m, p)])
        mm, mp = sum(m) / n, sum(p) / n
        cov = sum((a - mm) * (b - mp) for a, b in zip(m, p)) / (n - 1)
        lines.append(f"{f}: {n} samples, sigma measured {sm:.6f}, predicted {sp:.6f} (ratio {sp / sm:.3f}), "
                     f"correlation {cov / (sm * sp):.3f}, residual sigma {sr:.6f}")
    return "\n".join(lines) + "\n"


def mc_samples(run, bench, figures):
    """{figure: [value of each sample]} from a signoff sim run folder's samples of bench (RUN/spec/BENCH/
    CORNER_sample_N/command.log, `NAME = value`). No sample, or a sample without a figure, raises."""
    folders = sorted(Path(run, "spec", bench).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise SensitivityError(f"{run}: no sample of {bench} (spec/{bench}/*_sample_N)")
    out = {f: [] for f in figures}
    for folder in folders:
        try:
            text = (folder / "command.log").read_text()
        except OSError as error:
            raise SensitivityError(f"{folder}: {error}") from None
        got = {}
        for line in text.splitlines():
            m = _FIG.match(line)
            if m:
                got[m[1].lower()] = float(m[2])
        for f in figures:
            if f not in got:
                raise SensitivityError(f"{folder}: the sample printed no {f} (a failed sample)")
            out[f].append(got[f])
    return out


def sigma_interval(sigma, n, z=1.959964):
    """The 95 % interval of a normal population's sigma from a sample sigma of n values (chi-square with
    n - 1 degrees of freedom, its quantiles by Wilson and Hilferty's cube-root normal approximation)."""
    k = n - 1
    if k < 2:
        raise SensitivityError("an interval of sigma needs three samples or more")

    def quantile(zp):
        return k * (1 - 2 / (9 * k) + zp * math.sqrt(2 / (9 * k))) ** 3
    return sigma * math.sqrt(k / quantile(z)), sigma * math.sqrt(k / quantile(-z))


def mc_source(run, bench):
    """What the run's first sample simulated, as its bench printed it ('transistors (...)'), or '?'."""
    folders = sorted(Path(run, "spec", bench).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    for folder in folders[:1]:
        try:
            m = re.search(r"transistors \([^)]*\)", (folder / "command.log").read_text())
        except OSError:
            return "?"
        return m[0] if m else "?"
    return "?"


def sample_sigma(values):
    """(mean, sigma with n - 1, n); fewer than two values raise."""
    n = len(values)
    if n < 2:
        raise SensitivityError("a sigma needs two samples or more")
    mean = sum(values) / n
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)), n


def table(record, top=10, mc=None, mc_what=None):
    """The record's text: for each figure the top instances by |contribution|, their share of the RSS's
    variance, the blocks' RSS, the RSS and (mc: {figure: values}) the samples' sigma beside it (mc_what: the
    samples' run and cells, for the line)."""
    rows = record["rows"]
    lines = [f"# {record['bench']} at {record['corner']}: {record['source']}"
             + ("; each draw moved by MINUS one sigma, the changes negated" if record.get("sign", 1) == -1 else ""),
             f"# cells {record['cells']}; run folders under {record['out']}; {len(rows)} instances moved, "
             f"{len(record['failed'])} failed",
             f"# base (every draw nominal, under the _mismatch sections): "
             + ", ".join(f"{k} {v:+.6g}" for k, v in record["base"].items())
             + "; the nominal netlist's: " + ", ".join(f"{k} {v:+.6g}" for k, v in record["nominal"].items())]
    for f in record["failed"]:
        lines.append(f"# FAILED {f}")
    for fig in record["figures"]:
        total = rss(rows, fig)
        lines += ["", f"## {fig}: one sigma of each instance's draw, ranked by |contribution|",
                  f"{'rank':>4}  {'instance':<34} {'kind':<4} {'draw':<9} {'sigma':>10}  {'contribution':>13}  "
                  f"{'share':>6}  {'cumulative':>10}"]
        acc = 0.0
        for k, r in enumerate(ranked(rows, fig)[:top], 1):
            c = r["contribution"][fig]
            acc += c * c
            sig = f"{r['step']:.4g}" + (f" x{r['r_factor']:.2f}" if r["kind"] == "res" else "")
            lines.append(f"{k:>4}  {r['instance']:<34} {r['kind']:<4} {r['param']:<9} {sig:>10}  {c:>+13.6f}  "
                         f"{100 * c * c / total ** 2 if total else 0:>5.1f}%  {100 * acc / total ** 2 if total else 0:>9.1f}%")
        lines.append(f"RSS of all {len(rows)}: {total:.6f} (3 x RSS {3 * total:.6f})")
        blocks = by_block(rows, fig)
        lines.append("by block (RSS of its instances, the subcircuit each sits in): "
                     + ", ".join(f"{k} {v:.5f}" for k, v in list(blocks.items())[:10]))
        if mc and fig in mc:
            mean, sigma, n = sample_sigma(mc[fig])
            ratio = total / sigma if sigma else float("inf")
            verdict = "agree" if abs(ratio - 1) <= AGREE else "DO NOT agree"
            lo, hi = sigma_interval(sigma, n)
            inside = "inside" if lo <= total <= hi else "OUTSIDE"
            lines.append(f"the {n} seeds{f' ({mc_what})' if mc_what else ''}: sigma {sigma:.6f} (n - 1), "
                         f"mean {mean:+.6f}, 3 sigma {3 * sigma:.6f}; "
                         f"RSS / sigma = {ratio:.3f}: they {verdict} within {100 * AGREE:.0f} %; the RSS is {inside} "
                         f"the 95 % interval of the sigma that {n} samples give, {lo:.6f} .. {hi:.6f}")
    return "\n".join(lines) + "\n"


def make_context(bench, corner, cells, out):
    """kit.Context in signoff mode in out: the corner's header with the kit's _mismatch sections (seed 1; every
    draw is written over by alter lines), cells as $SIGNOFF_NETLIST (signoff's cells netlist of a run folder,
    or the leaf cells of circuits/ when None, written to out/cells.spice), out/.spiceinit."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(kit.header_text(corner, seed=1))
    if cells is None:
        cells = out / "cells.spice"
        cells.write_text("* the leaf blocks of circuits/\n" + "".join(f.read_text() + "\n" for f in kit.leaf_files()))
    elif not Path(cells).is_file():
        raise SensitivityError(f"no cells netlist {cells}")
    (out / ".spiceinit").write_text(kit.spiceinit_text())
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(Path(cells).resolve()), SIGNOFF_DIR=str(out),
                      SIGNOFF_CORNER=corner, SIGNOFF_SEED="1", SPICE_USERINIT_DIR=str(out), PDK="ihp-sg13g2",
                      OPENBLAS_NUM_THREADS="1")
    return kit.Context(f"sensitivity_{bench}")


def run(bench, corner, cells, out, jobs=3, only=(), log=print, sign=1):
    """The whole measurement (the module's note) for bench (a name of BENCHES, or an object with their name,
    figures, tolerance, deck, op_deck and measure); returns the record (also written to out/sensitivity.json).
    sign -1 moves each draw by minus one sigma (a check of linearity: the contributions are then the change
    at -1 sigma, negated)."""
    if sign not in (1, -1):
        raise SensitivityError(f"sign must be 1 or -1, not {sign!r}")
    start = time.monotonic()
    out = Path(out).resolve()
    bench = BENCHES[bench]() if isinstance(bench, str) else bench
    bench_name = bench.name
    ctx = make_context(bench_name, corner, cells, out)
    deck = bench.deck(ctx)
    drawn, _ = draws.capture(ctx, deck, "draws")
    nominal_text = (ctx.dir / "draws_nominal.lst").read_text()
    base = base_values(drawn, draws.read_listing(nominal_text, drawn=False))
    move_list = [(d, p, sign * step) for d, p, step in
                 select(moves(base, read_geometry(nominal_text), delvto_coefficients()), only)]
    log(f"{bench_name}: {len(base)} instances in the deck, {len(move_list)} to move; {ctx.source()}")
    resistors = sorted(d for d in base if draws.kind(d) == "res")
    factors = {}
    if resistors:
        fctx = in_folder(ctx, out / "factors")
        text = fctx.run("factors", op_deck(bench.op_deck(in_folder(ctx, out / "factors", base)),
                                           factor_block(base, resistors)), minutes=10)
        factors = read_factors(text, resistors)
    nominal_figs = bench.measure(in_folder(ctx.nominal_twin(), out / "nominal"))
    _drop_raw(out / "nominal")

    def measure(tag, values):
        c = in_folder(ctx, out / tag, values)
        try:
            return bench.measure(c)
        finally:
            _drop_raw(c.dir)

    base_figs, rows = measure_all(measure, base, move_list, jobs, log)
    table_rows, failed = contributions(base_figs, rows, factors, bench.figures)
    for f in bench.figures:
        if abs(base_figs[f] - nominal_figs[f]) > bench.tolerance[f]:
            failed.append(f"the base's {f} {base_figs[f]:+.6g} is not the nominal netlist's {nominal_figs[f]:+.6g}")
    record = dict(bench=bench_name, corner=corner, sign=sign, source=ctx.source(), cells=str(ctx.given), out=str(out),
                  figures=list(bench.figures), base=base_figs, nominal=nominal_figs, rows=table_rows, failed=failed,
                  resistor_factors={_nice(r): v for r, v in factors.items()}, instances=len(base),
                  seconds=round(time.monotonic() - start, 1))
    (out / "sensitivity.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def main(argv=None):
    ap = argparse.ArgumentParser(description="each instance's mismatch draw by one sigma, and its figures")
    sub = ap.add_subparsers(dest="verb", required=True)
    r = sub.add_parser("run", help="move each instance of a bench's deck by one sigma")
    r.add_argument("bench", choices=sorted(BENCHES))
    r.add_argument("--corner", default="tt")
    r.add_argument("--cells", type=Path, help="signoff's cells netlist of a run folder (default: circuits/' leaf cells)")
    r.add_argument("--out", type=Path, required=True)
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--only", nargs="*", default=(), help="these instances only")
    r.add_argument("--sign", type=int, default=1, choices=(1, -1), help="-1: each draw by minus one sigma")
    r.add_argument("--mc", type=Path, help="a signoff sim run folder of the bench's samples, for their sigma")
    r.add_argument("--top", type=int, default=10)
    c = sub.add_parser("check", help="each sample of a signoff sim run against the record's linear prediction")
    c.add_argument("record", type=Path)
    c.add_argument("--mc", type=Path, required=True, help="a signoff sim run folder of the bench's samples")
    c.add_argument("--out", type=Path, required=True, help="where the samples' listings are run")
    c.add_argument("--jobs", type=int, default=3)
    c.add_argument("--circuits", type=Path, help="the parents' folder the samples ran with (default: as the decks say)")
    t = sub.add_parser("table", help="the tables of records written by run")
    t.add_argument("records", nargs="+", type=Path)
    t.add_argument("--mc", type=Path, action="append", default=[], help="run folders of the benches' samples")
    t.add_argument("--top", type=int, default=10)
    args = ap.parse_args(argv)
    try:
        if args.verb == "run":
            kit.yield_to_the_lane()
            record = run(args.bench, args.corner, args.cells, args.out, args.jobs, args.only, sign=args.sign)
            mc = mc_samples(args.mc, args.bench, record["figures"]) if args.mc else None
            what = f"{args.mc}, {mc_source(args.mc, args.bench)}" if args.mc else None
            print(table(record, args.top, mc, what), end="")
            return 1 if record["failed"] else 0
        if args.verb == "check":
            record = json.loads(args.record.read_text())
            rows = check(record, args.mc, args.out, args.jobs, circuits=args.circuits)
            text = check_table(record, rows)
            (args.out / "check.txt").write_text(text)
            print(text, end="")
            return 0
        status = 0
        for path in args.records:
            record = json.loads(path.read_text())
            mc = what = None
            for folder in args.mc:
                if Path(folder, "spec", record["bench"]).is_dir():
                    mc = mc_samples(folder, record["bench"], record["figures"])
                    what = f"{folder}, {mc_source(folder, record['bench'])}"
            print(table(record, args.top, mc, what))
            status |= bool(record["failed"])
        return status
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
