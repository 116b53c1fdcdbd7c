# ----------------------------------------------------------------------------
# test_build_match.py      Build command for the matched structures
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT
from shrubcell import structures


def _build(*args):
    return subprocess.run([sys.executable, "-m", "shrubcell.build", *args], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_match_builds_the_three_structures(tmp_path, kit):
    done = _build("--kit", kit, "--out", str(tmp_path), "--match")
    assert done.returncode == 0, done.stderr
    out = tmp_path / kit / "match"
    for name in structures.NAMES:
        assert (out / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (out / "spice" / f"{name}.spice").read_text()
        assert f"{kit} {name}: " in done.stdout
    assert not (tmp_path / kit / "gds").exists()


def test_default_build_holds_sweep_and_structures(built):
    assert (built / "gds" / "w2n32.gds").is_file()
    assert sorted(p.stem for p in (built / "match" / "gds").glob("*.gds")) == \
        sorted(structures.NAMES)


@pytest.mark.parametrize("args, says", [
    (["--match", "w2n32"], "name no sweep cell"),
    (["--match", "--wf", "2", "--nf", "4"], "cannot be built in one call"),
])
def test_match_refusals(tmp_path, args, says):
    done = _build("--kit", "sky130", "--out", str(tmp_path), *args)
    assert done.returncode == 1
    assert says in done.stderr


def test_match_on_unknown_kit(tmp_path):
    done = _build("--kit", "nokit", "--out", str(tmp_path), "--match")
    assert done.returncode == 1
    assert "nokit" in done.stderr


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_table_names_match_the_configuration(kit):
    text = (ROOT / "signoff" / f"match_{kit}.toml").read_text()
    assert f'cells      = {list(structures.NAMES)!r}'.replace("'", '"') in text
    assert [name for name, _, _ in structures.MATCH[kit]] == list(structures.NAMES)
