"""The specification's table by corner, from signoff's own record of a run (spec/values.csv), for the
README and the datasheet, so that both say what the run said.

    python3 -m beryl.views.tables --run "TEXT" --lane build/signoff/lane/spec/values.csv \\
        --vco build/signoff/vco/spec/values.csv [--datapath build/signoff/datapath/spec/values.csv]
        [--loop build/signoff/loop/spec/values.csv] [--lanes2 build/signoff/lanes2/spec/values.csv]
        [--write README.md docs/datasheet.md]
    python3 -m beryl.views.tables --against README.md --corner tt --lane build/signoff/lane-tt/spec/values.csv

Each [[spec]] row and [[goal]] of the locked limits (signoff/lane.limits.toml, signoff/vco.limits.toml,
signoff/datapath.limits.toml, signoff/loop.limits.toml, signoff/lanes2.limits.toml)
gets a line: its limit, its figure at tt, slow and fast (or each sample), whether it is met (bold),
where the figure comes from, and the bench that printed it. A goal's value is computed from the rows'
figures as the limits' formula says (max / min of the named rows). With --write, the table replaces
what stands between the lines '<!-- spec table: begin -->' and '<!-- spec table: end -->' in each file
(an error if a file lacks them); without, it is printed. A missing or garbled values file, a row whose
value does not parse, or a corner that the limits do not name is an error (exit 1). With --against (make
lane), a lane run's figures at one corner are printed against a document's table at that corner, written as
the table writes them; it exits 1 unless at least one was compared and every one is the same.
"""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BEGIN, END = "<!-- spec table: begin -->", "<!-- spec table: end -->"
CORNERS = ("tt", "slow", "fast")

# Where each bench's figures come from: T transistors (schematic, with junction areas and estimated wire
# loads), X the drawn cells as their extraction within it (DRAWN_LANE in the lane's and the two-lane slice's
# benches; all eleven, DRAWN_LANE and DRAWN_LOOP, in signoff/loop.toml's), M the link model on parameters from
# transistor block simulations at that corner, L the RTL under cocotb against the model. The datapath
# configuration's benches (ctle, latch, xor, clkbuf) and the loop configuration's (cp, lpf, dac, sa, ctle) hold
# drawn cells only; the loop's term bench the drawn term and sa_comp with the bias schematic around them.
DRAWN_LANE = "vco, tune, ctle, cml_latch, cml_xor, clkbuf, lpf, centre_dac"
DRAWN_LOOP = "cp, term, sa_comp"
SOURCE = {"lane": "T, X", "vco": "T, X", "model": "M (on T, X)", "term": "T", "pad": "T, X", "logic": "L",
          "flow": "flow", "idle": "T, X", "lane_half": "T, X", "detector": "T, X", "clock": "T, X",
          "ctle": "X", "latch": "X", "xor": "X", "clkbuf": "X", "lanes2": "T, X"}
SOURCE_LOOP = {"term": "X (bias: T)"}          # signoff/loop.toml's benches: X unless named here
SOURCE_ROW = {"model_eye_agreement": "M against T, X", "lanes2_training": "L"}


class TableError(Exception):
    pass


def read_values(path):
    """{row: [(where, value), ...]} from a spec/values.csv."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise TableError(f"{path}: no values file")
    out = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a spec values file (header {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line.get('row')!r} at {line.get('where')!r}: value "
                                 f"{line.get('value')!r} does not parse") from None
            where = line["where"] or ""
            if where.split(" ")[0].rstrip(",") not in CORNERS:
                raise TableError(f"{path}: row {line['row']!r}: corner {where!r} is not one of {CORNERS}")
            out.setdefault(line["row"], []).append((where, value))
    return out


def read_limits(path):
    with Path(path).open("rb") as f:
        return tomllib.load(f)


def met(value, spec):
    if "min" in spec and value < spec["min"]:
        return False
    if "max" in spec and value > spec["max"]:
        return False
    return True


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f"at least {lo:g}"
    if hi is not None:
        return f"at most {hi:g}"
    return "none"


def fmt(value):
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def goal_value(goal, values):
    """A goal 'max(rows) / min(rows)' over the named spec rows' figures."""
    m = re.fullmatch(r"\s*max\(([^)]*)\)\s*/\s*min\(([^)]*)\)\s*", goal.get("value", ""))
    if not m:
        raise TableError(f"goal {goal.get('figure')}: formula {goal.get('value')!r} is not max(..)/min(..)")
    names = [n.strip().strip("'\"").removeprefix("spec.") for n in m.group(1).split(",")]
    got = []
    for name in names:
        if name not in values:
            return None
        got += [v for _, v in values[name]]
    return max(got) / min(got)


def source(spec, bench, extracted, config=None):
    if config == "loop":
        return SOURCE_LOOP.get(bench, "X")
    text = SOURCE_ROW.get(spec["name"], SOURCE.get(bench, bench))
    return text if extracted else text.replace(", X", "")


def table(limits_and_values, extracted=True):
    """Markdown lines for [(limits dict, values dict, configuration name)]. extracted: whether the run
    simulated the drawn vco and tune as their extraction (X in the source column)."""
    lines = ["| Row | Limit | Unit | tt | slow | fast | Source | Bench |", "|---|---|---|---|---|---|---|---|"]
    for limits, values, _name in limits_and_values:
        for spec in limits.get("spec", []):
            bench = spec["figure"].split(".")[0]
            got = values.get(spec["name"], [])
            cells = {c: [] for c in CORNERS}
            stats = {}
            for where, value in got:
                corner = where.split(" ")[0].rstrip(",")
                m = re.search(r"3sigma of (\d+) samples", where)
                if m:
                    # signoff's record of a 3sigma row: the samples' mean less and plus three sigma
                    stats.setdefault(corner, [int(m[1])]).append(value)
                else:
                    cells[corner].append(value)
            row = []
            for c in CORNERS:
                vals = cells[c]
                if c in stats:
                    n, bounds = stats[c][0], stats[c][1:]
                    if len(bounds) != 2:
                        raise TableError(f"row {spec['name']!r} at {c}: a 3sigma record needs two bounds, not {len(bounds)}")
                    lo, hi = min(bounds), max(bounds)
                    text = f"3 sigma {fmt((hi - lo) / 2)} about {fmt((hi + lo) / 2)}: {fmt(lo)} to {fmt(hi)} ({n} samples)"
                    ok = met(lo, spec) and met(hi, spec) and ("min" in spec or "max" in spec)
                    row.append(f"**{text}**" if ok else text)
                    continue
                if not vals:
                    row.append("")
                    continue
                if spec.get("statistic") == "3sigma" and len(vals) > 1:
                    # as signoff judges it: the samples' mean plus and minus three (sample) sigmas
                    mean, s3 = statistics.fmean(vals), 3.0 * statistics.stdev(vals)
                    text = f"3 sigma {fmt(s3)} about {fmt(mean)}: {fmt(mean - s3)} to {fmt(mean + s3)} ({len(vals)} samples)"
                    ok = met(mean - s3, spec) and met(mean + s3, spec)
                else:
                    text = fmt(vals[0]) if len(vals) == 1 else f"{fmt(min(vals))} to {fmt(max(vals))} ({len(vals)} samples)"
                    ok = all(met(v, spec) for v in vals)
                ok = ok and ("min" in spec or "max" in spec)
                row.append(f"**{text}**" if ok else text)
            if not got:
                row = ["no sample gave a value" if spec.get("samples") else "not measured", "", ""]
            name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
            lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(row)
                         + f" | {source(spec, bench, extracted, _name)} | {bench} |")
        for goal in limits.get("goal", []):
            value = goal_value(goal, values)
            text = "not measured" if value is None else fmt(value)
            if value is not None and met(value, goal):
                text = f"**{text}**"
            lines.append(f"| {goal['figure']} (goal) | {limit_text(goal)} | | {text} | | | from the rows above | |")
    return lines


def write_between(path, block):
    path = Path(path)
    text = path.read_text()
    if BEGIN not in text or END not in text or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path}: no '{BEGIN}' ... '{END}' lines")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + BEGIN + "\n" + block + "\n" + END + tail)


def table_cells(lines, corner):
    """{row: its text at one corner} from the table's lines (as table() writes them), the stretch and goal
    marks taken off the names. A line of the table with other than the eight columns is an error."""
    col = 3 + CORNERS.index(corner)
    out = {}
    for line in lines:
        if not line.startswith("|") or line.startswith("| Row |") or line.startswith("|---"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"a table line with {len(cells)} columns, not 8: {line!r}")
        name = cells[0].removesuffix(" (stretch)").removesuffix(" (goal)")
        out[name] = (cells[col], cells[7])
    return out


def doc_table(path):
    """The lines between a document's spec table markers."""
    text = Path(path).read_text()
    if BEGIN not in text or END not in text or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path}: no '{BEGIN}' ... '{END}' lines")
    return text.split(BEGIN, 1)[1].split(END, 1)[0].splitlines()


def against(doc, values, corner, limits):
    """A run's figures at one corner against a document's table there: (report lines, every figure the
    same). Each row that the run gave a figure at the corner is written as table() writes it and compared
    with the document's text; the document's rows of the run's benches that the run has no figure for are
    listed as not in it. A figure of the run at a corner where the document's row is empty (signoff sim's
    --corner gives a tt-only row at slow too) is listed and compared with nothing. No row compared is a
    failure, as is a row of the run that the document lacks."""
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not one of {CORNERS}")
    mine = table_cells(table([(limits, values, "run")]), corner)
    theirs = table_cells(doc_table(doc), corner)
    ran = {row for row, got in values.items() if any(w.split(" ")[0].rstrip(",") == corner for w, _ in got)}
    benches = {mine[row][1] for row in ran if row in mine}
    lines = [f"| Row | this run: values.csv | this run, as the table writes it | {Path(doc).name} at {corner} | |",
             "|---|---|---|---|---|"]
    compared, differs = 0, False
    for row, (text, bench) in mine.items():
        if row in ran:
            raw = ", ".join(f"{v:g}" for w, v in values[row] if w.split(" ")[0].rstrip(",") == corner)
            doc_text = theirs.get(row, (None, None))[0]
            if doc_text is None:
                verdict, differs = "not in the document", True
            elif doc_text == "":
                verdict = f"the document has no figure at {corner}"
            elif doc_text == text:
                verdict, compared = "same", compared + 1
            else:
                verdict, differs = "DIFFERS", True
            lines.append(f"| {row} | {raw} | {text} | {doc_text if doc_text is not None else ''} | {verdict} |")
        elif bench in benches and row in theirs and theirs[row][0]:
            lines.append(f"| {row} | | | {theirs[row][0]} | not in this run |")
    if not compared:
        lines.append(f"| (none) | | | | nothing compared at {corner} |")
    return lines, compared > 0 and not differs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", help="the run that made the figures, as the table names it (needed unless --against)")
    ap.add_argument("--lane", required=True, help="spec/values.csv of signoff run signoff/lane.toml")
    ap.add_argument("--vco", help="spec/values.csv of signoff run signoff/vco.toml")
    ap.add_argument("--datapath", help="spec/values.csv of signoff run signoff/datapath.toml")
    ap.add_argument("--loop", help="spec/values.csv of signoff run signoff/loop.toml")
    ap.add_argument("--lanes2", help="spec/values.csv of signoff run signoff/lanes2.toml")
    ap.add_argument("--write", nargs="*", default=[])
    ap.add_argument("--schematic-vco", action="store_true",
                    help="the run simulated every block as a schematic (a run from before any was drawn)")
    ap.add_argument("--against", metavar="DOC",
                    help="print the --lane run's figures at --corner against DOC's table there, writing nothing; "
                         "exit 1 unless every figure is the same")
    ap.add_argument("--corner", default="tt", help="with --against: the corner compared")
    args = ap.parse_args(argv)
    if args.against:
        try:
            lines, same = against(args.against, read_values(args.lane), args.corner,
                                  read_limits(ROOT / "signoff/lane.limits.toml"))
        except (OSError, TableError, tomllib.TOMLDecodeError, KeyError) as error:
            print(f"tables: {error}", file=sys.stderr)
            return 1
        print(f"The figures of {args.lane} at {args.corner} against {args.against}'s table:")
        print("\n".join(lines))
        print("every figure the same" if same else f"tables: not every figure the same as {args.against}'s")
        return 0 if same else 1
    if not args.run:
        ap.error("--run is needed unless --against")
    try:
        parts = [(read_limits(ROOT / "signoff/lane.limits.toml"), read_values(args.lane), "lane")]
        if args.vco:
            parts.append((read_limits(ROOT / "signoff/vco.limits.toml"), read_values(args.vco), "vco"))
        if args.datapath:
            parts.append((read_limits(ROOT / "signoff/datapath.limits.toml"), read_values(args.datapath), "datapath"))
        if args.loop:
            parts.append((read_limits(ROOT / "signoff/loop.limits.toml"), read_values(args.loop), "loop"))
        if args.lanes2:
            parts.append((read_limits(ROOT / "signoff/lanes2.limits.toml"), read_values(args.lanes2), "lanes2"))
        block = "\n".join([f"Figures of {args.run}. Bold: met at every corner or sample shown. Source: T transistors "
                           "(schematic level, junction areas and estimated wire loads), X the drawn cells as their capacitance "
                           f"extraction ({DRAWN_LANE} in the lane's benches, and {DRAWN_LOOP} too in the loop's), M the link model on parameters from transistor block "
                           "simulations at that corner, L the RTL under cocotb against the model.", ""]
                          + table(parts, extracted=not args.schematic_vco))
        for path in args.write:
            write_between(path, block)
    except (OSError, TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    if not args.write:
        print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
