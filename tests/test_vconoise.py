"""The VCO noise readers, the probed copy of the VCO, the tails' gains and the source sizes (beryl.charac.vconoise):
known answers, and missing or garbled inputs fail."""

from pathlib import Path

import numpy as np
import pytest

from beryl.charac import vconoise as C
from beryl.kit import BenchError
from beryl.measure.raw import Plot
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
X904 ip qp tia vss npn13g2 nx=1
X905 ip qp tia vss npn13g2 nx=1
X906 ip qp tia vss npn13g2 nx=1
Xsa_xq3 in ip tla vss npn13g2 nx=1
Xsa_xq4 ip in tla vss npn13g2 nx=1 m=2
Xsb_xq1 qn ip tib vss npn13g2 nx=1
Xsb_xq2 qp in tib vss npn13g2 nx=1
Xsb_xq3 qn qp tlb vss npn13g2 nx=1
Xsb_xq4 qp qn tlb vss npn13g2 nx=1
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
RING = C.ring_transistors(EXTRACTED)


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
    # the extraction's units of one cascode, each moved (X865, X866 on tlb as the drawn VCO gives them)
    text2, groups2 = C.probed_vco(EXTRACTED.replace("Xqclb tlb vdd slb vss npn13g2 nx=1",
                                                    "X865 tlb vdd slb vss npn13g2 nx=1\nX866 tlb vdd slb vss npn13g2 nx=1"))
    assert "X865 tlb_cprobe vdd slb vss npn13g2 nx=1" in text2 and "X866 tlb_cprobe vdd slb vss npn13g2 nx=1" in text2
    assert text2.count("vprobe_tlb tlb tlb_cprobe 0") == 1
    assert groups2["x865"] == groups2["x866"] == "cascodes"
    assert "Xqcla tla_cprobe vdd sla vss npn13g2 nx=1 m=2" in lines                   # m and the rest kept
    assert "Xqcib tib_cprobe vdd sib vss npn13g2 nx=1" in lines                       # continuation joined
    assert "Cw32 in tia 3.5e-16" in lines and "r1 a b 1k" not in text                 # nothing else changed
    # each ring transistor's base on a lead of its own (its units together), the lead open in the copy
    leads = {q.units: q.lead.split(".", 1)[1] for q in RING}
    assert "X904 ip " + leads[("x904", "x905", "x906")] + " tia vss npn13g2 nx=1" in lines
    assert "X906 ip " + leads[("x904", "x905", "x906")] + " tia vss npn13g2 nx=1" in lines
    assert "Xsa_xq4 ip " + leads[("xsa_xq4",)] + " tla vss npn13g2 nx=1 m=2" in lines
    assert not any(l.split()[:3] == ["X904", "ip", "qp"] for l in lines)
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
    (lambda t: t.replace("Xqcia tia vdd", "Xqcia tix vdd"), "no cascode .* on tia"),
    (lambda t: t.replace("Xqclb tlb vdd", "Xqclb slb vdd"), "no cascode .* on tlb"),
    (lambda t: t.replace(".subckt vco ", ".subckt vco2 "), "0 subcircuits"),
    (lambda t: t + t[t.index(".subckt vco "):t.index(".subckt other")], "2 subcircuits"),
    (lambda t: t.replace("Xsa_xq1 in qn tia", "Xsa_xq1 in qn tix").replace("Cw32 in tia", "Cw32 in tix")
     .replace("ip qp tia", "ip qp tix"), "reaches nothing but its cascode"),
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
    deck = C.tails_noise_deck(Ctx(), tmp_path / "p.spice", {"ifine": 40e-6, "icoarse": 240e-6, "icentre": 150e-6},
                              RING, k)
    line = next(line for line in deck.splitlines() if line.startswith("bnf "))
    assert "1.500000e+12*i(v.xv.vprobe_tia)" in line and "-2.500000e+12*i(v.xv.vprobe_tlb)" in line
    assert "ipin_icoarse 0 icoarse dc 2.400000e-04" in deck
    assert ".options sparse" in deck and "noise v(nf) vnin dec 10" in deck and "write charac_tails_noise.raw all" in deck


def test_tails_op_deck_is_the_tails_circuit_with_its_operating_point_and_no_noise_run(tmp_path):
    class Ctx:
        def includes(self, parents):
            return ".include header\n.include cells\n"
    pins = {"ifine": 40e-6, "icoarse": 240e-6, "icentre": 150e-6}
    deck = C.tails_op_deck(Ctx(), tmp_path / "p.spice", pins, RING)
    full = C.tails_noise_deck(Ctx(), tmp_path / "p.spice", pins, RING, {t: 1e12 for t in C.TAILS})
    circuit = lambda text: [l for l in text.splitlines() if not l.startswith(("*", "bnf", "noise", "setplot", "write"))]
    assert circuit(deck) == circuit(full)                         # the same circuit and the same op prints
    assert "noise v(" not in deck and "write " not in deck and "setplot" not in deck
    for t in C.TAILS:
        assert f'echo "tail_i_{t} = $&a"' in deck
    assert deck.index(".control") < deck.index("\nop\n") < deck.index(".endc")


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
    src = {n: (a, b, psd) for n, kind, a, b, psd in C.ring_sources(stages, 27.0) if kind == "current"}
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
        if name == "charac_noise_pump_op":
            return "vctl = 0.6\nxcp.pg = 0.65\n"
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
    assert ctx.decks[1][0] == "charac_noise_pump_op"
    noise = ctx.decks[2][1]
    assert "vcd5 code_5 0 1.2" in noise and "vcd6 code_6 0 0.0" in noise
    assert ".nodeset v(xcp.pg)=6.5000000000e-01" in noise


# ---- the tails' conversion near 2 f0

def _modulated_ring(f_tone, k2, amp=2.5e-6, f0=5.0007e9, t_stop=6e-9, harmonic=2, t_first=0.13e-9, wobble=0.0):
    """The ring's I outputs with the frequency deviation Re{k2 amp exp(j Phi(t))} that a tone amp sin(2 pi
    f_tone t) gives through a conversion gain k2 (Phi: the tone's phase less harmonic times the ring's)."""
    t = np.arange(0, t_stop, 0.5e-12)
    theta0 = 2 * np.pi * f0 * (t - t_first)
    phi = 2 * np.pi * f_tone * t - np.pi / 2 - harmonic * theta0
    delta = 2 * np.pi * (f_tone - harmonic * f0)
    dphi = np.real(2 * np.pi * k2 * amp * np.exp(1j * phi) / (1j * delta)) + wobble * np.sin(2 * np.pi * 7.3e8 * t)
    v = 0.15 * np.sin(theta0 + dphi)
    return t, v, -v


@pytest.mark.parametrize("side", [1, -1])
def test_conversion_gain_known_answer_both_sidebands(side):
    f_tone = 1e10 + side * 4e8
    for k2 in (7.8e12 * np.exp(-1j * np.radians(76)), 2 * 7.8e12 * np.exp(-1j * np.radians(76)),
               -4.7e12 * np.exp(1j * np.radians(62))):
        t, vp, vn = _modulated_ring(f_tone, k2)
        got, info = C.conversion_fm(t, vp, vn, f_tone, 2.5e-6, 1e-9)
        assert abs(got / k2 - 1) < 0.01                                     # magnitude and phase: a factor 2, a sign
        assert info["f_ring"] == pytest.approx(5.0007e9, rel=5e-5)
        assert info["df"] == pytest.approx(side * 4e8 - 2 * 0.0007e9, rel=1e-3)
    # the same waveform read with the wrong amplitude gives the gain scaled by it
    t, vp, vn = _modulated_ring(f_tone, 7.8e12)
    assert abs(C.conversion_fm(t, vp, vn, f_tone, 1.25e-6, 1e-9)[0] / 15.6e12 - 1) < 0.01


def test_conversion_reader_gives_the_quasi_static_gain_its_sign():
    # harmonic 0: a 400 MHz tone drawn out of a tail that raises the frequency reads a positive real gain
    t, vp, vn = _modulated_ring(4e8, 8.6e12, harmonic=0)
    got, _ = C.conversion_fm(t, vp, vn, 4e8, 2.5e-6, 1e-9, harmonic=0)
    assert abs(got / 8.6e12 - 1) < 0.01
    t, vp, vn = _modulated_ring(4e8, -8.6e12, harmonic=0)
    assert abs(C.conversion_fm(t, vp, vn, 4e8, 2.5e-6, 1e-9, harmonic=0)[0] / -8.6e12 - 1) < 0.01


def test_conversion_reader_fails_on_what_it_cannot_read():
    t, vp, vn = _modulated_ring(1.04e10, 7.8e12)
    with pytest.raises(BenchError, match="crossings"):
        C.conversion_fm(t, 0 * vp + 0.1, vn * 0, 1.04e10, 5e-6, 1e-9)             # a stopped ring
    with pytest.raises(BenchError, match="crossings"):
        C.conversion_fm(t, vp, vn, 1.04e10, 5e-6, 5.5e-9)                          # too short a window
    with pytest.raises(BenchError, match="resolves"):
        C.conversion_fm(t, vp, vn, 2 * 5.0007e9 + 1e6, 5e-6, 1e-9)                # a tone on 2 f0: no offset to read
    with pytest.raises(BenchError):
        C.conversion_fm(t, vp, vn, 1.04e10, 0.0, 1e-9)
    with pytest.raises(BenchError):
        C.conversion_fm(t, np.where(t > 3e-9, np.nan, vp), vn, 1.04e10, 5e-6, 1e-9)
    # a tone that modulates the ring too far (index 0.3), or crossings the fit does not hold: not linear
    t2, vp2, vn2 = _modulated_ring(1.04e10, 4 * 7.8e12, amp=7.5e-6)
    with pytest.raises(BenchError, match="not a linear reading"):
        C.conversion_fm(t2, vp2, vn2, 1.04e10, 7.5e-6, 1e-9)
    t3, vp3, vn3 = _modulated_ring(1.04e10, 7.8e12, wobble=0.02)           # a second modulation the tone did not make
    with pytest.raises(BenchError, match="not a linear reading"):
        C.conversion_fm(t3, vp3, vn3, 1.04e10, 2.5e-6, 1e-9)
    t4, vp4, vn4 = _modulated_ring(1.04e10, 7.8e12, wobble=0.0005)         # one well below the tone's passes
    assert abs(C.conversion_fm(t4, vp4, vn4, 1.04e10, 2.5e-6, 1e-9)[0] / 7.8e12 - 1) < 0.02


def _conversion_runs():
    return [(t, side, 1e10 + sign * 4e8, 2.5e-6, {}) for t in C.CONVERSION_TAILS for side, sign in C.SIDEBANDS.items()]


def test_conversion_gains_of_the_runs_and_stage_b_by_symmetry():
    want = {("tia", "upper"): 7.9e12 * np.exp(-1.32j), ("tia", "lower"): 8.3e12 * np.exp(-1.34j),
            ("tla", "upper"): 4.7e12 * np.exp(1.08j), ("tla", "lower"): 5.3e12 * np.exp(1.07j)}
    runs = _conversion_runs()
    plots = []
    for tail, side, f_tone, amp, _ in runs:
        t, vp, vn = _modulated_ring(f_tone, want[(tail, side)], t_stop=5e-9)
        plots.append(Plot("t", "Transient Analysis", "real", ["time", "v(ip)", "v(in)"], np.column_stack([t, vp, vn])))
    got, info = C.conversion_gains(plots, runs)
    for (tail, side), k in want.items():
        assert abs(got[side][tail] / k - 1) < 0.01
    full = C.complete_conversion(got)
    assert set(full["upper"]) == set(C.TAILS)
    assert full["lower"]["tib"] == -got["lower"]["tia"] and full["upper"]["tlb"] == -got["upper"]["tla"]
    assert full["upper"]["tia"] == got["upper"]["tia"]
    with pytest.raises(BenchError, match="runs for"):
        C.conversion_gains(plots[:3], runs)
    with pytest.raises(BenchError, match="measured the tails"):
        C.conversion_gains(plots[:2], runs[:2])
    with pytest.raises(BenchError, match="no conversion gain of tla"):
        C.complete_conversion({"upper": {"tia": 1e12}, "lower": {"tia": 1e12, "tla": 1e12}})


def test_conversion_deck_tones_one_tail_a_run():
    from beryl.charac.vcosearch import CoarseMap

    class Ctx:
        tune_coarse_map = CoarseMap(u=(-0.1, 0.0, 0.1), v=(0.5, 0.6, 0.7))

        def includes(self, parents):
            return ".include header\n.include cells\n"
    deck, title, runs = C.conversion_deck(Ctx(), 33, 0.016, 0.6)
    declared = {w.split("=")[0] for line in deck.splitlines() if line.startswith(".param") for w in line.split()[1:]}
    altered = {line.split()[1].split("=")[0] for line in deck.splitlines() if line.startswith("alterparam")}
    assert altered and altered <= declared                        # every run parameter is one the deck declares
    assert runs[0][4]["vcg0"] == pytest.approx(0.616)   # tune's coarse node held at vlp's point
    assert [(r[0], r[1]) for r in runs] == [("tia", "upper"), ("tia", "lower"), ("tla", "upper"), ("tla", "lower")]
    assert runs[0][2] == pytest.approx(2 * 5e9 + C.K2_DF) and runs[1][2] == pytest.approx(2 * 5e9 - C.K2_DF)
    assert runs[2][4]["ka_tla"] == C.K2_AMP and runs[2][4]["ka_tia"] == 0.0 and runs[2][4]["kf"] == runs[2][2]
    for t in C.TAILS:
        assert f"ik2_{t} xv.{t} 0 dc 0 sin(0 {{ka_{t}}} {{kf}} 0)" in deck
    assert deck.count(f"tran 1p {C.K2_STOP:.4g}") == 4


def test_quadrature_power_is_the_complex_weighted_sum():
    rng = np.random.default_rng(3)
    f = np.linspace(9e9, 11e9, 9)
    a = rng.normal(size=f.size) + 1j * rng.normal(size=f.size)
    b = rng.normal(size=f.size) + 1j * rng.normal(size=f.size)
    c = 2 * np.pi * f * C.TAU_QUAD
    got = C.quadrature_power(f, abs(a) ** 2, abs(b) ** 2, abs(a + 1j * c * b) ** 2)
    assert got == pytest.approx(abs(a + 1j * b) ** 2, rel=1e-9)
    assert not np.allclose(got, abs(a - 1j * b) ** 2, rtol=0.01)               # the sign of j shows
    assert c[4] == pytest.approx(1.0, rel=1e-12)                               # j exactly at 2 f0


def _rc_quadrature_deck(weights):
    """A resistor's noise into two probed branches in quadrature (a capacitor and a noiseless resistor):
    i1 = v j w C, i2 = v / R2, the quadrature outputs of weights on them, three .noise runs near 2 f0."""
    lines = ["* quadrature outputs on two currents in quadrature", "r1 a 0 1k", "vp1 a b1 0", "c1 b1 0 15.158e-15",
             "vp2 a b2 0", "r2 b2 0 1k noisy=0"]
    lines += C.quadrature_lines("kq", weights, {"p1": "i(vp1)", "p2": "i(vp2)"}, scale=1.0)
    sweep = "lin 21 9e9 11e9"
    return "\n".join(lines + C._noise_runs([(f"q_{p}.raw", f"nkq{p}", sweep) for p in "abc"])) + "\n"


@pytest.mark.parametrize("g", [0.5, -0.5])
def test_quadrature_outputs_through_ngspice_known_answer(tmp_path, g):
    import shutil
    import subprocess
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "q.sp").write_text(_rc_quadrature_deck({"p1": 1 + 0j, "p2": 1j * g}))
    subprocess.run(["ngspice", "-b", "q.sp"], cwd=tmp_path, check=True, capture_output=True)
    f, s, dev = C.quadrature_from_raws([tmp_path / f"q_{p}.raw" for p in "abc"], "test", scale=1.0)
    # |i1 + j g i2|^2 = |v|^2 (w C + g / R2)^2, |v|^2 = 4kT/R1 |1 / (1/R1 + 1/R2 + j w C)|^2 at 27 C
    w, r, cap = 2 * np.pi * f, 1e3, 15.158e-15
    v2 = 4 * C.K_BOLTZMANN * 300.15 / r * np.abs(1 / (2 / r + 1j * w * cap)) ** 2
    assert s == pytest.approx(v2 * (w * cap + g / r) ** 2, rel=1e-3)
    assert set(dev) - set(C.BENCH_DEVICES) == {"r1"} and dev["r1"] == pytest.approx(s, rel=1e-3)


def test_quadrature_from_raws_fails_on_garbled_runs(tmp_path):
    f = np.linspace(9e9, 11e9, 21)
    def raw(name, s, devices=("r1",), freq=f):
        vec = {"frequency": freq, "onoise_spectrum": np.sqrt(s)}
        vec.update({f"onoise_{d}": np.sqrt(s / len(devices)) for d in devices})
        write_raw(tmp_path / name, "Noise Spectral Density Curves", vec)
        return tmp_path / name
    c = 2 * np.pi * f * C.TAU_QUAD
    a, b = 1.0 + 0 * f, 4.0 + 0 * f
    good = [raw("a.raw", a), raw("b.raw", b), raw("c.raw", a + c ** 2 * b)]     # A and B in phase: |A + jB|^2 = 5
    assert C.quadrature_from_raws(good, "test", scale=1.0)[1] == pytest.approx(5.0 + 0 * f, rel=1e-9)
    assert C.quadrature_from_raws(good, "test", scale=1e-3)[1] == pytest.approx(5e6 + 0 * f, rel=1e-9)
    with pytest.raises(BenchError, match="different frequencies"):
        C.quadrature_from_raws(good[:2] + [raw("cf.raw", a + c ** 2 * b, freq=f * 1.01)], "test")
    with pytest.raises(BenchError, match="different devices"):
        C.quadrature_from_raws(good[:2] + [raw("cd.raw", a + c ** 2 * b, devices=("r2",))], "test")
    # |A + jcB|^2 below (|A| - c |B|)^2, which no A and B allow: the combination goes negative where c < 1
    bad = [raw("a4.raw", 4 * a), raw("b4.raw", b / 4), raw("c4.raw", 0.1 + 0 * f)]
    with pytest.raises(BenchError, match="not positive"):
        C.quadrature_from_raws(bad, "test")
    with pytest.raises(BenchError):
        C.quadrature_from_raws(good[:2] + [tmp_path / "none.raw"], "test")


def test_tails_noise_deck_near_2f0_weights_each_sideband(tmp_path):
    class Ctx:
        def includes(self, parents):
            return ".include header\n.include cells\n"
    k = {"tia": 1.5e12, "tla": -2.5e12, "tib": 1.5e12, "tlb": -2.5e12}
    k2 = {"upper": {"tia": 2e12 - 7e12j, "tla": 2e12 + 4e12j, "tib": -2e12 + 7e12j, "tlb": -2e12 - 4e12j},
          "lower": {"tia": 1e12 - 8e12j, "tla": 3e12 + 5e12j, "tib": -1e12 + 8e12j, "tlb": -3e12 - 5e12j}}
    deck = C.tails_noise_deck(Ctx(), tmp_path / "p.spice", {"ifine": 40e-6, "icoarse": 240e-6, "icentre": 150e-6},
                              RING, k, k2)
    lines = deck.splitlines()
    ua = next(line for line in lines if line.startswith("bkua "))
    ub = next(line for line in lines if line.startswith("bkub "))
    assert "2.000000e+00*i(v.xv.vprobe_tia)" in ua and "-2.000000e+00*i(v.xv.vprobe_tlb)" in ua     # 1 V a THz
    assert "-7.000000e+00*i(v.xv.vprobe_tia)" in ub and "5.000000e+00*i(v.xv.vprobe_tla)" not in ub
    assert f"ckuq nkub nkuq {C.TAU_QUAD:.6e}" in lines and "bklc nklc 0 v = v(nkla) + i(vklq)" in lines
    assert "noise v(nf) vnin dec 10 1.000e+03 1.000e+09 1" in lines
    assert "noise v(nkuc) vnin lin 81 9.000000e+09 1.100000e+10 1" in lines
    i = lines.index("noise v(nklb) vnin lin 81 9.000000e+09 1.100000e+10 1")
    assert lines[i + 1:i + 3] == ["setplot noise11", "write charac_tails_2f0_lower_b.raw all"]


# ---- the ring pairs' base noise: the ring's transistors, the kit's rb, the sources' sizes and kinds

def test_ring_transistors_of_an_extracted_vco():
    ring = {q.units: q for q in RING}
    assert len(RING) == C.RING_TRANSISTORS and len({q.key for q in RING}) == 8
    q = ring[("x904", "x905", "x906")]                        # three Nx=1 units on the same nets: one transistor
    assert (q.count, q.nx, q.base, q.collector, q.emitter) == (3, 1.0, "qp", "ip", "xv.tia")
    assert q.lead.startswith("xv.qp" + C.BASE_SUFFIX)
    assert ring[("xsa_xq4",)].count == 2                      # m counts its units
    assert ring[("xsa_xq1",)].base == "qn" and ring[("xsa_xq1",)].emitter == "xv.tia"
    assert len({q.lead for q in RING}) == 8                   # a lead of its own for each transistor
    assert sorted(q.emitter for q in RING) == sorted(f"xv.{t}" for t in C.TAILS for _ in (0, 1))


def test_ring_transistors_of_the_schematic_vco():
    text = (ROOT / "circuits" / "vco.spice").read_text()
    ring = C.ring_transistors(text)
    assert len(ring) == 8 and all(q.count == 3 and q.nx == 1.0 for q in ring)
    by_unit = {q.units[0]: q for q in ring}
    assert by_unit["xsa.xq1"].base == "qn" and by_unit["xsa.xq1"].collector == "in"   # xsa: inp = qn, outn = in
    assert by_unit["xsa.xq1"].lead == "xv.xsa.inp" + C.BASE_SUFFIX + "_xq1" and by_unit["xsa.xq1"].emitter == "xv.tia"
    assert by_unit["xsb.xq4"].base == "qn" and by_unit["xsb.xq4"].emitter == "xv.tlb"  # xsb: outn = qn, tl = tlb
    copy = C.probed_vco(text)[0].splitlines()
    assert "xsa qn qp ip in tia tla vcc vss vco_stage" + C.STAGE_COPY_SUFFIX in copy
    assert "xq1 outn inp" + C.BASE_SUFFIX + "_xq1 ti vss npn13G2 Nx=1 m=3" in copy
    assert "xq4 outp outn" + C.BASE_SUFFIX + "_xq4 tl vss npn13G2 Nx=1 m=3" in copy
    assert sum(l.startswith(".subckt vco_stage") for l in copy) == 1 and copy[-1] == ".ends"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Xsb_xq4 qp qn tlb vss npn13g2 nx=1\n", ""), "7 transistors"),
    (lambda t: t.replace("Xsb_xq4 qp qn tlb", "Xsb_xq4 qp ip tlb"), "the output ip is the base of 3"),
    (lambda t: t.replace("Xsb_xq4 qp qn tlb", "Xsb_xq4 qp qn tib"), "the tail tib is the emitter of 3"),
    (lambda t: t.replace("X905 ip qp tia vss npn13g2 nx=1", "X905 ip qp tia vss npn13g2 nx=2"), "different Nx"),
    (lambda t: t.replace("Xsa_xq4 ip in tla vss npn13g2 nx=1 m=2", "Xsa_xq4 ip in tla vss npn13g2 nx=1 m=x"),
     "not a number"),
])
def test_ring_transistors_fail_clearly(edit, message):
    with pytest.raises(BenchError, match=message):
        C.ring_transistors(edit(EXTRACTED))


def _kit(tmp_path, rbx="'6.93E+00*(4/Nx)**0.95*vbic_rbx'", section_params=".param vbic_rbx = 1.12", xrb="0.90"):
    """A small kit in the layout of IHP's: a corner file whose section includes a model file with npn13G2."""
    (tmp_path / "hbt_mod.lib").write_text(
        "* model\n.subckt npn13G2 c b e bn\n.param Nx=1\nQnpn13G2 c b e s1 t npn13G2_NX_vbic\n"
        ".model npn13G2_NX_vbic npn\n+ level = 9\n+ tnom = 27\n"
        f"+ rbx = {rbx}\n+ rbi = '2.20E+01*(4/Nx)**0.95*vbic_rbx'\n+ xrb = {xrb}\n+ xre = -0.42\n.ends npn13G2\n"
        ".subckt npn13G2l c b e bn\n.model npn13G2l_NX_vbic npn\n+ rbx = 1\n.ends npn13G2l\n")
    (tmp_path / "cornerHBT.lib").write_text(
        ".LIB hbt_typ\n.param vbic_rbx = 1.0\n.include hbt_mod.lib\n.ENDL hbt_typ\n"
        f".LIB hbt_wcs\n{section_params}\n.param vbic_re = 1.2\n.include hbt_mod.lib\n.ENDL hbt_wcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* slow\n.lib {tmp_path / 'cornerMOSlv.lib'} mos_ss\n.lib {tmp_path / 'cornerHBT.lib'} hbt_wcs\n"
                      ".temp 100\n")
    return header


def test_kit_base_resistance_known_answer(tmp_path):
    rb, info = C.kit_base_resistance(_kit(tmp_path), 1, 100.0)
    scale = 1.12 * 4 ** 0.95 * (373.15 / 300.15) ** 0.9          # vbic_rbx, (4/Nx)^0.95, (T/Tnom)^xrb
    assert rb == pytest.approx((6.93 + 22.0) * scale, rel=1e-9)
    assert info["section"] == "hbt_wcs" and info["vbic_rbx"] == 1.12 and info["xrbx"] == 0.9
    rb2, _ = C.kit_base_resistance(_kit(tmp_path), 2, 27.0)     # Nx = 2 at tnom: half the emitter, (4/2)^0.95
    assert rb2 == pytest.approx((6.93 + 22.0) * 1.12 * 2 ** 0.95, rel=1e-9)


def test_kit_base_resistance_of_the_kit_at_tt(tmp_path):
    """The kit's own files at tt: one Nx=1 unit about 108 ohm at 27 C, so three in parallel about 36 ohm (the
    review's figure for a ring transistor)."""
    from beryl.kit import pdk_root
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk_root() / 'ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib'} hbt_typ\n")
    rb, info = C.kit_base_resistance(header, 1, 27.0)
    assert rb / 3 == pytest.approx(36.0, abs=0.1) and info["rbx"] < info["rbi"]


@pytest.mark.parametrize("edit, message", [
    (lambda h: h.write_text("* no hbt\n.lib x/cornerMOSlv.lib mos_tt\n"), "0 times"),
    (lambda h: h.write_text(h.read_text().replace("hbt_wcs", "hbt_bcs")), "0 sections named hbt_bcs"),
    (lambda h: (h.parent / "hbt_mod.lib").write_text("* empty\n"), "0 subcircuits named npn13g2"),
    (lambda h: (h.parent / "hbt_mod.lib").unlink(), "can't be read"),
])
def test_kit_base_resistance_fails_on_missing_or_garbled_kits(tmp_path, edit, message):
    header = _kit(tmp_path)
    edit(header)
    with pytest.raises(BenchError, match=message):
        C.kit_base_resistance(header, 1, 27.0)


@pytest.mark.parametrize("kw, message", [
    (dict(rbx="'6.93*vbic_rbz'"), "names vbic_rbz"),
    (dict(rbx="'6.93*__import__(1)'"), "not an expression this reader evaluates"),
    (dict(section_params=".param vbic_rbx = 'gauss(1, 0.04, 3)'"), "names vbic_rbx"),
])
def test_kit_base_resistance_refuses_what_it_cannot_evaluate(tmp_path, kw, message):
    with pytest.raises(BenchError, match=message):
        C.kit_base_resistance(_kit(tmp_path, **kw), 1, 27.0)


def test_base_sources_sizes_and_kinds():
    ib = {q.key: 1e-6 * (k + 1) for k, q in enumerate(RING)}
    src = {name: (kind, a, b, psd) for name, kind, a, b, psd in C.base_sources(RING, {1.0: 108.0}, ib, 27.0)}
    kt4 = 4 * C.K_BOLTZMANN * 300.15
    assert len(src) == 16
    for k, q in enumerate(RING):
        kind, a, b, psd = src[f"rb_{q.key}"]
        assert (kind, a, b) == ("series", q.base, q.lead) and psd == pytest.approx(kt4 * 108.0 / q.count, rel=1e-12)
        kind, a, b, psd = src[f"ibs_{q.key}"]
        assert (kind, a, b) == ("current", q.lead, q.emitter)
        assert psd == pytest.approx(2 * 1.602176634e-19 * 1e-6 * (k + 1), rel=1e-12)
    with pytest.raises(BenchError, match="no base resistance"):
        C.base_sources(RING, {2.0: 108.0}, ib, 27.0)
    with pytest.raises(BenchError, match="no base current"):
        C.base_sources(RING, {1.0: 108.0}, dict(ib, q3=0.0), 27.0)


def test_base_currents_from_the_operating_point():
    got = {f"tail_i_{t}": 1e-3 for t in C.TAILS}
    got.update({f"ring_ib_{q.key}": 2e-6 for q in RING})
    assert C.base_currents(got, RING) == {q.key: 2e-6 for q in RING}
    with pytest.raises(BenchError, match="base current"):
        C.base_currents(dict(got, ring_ib_q0=-2e-6), RING)                # the lead's current the wrong way
    with pytest.raises(BenchError, match="base current"):
        C.base_currents(dict(got, ring_ib_q1=1e-4), RING)                 # a current gain of 5
    with pytest.raises(KeyError):
        C.base_currents({k: v for k, v in got.items() if k != "ring_ib_q2"}, RING)


def test_ring_noise_lines_are_current_sources_only():
    src = [("inr_ip", "current", "vccv", "ip", 1e-22), ("rb_q0", "series", "in", "xv.in_rbase0", 6e-19)]
    lines = C.ring_noise_lines(src)
    assert lines[0].startswith("inr_ip vccv ip dc 0 trrandom(2 ")
    assert lines[1] == f"rrb_q0 in xv.in_rbase0 {C.RB_SERIES_R:g}" and len(lines) == 3    # the lead closed by it
    assert lines[2].startswith("irb_q0 in xv.in_rbase0 dc 0 trrandom(2 ")                  # across it
    sigma = float(lines[2].split()[-2])                                   # A across RB_SERIES_R: V in series
    assert sigma * C.RB_SERIES_R == pytest.approx(C.RING_NOISE_GAIN * np.sqrt(6e-19 / (2 * C.RING_NOISE_TS)), rel=1e-5)
    assert C.check_trrandom_kinds("\n".join(lines)) == "i"
    with pytest.raises(BenchError, match="i element"):
        C.ring_noise_lines([("vnr_ip", "current", "vccv", "ip", 1e-22)])
    with pytest.raises(BenchError, match="twice"):
        C.ring_noise_lines(src + [("inr_ip", "current", "vccv", "in", 1e-22)])
    with pytest.raises(BenchError, match="no known kind"):
        C.ring_noise_lines([("inr_ip", "voltage", "vccv", "ip", 1e-22)])
    with pytest.raises(BenchError, match="PSD"):
        C.ring_noise_lines([("inr_ip", "current", "vccv", "ip", float("nan"))])


def test_a_deck_mixing_trrandom_voltage_and_current_sources_is_refused():
    currents = "\n".join(C.ring_noise_lines([("inr_ip", "current", "vccv", "ip", 1e-22)]))
    voltage = "vrb_q0 in xv.in_rbase0 dc 0 trrandom(2 2e-12 0 1e-3 0)"
    assert C.check_trrandom_kinds(voltage) == "v" and C.check_trrandom_kinds("* none\nr1 a 0 1k") is None
    with pytest.raises(BenchError, match="mixes trrandom voltage sources .vrb_q0. with trrandom current sources .inr_ip."):
        C.check_trrandom_kinds(currents + "\n" + voltage, "the ring deck")
    with pytest.raises(BenchError, match="mixes"):                           # a continuation line's trrandom too
        C.check_trrandom_kinds(currents + "\nvx a b dc 0\n+ trrandom(2 2e-12 0 1 0)")
    with pytest.raises(BenchError, match="neither"):
        C.check_trrandom_kinds("bx a b v = trrandom(2 2e-12 0 1 0)")
    assert C.check_trrandom_kinds(currents + "\n* vx a b dc 0 trrandom(2 2e-12 0 1 0)") == "i"   # a comment


def test_the_ring_deck_generator_refuses_a_mixed_deck(tmp_path, monkeypatch):
    """ring_deck on the VCO bench's lock deck: the probed copy in place of the VCO and the sources in; a
    trrandom voltage source among the lines makes it raise."""
    from beryl.charac import vcosearch
    monkeypatch.setattr(vcosearch, "coarse_hold", lambda ctx, u: {"vcg0": 0.5})

    class Ctx:
        def includes(self, parents=()):
            return ".include header\n.include cells\n"
    currents = C.ring_noise_lines([("inr_ip", "current", "vccv", "ip", 1e-22), ("rb_q0", "series", "in", "xv.l", 1e-19)])
    text, title = C.ring_deck(Ctx(), 289, 0.0, 0.6, currents, tmp_path / "p.spice")
    assert title == "charac_ring" and f'.include "{tmp_path / "p.spice"}"' in text
    assert f"xv ifine icoarse icentre ip in qp qn vccv vddv 0 {C.PROBED_SUBCKT}" in text
    assert " 0 vco\n" not in text and f"rrb_q0 in xv.l {C.RB_SERIES_R:g}" in text
    with pytest.raises(BenchError, match="mixes"):
        C.ring_deck(Ctx(), 289, 0.0, 0.6, currents + ["vbad a b dc 0 trrandom(2 2e-12 0 1e-3 0)"], tmp_path / "p.spice")


def test_the_project_s_written_decks_hold_one_kind_of_trrandom_source():
    for path in sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("circuits/*.spice")):
        C.check_trrandom_kinds(path.read_text(), str(path))


class _PumpCtx:
    vdd = 1.2

    def includes(self, parents):
        return ".include header\n.include cells\n"


def test_the_pump_op_deck_is_the_noise_decks_loop_node_alone():
    deck = C.pump_op_deck(_PumpCtx(), 300, 1)
    noise = C.noise_deck(_PumpCtx(), 300, 1, 1e12, 2e12, 3e12)
    assert "xcp upp upn dnp dnn vctl icp_0 icp_1 en vdd 0 cp" in deck and "xlpf vctl vref 0 lpf" in deck
    # no tune, DAC or VCO: the loop node's own operating point
    assert " tune" not in deck and "centre_dac" not in deck and " vco" not in deck
    assert deck.index(".control") < deck.index("\nop\n") < deck.index("print all") < deck.index(".endc")
    # its lines are the noise deck's, in the same order
    lines = [l for l in deck.splitlines()[1:] if not l.startswith((".control", "op", "print", ".endc", ".end"))]
    body = noise.splitlines()
    assert body[1:1 + len(lines)] == lines


def test_the_noise_deck_starts_from_the_pumps_own_nets():
    log = ("Note: op\nvctl = 5.7237738009e-01\nxcp.pg = 6.5063895193e-01\nxcp.r = 5.7862468875e-01\n"
           "n.xcp.x63.nsg13_lv_nmos#gp = 1.0e-01\nxv.ip = 2.0\nvdd#branch = -1e-3\n")
    ns = C.pump_nodeset(log)
    assert ns == [".nodeset v(vctl)=5.7237738009e-01", ".nodeset v(xcp.pg)=6.5063895193e-01",
                  ".nodeset v(xcp.r)=5.7862468875e-01"]
    deck = C.noise_deck(_PumpCtx(), 300, 1, 1e12, 2e12, 3e12, ns)
    assert all(line in deck.splitlines() for line in ns)
    assert deck.index(".nodeset v(vctl)") < deck.index(".control")
    # no start given: no .nodeset
    assert ".nodeset" not in C.noise_deck(_PumpCtx(), 300, 1, 1e12, 2e12, 3e12)


def test_a_pump_op_without_vctl_or_the_pumps_nets_fails():
    with pytest.raises(BenchError, match="no vctl or no net of the pump"):
        C.pump_nodeset("xcp.pg = 0.65\n")
    with pytest.raises(BenchError, match="no vctl or no net of the pump"):
        C.pump_nodeset("vctl = 0.57\nxv.ip = 2.0\n")
    with pytest.raises(BenchError, match="no vctl or no net of the pump"):
        C.pump_nodeset("")
