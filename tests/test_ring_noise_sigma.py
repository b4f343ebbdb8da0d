"""The ring's noise sources through ngspice (beryl.charac.vconoise.ring_noise_lines): a small deck of the kind the
ring transient uses (trrandom current sources from a supply into output-like nodes, a base-like lead closed
by the base noise's series resistor with its trrandom current across it, a base shot current from the lead
into an emitter-like node, DC supplies beside them), each source's sigma read back from the waveforms
against the size the generator was given.

Why: in one deck ngspice leaves trrandom current sources' noise wrong beside trrandom voltage sources (the
review's runs: 2 to 12 % of their sigma; known-traps.md), which a bench that mixes them reads as a ring
almost without noise. The generator makes every source a current; this test holds each one to its sigma
within SIGMA_TOL (10,000 held values a source: the estimate's own error is 0.7 %), so a factor of 2, a source
that lost its noise or a series resistor taken wrongly fails, and holds the series voltage to what a voltage
in series does to the nets it joins (a divider between their loads, with its sign)."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from beryl.charac import vconoise as C
from beryl.measure.raw import read

SIGMA_TOL = 0.04            # relative: 5.6 times the estimate's own error over HOLDS values
HOLDS = 10000               # trrandom values a source: RING_NOISE_TS each
CORRELATION_MAX = 0.05      # two independent sources over HOLDS values: about 0.01 rms
R_NODE, R_LEAD, R_EMIT = 1e3, 10e3, 2e3

# (name, kind, a, b, PSD): four output nodes' currents of different sizes, two base leads' series voltages
# (about 4kT 36 ohm; a base net fed from a supply through a resistor, the lead loaded to ground) and two base
# shot currents from the leads into emitter nodes, as beryl.charac.vconoise sizes them; each node a source drives has
# its resistor alone, so that a current is read as the voltage on it
SOURCES = [("inr_ip", "current", "vccv", "ip", 1.7e-22), ("inr_in", "current", "vccv", "in", 4.0e-22),
           ("inr_qp", "current", "vccv", "qp", 1.0e-23), ("inr_qn", "current", "vccv", "qn", 1.0e-21),
           ("rb_q0", "series", "b0", "lead0", 6.0e-19), ("rb_q1", "series", "b1", "lead1", 2.4e-18),
           ("ibs_q0", "current", "lead0", "emit0", 3.0e-25), ("ibs_q1", "current", "lead1", "emit1", 1.2e-24)]


def _deck():
    lines = ["* the ring's noise sources alone: each into a resistor, DC supplies beside them", ".option seed=1",
             "vccv vccv 0 2.5", "vddv vddv 0 1.2", "rdd vddv 0 1k"]
    lines += [f"rl_{n} vccv {n} {R_NODE:g}" for n in C.OUTPUTS]
    lines += [f"rb{k} vddv b{k} {R_NODE:g}" for k in (0, 1)] + [f"rle{k} lead{k} 0 {R_LEAD:g}" for k in (0, 1)]
    lines += [f"rem{k} emit{k} 0 {R_EMIT:g}" for k in (0, 1)]
    lines += C.ring_noise_lines(SOURCES)
    assert C.check_trrandom_kinds("\n".join(lines)) == "i"
    stop = HOLDS * C.RING_NOISE_TS
    vectors = [f"v({n})" for n in C.OUTPUTS] + ["v(vccv)", "v(b0)", "v(b1)", "v(lead0)", "v(lead1)", "v(emit0)",
                                                 "v(emit1)"]
    lines += [".options method=gear", ".control", "set filetype=binary", f"tran 1p {stop:.4g} 0 1p",
              "write sig.raw " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("sigma")
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    (folder / "sig.sp").write_text(_deck())
    done = subprocess.run(["ngspice", "-b", "sig.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in text, text[-2000:]
    plot = read(folder / "sig.raw")[0]
    t = np.real(plot["time"])
    mid = (np.arange(HOLDS - 1) + 0.5) * C.RING_NOISE_TS          # one sample inside each held value
    return {n: np.interp(mid, t, np.real(plot[n])) for n in plot.names if n != "time"}


def _sigma(psd):
    return C.RING_NOISE_GAIN * np.sqrt(psd / (2 * C.RING_NOISE_TS))


def _signals(run):
    """{source: (its signal, the sigma it was given)}: a current as the voltage on its resistor over that
    resistor, a series voltage as the voltage across the two nets it joins."""
    out = {}
    for name, kind, a, b, psd in SOURCES:
        if kind == "series":
            out[name] = (run[f"v({a})"] - run[f"v({b})"], _sigma(psd))
        elif b in C.OUTPUTS:
            out[name] = ((run[f"v({b})"] - run["v(vccv)"]) / R_NODE, _sigma(psd))
        else:
            out[name] = (run[f"v({b})"] / R_EMIT, _sigma(psd))
    return out


def test_each_source_gives_the_sigma_it_was_sized_for(run):
    for name, (signal, sigma) in _signals(run).items():
        got = np.std(signal)
        assert got == pytest.approx(sigma, rel=SIGMA_TOL), f"{name}: {got:.4g} against {sigma:.4g}"
        assert abs(np.mean(signal)) < 0.05 * sigma, f"{name}: a mean of {np.mean(signal):.3g}"


def test_the_series_voltage_acts_as_a_voltage_in_series(run):
    """v(a) - v(b) = v_n in series between a base net (R_NODE to a supply) and its lead (R_LEAD to ground), the
    base shot current i_s out of the lead into its emitter node: the lead moves by -v_n R_LEAD / (R_NODE +
    R_LEAD) - i_s R_p, the base net by +v_n R_NODE / (R_NODE + R_LEAD) - i_s R_p (R_p = R_NODE || R_LEAD)."""
    rp = R_NODE * R_LEAD / (R_NODE + R_LEAD)
    for k, (name, _, a, b, psd) in enumerate(s for s in SOURCES if s[0].startswith("rb_")):
        vn = run[f"v({a})"] - run[f"v({b})"]
        i_s = run[f"v(emit{k})"] / R_EMIT
        for node, share in ((b, -R_LEAD / (R_NODE + R_LEAD)), (a, R_NODE / (R_NODE + R_LEAD))):
            v = run[f"v({node})"] - np.mean(run[f"v({node})"])
            want = share * (vn - np.mean(vn)) - rp * (i_s - np.mean(i_s))
            assert v == pytest.approx(want, abs=2e-3 * _sigma(psd)), f"{name} at {node}"


def test_the_sources_are_independent(run):
    signals = _signals(run)
    names = sorted(signals)
    c = np.corrcoef([signals[n][0] for n in names])
    worst = np.max(np.abs(c - np.eye(len(names))))
    assert worst < CORRELATION_MAX, f"sources correlated by {worst:.3f}"
