# ----------------------------------------------------------------------------
# conftest.py      Shared fixtures: kit table and a fresh sweep build
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from shrubcell import kits

ROOT = pathlib.Path(__file__).resolve().parents[1]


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
