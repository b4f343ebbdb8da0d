"""Differential return loss (beryl.measure.rl): known loads, the worst point, bad inputs."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from beryl.measure.rl import RlError, return_loss_db, s11dd, s11dd_from_raw, worst_return_loss

CASES = Path(__file__).resolve().parent / "cases"


def write_ascii_raw(path, plotname, names, columns, complex_=True):
    """A raw file in ngspice's ascii form: names[0] is the scale."""
    n = len(columns[0])
    lines = ["Title: beryl rl test", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_ else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {n}",
             "Variables:"]
    lines += [f"\t{j}\t{name}\t{'frequency' if j == 0 else 'voltage'}" for j, name in enumerate(names)]
    lines.append("Values:")
    for k in range(n):
        for j, col in enumerate(columns):
            v = complex(col[k])
            text = f"{v.real:.17e},{v.imag:.17e}" if complex_ else f"{v.real:.17e}"
            lines.append(f" {k}\t{text}" if j == 0 else f"\t{text}")
    path.write_text("\n".join(lines) + "\n")


def port_solution(z, z0=100.0):
    """Node voltages and source current of a 1 V floating port with z0/2 a side into load z:
    i(vport) is the current into the source's + terminal, so minus the load current."""
    i = 1.0 / (z0 + z)
    vd = z * i
    return vd / 2, -vd / 2, -i


def rc_load(f, r, c):
    return r / (1 + 2j * np.pi * f * r * c)


def s_rc(f, r, c, z0=100.0):
    """Analytic S11 of R parallel C: (R - z0 (1 + jwRC)) / (R + z0 (1 + jwRC))."""
    w = 2 * np.pi * f
    return (r - z0 * (1 + 1j * w * r * c)) / (r + z0 * (1 + 1j * w * r * c))


def test_matched_100_ohm_reflects_nothing():
    vd = np.array([1.0, 0.5 + 0.2j, -0.3j])
    s = s11dd(vd, vd / 100.0)
    assert np.all(s == 0)
    assert np.all(np.isinf(return_loss_db(s)))
    # 50 ohm a side against 100 ohm differential is a match; 50 ohm differential is not
    assert abs(s11dd(np.array([0.5]), np.array([0.01]))[0]) == pytest.approx(1 / 3)


def test_r_parallel_c_analytic(tmp_path):
    f = np.linspace(10e6, 5e9, 50)
    r, c = 120.0, 0.25e-12
    vp, vn, iv = port_solution(rc_load(f, r, c))
    write_ascii_raw(tmp_path / "rc.raw", "AC Analysis", ["frequency", "v(rxp)", "v(rxn)", "i(vport)"], [f, vp, vn, iv])
    freq, s = s11dd_from_raw(tmp_path / "rc.raw", "v(rxp)", "v(rxn)", "i(vport)", current_sign=-1)
    expected = s_rc(f, r, c)
    assert np.allclose(freq, f)
    assert np.max(np.abs(s - expected)) < 1e-12
    loss = return_loss_db(s)
    # DC end: (120 - 100) / 220 -> 20.83 dB; 5 GHz: wRC = 0.942, so about 7.9 dB
    assert loss[0] == pytest.approx(-20 * np.log10(20 / 220), abs=0.01)
    worst, at = worst_return_loss(freq, loss, 10e6, 5e9)
    assert at == pytest.approx(5e9)
    assert worst == pytest.approx(-20 * np.log10(abs(s_rc(5e9, r, c))), abs=1e-9)
    assert 7.5 < worst < 8.3
    # the current's sign matters: the wrong sign turns S into 1/S (a negative return loss)
    _, flipped = s11dd_from_raw(tmp_path / "rc.raw", "v(rxp)", "v(rxn)", "i(vport)", current_sign=1)
    assert np.all(return_loss_db(flipped) < 0)


def test_worst_point_in_both_orders():
    f = np.array([1e9, 2e9, 3e9, 4e9])
    assert worst_return_loss(f, np.array([20.0, 12.0, 15.0, 18.0]), 1e9, 4e9) == (12.0, 2e9)
    assert worst_return_loss(f, np.array([18.0, 15.0, 12.0, 20.0]), 1e9, 4e9) == (12.0, 3e9)
    assert worst_return_loss(f, np.array([10.0, 11.0, 12.0, 13.0]), 1e9, 4e9) == (10.0, 1e9)
    assert worst_return_loss(f, np.array([13.0, 12.0, 11.0, 10.0]), 1e9, 4e9) == (10.0, 4e9)
    # a lower point outside the band is not the worst in it
    f2 = np.array([1e6, 10e6, 1e9, 5e9, 6e9])
    assert worst_return_loss(f2, np.array([1.0, 30.0, 20.0, 15.0, 2.0]), 10e6, 5e9) == (15.0, 5e9)


def test_band_not_covered_fails():
    f = np.array([20e6, 1e9, 5e9])
    with pytest.raises(RlError, match="does not cover"):
        worst_return_loss(f, np.array([20.0, 15.0, 12.0]), 10e6, 5e9)
    with pytest.raises(RlError, match="does not cover"):
        worst_return_loss(np.array([10e6, 1e9, 4.9e9]), np.array([20.0, 15.0, 12.0]), 10e6, 5e9)
    with pytest.raises(RlError):
        worst_return_loss(np.array([]), np.array([]), 10e6, 5e9)
    with pytest.raises(RlError):
        worst_return_loss(np.array([10e6, 5e9]), np.array([np.nan, 3.0]), 10e6, 5e9)


def test_missing_garbled_or_wrong_raw_fails(tmp_path):
    with pytest.raises(RlError):
        s11dd_from_raw(tmp_path / "none.raw", "v(rxp)", "v(rxn)", "i(vport)", -1)
    with pytest.raises(RlError):
        s11dd_from_raw(CASES / "rl_garbled_raw.txt", "v(rxp)", "v(rxn)", "i(vport)", -1)
    f = np.array([10e6, 5e9])
    vp, vn, iv = port_solution(np.array([100.0, 100.0]))
    write_ascii_raw(tmp_path / "nocur.raw", "AC Analysis", ["frequency", "v(rxp)", "v(rxn)"], [f, vp, vn])
    with pytest.raises(RlError, match="i\\(vport\\)"):
        s11dd_from_raw(tmp_path / "nocur.raw", "v(rxp)", "v(rxn)", "i(vport)", -1)
    write_ascii_raw(tmp_path / "tran.raw", "Transient Analysis", ["time", "v(rxp)", "v(rxn)", "i(vport)"],
                    [f, vp.real, vn.real, iv.real], complex_=False)
    with pytest.raises(RlError, match="no ac plot"):
        s11dd_from_raw(tmp_path / "tran.raw", "v(rxp)", "v(rxn)", "i(vport)", -1)
    with pytest.raises(RlError):
        s11dd_from_raw(tmp_path / "nocur.raw", "v(rxp)", "v(rxn)", "v(rxn)", 0)


PORT_DECK = """* floating 100 ohm port into 120 ohm parallel 0.25 pF, as benches/pad.py drives the pads
vport sp sn dc 0 ac 1
rportp sp rxp 50
rportn sn rxn 50
rload rxp rxn 120
cload rxp rxn 0.25p
rbiasp rxp 0 1e9
rbiasn rxn 0 1e9
.control
ac lin 11 10e6 5e9
write port.raw v(rxp) v(rxn) i(vport)
.endc
.end
"""


def test_ngspice_port_known_answer(tmp_path):
    """The bench's port and current sign, through ngspice, against the analytic S11."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "port.sp").write_text(PORT_DECK)
    subprocess.run(["ngspice", "-b", "port.sp"], cwd=tmp_path, check=True, capture_output=True)
    freq, s = s11dd_from_raw(tmp_path / "port.raw", "v(rxp)", "v(rxn)", "i(vport)", current_sign=-1)
    assert np.max(np.abs(s - s_rc(freq, 120.0, 0.25e-12))) < 1e-6
