"""The logic synthesises, the single lane's top and the two-lane slice's: Yosys reads rtl/ with read_slang
(built in) and maps it to the kit's sg13g2_stdcell library (typical Liberty: dfflibmap and abc), with no
warning, no latch and no cell left unmapped. A missing yosys or Liberty file fails the test with its reason (never a skip).

Yosys's default abc script for a Liberty file runs scorr and dretime, which print 'ABC: Warning: The
network is combinational' for every combinational cone; the script here is that default without
those two sequential passes (docs/failures/logic-abc-combinational-warning.md)."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from beryl.logic import logicsim

LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
       / "sg13g2_stdcell_typ_1p20V_25C.lib")
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"


def script(lib, files, top=logicsim.TOP):
    return "\n".join([
        f"read_liberty -lib {lib}",
        "read_slang " + " ".join(str(f) for f in files) + f" --top {top}",
        f"synth -top {top} -flatten -noabc",
        "select -assert-none t:$_DLATCH* t:$dlatch* t:$adlatch*",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib} -script {ABC_SCRIPT}",
        "opt_clean",
        "select -assert-none t:$_*",
        "check -assert",
        f"tee -o cells.txt stat -liberty {lib}",
    ]) + "\n"


def latch_cells(lib_text):
    """Names of the Liberty cells that hold a latch group."""
    names = []
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', lib_text)]
    for (pos, name), nxt in zip(starts, [p for p, _ in starts[1:]] + [len(lib_text)]):
        if re.search(r"\blatch\s*\(", lib_text[pos:nxt]):
            names.append(name)
    return names


def problems(log, cells, latches):
    """What is wrong in a Yosys log and its final cell list: Warning lines, latch cells, unmapped cells,
    a missing cell list."""
    found = [f"warning: {line.strip()}" for line in log.splitlines() if re.search(r"\bWarning\b", line)]
    counts = {name: int(n) for n, name in re.findall(r"^\s*(\d+)\s+[\d.E+-]+\s+(\S+)\s*$", cells, re.M)
              if name != "cells"}
    if not counts:
        found.append("no cell list in the statistics")
    for name in counts:
        if name in latches:
            found.append(f"latch cell {name}")
        if name.startswith("$"):
            found.append(f"unmapped cell {name}")
    return found, counts


def run_yosys(folder, top=logicsim.TOP):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed: the synthesis test can't run")
    if not LIB.is_file():
        pytest.fail(f"no Liberty file {LIB}: the synthesis test can't run")
    (folder / "synth.ys").write_text(script(LIB, logicsim.rtl_files(), top))
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    done = subprocess.run(["yosys", "-s", "synth.ys"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=600)
    return done.returncode, done.stdout + done.stderr, (folder / "cells.txt").read_text() \
        if (folder / "cells.txt").is_file() else ""


def test_rtl_synthesises_to_the_kit_cells_clean(tmp_path):
    rc, log, cells = run_yosys(tmp_path)
    (tmp_path / "yosys.log").write_text(log)
    assert rc == 0, f"yosys failed (exit {rc}); see {tmp_path / 'yosys.log'}"
    found, counts = problems(log, cells, latch_cells(LIB.read_text()))
    assert not found, found[:10]
    flops = sum(n for name, n in counts.items() if name.startswith("sg13g2_df"))
    assert flops > 500, f"only {flops} flip-flops: the design did not elaborate whole"


def test_two_lane_logic_synthesises_to_the_kit_cells_clean(tmp_path):
    """The two-lane slice's top (beryl_logic2: two lanes and the arbiter) maps as cleanly, with more than
    twice the single lane's flip-flops' worth of state (two lanes, each with its word-clock monitor)."""
    rc, log, cells = run_yosys(tmp_path, logicsim.TOP2)
    (tmp_path / "yosys.log").write_text(log)
    assert rc == 0, f"yosys failed (exit {rc}); see {tmp_path / 'yosys.log'}"
    found, counts = problems(log, cells, latch_cells(LIB.read_text()))
    assert not found, found[:10]
    flops = sum(n for name, n in counts.items() if name.startswith("sg13g2_df"))
    assert flops > 1000, f"only {flops} flip-flops: the slice's logic did not elaborate whole"


# ---- the checks above, on known inputs
STAT = """
     4016 7.87E+04 cells
      929 4.55E+04   sg13g2_dfrbpq_1
      172   936.23   sg13g2_inv_1
"""


def test_problems_finds_each_fault_and_passes_a_clean_log():
    latches = ["sg13g2_dlhq_1"]
    assert problems("Build succeeded: 0 errors, 0 warnings\n", STAT, latches)[0] == []
    assert problems("ABC: Warning: The network is combinational\n", STAT, latches)[0]
    assert problems("Warning: Wire x is used but has no driver.\n", STAT, latches)[0]
    assert problems("", STAT + "       3    90.1   sg13g2_dlhq_1\n", latches)[0] == ["latch cell sg13g2_dlhq_1"]
    assert problems("", STAT + "       2     0.0   $_DFF_P_\n", latches)[0] == ["unmapped cell $_DFF_P_"]
    assert problems("", "garbled\n", latches)[0] == ["no cell list in the statistics"]


def test_latch_cells_read_from_liberty_text():
    text = ('cell ("a_inv") { pin (Y) { function : "!A"; } }\n'
            'cell (b_lat) { latch ("IQ", "IQN") { enable : "G"; } }\n'
            'cell ("c_ff") { ff ("IQ", "IQN") { clocked_on : "CLK"; } }\n')
    assert latch_cells(text) == ["b_lat"]
    assert "sg13g2_dlhq_1" in latch_cells(LIB.read_text()) if LIB.is_file() else pytest.fail(f"no {LIB}")
