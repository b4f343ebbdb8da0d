"""The block-bench recorder reads beryl.bench's lines exactly and refuses what it cannot read."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_all", Path(__file__).parent.parent / "benches" / "run_all.py")
run_all = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_all)


def test_figures_read_by_name_first_value_kept():
    out = "# ctle at tt; run folder x\npeak_db = 6.25\ngain_dc_db = -3.5e0 dB\npeak_db = 9.0\n"
    assert run_all.figures_of(out) == {"peak_db": "6.25", "gain_dc_db": "-3.5e0"}


def test_empty_output_gives_no_figure():
    assert run_all.figures_of("# only a comment\n\n") == {}


@pytest.mark.parametrize("line", ["Error: no such vector", "peak_db =", "= 3.0", "peak_db = nan_ish"])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        run_all.figures_of("ok = 1.0\n" + line + "\n")
