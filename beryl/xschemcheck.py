"""The xschem leaf cells against the hand-written SPICE: netlist each schematic, then compare.

`make netlist` runs xschem in batch on xschem/CELL.sch for every leaf cell of signoff/lane.toml
([library] cells) and writes build/xschem/CELL.spice, a .subckt with the symbol's port order.
`make xschem-check` (python3 -m beryl.xschemcheck) compares each of them with circuits/CELL.spice:

  - netgen's compare (netgen -batch lvs) with xschem/compare_setup.tcl, which reads the kit's
    setup and puts back ng, Nx and b and tight size tolerances. Both files are copied into a
    temporary folder behind a line `.param cap_cpara=1 res_rpara=1`, so that the estimated wire
    loads ({2f*cap_cpara}) resolve to numbers and netgen compares their values (it skips an
    unresolved expression);
  - the .subckt lines: every subcircuit of the hand-written file must be in the xschem netlist
    with the same ports in the same order (the parents instantiate by position; netgen matches
    pins by name) and the same parameters;
  - the xschem netlist holds no .include, .lib, .model or .param line (signoff supplies models).

Defaults: xschem writes every parameter that a symbol's format names, where a hand-written line
may leave one to its default: ng of a MOS (the kit's MOS subcircuits default to ng=1) and the
parameters of a subcircuit that its .subckt line gives defaults for (demux15_dff's wp and wn).
netgen has no defaults, so in the copies in the temporary folder each such instance line gets the
missing ones written out with their default values (with_defaults). Nothing else is changed.

A missing tool, file or report line is a failure, never a pass.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"
RCFILE = XSCHEM_DIR / "xschemrc"
SETUP = XSCHEM_DIR / "compare_setup.tcl"
BUILD = ROOT / "build" / "xschem"
CIRCUITS = ROOT / "circuits"
PARAM_LINE = ".param cap_cpara=1 res_rpara=1\n"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class CheckError(RuntimeError):
    """A compare that can't run: a missing tool or file, or a report it can't read."""


def leaf_cells():
    """The leaf cells, in signoff/lane.toml's order."""
    data = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    return list(data["library"]["cells"])


def _env():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    return env


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"{name} is not on PATH")
    return path


def netlist(cell, outdir=BUILD, schematic_dir=XSCHEM_DIR):
    """Netlist schematic_dir/CELL.sch with xschem in batch; return the netlist's path."""
    sch = Path(schematic_dir) / f"{cell}.sch"
    if not sch.is_file():
        raise CheckError(f"{sch} is missing")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{cell}.spice"
    if out.exists():
        out.unlink()
    cmd = [_tool("xschem"), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE),
           "-o", str(outdir.resolve()), "-N", out.name, str(sch.resolve())]
    run = subprocess.run(cmd, capture_output=True, text=True, env=_env(), timeout=120,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0 or not out.is_file():
        raise CheckError(f"xschem failed on {sch} (exit {run.returncode}): {run.stderr.strip()}")
    text = out.read_text()
    for line in (run.stdout + run.stderr).splitlines():
        if re.search(r"(?i)\b(error|not found|can not|cannot|unable)\b", line):
            raise CheckError(f"xschem on {sch}: {line.strip()}")
    if "IS MISSING" in text:
        raise CheckError(f"{out}: a symbol is missing")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", text):
        raise CheckError(f"{out} has no .subckt {cell}")
    return out


def _logical_lines(text):
    """SPICE lines with + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_headers(text):
    """{name: (ports, params)} for every .subckt line; params as a {key: value} dict."""
    found = {}
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() != ".subckt":
            continue
        ports = [w for w in words[2:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
        found[words[1]] = (ports, params)
    return found


def lint(text):
    """Lines of the xschem netlist that must not be there."""
    return [line for line in _logical_lines(text)
            if re.match(r"(?i)\.(include|inc|lib|model|param|end)\b", line)]


@dataclass
class Result:
    cell: str
    ok: bool = True
    problems: list = field(default_factory=list)
    report: str = ""

    def fail(self, msg):
        self.ok = False
        self.problems.append(msg)


def with_defaults(text):
    """The netlist with the defaults written out: ng=1 on a MOS instance line that gives no ng, and
    a subcircuit's default parameters (from its .subckt line in the same text) on an instance line
    of it that leaves them out."""
    defaults = {name: params for name, (_, params) in subckt_headers(text).items() if params}
    out = []
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0][:1] in "xX":
            given = {w.split("=", 1)[0].lower() for w in words if "=" in w}
            plain = [w for w in words if "=" not in w]
            model = plain[-1] if len(plain) > 1 else ""
            extra = []
            if model in MOS_MODELS and "ng" not in given:
                extra.append("ng=1")
            for key, value in defaults.get(model, {}).items():
                if key.lower() not in given:
                    extra.append(f"{key}={value}")
            if extra:
                raw = raw.rstrip() + " " + " ".join(extra)
        out.append(raw)
    return "\n".join(out) + "\n"


def _netgen(cell, a, b, workdir):
    out = workdir / "netgen.out"
    cmd = [_tool("netgen"), "-batch", "lvs", f"{a.name} {cell}", f"{b.name} {cell}",
           str(SETUP), out.name]
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir, env=_env(),
                         timeout=300, stdin=subprocess.DEVNULL)
    if not out.is_file():
        raise CheckError(f"netgen wrote no report for {cell} (exit {run.returncode}): "
                         f"{run.stderr.strip()[-400:]}")
    return out.read_text(), run.stdout + run.stderr


def compare(cell, xs_netlist, reference, workdir=None):
    """Compare the xschem netlist of CELL with the hand-written reference; return a Result."""
    xs_netlist, reference = Path(xs_netlist), Path(reference)
    for path in (xs_netlist, reference):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    res = Result(cell)
    xs_text, ref_text = xs_netlist.read_text(), reference.read_text()

    for line in lint(xs_text):
        res.fail(f"xschem netlist line not allowed: {line}")
    for line in xs_text.splitlines():
        if "IS MISSING" in line:
            res.fail(f"xschem netlist: {line.strip()}")

    xs_heads, ref_heads = subckt_headers(xs_text), subckt_headers(ref_text)
    if cell not in ref_heads:
        raise CheckError(f"{reference} has no .subckt {cell}")
    for name, (ports, params) in ref_heads.items():
        if name not in xs_heads:
            res.fail(f"subcircuit {name} missing from the xschem netlist")
            continue
        xs_ports, xs_params = xs_heads[name]
        if xs_ports != ports:
            res.fail(f"{name} ports {' '.join(xs_ports)} (xschem) against {' '.join(ports)}")
        if xs_params != params:
            res.fail(f"{name} parameters {xs_params} (xschem) against {params}")
    for name in xs_heads:
        if name not in ref_heads:
            res.fail(f"subcircuit {name} in the xschem netlist only")

    own = None
    if workdir is None:
        own = tempfile.TemporaryDirectory(prefix=f"xscheck-{cell}-")
        workdir = own.name
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        a, b = workdir / "xschem.spice", workdir / "reference.spice"
        a.write_text(PARAM_LINE + with_defaults(xs_text))
        b.write_text(PARAM_LINE + with_defaults(ref_text))
        report, log = _netgen(cell, a, b, workdir)
    finally:
        if own is not None:
            own.cleanup()
    res.report = report
    finals = re.findall(r"Final result:\s*(.*)", report)
    if not finals:
        raise CheckError(f"netgen's report for {cell} has no final result")
    if finals[-1].strip() != "Circuits match uniquely.":
        res.fail(f"netgen: {finals[-1].strip()}")
    for pattern in (r"Property errors were found", r"do not match", r"[Mm]ismatch",
                    r"unresolved expression", r"property type mismatch", r"altered to match"):
        for line in report.splitlines():
            if re.search(pattern, line):
                res.fail(f"netgen: {line.strip()}")
                break
    for line in log.splitlines():
        if re.search(r"(?i)error", line) and "Property errors" not in line:
            res.fail(f"netgen log: {line.strip()}")
            break
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cells to check (default: every leaf cell)")
    ap.add_argument("--ref", default=str(CIRCUITS),
                    help="folder of the hand-written references (default: circuits/)")
    ap.add_argument("--netlist", action="store_true", help="netlist the schematics first")
    ap.add_argument("-v", action="store_true", help="print netgen's report of a failed cell")
    args = ap.parse_args(argv)
    cells = args.cells or leaf_cells()
    failed = 0
    for cell in cells:
        try:
            path = netlist(cell) if args.netlist else BUILD / f"{cell}.spice"
            res = compare(cell, path, Path(args.ref) / f"{cell}.spice")
        except CheckError as exc:
            print(f"{cell:12s} ERROR {exc}")
            failed += 1
            continue
        if res.ok:
            print(f"{cell:12s} match")
        else:
            failed += 1
            print(f"{cell:12s} MISMATCH")
            for p in res.problems:
                print(f"    {p}")
            if args.v:
                print(res.report)
    print(f"{len(cells) - failed} of {len(cells)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
