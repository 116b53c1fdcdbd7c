# ----------------------------------------------------------------------------
# test_make_plots.py      make plots leaves the figures alone without matplotlib
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT


@pytest.fixture
def copy(tmp_path):
    """The Makefile and the committed figures in a scratch folder."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "doc" / "study").mkdir(parents=True)
    shutil.copy(ROOT / "doc" / "study" / "figures_sky130.csv", tmp_path / "doc" / "study")
    return tmp_path


def plots(folder, shim=None):
    env = dict(os.environ)
    if shim:
        env["PYTHONPATH"] = str(shim)
    return subprocess.run(["make", "--no-print-directory", "plots", "DATE=2026-12-25"],
                          cwd=folder, capture_output=True, text=True, env=env)


def test_no_matplotlib_writes_nothing(copy, tmp_path_factory):
    shim = tmp_path_factory.mktemp("shim")
    (shim / "matplotlib").mkdir()
    (shim / "matplotlib" / "__init__.py").write_text('raise ImportError("hidden by the test")\n')
    figures = copy / "doc" / "study" / "figures_sky130.csv"
    before = figures.read_bytes()
    done = plots(copy, shim)
    assert done.returncode != 0
    assert "make plots: matplotlib cannot be imported" in done.stderr
    assert "Traceback" not in done.stderr
    assert figures.read_bytes() == before


def test_matplotlib_is_a_declared_dependency():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert "matplotlib" in project["dependencies"]


def test_plots_need_a_date(copy):
    done = subprocess.run(["make", "--no-print-directory", "plots"], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "make plots needs DATE" in done.stderr
