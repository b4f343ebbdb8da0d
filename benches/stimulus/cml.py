"""Writes benches/demux14.sp, benches/cml2cmos.sp, benches/cml_latch_lp.sp and benches/demux_chain.sp from their templates
(benches/stimulus/NAME.template.sp): the PWL stimulus and the table of bits sent.

    python3 benches/stimulus/cml.py        (from the project root)

Every stream comes from beryl.measure.prbs.prbs7(127) through beryl.measure.prbs.pwl; each template's header
gives the segment, unit interval, edges and levels used here.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from beryl.measure.prbs import prbs7, pwl  # noqa: E402
B = prbs7(127)


def cml_pair(bits, ui, edge, t0):
    """pwl text for the p and n sides of a CML pair, +-0.15 V around a common-mode source."""
    p = pwl(bits, ui=ui, edge=edge, high=0.15, low=-0.15, t0=t0, idle=-0.15)
    n = pwl(1 - bits, ui=ui, edge=edge, high=0.15, low=-0.15, t0=t0, idle=0.15)
    return p, n


def write(name, bits, ui, edge, t0):
    p, n = cml_pair(bits, ui, edge, t0)
    text = (ROOT / "benches" / "stimulus" / f"{name}.template.sp").read_text()
    text = text.replace("@PWLP@", p).replace("@PWLN@", n).replace("@BITS@", " ".join(map(str, bits)))
    (ROOT / "benches" / f"{name}.sp").write_text(text)


def write_split(name, bits, ui, edge, t0):
    """A 10 Gb/s stream split as hogge_pd splits it: od = bits 0, 2, 4, ... and ev = bits 1, 3, 5, ...,
    each a CML pair at ui (twice the stream's unit interval); @BITS@ is the whole stream."""
    if len(bits) % 2:
        raise ValueError("a split stream needs an even number of bits")
    op, on = cml_pair(bits[0::2], ui, edge, t0)
    ep, en = cml_pair(bits[1::2], ui, edge, t0)
    text = (ROOT / "benches" / "stimulus" / f"{name}.template.sp").read_text()
    for key, value in (("@PWLOP@", op), ("@PWLON@", on), ("@PWLEP@", ep), ("@PWLEN@", en),
                       ("@BITS@", " ".join(map(str, bits)))):
        if key not in text:
            raise ValueError(f"{name}.template.sp has no {key}")
        text = text.replace(key, value)
    (ROOT / "benches" / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    write("demux14", B[:64], 200e-12, 30e-12, 200e-12)
    write("cml2cmos", B[40:64], 800e-12, 50e-12, 1.2e-9)
    write("cml_latch_lp", B[72:96], 800e-12, 50e-12, 600e-12)
    write_split("demux_chain", prbs7(180), 200e-12, 30e-12, 200e-12)
