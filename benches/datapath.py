#!/usr/bin/env python3
"""The drawn cells alone, each on its extraction: one block deck of benches/ at one corner. The data path's
cells (signoff/datapath.toml) and the loop's and the termination's (signoff/loop.toml).

    python3 benches/datapath.py ctle|latch|xor|clkbuf|cp|lpf|dac|sa [--corner tt]   (signoff sets the corner)

Each block's own deck (benches/ctle.sp, cml_latch.sp, cml_xor.sp, clkbuf.sp, cp.sp, lpf.sp, dac_steps.sp,
sa_comp.sp: stimulus, supplies and the
lane's load on the block as its header says) is run with signoff's model header and cells netlist in place
of the header.spice and cells.spice it includes outside signoff, and the levels above that it includes
(hogge_pd, div2) from circuits/. Under signoff every leaf cell the deck instantiates must be in the cells
netlist as Magic's extraction ('* NAME, extracted by Magic'): a cell that came as a schematic, or is not
there at all, is an error and no figure, so no schematic is ever simulated in place of a drawn cell. Outside
signoff (while designing) the cells are the schematics of circuits/ and the source line says so.

Prints the block's figure, as the datapath and loop limits' rows name it:
    ctle    gain_5g_db   the deck's ctle_gain_5g_db (differential small-signal gain at 5 GHz)
    latch   tcq_ps       the deck's latch_tcq_max_ps (clock to output, the largest over every transition,
                         rising and falling outputs both, so the worse edge)
    xor     delay_ps     the larger of the deck's xor_delay_a_ps and xor_delay_b_ps (the slower input)
    clkbuf  vppd_v       the smaller of the deck's cki_vppd and ckq_vppd (differential peak to peak)
    cp      updn_mismatch_pct   the deck's cp_updn_mismatch_pct (|0.60 UP - DN| over their mean, the worst
                         over the four current codes and vctl at vref - 100, vref, vref + 100 mV)
    lpf     pole_mhz     the deck's lpf_pole_loaded_mhz (the loop node's -3 dB pole with the pump and tune on it)
    dac     step_min_lsb benches/dac_steps.sp's dac_step_min_lsb (the smallest of the nine carries' steps,
                         which are every step's value: the deck's header; in the sample's end-point LSB,
                         its gain error divided out, its steps' spread kept)
    sa      offset_mv    the deck's sa_offset_mv (input offset: the mean of the up and down ramps' flips)
then every other figure of the deck as a '#' line (but those that probe a device by its schematic name, on
an extraction), and the source. Exits 1 with a message and no figure on
any failure: an ngspice error, a figure the deck did not print, a cell not extracted.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.kit import _VALUE, PARENTS, BenchError, Context, measured, yield_to_the_lane  # noqa: E402

# block -> (deck, the leaf cells it instantiates, the figures it reads, the figure printed from them)
BLOCKS = {
    "ctle": ("ctle.sp", ("ctle", "cml_latch"), ("ctle_gain_5g_db",),
             lambda v: ("gain_5g_db", v["ctle_gain_5g_db"])),
    "latch": ("cml_latch.sp", ("cml_latch", "cml_xor"), ("latch_tcq_max_ps",),
              lambda v: ("tcq_ps", v["latch_tcq_max_ps"])),
    "xor": ("cml_xor.sp", ("cml_xor", "cml_latch"), ("xor_delay_a_ps", "xor_delay_b_ps"),
            lambda v: ("delay_ps", max(v["xor_delay_a_ps"], v["xor_delay_b_ps"]))),
    "clkbuf": ("clkbuf.sp", ("clkbuf", "cml_latch", "cml_xor"), ("cki_vppd", "ckq_vppd"),
               lambda v: ("vppd_v", min(v["cki_vppd"], v["ckq_vppd"]))),
    "cp": ("cp.sp", ("cp", "lpf"), ("cp_updn_mismatch_pct",),
           lambda v: ("updn_mismatch_pct", v["cp_updn_mismatch_pct"])),
    "lpf": ("lpf.sp", ("lpf", "cp", "tune"), ("lpf_pole_loaded_mhz",),
            lambda v: ("pole_mhz", v["lpf_pole_loaded_mhz"])),
    "dac": ("dac_steps.sp", ("centre_dac",), ("dac_step_min_lsb",),
            lambda v: ("step_min_lsb", v["dac_step_min_lsb"])),
    "sa": ("sa_comp.sp", ("sa_comp",), ("sa_offset_mv",),
           lambda v: ("offset_mv", v["sa_offset_mv"])),
}

# Blocks whose decks take signoff's netlist as given, each drawn unit its own instance: their rows are
# mismatch rows, and the kit draws a MOS instance's width and length mismatch (dw, dl) once an instance
# whatever its m, so the merged netlist (beryl.kit.merge_parallel: a group of m parallel units as one
# instance) would give the DAC's 256-unit MSB one draw of a unit's 1.3 % (4 nm on 0.3 um), some 3 LSB
# of step error, where the drawn units' own draws average to a sixteenth of it
# (docs/failures/centre_dac-mismatch-merged-units.md). Without a seed the two netlists give the same
# figures.
AS_GIVEN = {"dac", "sa"}

# Figures of a deck that probe a device by its schematic name (@q.x1.xqtail...): on the extraction the m units
# of that device are cells of their own with other names, and the probe reads nothing; left out there.
SCHEMATIC_PROBES = {"latch_tail_ma"}

_INCLUDE = re.compile(r"^\s*\.include\s+\"?(header\.spice|cells\.spice|circuits/(\w+)\.spice)\"?\s*$", re.I | re.M)


def deck_text(ctx, text, as_given=False):
    """The deck with its own includes (header.spice, cells.spice, circuits/PARENT.spice) replaced by the
    context's: its header, its cells (as_given: signoff's netlist unmerged) and those parents, children
    first. A deck without both header.spice and cells.spice, or one that includes a circuits/ file that is
    not a parent, is an error."""
    found = [m for m in _INCLUDE.finditer(text)]
    names = {m[1].lower() for m in found}
    if not {"header.spice", "cells.spice"} <= names:
        raise BenchError("the deck must include header.spice and cells.spice")
    parents = {m[2] for m in found if m[2]}
    unknown = sorted(parents - set(PARENTS))
    if unknown:
        raise BenchError(f"the deck includes {', '.join(unknown)}, which is not a level above the leaf cells")
    body = _INCLUDE.sub("", text)
    title, _, rest = body.partition("\n")
    return f"{title}\n{ctx.includes(parents=tuple(p for p in PARENTS if p in parents), as_given=as_given)}{rest}"


def check_extracted(ctx, cells):
    """Under signoff, every cell of the deck must come extracted; outside signoff nothing is."""
    if not ctx.signoff:
        return
    drawn = set(ctx.extracted())
    missing = [c for c in cells if c not in drawn]
    if missing:
        raise BenchError(f"{', '.join(missing)} not extracted in {ctx.given}: a drawn cell must be simulated as "
                         "extracted (list it in the bench's cell, with its layout)")


def figures(log):
    """Every 'name = number' line of the log, name -> value (the first one of each name)."""
    found = {}
    for line in log.splitlines():
        m = _VALUE.match(line)
        if m:
            found.setdefault(m[1].lower(), float(m[2]))
    return found


def run(ctx, block):
    deck, cells, reads, figure = BLOCKS[block]
    path = ROOT / "benches" / deck
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no deck {path}: {error}") from None
    check_extracted(ctx, cells)
    log = ctx.run(block, deck_text(ctx, text, as_given=block in AS_GIVEN))
    name, value = figure(measured(log, reads))
    lines = [f"{name} = {value:.6g}"]
    drawn = bool(ctx.signoff and ctx.extracted())
    lines += [f"# {k} = {v:.6g}" for k, v in figures(log).items() if not (drawn and k in SCHEMATIC_PROBES)]
    lines.append(f"# {block} at {ctx.corner}: benches/{deck}; {ctx.source()}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="a drawn cell alone, on its extraction")
    ap.add_argument("block", choices=sorted(BLOCKS))
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    yield_to_the_lane()
    try:
        lines = run(Context(f"datapath_{args.block}", args.corner), args.block)
    except BenchError as error:
        print(f"datapath {args.block}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
