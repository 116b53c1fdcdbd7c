# ----------------------------------------------------------------------------
# test_kit_cache.py      Kit files read once per process
# ----------------------------------------------------------------------------

import collections
import pathlib
import shutil

import pytest

from shrubcell import KitError, build, kits
from shrubcell.kits import sg13g2 as kit_sg13g2
from shrubcell.kits import sky130 as kit_sky130

LAYER_FILE = {"sky130": "sky130A.lyp", "sg13g2": "sg13g2.lyp"}
MAGIC_TECH = {"sky130": "sky130A.tech", "sg13g2": "ihp-sg13g2-extract.tech"}
CORNERS    = {"sky130": ("typ", "high", "low"), "sg13g2": ("typ", "wcs", "bcs")}
TABLES     = {"sky130": kit_sky130, "sg13g2": kit_sg13g2}


@pytest.fixture
def reads(monkeypatch):
    """Reads of every file under PDK_ROOT, by resolved path, from an empty cache."""
    kits.forget()
    root = kits.pdk_root().resolve()
    counted = collections.Counter()
    read_text = pathlib.Path.read_text

    def counting(self, *args, **kwargs):
        path = self.resolve()
        if root in path.parents:
            counted[path] += 1
        return read_text(self, *args, **kwargs)

    monkeypatch.setattr(pathlib.Path, "read_text", counting)
    yield counted
    kits.forget()


def by_name(counted):
    return {path.name: count for path, count in counted.items()}


# ----------------------------------------------------------------------------
# One read of each file
# ----------------------------------------------------------------------------

def test_sweep_build_reads_each_kit_file_once(reads, tmp_path, capsys):
    for kit in ("sky130", "sg13g2"):
        assert build.main(["--kit", kit, "--out", str(tmp_path)]) == 0
    assert "w2n32" in capsys.readouterr().out
    names = by_name(reads)
    for kit in ("sky130", "sg13g2"):
        assert names[LAYER_FILE[kit]] == 1
        assert names[MAGIC_TECH[kit]] == 1
    assert set(reads.values()) == {1}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_corner_from_one_read(reads, kit):
    for res in CORNERS[kit] * 2:
        TABLES[kit].resistances(res)
    assert by_name(reads)[MAGIC_TECH[kit]] == 1
    assert set(reads.values()) == {1}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_one_kit_table_shared(reads, kit):
    assert kits.load(kit) is kits.load(kit)
    assert by_name(reads)[LAYER_FILE[kit]] == 1


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_shared_tables_are_read_only(kit):
    table = kits.load(kit)
    for mapping in (table.layers, table.rules, table.row):
        with pytest.raises(TypeError):
            mapping["poly"] = (0, 0)
    values = TABLES[kit].resistances("typ")
    values.sheet["poly"] = 0.0
    assert TABLES[kit].resistances("typ").sheet["poly"] > 0


def test_corner_values_unchanged_by_the_cache():
    kits.forget()
    first = {res: kit_sg13g2.resistances(res) for res in CORNERS["sg13g2"]}
    again = {res: kit_sg13g2.resistances(res) for res in CORNERS["sg13g2"]}
    assert first == again
    assert first["wcs"].sheet["poly"] != first["typ"].sheet["poly"]


# ----------------------------------------------------------------------------
# Nothing kept across a changed or missing file
# ----------------------------------------------------------------------------

@pytest.fixture
def scratch_layers(tmp_path, monkeypatch):
    """The SKY130 layer file under a scratch PDK_ROOT."""
    source = kits.pdk_root() / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    target = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    target.parent.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return source, target


def test_failure_is_not_kept(scratch_layers):
    source, target = scratch_layers
    with pytest.raises(KitError, match="missing"):
        kits.load("sky130")
    shutil.copy(source, target)
    assert kits.load("sky130").source == str(target)


def test_file_of_other_size_is_read_again(scratch_layers):
    source, target = scratch_layers
    shutil.copy(source, target)
    assert kits.load("sky130").layers["poly"] == (66, 20)
    target.write_text(target.read_text().replace("poly.drawing - 66/20", "poly.drawing - 66/444"))
    assert kits.load("sky130").layers["poly"] == (66, 444)
    target.write_text("<layer-properties/>\n")
    with pytest.raises(KitError, match="no layer names"):
        kits.load("sky130")


def test_other_pdk_root_other_table(scratch_layers):
    source, target = scratch_layers
    shutil.copy(source, target)
    scratch = kits.load("sky130")
    assert scratch.source == str(target)
    assert scratch is kits.load("sky130")
    assert scratch.layers == dict(scratch.layers)
