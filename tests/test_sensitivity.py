"""beryl.mismatch.sensitivity: each instance's draw moved by one sigma, and the figures' changes by cause."""

import math
import shutil

import pytest

from beryl import kit
from beryl.kit import BenchError
from beryl.mismatch import sensitivity as sens

SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED",
                "SPICE_USERINIT_DIR", "PDK", "OPENBLAS_NUM_THREADS")


def test_the_kits_delvto_coefficients_are_read_from_its_files(tmp_path):
    got = sens.delvto_coefficients()
    assert got == {("lv", "n"): 0.0039, ("lv", "p"): 0.0022, ("hv", "n"): 0.007, ("hv", "p"): 0.0045}
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n"
                                                         ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    with pytest.raises(sens.SensitivityError, match="can't be read"):
        sens.delvto_coefficients(tmp_path)
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n")
    with pytest.raises(sens.SensitivityError, match="sg13g2_hv_pmos"):
        sens.delvto_coefficients(tmp_path)


LISTING = """
  10 : n.xcp.xta0.nsg13_lv_nmos xcp.ta nref xcp.sa0 0 xcp.xta0:sg13g2_lv_nmos_psp w=    2.300000000000000e-06     l=    1.000000000000000e-06     nf=    1.000000000000000e+00     mult=    2.000000000000000e+00     delvto=    0.0e+00     factuo=    1.0e+00
  11 : n.xcp.xmp0.nsg13_lv_pmos xcp.vctl pg xcp.sp0 vdd xcp.xmp0:sg13g2_lv_pmos_psp w=    4.800000000000000e-05     l=    1.000000000000000e-06     nf=    8.0e+00     mult=    1.000000000000000e+00     delvto=    0.0e+00     factuo=    1.0e+00
  12 : q.x1.xl1.xqt1.qnpn13g2 a b c d e x:npn13g2_nx_vbic dtemp=    0.0e+00     m=1
  13 : n.x1.xl1.xrl1.nr1 vcc 0 qp dt x:res_rppd l=    2.5e-06     w=    1.006e-06     m=    1.0e+00     sw_mman=0 nsmm_rsh=    1.0e+00     nsmm_w=    1.0e+00     nsmm_l=    1.0e+00
  14 : c.x1.xckd.xc1.c1 a 0 cmim_core l=    4.4e+00     w=    4.4e+00     m=    1.0e+00
  15 : c.x1.cwc1 a 0   2.0e-15     m=1
"""


def test_each_kind_moves_by_its_own_sigma():
    geometry = sens.read_geometry(LISTING)
    assert geometry["n.xcp.xta0.nsg13_lv_nmos"] == {"w": 2.3e-6, "l": 1e-6, "mult": 2.0}
    assert "c.x1.cwc1" not in geometry                      # a plain capacitor
    base = {"n.xcp.xta0.nsg13_lv_nmos": {"delvto": 0.0}, "n.xcp.xmp0.nsg13_lv_pmos": {"delvto": 0.0},
            "q.x1.xl1.xqt1.qnpn13g2": {"area": 1.0}, "n.x1.xl1.xrl1.nr1": {"nsmm_rsh": 0.0},
            "c.x1.xckd.xc1.c1": {"scale": 1.0}}
    got = {d: (p, s) for d, p, s in sens.moves(base, geometry, sens.delvto_coefficients())}
    assert got["n.xcp.xta0.nsg13_lv_nmos"] == ("delvto", pytest.approx(0.0039 / math.sqrt(4.6), rel=1e-9))
    assert got["n.xcp.xmp0.nsg13_lv_pmos"] == ("delvto", pytest.approx(0.0022 / math.sqrt(48.0), rel=1e-9))
    assert got["q.x1.xl1.xqt1.qnpn13g2"] == ("area", 0.1)
    assert got["n.x1.xl1.xrl1.nr1"] == ("nsmm_rsh", 1.0)
    assert got["c.x1.xckd.xc1.c1"] == ("scale", pytest.approx(0.01 / 4.4, rel=1e-9))
    short = {d: g for d, g in geometry.items() if "xta0" not in d}
    with pytest.raises(sens.SensitivityError, match="xta0.nsg13_lv_nmos: no size"):
        sens.moves(base, short, sens.delvto_coefficients())
    with pytest.raises(sens.SensitivityError, match="no number for mult"):
        sens.read_geometry(LISTING.replace("mult=    2.0", "mult=    x2.0"))


def test_the_base_is_the_nominal_circuit_not_the_kits_switched_off_draw():
    drawn = {"n.a.nsg13_lv_nmos": {"w": 1.01e-6, "l": 0.129e-6, "delvto": 0.01, "factuo": 0.99},
             "q.b.qnpn13g2": {"area": 1.07}, "n.c.nr1": {"nsmm_rsh": 1.4, "nsmm_w": 0.2, "nsmm_l": -0.3},
             "c.d.c1": {"scale": 1.001}}
    nominal = {"n.a.nsg13_lv_nmos": {"w": 1e-6, "l": 0.13e-6}}
    base = sens.base_values(drawn, nominal)
    assert base["n.a.nsg13_lv_nmos"] == {"w": 1e-6, "l": 0.13e-6, "delvto": 0.0, "factuo": 1.0}
    assert base["q.b.qnpn13g2"] == {"area": 1.0} and base["c.d.c1"] == {"scale": 1.0}
    assert base["n.c.nr1"] == {"nsmm_rsh": 0.0, "nsmm_w": 0.0, "nsmm_l": 0.0}
    with pytest.raises(sens.SensitivityError, match="no nominal w"):
        sens.base_values(drawn, {})
    one = sens.moved(base, "q.b.qnpn13g2", "area", 0.1)
    assert one["q.b.qnpn13g2"] == {"area": 1.1} and base["q.b.qnpn13g2"] == {"area": 1.0}
    with pytest.raises(sens.SensitivityError, match="not in the deck's draws"):
        sens.moved(base, "q.x.qnpn13g2", "area", 0.1)


def test_a_named_instance_the_deck_does_not_hold_fails():
    mv = [("q.x1.xl1.xqt1.qnpn13g2", "area", 0.1), ("n.x1.xl1.xrl1.nr1", "nsmm_rsh", 1.0)]
    assert sens.select(mv, ()) == mv
    assert sens.select(mv, ["x1.xl1.xqt1"]) == mv[:1]
    assert sens.select(mv, ["n.x1.xl1.xrl1.nr1"]) == mv[1:]
    with pytest.raises(sens.SensitivityError, match="no instance x1.xl9.xqt1"):
        sens.select(mv, ["x1.xl1.xqt1", "x1.xl9.xqt1"])


def test_only_the_devices_a_deck_holds_get_alter_lines():
    deck = ("* d\n.include h\nx1 a b hogge_pd\n.subckt local a\nxinner a 0 r\n.ends\nXcp c d cp\nvhold c 0 1\n"
            ".control\nop\n.endc\n.end\n")
    assert sens.top_instances(deck) == {"x1", "xcp"}
    values = {"q.x1.xl1.xqt1.qnpn13g2": {"area": 1.0}, "n.xcp.xta0.nsg13_lv_nmos": {"delvto": 0.0},
              "q.xv.xsa.xq1.qnpn13g2": {"area": 1.0}}
    assert set(sens.restrict(values, deck)) == {"q.x1.xl1.xqt1.qnpn13g2", "n.xcp.xta0.nsg13_lv_nmos"}


def _linear(coefficients):
    """A fake measurement: figure = sum of c * (value - base) over the devices' moved parameters."""
    def measure(base):
        def run(tag, values):
            out = {"f": 0.0, "g": 1.0}
            for (device, param), c in coefficients.items():
                out["f"] += c * (values[device][param] - base[device][param])
            if values["q.bad.qnpn13g2"]["area"] != 1.0:
                raise BenchError("no lock point between the phases")
            return out
        return run
    return measure


def test_contributions_ranking_and_rss_of_a_linear_toy():
    base = {"q.a.x1.qnpn13g2": {"area": 1.0}, "q.a.x2.qnpn13g2": {"area": 1.0}, "n.b.r1.nr1": {"nsmm_rsh": 0.0},
            "q.bad.qnpn13g2": {"area": 1.0}}
    coefficients = {("q.a.x1.qnpn13g2", "area"): 3.0, ("q.a.x2.qnpn13g2", "area"): -5.0,
                    ("n.b.r1.nr1", "nsmm_rsh"): 0.02}
    mv = [("q.a.x1.qnpn13g2", "area", 0.1), ("q.a.x2.qnpn13g2", "area", 0.1), ("n.b.r1.nr1", "nsmm_rsh", 1.0),
          ("q.bad.qnpn13g2", "area", 0.1)]
    base_figs, rows = sens.measure_all(_linear(coefficients)(base), base, mv, jobs=2, log=lambda s: None)
    assert base_figs == {"f": 0.0, "g": 1.0}
    got, failed = sens.contributions(base_figs, rows, {"n.b.r1.nr1": (1.5, 0.01, 0.005, 0.002)}, ("f",))
    assert failed == ["bad: no lock point between the phases"]
    c = {r["instance"]: r["contribution"]["f"] for r in got}
    assert c == {"a.x1": pytest.approx(0.3), "a.x2": pytest.approx(-0.5), "b.r1": pytest.approx(0.03)}   # x 1.5
    assert sens.rss(got, "f") == pytest.approx(math.sqrt(0.09 + 0.25 + 0.0009))
    assert [r["instance"] for r in sens.ranked(got, "f")] == ["a.x2", "a.x1", "b.r1"]
    assert [r["instance"] for r in sens.ranked(list(reversed(got)), "f")] == ["a.x2", "a.x1", "b.r1"]
    assert sens.by_block(got, "f", depth=1) == {"a": pytest.approx(math.sqrt(0.34)), "b": pytest.approx(0.03)}
    assert sens.by_block(got, "f") == sens.by_block(got, "f", depth=1)          # each device's own subcircuit
    with pytest.raises(sens.SensitivityError, match="gave no h"):
        sens.contributions(base_figs, rows, {}, ("f", "h"))
    # minus one sigma: the changes negated, the same contributions for a linear figure
    minus = [(d, p, -step) for d, p, step in mv[:3]]
    _, rows = sens.measure_all(_linear(coefficients)(base), base, minus, jobs=1, log=lambda s: None)
    again, _ = sens.contributions(base_figs, rows, {"n.b.r1.nr1": (1.5, 0.01, 0.005, 0.002)}, ("f",))
    assert {r["instance"]: r["contribution"]["f"] for r in again} == {k: pytest.approx(v, rel=1e-9) for k, v in c.items()}


def test_the_resistors_factor_is_the_whole_resistances_sigma_over_its_sheets():
    log = "\n".join(["stage base", "@n.x.r1.nr1[r_dc] = 1000", "@n.x.r2.nr1[r_dc] = 500",
                     "stage nsmm_rsh", "@n.x.r1.nr1[r_dc] = 1008", "@n.x.r2.nr1[r_dc] = 503",
                     "stage nsmm_w", "@n.x.r1.nr1[r_dc] = 994", "@n.x.r2.nr1[r_dc] = 500",
                     "stage nsmm_l", "@n.x.r1.nr1[r_dc] = 1000", "@n.x.r2.nr1[r_dc] = 504"])
    got = sens.read_factors(log, ["n.x.r1.nr1", "n.x.r2.nr1"])
    assert got["n.x.r1.nr1"] == (pytest.approx(10 / 8), pytest.approx(0.008), pytest.approx(-0.006), 0.0)
    assert got["n.x.r2.nr1"][0] == pytest.approx(5 / 3)
    with pytest.raises(sens.SensitivityError, match="r3.nr1 no r_dc for base"):
        sens.read_factors(log, ["n.x.r3.nr1"])
    with pytest.raises(sens.SensitivityError, match="does not raise"):
        sens.read_factors(log.replace("= 1008", "= 1000"), ["n.x.r1.nr1"])
    block = sens.factor_block({"n.x.r1.nr1": {"nsmm_rsh": 0.0, "nsmm_w": 0.0, "nsmm_l": 0.0}}, ["n.x.r1.nr1"])
    assert block.count("op") == 4 and "alter @n.x.r1.nr1[nsmm_w]=1.0" in block


def test_the_samples_sigma_is_signoffs_n_minus_one_and_a_failed_sample_fails(tmp_path):
    # signoff's row from two samples (a run of 2026-12-22): -0.042736 and +0.053378 gave mean +- 3 sigma
    # -0.19857 .. +0.20921
    for k, v in ((1, -0.042736), (2, 0.053378)):
        (tmp_path / "spec" / "detector" / f"tt_sample_{k}").mkdir(parents=True)
        (tmp_path / "spec" / "detector" / f"tt_sample_{k}" / "command.log").write_text(f"lock_ui = {v}\n# x = 1\n")
    got = sens.mc_samples(tmp_path, "detector", ("lock_ui",))
    mean, sigma, n = sens.sample_sigma(got["lock_ui"])
    assert n == 2 and mean - 3 * sigma == pytest.approx(-0.19857, abs=1e-5) and mean + 3 * sigma == pytest.approx(0.20921, abs=1e-5)
    (tmp_path / "spec" / "detector" / "tt_sample_3").mkdir()
    (tmp_path / "spec" / "detector" / "tt_sample_3" / "command.log").write_text("detector: no lock point\n")
    with pytest.raises(sens.SensitivityError, match="tt_sample_3: the sample printed no lock_ui"):
        sens.mc_samples(tmp_path, "detector", ("lock_ui",))
    with pytest.raises(sens.SensitivityError, match="no sample of clock"):
        sens.mc_samples(tmp_path, "clock", ("duty_skew_ui",))
    with pytest.raises(sens.SensitivityError):
        sens.sample_sigma([0.1])
    # chi-square with 29 degrees of freedom: 16.047 and 45.722 at 2.5 % and 97.5 %
    lo, hi = sens.sigma_interval(1.0, 30)
    assert lo == pytest.approx(math.sqrt(29 / 45.722), rel=2e-3) and hi == pytest.approx(math.sqrt(29 / 16.047), rel=2e-3)


class ToyPair:
    """A stated toy: an npn13G2 pair on an ideal 1 mA tail, its bases at one bench source, rppd loads of
    1 u x 2.5 u (about 712 ohm) to 2 V, a cap_cmim on one output, an nmos on its own source; the figure
    dab = v(a) - v(b)."""
    name = "toy"
    figures = ("dab",)
    tolerance = {"dab": 1e-7}
    cells = (".subckt toypair a b vcc\nxq1 a g e 0 npn13G2 Nx=1\nxq2 b g e 0 npn13G2 Nx=1\n"
             "xr1 vcc a 0 rppd w=1u l=2.5u b=0\nxr2 vcc b 0 rppd w=1u l=2.5u b=0\n"
             "xc1 a 0 cap_cmim w=5u l=5u\nvg g 0 1.2\nit e 0 1m\nxm1 d d 0 0 sg13_lv_nmos w=2u l=1u\nid vcc d 10u\n.ends\n")

    def deck(self, ctx):
        return (f"* toy pair\n{ctx.includes(())}vcc vcc 0 2.0\nxp a b vcc toypair\n.control\nop\n"
                "let d = v(a) - v(b)\necho \"dab = $&d\"\n.endc\n.end\n")

    def op_deck(self, ctx):
        return self.deck(ctx)

    def measure(self, ctx):
        return kit.measured(ctx.run("toy", self.deck(ctx), minutes=5), ["dab"])


def test_the_toy_pairs_sensitivities_come_out_at_their_known_values(tmp_path, monkeypatch):
    """On ngspice with the kit at tt: the base's dab is the nominal netlist's (0: the pair is symmetric);
    Q1's area +10 % takes 0.1 / 2.1 of the tail from Q2's side, dab = -712 ohm x 1 mA x 0.1 / 2.1 = -33.9 mV
    (within 10 %), Q2's the same with the other sign; R1's nsmm_rsh +1 raises it by 0.86 % (a scratch deck,
    2026-12-22: 712.38 to 718.49 ohm), times its r_factor (1.27: w 0.56 %, l 0.36 %), dab = -0.5 mA x 712 ohm x
    0.0109 = -3.9 mV; the cap and the lone nmos move nothing at DC; a named instance that is not there fails."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    for key in SIGNOFF_KEYS:
        monkeypatch.setenv(key, "")
    (tmp_path / "cells.spice").write_text("* toy cells\n" + ToyPair.cells)
    record = sens.run(ToyPair(), "tt", tmp_path / "cells.spice", tmp_path / "out", jobs=2, log=lambda s: None)
    assert record["failed"] == [] and record["instances"] == 6
    assert record["base"]["dab"] == pytest.approx(0.0, abs=1e-7) and record["nominal"]["dab"] == pytest.approx(0.0, abs=1e-7)
    c = {r["instance"]: r["contribution"]["dab"] for r in record["rows"]}
    assert c["xp.xq1"] == pytest.approx(-0.712 * 0.1 / 2.1, rel=0.1)
    assert c["xp.xq2"] == pytest.approx(-c["xp.xq1"], rel=1e-3)
    k, rsh, w, l = record["resistor_factors"]["xp.xr1"]
    assert rsh == pytest.approx(0.00857, rel=0.05) and w < 0 < l and k == pytest.approx(1.27, abs=0.05)
    assert c["xp.xr1"] == pytest.approx(-0.5e-3 * 712 * rsh * k, rel=0.05)
    assert c["xp.xr2"] == pytest.approx(-c["xp.xr1"], rel=1e-3)
    assert abs(c["xp.xc1"]) < 1e-9 and abs(c["xp.xm1"]) < 1e-9
    assert sens.rss(record["rows"], "dab") == pytest.approx(math.sqrt(2 * c["xp.xq1"] ** 2 + 2 * c["xp.xr1"] ** 2), rel=1e-6)
    assert "xp.xq1" in sens.table(record)
    with pytest.raises(sens.SensitivityError, match="no instance xp.xq9"):
        sens.run(ToyPair(), "tt", tmp_path / "cells.spice", tmp_path / "out2", only=["xp.xq9"], log=lambda s: None)


def test_a_samples_prediction_is_each_contribution_times_its_draw_in_sigmas():
    record = {"figures": ["f"], "resistor_factors": {"x.r1": [1.25, 0.008, -0.006, 0.0]}, "rows": [
        {"device": "q.x.q1.qnpn13g2", "instance": "x.q1", "kind": "hbt", "step": 0.1, "contribution": {"f": 0.03}},
        {"device": "n.x.m1.nsg13_lv_nmos", "instance": "x.m1", "kind": "mos", "step": -0.002, "contribution": {"f": -0.01}},
        {"device": "n.x.r1.nr1", "instance": "x.r1", "kind": "res", "step": 1.0, "contribution": {"f": 0.004}}]}
    drawn = {"q.x.q1.qnpn13g2": {"area": 1.2}, "n.x.m1.nsg13_lv_nmos": {"delvto": -0.001, "w": 1e-6},
             "n.x.r1.nr1": {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 0.5}}
    # 0.03 x 2 + (-0.01) x (-0.5) + 0.004 / 1.25 x (1 - 0.75 x 1 + 0 x 0.5)
    assert sens.predicted(record, drawn) == {"f": pytest.approx(0.06 + 0.005 + 0.0008)}
    drawn["q.x.q1.qnpn13g2"]["area"] = 0.8                      # the other sign
    assert sens.predicted(record, drawn) == {"f": pytest.approx(-0.06 + 0.005 + 0.0008)}
    del drawn["n.x.r1.nr1"]
    with pytest.raises(sens.SensitivityError, match="no x.r1"):
        sens.predicted(record, drawn)
    rows = [(f"s{k}", {"f": (v, v * 0.5)}) for k, v in enumerate((0.1, -0.2, 0.05, 0.3))]
    text = sens.check_table({"bench": "b", "figures": ["f"]}, rows)
    assert "ratio 0.500" in text and "correlation 1.000" in text
