#!/usr/bin/env python3
"""The loop's own blocks against the stated loop: the pump, the loop node and tune simulated at tt, their
jitter transfer with the stated VCO and detector, judged against the stated set's own.

    python3 benches/loop_check.py [--corner tt] [--stated tests/cases/logic_tt.json]    (make loop-check)

The model bench measures the whole loop (the VCO's search and lock point, the detector's characteristic in
both modes, the VCO's noise) at every corner, most of an hour each; the jitter-transfer rows read it. A
slip in one of the loop's passive blocks (signoff/lane.toml's planted fault lpf_resistor_long: the loop
node's resistor drawn twice as long) moves the jitter transfer through R, C, the pump's currents or tune's
low-pass alone, which three short decks measure in seconds (beryl.charac.cp's, lpf's and tune's decks, the
same as the model bench's, on circuits/' schematics at the corner).

The stated set (default tests/cases/loop_tt.json: the parameter set of a model bench run at tt, copied by
`python3 benches/loop_check.py --state-from RUN/params.json`, whose note names the run) gives the VCO's
gains and centring code, the detector's gain and the tuning paths (vctl into the VCO's pins, the model
bench's AC, beryl.charac.tuning); its loop fields (pump currents, R, C_ripple and tune's tau) are
replaced by the ones just simulated, and beryl.model.evaluate.jtf gives the 10 Gb/s mode's
jitter-transfer bandwidth and peaking at the mode's pump code, against the stated set's own (the loop as
designed). The check passes when
- the bandwidth is within BW_TOL (15 %) of the stated set's, and
- the peaking is within PEAK_TOL_DB (0.5 dB) of the stated set's;
each block's figures and the two loops' are printed. A block whose deck fails, a figure that can't be
read, or a stated set that can't be read fails with 'loop check failed: ' and the reason, as does a
loop outside the tolerances (exit 1).
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beryl.charac import cp, lpf, tune  # noqa: E402
from beryl.kit import BenchError, Context  # noqa: E402
from beryl.model import params as P  # noqa: E402
from beryl.model.evaluate import jtf  # noqa: E402
from beryl.model.icp import icp_code  # noqa: E402

SAYS = "loop check failed"
STATED = ROOT / "tests" / "cases" / "loop_tt.json"
BW_TOL = 0.15          # relative: the corners' own spread of the stated loops is about 10 %
PEAK_TOL_DB = 0.5


def simulate(ctx):
    """{'icp_up', 'icp_dn', 'r', 'c_ripple', 'tau'} of the loop's blocks at ctx's corner. M stays the stated
    set's, the ratio of the VCO's two Kvco: tune's own current ratio (its deck's tune_m) is not the loop's M,
    the VCO's fine and coarse pins turning a microampere into different frequencies (the fine pin's family
    takes eight times tune's core current through its 1:8 mirror)."""
    up, dn, _ = cp.cp_from_log(ctx.run("loop_cp", cp.cp_deck(ctx), 10))
    r, c = lpf.lpf_from_log(ctx.run("loop_lpf", lpf.lpf_deck(ctx), 10))
    tau, _ = tune.tune_from_log(ctx.run("loop_tune", tune.tune_deck(ctx), 10))
    return dict(icp_up=up, icp_dn=dn, r=r, c_ripple=c, tau=tau)


def judge(stated, blocks):
    """(ok, lines): the 10 Gb/s jitter transfer of the stated set with its loop fields replaced by blocks',
    against the stated set's own. ValueError (ParamsError) on a set that can't be built."""
    code = icp_code(stated.vco.centre_code, False)
    _, bw0, peak0 = jtf(stated, "full", code)
    data = P.to_dict(stated)
    data["loop"].update(blocks)
    trial = P.from_dict(data)
    _, bw, peak = jtf(trial, "full", code)
    lp = stated.loop
    lines = [f"pump UP at code {code}: {blocks['icp_up'][code] * 1e6:.2f} uA (stated {lp.icp_up[code] * 1e6:.2f}); "
             f"DN {blocks['icp_dn'][code] * 1e6:.2f} uA (stated {lp.icp_dn[code] * 1e6:.2f})",
             f"loop node: R {blocks['r']:.1f} ohm (stated {lp.r:.1f}), C_ripple {blocks['c_ripple'] * 1e12:.4f} pF "
             f"(stated {lp.c_ripple * 1e12:.4f})",
             f"tune: tau {blocks['tau'] * 1e6:.4f} us (stated {lp.tau * 1e6:.4f}); M {lp.m:.3f} (stated, the VCO's)",
             f"10 Gb/s jitter transfer: bandwidth {bw / 1e6:.3f} MHz, peaking {peak:.3f} dB; the stated loop's "
             f"{bw0 / 1e6:.3f} MHz, {peak0:.3f} dB"]
    bad = []
    if not abs(bw / bw0 - 1) <= BW_TOL:
        bad.append(f"bandwidth {bw / 1e6:.3f} MHz is {100 * (bw / bw0 - 1):+.1f} % from the stated loop's "
                   f"{bw0 / 1e6:.3f} MHz (at most {100 * BW_TOL:.0f} %)")
    if not abs(peak - peak0) <= PEAK_TOL_DB:
        bad.append(f"peaking {peak:.3f} dB is {peak - peak0:+.3f} dB from the stated loop's {peak0:.3f} dB "
                   f"(at most {PEAK_TOL_DB} dB)")
    return not bad, lines + bad


def main(argv=None):
    ap = argparse.ArgumentParser(description="the loop's pump, node and tune against the stated loop")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stated", default=str(STATED), help="the stated parameter set (JSON, beryl.model.params)")
    ap.add_argument("--state-from", metavar="PARAMS_JSON",
                    help="write the stated set (--stated) from a model bench run's params.json, and stop")
    args = ap.parse_args(argv)
    if args.state_from:
        P.state_from(args.state_from, args.stated, purpose="benches/loop_check.py")
        return 0
    try:
        stated = P.load(args.stated)
        ctx = Context("loop_check", args.corner)
        ok, lines = judge(stated, simulate(ctx))
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"{SAYS}: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"# {line}" for line in lines))
    if not ok:
        print(f"{SAYS}: " + "; ".join(lines[4:]), file=sys.stderr)
        return 1
    print(f"loop check passed at {ctx.corner} ({ctx.source()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
