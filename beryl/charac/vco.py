"""The link model's VCO part (vco): beryl.charac.vcosearch.characterise (the centring search, the tuning
curve, fine and coarse Kvco at the 5 GHz lock point), plus one deck at EXTRA_CODES (0, 64, 384 and the top
code 511; vctl = vref): f0 at every code tried, so that f_code interpolates over the whole DAC. The
parameter set's VcoParams, at ctx's corner (transistors, schematic). The VCO's noise is
beryl.charac.vconoise's.
"""

from . import vcosearch
from ..kit import BenchError
from ..model.params import CENTRE_CODES, VcoParams

# (the six-bit DAC's 0, 8, 48, 63 at the same currents: the nine-bit code 8 c is the six-bit code c)
EXTRA_CODES = (0, 64, 384, CENTRE_CODES - 1)


# EXTRA_CODES that the centring search can't try before its third trial (its first is the DAC's middle
# code, its second the middle of the upper or the lower half), so that no run of the search gives them at
# the corners seen so far: their deck runs beside the search (vco_codes_early); the others after it, if the
# search did not try them.
_SEARCH_FIRST = {1 << (vcosearch.BITS - 1), 3 << (vcosearch.BITS - 2), 1 << (vcosearch.BITS - 2)}
EARLY_CODES = tuple(c for c in EXTRA_CODES if c not in _SEARCH_FIRST)


def vco_codes(ctx, codes, title):
    """{code: Hz} of the VCO at each code, vctl = vref, the coarse node at its DC (the search's own runs, 2.8
    ns at 2 ps steps), from one deck TITLE; a code at which it does not oscillate raises BenchError."""
    body = vcosearch.runs_body(title, [dict(dv=0.0, **vcosearch.code_bits(c)) for c in codes],
                               vcosearch.SEARCH_STOP, vcosearch.SEARCH_STEP)
    _, plots, _ = vcosearch.simulate(ctx, title, body, len(codes), hold_vlp=False)
    found = {}
    for c, plot in zip(codes, plots):
        f = vcosearch.measure(plot, vcosearch.SEARCH_SETTLE, min_cycles=5)
        if f is None:
            raise BenchError(f"the VCO does not oscillate at code {c}")
        found[c] = f
    return found


def vco_codes_early(ctx):
    """vco_codes at EARLY_CODES, which need no result of the search (corner.measure_parts runs it beside it); at every
    one of EXTRA_CODES where the search starts from a stated guess (beryl.charac.vcosearch.stated_guess), which tries
    none of them."""
    codes = EXTRA_CODES if vcosearch.stated_guess(ctx.corner) is not None else EARLY_CODES
    return vco_codes(ctx, codes, "charac_vco_codes")


def measure_vco(ctx, log, early=None):
    """VcoParams at ctx's corner: vcosearch.characterise, and the frequency at every code it tried and at
    EXTRA_CODES. early: a future of vco_codes_early run beside the search, or None to run it here after
    it. A code that the search tried keeps the search's own reading."""
    got = vcosearch.characterise(ctx, with_range=False)     # fmin and fmax: the vco bench's, not the model's
    log += got["log"]
    tried = {c: f for c, f in got["tried"].items() if f is not None}
    for c, f in (early.result() if early is not None else vco_codes_early(ctx)).items():
        tried.setdefault(c, f)
    need = [c for c in EXTRA_CODES if c not in tried]
    if need:
        tried.update(vco_codes(ctx, need, "charac_vco_codes_more"))
    codes = sorted(tried)
    f0 = [tried[c] for c in codes]
    if any(b <= a for a, b in zip(f0, f0[1:])):
        raise BenchError(f"f0 does not rise with the centring code: {dict(zip(codes, f0))}")
    log.append("f0 at codes: " + ", ".join(f"{c}: {f / 1e9:.4f} GHz" for c, f in zip(codes, f0)))
    return VcoParams(codes=codes, f0=f0, kvco_fine=got["kvco_fine"], kvco_coarse=got["kvco_coarse"],
                     centre_code=int(got["centre_code"]), vlp_lock=got["vlp_lock"] - got["vref"],
                     fmin=got["fmin"], fmax=got["fmax"])
