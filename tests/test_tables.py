"""beryl.views.tables: the specification's table from signoff's values.csv."""

import pytest

from beryl.views import tables

LIMITS = {"spec": [{"name": "gain", "figure": "ac.gain_db", "min": 50, "unit": "dB"},
                   {"name": "noise", "figure": "ac.noise_uv", "max": 10, "unit": "uV"},
                   {"name": "band", "figure": "model.bw_mhz", "min": 4, "max": 12, "unit": "MHz"},
                   {"name": "k_tt", "figure": "vco.k", "stretch": True, "corners": ["tt"]},
                   {"name": "k_fast", "figure": "vco.k", "stretch": True, "corners": ["fast"]},
                   {"name": "absent", "figure": "flow.slack_ns", "min": 0}],
          "goal": [{"figure": "k_spread", "value": "max('spec.k_tt', 'spec.k_fast') / min('spec.k_tt', 'spec.k_fast')",
                    "max": 1.6}]}


def write(tmp_path, text, name="values.csv"):
    p = tmp_path / name
    p.write_text(text)
    return p


def rows(lines):
    return {line.split(" | ")[0].lstrip("| ").split(" ")[0]: line for line in lines[2:]}


def test_known_values_limits_and_met(tmp_path):
    csv = write(tmp_path, "row,where,value,unit,netlist\n"
                "gain,tt,55.5,dB,schematic\ngain,slow,49.0,dB,schematic\ngain,fast,60,dB,schematic\n"
                "noise,tt,9.5,uV,schematic\nnoise,slow,10.0,uV,schematic\nnoise,fast,3,uV,schematic\n"
                "band,tt,8.1,MHz,schematic\nband,slow,12.5,MHz,schematic\nband,fast,3.9,MHz,schematic\n"
                "k_tt,tt,300,MHz/V,layout\nk_fast,fast,400,MHz/V,layout\n")
    got = rows(tables.table([(LIMITS, tables.read_values(csv), "x")]))
    assert got["gain"].startswith("| gain | at least 50 | dB | **55.50** | 49 | **60** |")
    # a max limit met exactly is met; the other sign of each limit fails
    assert "| **9.500** | **10** | **3** |" in got["noise"]
    assert "| band | 4 to 12 | MHz | **8.100** | 12.50 | 3.900 |" in got["band"]
    assert "| 300 |" in got["k_tt"] and "**" not in got["k_tt"]
    assert "not measured" in got["absent"]
    # the goal: 400 / 300 = 1.333, met (at most 1.6)
    assert "| **1.333** |" in got["k_spread"]


def test_goal_picks_max_over_min_in_either_order(tmp_path):
    for a, b in ((300, 500), (500, 300)):
        csv = write(tmp_path, f"row,where,value,unit,netlist\nk_tt,tt,{a},,s\nk_fast,fast,{b},,s\n")
        got = rows(tables.table([(LIMITS, tables.read_values(csv), "x")]))
        assert "| 1.667 |" in got["k_spread"]   # 500 / 300, above 1.6: not bold


def test_samples_are_a_range(tmp_path):
    csv = write(tmp_path, "row,where,value,unit,netlist\ngain,tt sample 1,51,,s\ngain,tt sample 2,58,,s\n")
    got = rows(tables.table([(LIMITS, tables.read_values(csv), "x")]))
    assert "**51 to 58 (2 samples)**" in got["gain"]


def test_a_three_sigma_row_is_judged_as_signoff_does(tmp_path):
    limits = {"spec": [{"name": "lock", "figure": "detector.lock_ui", "max": 0.03, "samples": 3, "statistic": "3sigma"}]}
    # mean 0, sample sigma 0.01: 3 sigma 0.03, met at its edge
    csv = write(tmp_path, "row,where,value,unit,netlist\nlock,tt sample 1,-0.01,UI,s\nlock,tt sample 2,0,UI,s\n"
                "lock,tt sample 3,0.01,UI,s\n")
    got = rows(tables.table([(limits, tables.read_values(csv), "x")]))
    assert "**3 sigma 0.0300 about 0: -0.0300 to 0.0300 (3 samples)**" in got["lock"]
    # the same spread about a mean of 0.02: mean + 3 sigma = 0.05, beyond the limit, though each sample is within it
    csv = write(tmp_path, "row,where,value,unit,netlist\nlock,tt sample 1,0.01,UI,s\nlock,tt sample 2,0.02,UI,s\n"
                "lock,tt sample 3,0.03,UI,s\n")
    got = rows(tables.table([(limits, tables.read_values(csv), "x")]))
    assert "3 sigma 0.0300 about 0.0200: -0.0100 to 0.0500 (3 samples)" in got["lock"] and "**" not in got["lock"]


def test_signoffs_record_of_a_three_sigma_row(tmp_path):
    limits = {"spec": [{"name": "lock", "figure": "detector.lock_ui", "max": 0.03, "samples": 30, "statistic": "3sigma"}]}
    for a, b in ((-0.1667, 0.1497), (0.1497, -0.1667)):          # either order
        csv = write(tmp_path, f'row,where,value,unit,netlist\nlock,"tt, 3sigma of 30 samples",{a},UI,s\n'
                    f'lock,"tt, 3sigma of 30 samples",{b},UI,s\n')
        got = rows(tables.table([(limits, tables.read_values(csv), "x")]))
        assert "| 3 sigma 0.1582 about -0.0085: -0.1667 to 0.1497 (30 samples) |" in got["lock"]
    csv = write(tmp_path, 'row,where,value,unit,netlist\nlock,"tt, 3sigma of 30 samples",0.01,UI,s\n'
                'lock,"tt, 3sigma of 30 samples",-0.02,UI,s\n')
    assert "**3 sigma" in rows(tables.table([(limits, tables.read_values(csv), "x")]))["lock"]
    got = rows(tables.table([(limits, tables.read_values(write(tmp_path, "row,where,value,unit,netlist\n")), "x")]))
    assert "| no sample gave a value |" in got["lock"]
    csv = write(tmp_path, 'row,where,value,unit,netlist\nlock,"tt, 3sigma of 30 samples",0.01,UI,s\n')
    with pytest.raises(tables.TableError, match="two bounds"):
        tables.table([(limits, tables.read_values(csv), "x")])


@pytest.mark.parametrize("text, says", [
    ("", "no values file"),
    ("row,value\ngain,3\n", "not a spec values file"),
    ("row,where,value,unit,netlist\ngain,tt,abc,dB,s\n", "does not parse"),
    ("row,where,value,unit,netlist\ngain,nokit,3,dB,s\n", "is not one of"),
])
def test_garbled_values_fail(tmp_path, text, says):
    with pytest.raises(tables.TableError, match=says):
        tables.read_values(write(tmp_path, text))


def test_missing_values_file_and_markers(tmp_path, capsys):
    assert tables.main(["--run", "r", "--lane", str(tmp_path / "missing.csv")]) == 1
    doc = write(tmp_path, "no markers here\n", "doc.md")
    with pytest.raises(tables.TableError, match="no '<!-- spec table"):
        tables.write_between(doc, "x")
    doc.write_text(f"a\n{tables.BEGIN}\nold\n{tables.END}\nb\n")
    tables.write_between(doc, "new")
    assert doc.read_text() == f"a\n{tables.BEGIN}\nnew\n{tables.END}\nb\n"


def test_source_without_extraction(tmp_path):
    limits = {"spec": [{"name": "e", "figure": "lane.prbs_errors", "max": 0},
                       {"name": "j", "figure": "model.bw", "max": 12}]}
    csv = write(tmp_path, "row,where,value,unit,netlist\ne,tt,0,bits,s\nj,tt,8,MHz,s\n")
    values = tables.read_values(csv)
    assert "| T, X | lane |" in rows(tables.table([(limits, values, "x")]))["e"]
    got = rows(tables.table([(limits, values, "x")], extracted=False))
    assert "| T | lane |" in got["e"] and "| M (on T) | model |" in got["j"]


def test_source_of_a_drawn_cells_bench_and_of_a_schematic_run(tmp_path):
    limits = {"spec": [{"name": "tcq", "figure": "latch.tcq_ps", "max": 50, "unit": "ps"},
                       {"name": "errors", "figure": "lane.prbs_errors", "max": 0}]}
    csv = write(tmp_path, "row,where,value,unit,netlist\ntcq,tt,31.8,ps,layout\ntcq,slow,46.6,ps,layout\n"
                "tcq,fast,24.0,ps,layout\nerrors,tt,0,,layout\n")
    got = rows(tables.table([(limits, tables.read_values(csv), "datapath")]))
    assert got["tcq"].endswith("| X | latch |")
    assert got["errors"].endswith("| T, X | lane |")
    got = rows(tables.table([(limits, tables.read_values(csv), "datapath")], extracted=False))
    assert got["errors"].endswith("| T | lane |")


def test_source_of_the_two_lane_slice_s_rows(tmp_path):
    limits = {"spec": [{"name": "lanes2_prbs_errors", "figure": "lanes2.prbs_errors", "max": 0, "corners": ["tt"]},
                       {"name": "lanes2_training", "figure": "lanes2.logic_failures", "max": 0, "corners": ["tt"]}]}
    csv = write(tmp_path, "row,where,value,unit,netlist\nlanes2_prbs_errors,tt,0,bits,layout\n"
                "lanes2_training,tt,1,,layout\n")
    got = rows(tables.table([(limits, tables.read_values(csv), "lanes2")]))
    assert got["lanes2_prbs_errors"].endswith("| T, X | lanes2 |") and "**0**" in got["lanes2_prbs_errors"]
    # the logic's row is the RTL on the model; a failure is not bold
    assert got["lanes2_training"].endswith("| L | lanes2 |") and "**" not in got["lanes2_training"]


AGAINST_LIMITS = {"spec": [{"name": "errors", "figure": "lane.prbs_errors", "max": 0, "unit": "bits"},
                           {"name": "energy", "figure": "lane.energy_pj_bit", "max": 20, "unit": "pJ/bit"},
                           {"name": "errors_mm", "figure": "lane.prbs_errors", "max": 0, "samples": 3},
                           {"name": "gain", "figure": "ac.gain_db", "min": 50}]}
AGAINST_CSV = "row,where,value,unit,netlist\nerrors,tt,0,bits,s\nenergy,tt,14.499,pJ/bit,s\nerrors,slow,0,bits,s\n"


def doc_of(tmp_path, csv_text):
    """A document whose table is the one that table() writes from csv_text, between the markers."""
    values = tables.read_values(write(tmp_path, csv_text, "doc_values.csv"))
    block = "\n".join(tables.table([(AGAINST_LIMITS, values, "x")]))
    return write(tmp_path, f"# doc\n{tables.BEGIN}\nFigures of a run.\n\n{block}\n{tables.END}\ntail\n", "doc.md")


def test_against_the_same_run_is_the_same(tmp_path):
    doc = doc_of(tmp_path, AGAINST_CSV)
    lines, same = tables.against(doc, tables.read_values(write(tmp_path, AGAINST_CSV)), "tt", AGAINST_LIMITS)
    assert same
    text = "\n".join(lines)
    assert "| energy | 14.499 | **14.50** | **14.50** | same |" in text
    assert "| errors | 0 | **0** | **0** | same |" in text
    # a row of the run's bench with no figure in the run is listed, not compared; another bench's row is left out
    assert "| errors_mm | | | no sample gave a value | not in this run |" in text
    assert "gain" not in text


def test_against_catches_a_changed_figure_and_the_wrong_corner(tmp_path):
    doc = doc_of(tmp_path, AGAINST_CSV)
    # a factor of two in the energy, or an error more, is a difference
    for changed in (AGAINST_CSV.replace("14.499", "28.998"), AGAINST_CSV.replace("errors,tt,0", "errors,tt,1")):
        lines, same = tables.against(doc, tables.read_values(write(tmp_path, changed)), "tt", AGAINST_LIMITS)
        assert not same and "DIFFERS" in "\n".join(lines)
    # the slow column of the document holds the slow figure only: the tt energy is not there
    doc_slow = doc_of(tmp_path, "row,where,value,unit,netlist\nerrors,slow,0,bits,s\n")
    lines, same = tables.against(doc_slow, tables.read_values(write(tmp_path, AGAINST_CSV)), "tt", AGAINST_LIMITS)
    assert not same


def test_against_fails_on_nothing_to_compare_and_missing_input(tmp_path, capsys, monkeypatch):
    doc = doc_of(tmp_path, AGAINST_CSV)
    lines, same = tables.against(doc, tables.read_values(write(tmp_path, AGAINST_CSV)), "fast", AGAINST_LIMITS)
    assert not same and "nothing compared" in "\n".join(lines)
    with pytest.raises(tables.TableError, match="is not one of"):
        tables.against(doc, {}, "nokit", AGAINST_LIMITS)
    with pytest.raises(tables.TableError, match="no '<!-- spec table"):
        tables.against(write(tmp_path, "no table\n", "bare.md"), {}, "tt", AGAINST_LIMITS)
    bad = write(tmp_path, f"{tables.BEGIN}\n| errors | at most 0 | **0** |\n{tables.END}\n", "short.md")
    with pytest.raises(tables.TableError, match="columns, not 8"):
        tables.against(bad, {}, "tt", AGAINST_LIMITS)
    # the command line: a missing values file or document fails, and so does a difference
    assert tables.main(["--against", str(doc), "--lane", str(tmp_path / "missing.csv")]) == 1
    assert tables.main(["--against", str(tmp_path / "missing.md"), "--lane", str(write(tmp_path, AGAINST_CSV))]) == 1
    monkeypatch.setattr(tables, "read_limits", lambda path: AGAINST_LIMITS)
    assert tables.main(["--against", str(doc), "--lane", str(write(tmp_path, AGAINST_CSV))]) == 0
    assert tables.main(["--against", str(doc), "--lane",
                        str(write(tmp_path, AGAINST_CSV.replace("14.499", "28.998")))]) == 1
    assert "not every figure the same" in capsys.readouterr().out


def test_against_a_figure_where_the_document_has_none(tmp_path):
    # signoff sim --corner slow gives a tt-only row at slow too: listed, compared with nothing; the rest same
    doc = doc_of(tmp_path, AGAINST_CSV)
    run = "row,where,value,unit,netlist\nerrors,slow,0,bits,s\nenergy,slow,13.1,pJ/bit,s\n"
    lines, same = tables.against(doc, tables.read_values(write(tmp_path, run)), "slow", AGAINST_LIMITS)
    text = "\n".join(lines)
    assert same and "| errors | 0 | **0** | **0** | same |" in text
    assert "| energy | 13.1 | **13.10** |  | the document has no figure at slow |" in text
    # only such figures: nothing compared, a failure
    run = "row,where,value,unit,netlist\nenergy,slow,13.1,pJ/bit,s\n"
    lines, same = tables.against(doc, tables.read_values(write(tmp_path, run)), "slow", AGAINST_LIMITS)
    assert not same and "nothing compared at slow" in "\n".join(lines)


def test_the_loop_configurations_rows_are_on_the_drawn_cells():
    from beryl.views import tables as T
    spec = {"name": "x", "figure": "term.rdiff_ohm"}
    assert T.source(spec, "term", True, "loop") == "X (bias: T)"
    assert T.source(spec, "cp", True, "loop") == "X"
    # the lane's term bench holds the schematic termination and comparator
    assert T.source(spec, "term", True, "lane") == "T"
