"""The link model's termination part (term): term_cal's replica and term at every trim code, from one deck
of operating points at ctx's corner (transistors, schematic): the parameter set's TermParams.

One deck, operating points at the 32 trim codes: term_cal's replica and term (inputs held by a +-0.1 mA
differential test current, as beryl.charac.termsearch does).
  r_rep[c] = R_EXT (vdd - v(rep)) / (vdd - v(rext)): the replica as term_cal's comparator sees
             it through the matched sinks, so r_rep[c] > R_EXT exactly when v(rep) < v(rext),
             i.e. when the StrongARM decides cmp = 1 at zero offset
  rdiff[c] = (vd(+0.1 mA) - vd(-0.1 mA)) / 0.2 mA
  cmp_offset = 0: the StrongARM's offset at nominal (no mismatch) is 2 to 4 uV in its bench
             (benches/sa_comp.sp, docs/block-benches.md), under 1e-5 of the 0.24 to 0.39 V that
             the replica drops, against a code step near 0.9 %; its hysteresis (about +-0.3 mV,
             0.1 %) is left out too. Mismatch draws are the term bench's business.
"""

from . import common
from .termsearch import R_EXT
from ..kit import BenchError, measured
from ..model.params import TRIM_CODES, TermParams

I_TEST = 1e-4                 # small-signal differential test current (beryl.charac.termsearch.I_SMALL)


def term_deck(ctx):
    lines = ["* charac term: term_cal's replica and term at every trim code (operating points)",
             ctx.includes(("term_cal",)),
             "vsup vdd 0 {vdd}", "vsupc vcc 0 {vcc}", f"rext vdd rext {R_EXT}", "vclk clk 0 0"]
    lines += [f"vt{k} t{k} 0 0" for k in range(5)]
    lines += ["xcal rext t0 t1 t2 t3 t4 clk cmp vdd 0 term_cal", "xbias vcm vref vcc vdd 0 bias",
              "xterm inp inn vcm t0 t1 t2 t3 t4 vdd 0 term", "itest inn inp dc 0", ".control"]
    for code in range(TRIM_CODES):
        lines += [f"alter vt{k} dc = {bit}*{ctx.vdd}" for k, bit in enumerate(common.bits(code, 5))]
        for sign, tag in ((1, "p"), (-1, "m")):
            lines += [f"alter itest dc = {sign * I_TEST:.4e}", "op", "let vd = v(inp) - v(inn)",
                      f'echo "term_vd{tag}_{code} = $&vd"']
        lines += ["let drep = v(vdd) - v(xcal.rep)", "let dext = v(vdd) - v(rext)",
                  f'echo "term_drep_{code} = $&drep"', f'echo "term_dext_{code} = $&dext"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def term_from_log(text):
    """TermParams from the term deck's log."""
    names = [f"term_{n}_{c}" for c in range(TRIM_CODES) for n in ("vdp", "vdm", "drep", "dext")]
    got = measured(text, names)
    r_rep, rdiff = [], []
    for c in range(TRIM_CODES):
        dext, drep = got[f"term_dext_{c}"], got[f"term_drep_{c}"]
        if not (dext > 0.05 and drep > 0.05):
            raise BenchError(f"term_cal's sinks carry no current at code {c}: drops {drep:.3g} V, {dext:.3g} V")
        r_rep.append(R_EXT * drep / dext)
        rdiff.append((got[f"term_vdp_{c}"] - got[f"term_vdm_{c}"]) / (2 * I_TEST))
    if not all(20 < r < 500 for r in rdiff):
        raise BenchError(f"term's rdiff is not a termination: {[round(r, 1) for r in rdiff]}")
    return TermParams(r_ext=R_EXT, r_rep=r_rep, rdiff=rdiff, cmp_offset=0.0)


def calibrated_code(term):
    """The code term_cal's search keeps: the highest whose replica is still above R_ext (cmp = 1)."""
    above = [c for c in range(TRIM_CODES) if term.decide(c)]
    if not above:
        raise BenchError("no trim code puts the replica above R_ext: calibration can't succeed")
    return max(above)


def measure_term(ctx):
    return term_from_log(ctx.run("charac_term", term_deck(ctx), minutes=10))
