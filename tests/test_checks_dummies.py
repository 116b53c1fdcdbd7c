# ----------------------------------------------------------------------------
# test_checks_dummies.py      Own dummy check on drawn cases of both kits
# ----------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db
import pytest

from shrubcell import kits
from shrubcell.checks import check_file
from shrubcell.primitives.mos import MultiFinger

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases" / "layout"))
import sketch    # noqa: E402

KITS = ("sky130", "sg13g2")
L = {"sky130": 0.15, "sg13g2": 0.13}


@pytest.fixture(params=KITS)
def kit(request):
    return kits.load(request.param)


def _dummies(tmp_path, kit, specs, pmos=False, cell=None):
    drawing = sketch.rows(kit, specs, pmos=pmos)
    path = drawing.write(tmp_path / "case.gds")
    return check_file(path, kit, cell)[1]


@pytest.mark.parametrize("pmos", [False, True])
def test_dummies_on_the_same_diffusion_pass(tmp_path, kit, pmos):
    result = _dummies(tmp_path, kit, sketch.PAIR, pmos)
    assert result.lines() == [f"dummies {kit.name} case: pass, 2 rows of matched gates, each "
                              f"ending in dummy gates on both sides (left/right: 1/1, 1/1)"]


# a dummy on its own diffusion: at the spacing just inside, 5 nm more just past
@pytest.mark.parametrize("pmos", [False, True])
@pytest.mark.parametrize("more, ok", [(0, True), (5, False)])
def test_dummy_at_diffusion_spacing(tmp_path, kit, pmos, more, ok):
    space = kit.rule("difftap_space")
    spec = f"S [S] S |{space} S [G] D [G] S |{space + more} S [S] S"
    result = _dummies(tmp_path, kit, [spec], pmos)
    assert result.passed is ok
    if not ok:
        assert result.violations == [
            f"dummy gate at ({(2330 + 2 * space) / 1000:.3f}, 0.500) um lies on a diffusion "
            f"{space + 5} nm from the active gate's diffusion at ({(1575 + space) / 1000:.3f}, "
            f"0.500) um, more than the minimum diffusion "
            f"spacing of {space} nm ({kit.rule_name('difftap_space')})"]
        assert result.lines()[1].startswith(f"VIOLATION dummies {kit.name} case: dummy gate at")


@pytest.mark.parametrize("spec, side", [("S [G] D [G] S [S] S", "left"),
                                        ("S [S] S [G] D [G] S", "right")])
def test_missing_dummy_fails(tmp_path, kit, spec, side):
    result = _dummies(tmp_path, kit, [spec])
    assert len(result.violations) == 1
    assert result.violations[0].endswith(f"with no dummy gate on its {side}")


def test_shorter_dummy_fails(tmp_path, kit):
    space = kit.rule("difftap_space")
    spec = f"S [S] S [G] D [G] S |{space} @400 S [S] S"
    result = _dummies(tmp_path, kit, [spec])
    assert result.violations == [
        f"dummy gate at ({(2025 + space) / 1000:.3f}, 0.200) um spans y = 0.000 to 0.400 um, "
        f"short of the active gates' y = 0.000 to 1.000 um"]


def test_gate_missing_between_active_and_dummy_fails(tmp_path, kit):
    spec = "S [S] S [S] S [G] D [G] S/750 [S] S"
    result = _dummies(tmp_path, kit, [spec])
    assert any("is 0.750 um from the active gate" in v and "a gate is missing" in v
               for v in result.violations)
    assert any("ends in 2 dummy gates on the left and 1 on the right" in v
               for v in result.violations)


def test_unequal_dummy_ends_fail(tmp_path, kit):
    result = _dummies(tmp_path, kit, ["S [S] S [S] S [G] D [G] S [S] S"])
    assert result.violations == ["row at y = 0.000 to 1.000 um ends in 2 dummy gates on the "
                                 "left and 1 on the right"]


def test_rows_side_by_side_each_need_dummies(tmp_path, kit):
    spec = "S [S] S [G] D [G] S |2000 S [H] E [H] S [S] S"
    result = _dummies(tmp_path, kit, [spec])
    assert result.summary.startswith("2 rows of matched gates (left/right dummies: 1/0, 0/1)")
    assert [v.split(" ends the row")[1] for v in result.violations] == [
        " at y = 0.000 to 1.000 um with no dummy gate on its right",
        " at y = 0.000 to 1.000 um with no dummy gate on its left"]


def test_gate_on_another_net_is_no_dummy(tmp_path, kit):
    result = _dummies(tmp_path, kit, ["S [S] S [G] D [G] S [X] S"])
    assert result.violations[0].endswith("with no dummy gate on its right")


def test_mim_has_no_mos(tmp_path, kit):
    drawing = sketch.mim(kit, [(0, 0, "A"), (3000, 0, "B")], name="mim_array")
    result = check_file(drawing.write(tmp_path / "m.gds"), kit)[1]
    assert result.lines() == [f"dummies {kit.name} mim_array: pass, no MOS gate, "
                              f"so no row to end in dummies"]


def test_mos_structure_without_gates_fails(tmp_path, kit):
    drawing = sketch.mim(kit, [(0, 0, "A"), (3000, 0, "B")], name="cc_mirror")
    result = check_file(drawing.write(tmp_path / "m.gds"), kit)[1]
    assert result.violations == ["finds no MOS gate, and cc_mirror is a MOS structure"]


# ----------------------------------------------------------------------------
# The project's own nMOS row: dummies tied through its metal; one removed fails
# ----------------------------------------------------------------------------

def _row(tmp_path, kit, nf, dummies):
    device = MultiFinger(kit, "n", 1, nf, L[kit.name], dummies=dummies, name="row")
    device.write(tmp_path / "row.gds", tmp_path / "row.spice")
    return tmp_path / "row.gds"


@pytest.mark.parametrize("nf, dummies", [(4, 1), (3, 1), (4, 2)])
def test_multifinger_dummies_pass(tmp_path, kit, nf, dummies):
    result = check_file(_row(tmp_path, kit, nf, dummies), kit)[1]
    assert result.passed, result.lines()
    assert result.summary.endswith(f"(left/right: {dummies}/{dummies})")


def _remove_finger(path, kit, rank):
    """Copy of a GDS without the poly finger that is `rank`-th from the left."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    poly = layout.find_layer(*kit.layers["poly"])
    diff = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["diff"])))
    fingers = sorted((s for s in cell.shapes(poly).each()
                      if not db.Region(s.polygon).overlapping(diff).is_empty()),
                     key=lambda s: s.box.left)
    cell.shapes(poly).erase(fingers[rank])
    out = path.with_name("removed.gds")
    layout.write(str(out))
    return out


@pytest.mark.parametrize("dummies, rank, phrase", [
    (1, 0, "with no dummy gate on its left"),
    (2, 1, "so a gate is missing between them"),
    (2, 0, "ends in 1 dummy gate on the left and 2 on the right")])
def test_multifinger_dummy_removed_fails(tmp_path, kit, dummies, rank, phrase):
    path = _remove_finger(_row(tmp_path, kit, 4, dummies), kit, rank)
    result = check_file(path, kit)[1]
    assert any(phrase in v for v in result.violations), result.lines()
    assert result.lines()[-1].startswith(f"VIOLATION dummies {kit.name} row: ")


# ----------------------------------------------------------------------------
# Known miss: rows are read with vertical gate fingers only
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="the checks read rows of vertical gate fingers (a row is "
                   "a y band ordered in x, as the brief defines it); a pair turned by 90 degrees "
                   "finds no diffusion strips left and right of its gates, so no dummies")
def test_pair_turned_by_90_degrees_passes(tmp_path, kit):
    drawing = sketch.rows(kit, sketch.PAIR, name="cc_pair")
    drawing.cell.transform(db.Trans(db.Trans.R90))
    results = check_file(drawing.write(tmp_path / "turned.gds"), kit)
    assert [r.passed for r in results] == [True, True, True], [r.lines() for r in results]
