# ----------------------------------------------------------------------------
# conftest.py      Shared fixtures: kit table and a fresh sweep build
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from shrubcell import kits

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("w2n32", "w1n64", "w05n128", "od2", "od4", "w2n4_both", "w2n4_strip")


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every SKY130 sweep cell, built from source by the build command."""
    out = tmp_path_factory.mktemp("build")
    done = subprocess.run([sys.executable, "-m", "shrubcell.build", "--kit", "sky130",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out / "sky130"
