"""The link model's tuning paths: AC from vctl to the VCO's fine and coarse pins, through tune and into the
VCO's own pin diodes and mirror gates (transistors; the drawn vco and tune as extracted under signoff).

The tune bench (beryl.charac.tune) holds tune's outputs at bench voltage sources, so it sees the fine
current into a zero-impedance load; in the lane each of tune's outputs drives one of the VCO's pin diodes,
whose gate node also holds every mirror of that family in the ring's tails (the fine family: the ifine
diode and its latch and input outputs). The diode's 1/gm against those gates is a pole of the fine path,
and the loop's open-loop gain sees it. This deck measures it where the loop has it:

Deck: beryl.charac.vcosearch's VCO circuit (bias, tune, centre_dac at the corner's centring code, the VCO,
clkbuf on its four outputs and the wire loads there), with vctl = vref + (AC 1) from the floating bench
source, at vctl = vref (the coarse state at its DC, 0; the lock point's coarse state, vlp_lock, is a few mV
of vctl at every corner, and moves the pins' operating point by about a tenth of that, since each
pin sits on its diode). AC from AC_F_LO to AC_F_HI, AC_PER_DECADE points a decade: the voltage of each
pin, v(ifine) and v(icoarse), the gate node of its family of tail mirrors, whose drain currents follow it.
Each transfer is normalised to its value at the lowest frequency, so it is 1 at DC: the model (beryl.model.loop)
takes the fine Kvco at DC from the VCO bench (a transient at vctl = vref -+ 50 mV) and M from the two Kvco,
and these transfers for how each path's current follows vctl with frequency.

    paths = measure_paths(ctx, code)       # PathParams (beryl.model.params), and the log lines
"""

import numpy as np

from . import vcosearch
from .common import plots, vector
from ..kit import BenchError
from ..model.params import PathParams, centre_code_valid
from ..model.paths import PathError, minus_3db

AC_F_LO = 10.0
AC_F_HI = 1e9
AC_PER_DECADE = 20


def paths_deck(ctx, code, title="charac_paths"):
    """The AC deck at centring code `code` (module docstring), writing TITLE.raw with v(ifine) and v(icoarse)."""
    if not centre_code_valid(code):
        raise BenchError(f"centring code {code!r} is outside the DAC's range")
    bits = vcosearch.code_bits(code)
    circuit = vcosearch.CIRCUIT.format(
        wire=vcosearch.WIRE_F, vcg_ic="", bit_params=" ".join(f"b{k}={bits[f'b{k}']}" for k in range(vcosearch.BITS)),
        bit_sources="\n".join(f"vc{k} code_{k} 0 dc {{vdd*b{k}}}" for k in range(vcosearch.BITS)),
        code_pins=vcosearch.code_pins())
    # the floating source between vref and vctl carries the AC; the ring's start-up .ic has no part in an AC run
    held = "vctl vctl vref dc {dv}"
    if held not in circuit:
        raise BenchError("the VCO circuit's vctl source is not the one this deck drives")
    circuit = circuit.replace(held, "vctl vctl vref dc 0 ac 1")
    circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(".ic v(ip)"))
    return "\n".join([
        f"* charac paths: AC from vctl to the VCO's fine and coarse pins at centring code {code}, vctl = vref",
        ctx.includes(parents=()), circuit, ".save v(ifine) v(icoarse)", ".control", "set filetype=binary",
        f"ac dec {AC_PER_DECADE} {AC_F_LO:g} {AC_F_HI:g}", f"write {title}.raw v(ifine) v(icoarse)",
        ".endc", ".end"]) + "\n"


def paths_from_raw(path):
    """PathParams from the deck's raw file: each pin's voltage normalised to its value at the lowest frequency.
    A missing plot or vector, a pin that does not move with vctl, or a response that is not finite raises."""
    plot = plots(path, 1, kind="ac")[0]
    f = np.real(np.asarray(vector(plot, "frequency"), dtype=complex))
    out = {}
    for pin in ("ifine", "icoarse"):
        v = np.asarray(vector(plot, f"v({pin})"), dtype=complex)
        if v.size != f.size or not np.all(np.isfinite(v)):
            raise BenchError(f"{path}: v({pin}) is not a finite response at every frequency")
        if not abs(v[0]) > 1e-6:
            raise BenchError(f"{path}: v({pin}) does not follow vctl at {f[0]:g} Hz ({abs(v[0]):.3g} V/V)")
        out[pin] = (v / v[0], abs(v[0]))
    hf, gf = out["ifine"]
    hc, gc = out["icoarse"]
    return PathParams(f_hz=f.tolist(), fine=[[z.real, z.imag] for z in hf], coarse=[[z.real, z.imag] for z in hc],
                      fine_pin_v_v=gf, coarse_pin_v_v=gc)


def measure_paths(ctx, code, log=None):
    """PathParams at ctx's corner and centring code (module docstring), with log lines of the -3 dB frequencies
    and the pins' DC gains."""
    ctx.run("charac_paths", paths_deck(ctx, code), minutes=10)
    paths = paths_from_raw(ctx.dir / "charac_paths.raw")
    f = np.asarray(paths.f_hz)
    try:
        f3f = minus_3db(f, paths.fine_complex())
        f3c = minus_3db(f, paths.coarse_complex())
    except PathError as error:
        raise BenchError(f"the tuning paths at code {code}: {error}") from None
    if log is not None:
        log.append(f"tuning paths (AC from vctl to the VCO's pins at code {code}, vctl = vref): fine -3 dB at "
                   f"{f3f / 1e6:.3f} MHz ({paths.fine_pin_v_v:.4f} V/V at {f[0]:g} Hz), coarse -3 dB at "
                   f"{f3c / 1e3:.3f} kHz ({paths.coarse_pin_v_v:.4f} V/V)")
    return paths
