"""The loop check: the loop's passive blocks (the pump, the loop node, tune) simulated at one corner, their
10 Gb/s jitter transfer with a stated set's VCO, detector and tuning paths, judged against the stated set's
own. benches/loop_check.py runs it (make loop-check, signoff/lane.toml's fault lpf_resistor_long).

The three decks are the model bench's own (beryl.charac.cp, lpf, tune, on circuits/' schematics at the
corner); only the loop fields they give (pump currents, R, C_ripple and tune's tau) replace the stated set's.
M stays the stated set's, the ratio of the VCO's two Kvco: tune's own current ratio (its deck's tune_m) is
not the loop's M, the VCO's fine and coarse pins turning a microampere into different frequencies (the
fine pin's family takes eight times tune's core current through its 1:8 mirror). The check passes when
- the bandwidth is within BW_TOL (15 %) of the stated set's, and
- the peaking is within PEAK_TOL_DB (0.5 dB) of the stated set's.
"""

from ..model import params as P
from ..model.evaluate import jtf
from ..model.icp import icp_code
from .cp import cp_deck, cp_from_log
from .lpf import lpf_deck, lpf_from_log
from .tune import tune_deck, tune_from_log

BW_TOL = 0.15          # relative: the corners' own spread of the stated loops is about 10 %
PEAK_TOL_DB = 0.5


def simulate(ctx):
    """{'icp_up', 'icp_dn', 'r', 'c_ripple', 'tau'} of the loop's blocks at ctx's corner."""
    up, dn, _ = cp_from_log(ctx.run("loop_cp", cp_deck(ctx), 10))
    r, c = lpf_from_log(ctx.run("loop_lpf", lpf_deck(ctx), 10))
    tau, _ = tune_from_log(ctx.run("loop_tune", tune_deck(ctx), 10))
    return dict(icp_up=up, icp_dn=dn, r=r, c_ripple=c, tau=tau)


def judge(stated, blocks):
    """(ok, lines): the 10 Gb/s jitter transfer of the stated set with its loop fields replaced by blocks',
    against the stated set's own; the first four lines the blocks' and the two loops' figures, any after them
    what is outside a tolerance. ValueError (ParamsError) on a set that can't be built."""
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
