"""beryl.kit.merge_parallel and merged_netlist: parallel identical MOS units of an extracted netlist written
as one instance with m, exactly, and nothing else touched."""

import os
import shutil
import subprocess

import pytest

from beryl import kit
from beryl.kit import BenchError, merge_parallel, merged_netlist
from test_kit_surroundings import signoff_env

UNIT = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0"
EDGE = "sg13_lv_nmos ad=0.19p pd=1.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0"
TWO_UNITS = f".subckt a d g s b\nX0 d g s b {UNIT}\nX1 d g s b {UNIT}\n.ends\n"


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def test_identical_units_become_one_instance_with_their_count():
    text = ".subckt vco a b c vss\n" + "".join(f"X{k} a b c vss {UNIT}\n" for k in range(5)) + ".ends\n"
    merged, before, after = merge_parallel(text)
    assert (before, after) == (5, 1)
    (line,) = instances(merged)
    assert line[:6] == ["X0", "a", "b", "c", "vss", "sg13_lv_nmos"] and line[-1] == "m=5"
    assert "ad=0.38p" in line and "w=2u" in line


def test_given_multipliers_add_and_a_lone_instance_keeps_its_own():
    text = f"X1 d g s b {UNIT} m=2\nX2 d g s b {UNIT} m=3\nX3 d g s2 b {UNIT} m=4\n"
    merged, before, after = merge_parallel(text)
    assert (before, after) == (3, 2)
    got = {line[0]: line for line in instances(merged)}
    assert got["X1"][-1] == "m=5" and got["X3"][-1] == "m=4"
    assert [t for t in got["X1"] if t.startswith("m=")] == ["m=5"]


@pytest.mark.parametrize("second", [
    f"X1 d g s b {EDGE}",                          # an end unit: other junction areas
    f"X1 s g d b {UNIT}",                          # drain and source the other way round
    f"X1 d g s b {UNIT.replace('nmos', 'pmos')}",  # another model
    f"X1 d g s b {UNIT} m={{n}}",                  # a multiplier that is an expression
    f"X1 d g s b {UNIT} dtemp",                    # a token that is no parameter
])
def test_units_that_differ_in_anything_are_not_merged(second):
    text = f"X0 d g s b {UNIT}\n{second}\n"
    merged, before, after = merge_parallel(text)
    assert len(instances(merged)) == 2
    assert merged.splitlines() == text.splitlines()


def test_no_group_spans_two_subcircuits_and_the_order_is_kept():
    text = (".subckt one d g s b\n" + f"X0 d g s b {UNIT}\nC1 d 0 1f\nX1 d g s b {UNIT}\n.ends\n"
            + ".subckt two d g s b\n" + f"X0 d g s b {UNIT}\n.ends two\n")
    merged, before, after = merge_parallel(text)
    assert (before, after) == (3, 2)
    lines = merged.splitlines()
    assert lines[0] == ".subckt one d g s b" and lines[1].endswith("m=2") and lines[2] == "C1 d 0 1f"
    assert lines[3] == ".ends" and lines[5].startswith("X0 d g s b") and "m=" not in lines[5]


def test_other_devices_are_left_alone_even_in_parallel():
    text = ("X2 a b s rppd w=1u l=3u\nX3 a b s rppd w=1u l=3u\n"
            "X4 a b cap_cmim w=5u l=5u\nX5 a b cap_cmim w=5u l=5u\n* X6 d g s b " + UNIT + "\n")
    merged, before, after = merge_parallel(text)
    assert (before, after) == (0, 0) and merged.splitlines() == text.splitlines()


def test_npn_units_on_the_same_nets_merge_and_others_do_not():
    text = ("X0 c b e s npn13G2 Nx=1\nX1 c b e s npn13G2 Nx=1\nX2 c b e2 s npn13G2 Nx=1\nX3 c b e s npn13G2 Nx=2\n"
            "X4 c b e s npn13G2 Nx=1 m=3\n")
    merged, before, after = merge_parallel(text)
    assert (before, after) == (5, 3)
    lines = instances(merged)
    assert lines[0] == ["X0", "c", "b", "e", "s", "npn13G2", "Nx=1", "m=5"]       # X0, X1 and X4's three
    assert lines[1][0] == "X2" and lines[2][0] == "X3" and all("m=" not in t for t in lines[1] + lines[2])


def test_under_mismatch_npn_units_stay_instances_and_mos_units_merge(tmp_path):
    """The kit draws one npn13G2 area per instance whatever its m: under a seed each unit keeps its own draw
    (three instances stay three), while the MOS units still merge (their sigma scales with m); without a seed
    both merge."""
    text = (".subckt p c b e s d g\n" + "".join(f"XQ{k} c b e s npn13G2 Nx=1\n" for k in range(3))
            + f"XM0 d g s s {UNIT}\nXM1 d g s s {UNIT}\n.ends\n")
    merged, before, after = merge_parallel(text, hbt=False)
    assert (before, after) == (2, 1)
    assert [line[0] for line in instances(merged)] == ["XQ0", "XQ1", "XQ2", "XM0"]
    assert all("m=" not in t for line in instances(merged)[:3] for t in line)
    given = tmp_path / "cells.spice"
    given.write_text(text)
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    plain = merged_netlist(given, tmp_path / "a").read_text()
    assert [line[0] for line in instances(plain)] == ["XQ0", "XM0"] and instances(plain)[0][-1] == "m=3"
    seeded = merged_netlist(given, tmp_path / "b", seed=3).read_text()
    assert [line[0] for line in instances(seeded)] == ["XQ0", "XQ1", "XQ2", "XM0"]
    assert "MOS units only" in seeded.splitlines()[0] and "seed 3" in seeded.splitlines()[0]
    # npn units alone under a seed: nothing merges, and the netlist is the one given
    given.write_text(".subckt p c b e s\n" + "".join(f"XQ{k} c b e s npn13G2 Nx=1\n" for k in range(3)) + ".ends\n")
    assert merged_netlist(given, tmp_path / "b", seed=3) == given


def test_continuation_lines_are_joined_before_comparing():
    text = f"X0 d g s b sg13_lv_nmos w=2u\n+ l=1u\nX1 d g s b sg13_lv_nmos w=2u l=1u\n"
    merged, before, after = merge_parallel(text)
    assert (before, after) == (2, 1)
    (line,) = instances(merged)
    assert line == ["X0", "d", "g", "s", "b", "sg13_lv_nmos", "w=2u", "l=1u", "m=2"]


def test_merged_netlist_writes_a_copy_only_when_it_merges(tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(f".subckt a d g s b\nX0 d g s b {UNIT}\nX1 d g s b {UNIT}\n.ends\n")
    path = merged_netlist(given, tmp_path)
    assert path == tmp_path / "cells_merged.spice"
    assert path.read_text().startswith("* ") and "2 MOS and npn13G2 instances" in path.read_text().splitlines()[0]
    # under mismatch too: one instance of m units draws the sigma of their sum (beryl.kit's note)
    (tmp_path / "s").mkdir()
    assert merged_netlist(given, tmp_path / "s", seed=3) == tmp_path / "s" / "cells_merged.spice"
    given.write_text(f".subckt a d g s b\nX0 d g s b {UNIT}\n.ends\n")
    assert merged_netlist(given, tmp_path / "elsewhere") == given
    with pytest.raises(BenchError):
        merged_netlist(tmp_path / "missing.spice", tmp_path)


def test_signoff_context_includes_the_merged_copy(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, TWO_UNITS)
    netlist = tmp_path / "cells.spice"
    ctx = kit.Context("merge_test")
    assert f'.include "{tmp_path / "cells_merged.spice"}"' in ctx.includes(())
    monkeypatch.setenv("SIGNOFF_SEED", "7")         # under mismatch too (beryl.kit's note on the merge)
    # a seed with a header that loads no mismatch section is refused: the sample would be the nominal circuit
    with pytest.raises(kit.BenchError, match="no _mismatch section"):
        kit.Context("merge_test")
    (tmp_path / "header.spice").write_text("* tt sample 7\n.lib /k/cornerMOSlv.lib mos_tt_mismatch\n.option seed=7\n")
    assert f'.include "{tmp_path / "cells_merged.spice"}"' in kit.Context("merge_test").includes(())
    assert f'.include "{netlist}"' in kit.Context("merge_test").includes((), as_given=True)


def test_ngspice_gives_the_same_currents_and_waveform_merged(tmp_path):
    """Five units of a mirror, and an inverter-like stage of three units driving a capacitor, simulated as
    written and merged: the same drain currents and the same transient, at tt in ngspice with the kit."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    cells = (".subckt stage in out vdd vss\n"
             + "".join(f"X{k} out in vss vss {UNIT}\n" for k in range(3))
             + "".join(f"XP{k} out in vdd vdd sg13_lv_pmos w=4u l=0.13u ad=0.8p as=0.8p pd=4.8u ps=4.8u\n" for k in range(2))
             + f"XE out in vss vss {EDGE}\nC1 out vss 20f\n.ends\n"
             + ".subckt mirror ref out vss\n" + "".join(f"XM{k} out ref vss vss {UNIT}\n" for k in range(5))
             + f"XR ref ref vss vss {UNIT}\n.ends\n")
    merged, before, after = merge_parallel(cells)
    assert (before, after) == (12, 5)
    (tmp_path / ".spiceinit").write_text(kit.spiceinit_text())
    (tmp_path / "header.spice").write_text(kit.header_text("tt"))
    found = {}
    for tag, text in (("as_written", cells), ("merged", merged)):
        (tmp_path / f"cells_{tag}.spice").write_text(text)
        deck = (f"* merge check\n.include header.spice\n.include cells_{tag}.spice\n"
                "vdd vdd 0 1.2\niref vdd ref 50u\nvout vo 0 0.6\nxm ref vo 0 mirror\n"
                "vin in 0 pulse(0 1.2 0.1n 50p 50p 0.4n 1n)\nxs in out vdd 0 stage\n"
                ".control\nop\nlet i = i(vout)\necho \"imirror = $&i\"\n"
                "tran 1p 2n\nmeas tran tfall when v(out)=0.6 fall=1\nmeas tran trise when v(out)=0.6 rise=1\n"
                "let vlate = v(out)[length(v(out))-1]\necho \"vend = $&vlate\"\n.endc\n.end\n")
        (tmp_path / f"{tag}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=tmp_path, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=300)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        found[tag] = kit.measured(done.stdout, ["imirror", "tfall", "trise", "vend"])
    a, b = found["as_written"], found["merged"]
    assert a["imirror"] < -100e-6        # five units of the reference's 50 uA flow into vout's source
    assert a["trise"] > a["tfall"] > 0.1e-9
    for name in a:
        assert b[name] == pytest.approx(a[name], rel=1e-6, abs=1e-15), name


def test_ngspice_gives_the_same_npn_stage_merged(tmp_path):
    """Three npn13G2 units of a driven stage (a 200 ohm load, an emitter resistor) as written and as one of
    m = 3: the same supply current (to 1e-4, the units' self-heating networks) and the same waveform."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    cells = ".subckt st c b e\n" + "".join(f"X{k} c b e 0 npn13G2 Nx=1\n" for k in range(3)) + ".ends\n"
    merged, before, after = merge_parallel(cells)
    assert (before, after) == (3, 1)
    (tmp_path / ".spiceinit").write_text(kit.spiceinit_text())
    (tmp_path / "header.spice").write_text(kit.header_text("tt"))
    found = {}
    for tag, text in (("as_written", cells), ("merged", merged)):
        (tmp_path / f"cells_{tag}.spice").write_text(text)
        (tmp_path / f"{tag}.sp").write_text(
            f"* npn merge check\n.include header.spice\n.include cells_{tag}.spice\n"
            "vcc vcc 0 2.5\nrl vcc c 200\nvb bb 0 dc 0.85 pulse(0.80 0.92 0.1n 20p 20p 0.2n 0.5n)\nrb bb b 50\n"
            "re e 0 20\ncl c 0 20f\nx1 c b e st\n.control\nop\nlet i = i(vcc)\necho \"icc = $&i\"\ntran 0.5p 2n\n"
            "meas tran vmin min v(c)\nmeas tran vavg avg v(c) from=1n to=2n\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=tmp_path, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=300)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        found[tag] = kit.measured(done.stdout, ["icc", "vmin", "vavg"])
    a, b = found["as_written"], found["merged"]
    assert a["icc"] < -0.5e-3 and a["vmin"] < 2.2
    assert b["icc"] == pytest.approx(a["icc"], rel=1e-4)
    assert b["vmin"] == pytest.approx(a["vmin"], abs=1e-4) and b["vavg"] == pytest.approx(a["vavg"], abs=1e-4)


def test_the_whole_lanes_decks_take_the_merged_netlist(monkeypatch, tmp_path):
    """beryl.lane.lanedeck's decks include the merged copy of signoff's netlist, as the block decks do."""
    from beryl.lane import lanedeck
    signoff_env(monkeypatch, tmp_path, TWO_UNITS)
    netlist = tmp_path / "cells.spice"
    ctx = kit.Context("merge_test")
    assert f'.include "{netlist}"' in ctx.includes((), as_given=True)
    text, _ = lanedeck.deck(ctx, dict(trim=15, code=34, icp=0, rext=1, ic=[]), 20, 1.0)
    assert "cells_merged.spice" in text and f'.include "{netlist}"' not in text


def test_a_bench_names_the_cells_signoff_extracted(monkeypatch, tmp_path):
    """Context.source() reads signoff's '* NAME, extracted by Magic' lines; a netlist with none is schematic."""
    signoff_env(monkeypatch, tmp_path, "* The cells of bench b\n* tune, extracted by Magic\n.subckt tune a b\n.ends\n"
                "* vco, extracted by Magic\n.subckt vco a b\n.ends\n* bias\n.subckt bias a b\n.ends\n")
    ctx = kit.Context("source_test")
    assert ctx.extracted() == ["tune", "vco"]
    assert ctx.source() == "transistors (tune and vco extracted, C; other blocks schematic)"
    signoff_env(monkeypatch, tmp_path, "* The cells of bench b\n* bias\n.subckt bias a b\n.ends\n")
    assert kit.Context("source_test").source() == "transistors (schematic)"


def test_the_lanes_closed_loop_pumps_at_the_gear_until_the_handover(monkeypatch, tmp_path):
    """With gear_ns, the pump code pins ramp with vdd to the pull-in gear's code (3) and step to the table's at
    gear_ns after the start; without it they ramp to the table's code; a gear outside the closed-loop run is
    refused, and so is the earlier start's second try (gear_from_ps)."""
    from beryl.lane import lanedeck, lanestart
    signoff_env(monkeypatch, tmp_path, TWO_UNITS)
    ctx = kit.Context("merge_test")
    base = dict(trim=15, code=34, icp=1, rext=1, ic=[])
    text, _ = lanedeck.deck(ctx, dict(base, gear_ns=8.0), 200, 20.0)
    vdd = f"{ctx.vdd}"
    g = (8.0 + lanestart.START_NS) * 1e3
    assert f"Vicp0 icp_0 0 PWL(0 0 1n {vdd} {g:.0f}p {vdd} {g + 50:.0f}p {vdd})" in text   # bit 0: 1 in codes 3 and 1
    assert f"Vicp1 icp_1 0 PWL(0 0 1n {vdd} {g:.0f}p {vdd} {g + 50:.0f}p 0.0)" in text     # bit 1: 1 in code 3, 0 in 1
    plain, _ = lanedeck.deck(ctx, base, 200, 20.0)
    assert f"Vicp0 icp_0 0 PWL(0 0 1n {vdd})" in plain and "Vicp1 icp_1 0 PWL(0 0 1n 0.0)" in plain
    for bad in (0.0, 25.0):
        with pytest.raises(kit.BenchError, match="pull-in gear"):
            lanedeck.deck(ctx, dict(base, gear_ns=bad), 200, 20.0)
    with pytest.raises(kit.BenchError, match="pull-in gear"):
        lanedeck.deck(ctx, dict(base, gear_ns=8.0), 200, 20.0, closed=False)
    with pytest.raises(kit.BenchError, match="second try"):
        lanedeck.deck(ctx, dict(base, gear_ns=8.0, gear_from_ps=20.0), 200, 20.0)


def test_the_lanes_start_check_runs_the_open_loop_start_with_mid_range_codes(monkeypatch, tmp_path):
    """beryl.lane.lanebench.start_check: the bias deck's operating point (lane_start_start_op: the receiver's bias
    blocks alone, supplies at their levels), then the open-loop deck (pump off, no gear) with trim 15 and the
    DAC's mid-scale code, 0.5 ns after the start, with the presets the first run gave; ngspice's failure is
    the bench's."""
    from beryl.lane import lanebench
    from beryl.charac import vcosearch
    from model_support import write_raw
    signoff_env(monkeypatch, tmp_path, TWO_UNITS + ".subckt vco ip in r vcc vss\nXq ip r in vss npn13G2 Nx=1\n.ends\n")
    ctx = kit.Context("merge_test")
    ctx.tune_coarse_map = vcosearch.CoarseMap(u=(-0.1, 0.0, 0.1), v=(0.5, 0.6, 0.7))
    ran = {}

    def fake_run(name, deck, minutes=30):
        ran[name] = deck
        if name.endswith("_start_op"):
            write_raw(tmp_path / "start_op.raw", "Operating Point", {"v(vcc)": [2.5], "v(xlane.xrx.vref)": [0.601],
                                                                     "v(xlane.xrx.xtune.nb)": [0.32],
                                                                     "v(xlane.xrx.xtune.x11.1)": [0.5]})
        return "ok"
    monkeypatch.setattr(ctx, "run", fake_run)
    assert lanebench.start_check(ctx) == "ok"
    op, deck = ran["lane_start_start_op"], ran["lane_start"]
    vdd = f"{ctx.vdd}"
    assert "\nop\n" in op and "Vcc vcc 0 {vcc}" in op and f"Vcode8 code_8 0 {vdd}" in op       # levels after the ramp
    assert "lanerx_start.spice" in op and "Bstart" not in op and "Ihold" not in op
    assert "tran 1p 3n 0 3p uic" in deck and "Ven en 0 0" in deck
    assert f"Vcode8 code_8 0 PWL(0 0 1n {vdd})" in deck and "Vcode7 code_7 0 PWL(0 0 1n 0.0)" in deck   # 256
    assert f"Vtrim0 trim_0 0 PWL(0 0 1n {vdd})" in deck and "Vtrim4 trim_4 0 PWL(0 0 1n 0.0)" in deck   # 15
    assert ".ic v(xlane.xrx.xtune.vcg)=0.60000" in deck                                          # coarse state at vref
    # the two preset nodes of the receiver (not vcc, not a cap's inner plate), and the kicks
    assert "Bstart_0 xlane.xrx.vref 0 I={1*(v(xlane.xrx.vref)-(0.601))" in deck
    assert "Bstart_1 xlane.xrx.xtune.nb 0 I=" in deck and "Bstart_2" not in deck and "Ihold_vco" in deck

    def failing(name, deck, minutes=30):
        if name.endswith("_start_op"):
            return fake_run(name, deck)
        raise kit.BenchError("ngspice lane_start failed (exit 1): ['Error: Timestep too small']")
    monkeypatch.setattr(ctx, "run", failing)
    with pytest.raises(kit.BenchError, match="Timestep"):
        lanebench.start_check(ctx)


def test_the_nominal_twin_of_a_seeded_context(monkeypatch, tmp_path):
    """kit.Context.nominal_twin: the header's _mismatch sections as the nominal ones and seed 1, in a file of
    its own; itself without a seed; a seeded header with no mismatch section refused."""
    signoff_env(monkeypatch, tmp_path, TWO_UNITS)
    ctx = kit.Context("merge_test")
    assert ctx.nominal_twin() is ctx
    (tmp_path / "header.spice").write_text("* tt sample 3\n.lib /k/cornerMOSlv.lib mos_tt_mismatch\n"
                                           ".lib /k/cornerHBT.lib hbt_typ_mismatch\n.option seed=3 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    ctx = kit.Context("merge_test")
    twin = ctx.nominal_twin()
    assert twin is not ctx and twin.seed is None and ctx.seed == 3 and twin.dir == ctx.dir
    text = twin.header.read_text()
    assert twin.header == tmp_path / "header_nominal.spice" and ctx.header == tmp_path / "header.spice"
    assert "mos_tt\n" in text and "hbt_typ\n" in text and "_mismatch" not in text and ".option seed=1" in text
    assert ".temp 27" in text
    assert f'.include "{twin.header}"' in twin.includes(()) and f'.include "{ctx.header}"' in ctx.includes(())
    # a header whose mismatch sections were lost after the context was made
    (tmp_path / "header.spice").write_text("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.option seed=3\n")
    with pytest.raises(kit.BenchError, match="no mismatch section"):
        ctx.nominal_twin()
