"""The VCO noise readers, the probed copy of the VCO, the tails' gains and the source sizes (beryl.vconoise):
known answers, and missing or garbled inputs fail."""

from pathlib import Path

import numpy as np
import pytest

from beryl import vconoise as C
from beryl.kit import BenchError
from beryl.raw import Plot
from model_support import write_raw

ROOT = Path(__file__).resolve().parent.parent
F = np.logspace(3, 9, 61)

# an extracted-style VCO: flat, Magic's MOS names, the cascodes by name, a capacitor on a tail net
EXTRACTED = """* cells
.subckt vco ifine icoarse icentre ip in qp qn vcc vdd vss
X0 vss ifine sla vss sg13_lv_nmos ad=95f w=0.5u l=2u m=6
X4 icoarse icoarse vss vss sg13_lv_nmos w=1u l=2u m=16
X17 x x vss vss sg13_lv_nmos w=2u l=1u m=3
X22 vss x sla vss sg13_lv_nmos w=2u l=1u m=11
X30 vss y sia vss sg13_lv_nmos w=2u l=1u m=8
X81 y y vss vss sg13_lv_nmos w=2u l=1u
X35 vcc x vss rppd l=70.8u w=1u
X95 vcc y vss rppd l=67.4u w=1u
X107 vcc ip vss rppd l=3.68u w=2u
Xsa_xq1 in qn tia vss npn13g2 nx=1
Xsa_xq3 in ip tla vss npn13g2 nx=1
Xsb_xq1 qn ip tib vss npn13g2 nx=1
Xsb_xq3 qn qp tlb vss npn13g2 nx=1
Xqcia tia vdd sia vss npn13g2 nx=1
Xqcla tla vdd sla vss npn13g2 nx=1 m=2
Xqcib tib vdd sib vss npn13g2
+ nx=1
Xqclb tlb vdd slb vss npn13g2 nx=1
Cw32 in tia 3.5e-16
.ends
.subckt other a b
r1 a b 1k
.ends
"""


def test_noise_reader_per_device(tmp_path):
    # two devices: a resistor (total and two sources) and a MOS whose flicker source is written twice
    a = 3.0 / np.sqrt(F) + 1.0
    b = 2.0 * np.ones_like(F)
    vec = {"frequency": F, "onoise_spectrum": np.sqrt(a ** 2 + b ** 2),
           "onoise_n.xt.xr1.nr1": a, "onoise_n.xt.xr1.nr1_body": a * 0.6, "onoise_n.xt.xr1.nr1_end": a * 0.8,
           "onoise_n.xv.x0.nsg13_lv_nmos": b, "onoise_n.xv.x0.nsg13_lv_nmos_flicker": b * 0.6,
           "onoise_n.xv.x0.nsg13_lv_nmos_idid": b * 0.8, "onoise_rnin": 0 * F}
    write_raw(tmp_path / "n.raw", "Noise Spectral Density Curves", vec)
    text = (tmp_path / "n.raw").read_text().replace("onoise_n.xv.x0.nsg13_lv_nmos_idid",
                                                    "onoise_n.xv.x0.nsg13_lv_nmos_flicker")
    (tmp_path / "n.raw").write_text(text)                      # ngspice writes OSDI's two flicker sources so
    f, s, dev = C.noise_from_raw(tmp_path / "n.raw")
    assert f == pytest.approx(F) and s == pytest.approx(a ** 2 + b ** 2)
    assert set(dev) == {"xt.xr1.nr1", "xv.x0.nsg13_lv_nmos", "rnin"}
    assert dev["xt.xr1.nr1"] == pytest.approx(a ** 2) and dev["xv.x0.nsg13_lv_nmos"] == pytest.approx(b ** 2)
    blocks = C.split(dev, C.pin_block, "test")
    assert set(blocks) == {"tune", "vco"} and blocks["tune"] == pytest.approx(a ** 2)


def test_noise_reader_fails_on_missing_garbled_or_inconsistent_files(tmp_path):
    with pytest.raises(BenchError):
        C.noise_from_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "w.raw", "Noise Spectral Density Curves", {"frequency": F, "inoise_spectrum": 1 / np.sqrt(F)})
    with pytest.raises(BenchError):
        C.noise_from_raw(tmp_path / "w.raw")
    write_raw(tmp_path / "z.raw", "Noise Spectral Density Curves",
              {"frequency": F, "onoise_spectrum": 0 * F, "onoise_r1": 0 * F})
    with pytest.raises(BenchError, match="garbled"):
        C.noise_from_raw(tmp_path / "z.raw")
    # no per-device vectors (a deck without pts_per_summary)
    write_raw(tmp_path / "t.raw", "Noise Spectral Density Curves", {"frequency": F, "onoise_spectrum": 1 + 0 * F})
    with pytest.raises(BenchError, match="no device"):
        C.noise_from_raw(tmp_path / "t.raw")
    # devices that add up to twice the output's power: a device missing or written wrongly
    write_raw(tmp_path / "d.raw", "Noise Spectral Density Curves",
              {"frequency": F, "onoise_spectrum": 1 + 0 * F, "onoise_r1": 1 + 0 * F, "onoise_r2": 1 + 0 * F})
    with pytest.raises(BenchError, match="adds up"):
        C.noise_from_raw(tmp_path / "d.raw")
    (tmp_path / "cut.raw").write_text((tmp_path / "d.raw").read_text()[:300])
    with pytest.raises(BenchError):
        C.noise_from_raw(tmp_path / "cut.raw")


def test_split_refuses_a_device_of_no_known_block():
    with pytest.raises(BenchError, match="no block"):
        C.split({"xq.x1.nr1": np.ones(3)}, C.pin_block, "test")
    with pytest.raises(BenchError, match="not one of the VCO's"):
        C.split({"xt.x1.nr1": np.ones(3)}, C.tail_device_group({"x0": "tail mirrors"}), "test")
    with pytest.raises(BenchError, match="not one of the VCO's"):
        C.split({"xv.x9.n": np.ones(3)}, C.tail_device_group({"x0": "tail mirrors"}), "test")


def test_probed_copy_of_an_extracted_vco():
    text, groups = C.probed_vco(EXTRACTED)
    lines = text.splitlines()
    assert lines[1].split()[:2] == [".subckt", C.PROBED_SUBCKT]
    assert lines[1].split()[2:] == "ifine icoarse icentre ip in qp qn vcc vdd vss".split()
    for tail, cascode in C.TAILS.items():
        assert f"vprobe_{tail} {tail} {tail}{C.PROBE_SUFFIX} 0" in lines
        line = next(line for line in lines if line.lower().startswith(cascode + " "))
        assert line.split()[1] == tail + C.PROBE_SUFFIX
    assert "Xqcla tla_cprobe vdd sla vss npn13g2 nx=1 m=2" in lines                   # m and the rest kept
    assert "Xqcib tib_cprobe vdd sib vss npn13g2 nx=1" in lines                       # continuation joined
    assert "Cw32 in tia 3.5e-16" in lines and "r1 a b 1k" not in text                 # nothing else changed
    assert groups["xqcia"] == groups["xqclb"] == "cascodes"
    assert groups["x0"] == groups["x4"] == "pin mirrors"
    assert groups["x17"] == groups["x81"] == groups["x35"] == groups["x95"] == "references"
    assert groups["x22"] == groups["x30"] == "tail mirrors"
    assert groups["x107"] == groups["xsa_xq1"] == "ring"
    assert groups["cw32"] == "other"


def test_probed_copy_of_the_schematic_vco():
    text, groups = C.probed_vco((ROOT / "circuits" / "vco.spice").read_text())
    assert all(f"vprobe_{t} {t} {t}{C.PROBE_SUFFIX} 0" in text for t in C.TAILS)
    assert groups["xsa"] == groups["xsb"] == "ring"
    # one reference (rr into the diode mr) whose gate reaches the four fixed tails through four rppd strips
    assert groups["xmr"] == groups["xrr"] == groups["xrf1"] == groups["xrf4"] == "references"
    assert groups["xmla"] == groups["xmia"] == groups["xmlb"] == groups["xmib"] == "tail mirrors"
    # the pins' diodes and outputs, the centre pin's gate filter (re, the MOS capacitor mce) among them
    assert groups["xmdf"] == groups["xmfa"] == groups["xmca"] == groups["xmde"] == "pin mirrors"
    assert groups["xre"] == groups["xmce"] == groups["xmea"] == groups["xmeb"] == "pin mirrors"
    assert groups["xqcia"] == "cascodes"
    assert groups["xcf"] == "other"                   # a capacitor: no noise of its own


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Xqcia tia vdd", "Xqcix tia vdd"), "no cascode line xqcia"),
    (lambda t: t.replace("Xqclb tlb vdd", "Xqclb slb vdd"), "collector on slb"),
    (lambda t: t.replace(".subckt vco ", ".subckt vco2 "), "0 subcircuits"),
    (lambda t: t + t[t.index(".subckt vco "):t.index(".subckt other")], "2 subcircuits"),
    (lambda t: t.replace("Xsa_xq1 in qn tia", "Xsa_xq1 in qn tix").replace("Cw32 in tia", "Cw32 in tix"),
     "reaches nothing but its cascode"),
    (lambda t: t.replace(".ends\n.subckt other", ".subckt other"), "no .ends"),
    (lambda t: t.replace("qp qn vcc vdd vss\n", "qp qx vcc vdd vss\n", 1), "no port qn"),
])
def test_probed_copy_fails_clearly(edit, message):
    with pytest.raises(BenchError, match=message):
        C.probed_vco(edit(EXTRACTED))


def _ring_plot(f, t_stop=3e-9):
    t = np.arange(0, t_stop, 1e-12)
    names = ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
    if f is None:
        cols = [t] + [np.full_like(t, 2.4)] * 4
    else:
        ph = 2 * np.pi * f * t
        cols = [t, 0.15 * np.sin(ph), -0.15 * np.sin(ph), 0.15 * np.sin(ph - np.pi / 2), -0.15 * np.sin(ph - np.pi / 2)]
    return Plot("t", "Transient Analysis", "real", names, np.column_stack(cols))


def test_tail_gains_known_answer_and_sign():
    runs = [(t, s, {}) for t in C.TAILS for s in (-1, 1)]
    want = {"tia": 2e12, "tla": -3e12, "tib": 2e12, "tlb": -6e12}                    # Hz/A, a swapped sign shows
    plots = [_ring_plot(5e9 + s * C.TAIL_DI * want[t]) for t, s, _ in runs]
    got, f = C.tail_gains(plots, runs)
    for t, k in want.items():
        assert got[t] == pytest.approx(k, rel=2e-3)
    assert f[("tlb", 1)] < f[("tlb", -1)]


def test_tail_gains_fail_without_a_frequency():
    runs = [(t, s, {}) for t in C.TAILS for s in (-1, 1)]
    plots = [_ring_plot(5e9) for _ in runs]
    plots[5] = _ring_plot(None)
    with pytest.raises(BenchError, match="stopped"):
        C.tail_gains(plots, runs)
    good = [_ring_plot(5e9) for _ in runs]
    with pytest.raises(BenchError, match="tla has no measured gain"):
        C.tail_gains(good[:2] + good[4:], runs[:2] + runs[4:])
    with pytest.raises(BenchError, match="runs for"):
        C.tail_gains(plots[:7], runs)


def test_tails_noise_deck_weights_each_probe(tmp_path):
    class Ctx:
        def includes(self, parents):
            return ".include header\n.include cells\n"
    k = {"tia": 1.5e12, "tla": -2.5e12, "tib": 1.5e12, "tlb": -2.5e12}
    deck = C.tails_noise_deck(Ctx(), tmp_path / "p.spice", {"ifine": 40e-6, "icoarse": 240e-6, "icentre": 150e-6}, k)
    line = next(line for line in deck.splitlines() if line.startswith("bnf "))
    assert "1.500000e+12*i(v.xv.vprobe_tia)" in line and "-2.500000e+12*i(v.xv.vprobe_tlb)" in line
    assert "ipin_icoarse 0 icoarse dc 2.400000e-04" in deck
    assert ".options sparse" in deck and "noise v(nf) vnin dec 10" in deck and "write charac_tails_noise.raw all" in deck


def test_stages_from_the_operating_point():
    got = {"tail_i_tia": 0.43e-3, "tail_i_tla": 0.45e-3, "tail_i_tib": 0.40e-3, "tail_i_tlb": 0.40e-3,
           "out_v_ip": 2.275, "out_v_in": 2.275, "out_v_qp": 2.3, "out_v_qn": 2.3}
    st = C.stages_from_op(got, 2.5)
    assert st["a"] == pytest.approx((0.88e-3, 0.225 / 0.44e-3))
    assert st["b"] == pytest.approx((0.80e-3, 0.2 / 0.40e-3))
    with pytest.raises(BenchError):
        C.stages_from_op(dict(got, out_v_qp=2.6, out_v_qn=2.6), 2.5)


def test_output_node_sources_sizes():
    stages = {"a": (0.88e-3, 510.0), "b": (0.90e-3, 490.0)}
    src = {n: (a, b, psd) for n, a, b, psd in C.ring_sources(stages, 27.0)}
    kt4 = 4 * 1.380649e-23 * 300.15
    assert set(src) == {"inr_ip", "inr_in", "inr_qp", "inr_qn"}                      # no tail sources: the tails are .noise's
    assert src["inr_ip"][2] == pytest.approx(kt4 / 510.0 + 2 * 1.602176634e-19 * 0.44e-3)
    assert src["inr_qn"][2] == pytest.approx(kt4 / 490.0 + 2 * 1.602176634e-19 * 0.45e-3)
    assert src["inr_qp"][:2] == ("vccv", "qp")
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
                          "g_ie_0 = 1.500e-4", "g_ie_1 = 1.5039e-4",
                          "g_if_0 = 1.05e-4", "g_ic_0 = 2.1e-4"])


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
