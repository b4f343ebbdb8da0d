"""layout/tune.tcl refuses a wrong kit before it draws anything, and with the kit writes tune.gds.

Magic runs the script as the Makefile does (batch, no console, the kit's magicrc), in a temporary
folder. With PDK_ROOT at a folder that holds no kit (the made-up name nokit) the script (layout/prims.tcl's
kit check) prints its reason on stderr and exits 1, whether Magic found the magicrc or not, and leaves no
GDS. A missing Magic or kit fails the test with its reason (never a skip)."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "tune.tcl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RC = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def magic(cwd, pdk_root, rcfile):
    exe = shutil.which("magic")
    assert exe, "magic is not installed"
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=cwd, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def test_wrong_kit_stops_before_any_gds(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    for rcfile in (nokit / RC, KIT / RC):   # Magic with no tech, and Magic with the kit's tech
        done = magic(tmp_path, nokit, rcfile)
        assert done.returncode == 1, done.stdout[-2000:] + done.stderr[-2000:]
        assert "tune.tcl: PDK_ROOT does not hold ihp-sg13g2" in done.stderr and str(nokit) in done.stderr
        assert not (tmp_path / "tune.gds").exists()


def test_writes_gds_with_the_kit(tmp_path):
    assert (KIT / RC).is_file(), f"no kit: {KIT / RC} is missing"
    done = magic(tmp_path, KIT, KIT / RC)
    assert done.returncode == 0, done.stderr[-2000:]
    assert "tune.tcl: cell tune " in done.stdout
    assert (tmp_path / "tune.gds").stat().st_size > 0
