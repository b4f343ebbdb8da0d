"""The ngspice raw-file reader, on files that ngspice writes here."""

import shutil
import subprocess

import numpy as np
import pytest

from beryl.measure.raw import RawError, last_plot, read

DECK = """* rc step for the raw reader
V1 a 0 pulse(0 1 1n 10p 10p 50n 100n) ac 1
R1 a b 1k
C1 b 0 1p
.control
set filetype={kind}
tran 5p 6n 0 5p
write rc_tran.raw v(a) v(b) i(V1)
ac lin 11 0 1G
write rc_ac.raw v(b)
.endc
.end
"""


@pytest.fixture(params=["binary", "ascii"])
def rc(tmp_path, request):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "rc.sp").write_text(DECK.format(kind=request.param))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path


def test_transient_known_answer(rc):
    p = last_plot(rc / "rc_tran.raw", "transient")
    t, vb = p["time"], p["v(b)"]
    after = t > 1.2e-9
    expected = 1 - np.exp(-(t[after] - 1.005e-9) / 1e-9)  # tau = 1 ns
    assert np.max(np.abs(vb[after] - expected)) < 0.01
    assert p["i(v1)"][np.argmin(np.abs(t - 2e-9))] == pytest.approx(-np.exp(-1) * 1e-3, rel=0.03)


def test_ac_known_answer(rc):
    p = last_plot(rc / "rc_ac.raw", "ac")
    f, vb = p["frequency"].real, p["v(b)"]
    h = 1 / (1 + 2j * np.pi * f * 1e-9)
    assert np.max(np.abs(vb - h)) < 1e-6
    assert abs(vb[-1]) == pytest.approx(1 / np.sqrt(1 + (2 * np.pi) ** 2), rel=1e-6)  # 1 GHz, tau 1 ns


def test_missing_empty_truncated_garbled(rc, tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read(tmp_path / "empty.raw")
    blob = (rc / "rc_tran.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(RawError):
        read(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_bytes(blob.replace(b"No. Variables", b"No. Vegetables", 1))
    with pytest.raises(RawError):
        read(tmp_path / "garbled.raw")
    with pytest.raises(KeyError):
        last_plot(rc / "rc_tran.raw")["v(nowhere)"]
