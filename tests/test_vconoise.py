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
