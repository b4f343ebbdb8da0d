"""The VCO noise readers and source sizes (beryl.vconoise): known answers, and missing or garbled inputs fail."""

import numpy as np
import pytest

from beryl import vconoise as C
from beryl.kit import BenchError
from model_support import write_raw


def test_noise_reader(tmp_path):
    f = np.logspace(3, 9, 61)
    write_raw(tmp_path / "n.raw", "Noise Spectral Density Curves", {"frequency": f, "onoise_spectrum": 100 / np.sqrt(f)})
    ff, s = C.noise_from_raw(tmp_path / "n.raw")
    assert ff == pytest.approx(f) and s == pytest.approx(1e4 / f)
    with pytest.raises(BenchError):
        C.noise_from_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "w.raw", "Noise Spectral Density Curves", {"frequency": f, "inoise_spectrum": 1 / np.sqrt(f)})
    with pytest.raises(BenchError):
        C.noise_from_raw(tmp_path / "w.raw")
    write_raw(tmp_path / "z.raw", "Noise Spectral Density Curves", {"frequency": f, "onoise_spectrum": 0 * f})
    with pytest.raises(BenchError, match="garbled"):
        C.noise_from_raw(tmp_path / "z.raw")


def test_ring_sources_sizes():
    tails = {"tia": 0.45e-3, "tla": 0.45e-3, "tib": 0.45e-3, "tlb": 0.45e-3}
    src = {n: psd for n, _, _, psd in C.ring_sources(tails, 490.0, 27.0)}
    kt4 = 4 * 1.380649e-23 * 300.15
    assert src["inr_ip"] == pytest.approx(kt4 / 490.0 + 2 * 1.602176634e-19 * 0.45e-3)
    assert src["int_tla"] == pytest.approx(2 * 1.602176634e-19 * 0.45e-3)
    line = C.trrandom_line("i1", "a", "b", 1e-22)
    sigma = float(line.split()[-2])
    assert sigma == pytest.approx(C.RING_NOISE_GAIN * np.sqrt(1e-22 / (2 * C.RING_NOISE_TS)), rel=1e-5)


class _GainsContext:
    """A stand-in for kit.Context: the gains deck's figures (fine and coarse pins falling with vctl, the DAC
    a step of 0.39 uA), and a stop at the next deck, the noise deck."""
    vdd = 1.2

    def __init__(self):
        self.decks = []

    def includes(self, parents=()):
        return "* includes"

    def run(self, name, deck, minutes=30):
        self.decks.append((name, deck))
        if name != "charac_noise_gains":
            raise RuntimeError("the noise deck")
        return "\n".join(["g_if_m = 1.1e-4", "g_if_p = 1.0e-4", "g_ic_m = 2.2e-4", "g_ic_p = 2.0e-4",
                          "g_ie_0 = 1.500e-4", "g_ie_1 = 1.5039e-4"])


def test_the_top_code_alone_has_no_step_above_it():
    """The pins' gains take the DAC's step to the next code: refused at the top code (511), not below it
    (63, the six-bit DAC's top, is a code like any other now); the gains deck drives all nine bits and
    the next code's bits."""
    from beryl.model.params import CENTRE_CODES, VcoParams
    vco = VcoParams(codes=[0, CENTRE_CODES - 1], f0=[4.0e9, 6.0e9], kvco_fine=3e8, kvco_coarse=1.5e9,
                    centre_code=CENTRE_CODES - 1, vlp_lock=0.0)
    with pytest.raises(BenchError, match="DAC's last"):
        C.measure_noise(_GainsContext(), vco, 1, [])
    vco.centre_code = 63
    ctx = _GainsContext()
    with pytest.raises(RuntimeError, match="the noise deck"):
        C.measure_noise(ctx, vco, 1, [])
    gains = ctx.decks[0][1]
    assert "xd code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 te vdd 0 centre_dac" in gains
    assert "alter vcd6 dc = 1.2" in gains and "alter vcd5 dc = 0.0" in gains       # 63 -> 64
    noise = ctx.decks[1][1]
    assert "vcd5 code_5 0 1.2" in noise and "vcd6 code_6 0 0.0" in noise
