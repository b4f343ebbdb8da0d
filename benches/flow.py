#!/usr/bin/env python3
"""The flow bench: the logic (rtl/, top beryl_logic) through Yosys and the kit's stock OpenROAD flow for
ihp-sg13g2 to a routed block, then OpenSTA at the slow and the fast corner, one corner loaded at a time,
with the SDC's 5% derates (beryl/views/flow.py does the work; flow/ holds the design's config.mk, SDC, track,
routing and post-CTS scripts and the timing script).

    python3 benches/flow.py [--rtl DIR] [--png FILE] [--top beryl_logic2]
    (signoff runs it with no arguments; it works in $SIGNOFF_DIR, or build/flow by hand)

Prints setup_slack_ns and hold_slack_ns (the worst of slow and fast), route_violations (the detailed
router's, from its report), and for information cells, area_um2 and utilisation_pct (of the core) and
each corner's slacks and electrical violation counts; '#' lines give the times and where the reports
are. Exits 1 with a message and no figure on any failure: RTL that does not synthesise, a flow stage
that fails, a routing or timing report that is missing or unreadable.

--top beryl_logic2 takes the two-lane slice's logic (flow/beryl_logic2.sdc) through the same flow and
timing in place of the single lane's (`make flow-lanes2`; not a signoff row).

--rtl DIR takes the SystemVerilog from DIR in place of rtl/ (tests/test_flow.py gives it RTL that
fails to synthesise). --png FILE draws the routed block from 6_final.gds with KLayout's Python module
($PYTHON_EXE, benches/layout_plot.py).
"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.kit import MODEL_NICE, yield_to_the_lane  # noqa: E402
from beryl.views import flow  # noqa: E402

FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "cells", "area_um2", "utilisation_pct",
           "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "max_slew_violations_slow", "max_capacitance_violations_slow", "max_fanout_violations_slow",
           "max_slew_violations_fast", "max_capacitance_violations_fast", "max_fanout_violations_fast")


def folder():
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else ROOT / "build" / "flow"
    path.mkdir(parents=True, exist_ok=True)
    return path


def draw(gds, png):
    python = flow.flow_python()
    done = subprocess.run([str(python), str(ROOT / "benches" / "layout_plot.py"), str(gds), str(png)],
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise flow.FlowError(f"the layout plot failed: {(done.stderr or done.stdout).strip()[-400:]}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the logic through Yosys and the stock OpenROAD flow, timed at slow and fast")
    ap.add_argument("--rtl", type=Path, default=flow.RTL, help="the SystemVerilog folder (default rtl/)")
    ap.add_argument("--png", type=Path, help="draw the routed block into this PNG")
    ap.add_argument("--top", default=flow.DESIGN, choices=flow.TOPS,
                    help="the logic's top: beryl_logic (the single lane, default) or beryl_logic2 (the two-lane slice)")
    args = ap.parse_args(argv)
    # CPU priority (beryl.kit): the stock flow is one long chain, with the model and idle benches'
    yield_to_the_lane(MODEL_NICE)
    start = time.monotonic()
    notes = []
    out = folder()
    try:
        figures = flow.run_all(out, args.rtl, notes, args.top)
        if args.png:
            draw(figures["gds"], args.png)
            notes.append(f"layout drawn into {args.png}")
    except flow.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"# {line}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# whole bench {time.monotonic() - start:.0f} s of wall time, {used.ru_utime + used.ru_stime:.0f} s of CPU "
          f"in its child processes; top {args.top}; source: the RTL through Yosys and the stock OpenROAD flow (routed layout, "
          f"parasitics extracted from it)")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
