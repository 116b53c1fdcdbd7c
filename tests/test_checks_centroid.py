# ----------------------------------------------------------------------------
# test_checks_centroid.py      Own centroid check on drawn cases of both kits
# ----------------------------------------------------------------------------

import fractions
import pathlib
import sys

import klayout.db as db
import pytest

from shrubcell import kits
from shrubcell.checks import check_file
from shrubcell.checks.scene import area_centroid

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases" / "layout"))
import sketch    # noqa: E402

KITS = ("sky130", "sg13g2")


@pytest.fixture(params=KITS)
def kit(request):
    return kits.load(request.param)


def _centroid(tmp_path, kit, drawing, cell=None):
    path = drawing.write(tmp_path / "case.gds")
    return check_file(path, kit, cell)[2]


# ----------------------------------------------------------------------------
# Area centroid by hand
# ----------------------------------------------------------------------------

def test_three_rectangles_by_hand():
    boxes = [db.Polygon(db.Box(0, 0, 10, 10)), db.Polygon(db.Box(20, 0, 30, 20)),
             db.Polygon(db.Box(0, 30, 40, 40))]
    x, y = area_centroid(boxes)
    assert x == fractions.Fraction(100 * 5 + 200 * 25 + 400 * 20, 100 + 200 + 400)
    assert y == fractions.Fraction(100 * 5 + 200 * 10 + 400 * 35, 100 + 200 + 400)


def test_ring_with_hole_by_hand():
    ring = db.Polygon(db.Box(0, 0, 100, 100))
    ring.insert_hole(db.Box(50, 10, 90, 90))
    x, y = area_centroid([ring])
    assert x == fractions.Fraction(10000 * 50 - 3200 * 70, 10000 - 3200)
    assert y == 50


def test_three_units_by_hand_in_the_report(tmp_path, kit):
    units = [(0, 0, "A", 2000), (4000, 0, "A", 3000), (0, 4000, "A", 4000),
             (8000, 8000, "B", 2000)]
    result = _centroid(tmp_path, kit, sketch.mim(kit, units))
    ax = (4 * 1000 + 9 * 5500 + 16 * 2000) / (4 + 9 + 16)
    ay = (4 * 1000 + 9 * 1500 + 16 * 6000) / (4 + 9 + 16)
    assert result.details == [f"MIM pair {{A}} / {{B}}: dx = {9000 - ax:.2f} nm, "
                              f"dy = {9000 - ay:.2f} nm"]
    assert result.details == ["MIM pair {A} / {B}: dx = 6051.72 nm, dy = 5086.21 nm"]
    assert len(result.violations) == 1


# ----------------------------------------------------------------------------
# Zero passes, one grid step fails
# ----------------------------------------------------------------------------

SHIFTED_PAIR = ("DA [DA] DA/320 [GA] S/280 [GB] DB [GB] S [GA] DA [DA] DA", sketch.PAIR[1])


@pytest.mark.parametrize("pmos", [False, True])
def test_pair_zero_passes(tmp_path, kit, pmos):
    result = _centroid(tmp_path, kit, sketch.rows(kit, sketch.PAIR, pmos=pmos, name="cc_pair"))
    assert result.lines() == [
        f"centroid {kit.name} cc_pair: pass, worst of 1 pair {{DA, GA, S}} / {{DB, GB, S}}: "
        f"dx = 0.00 nm, dy = 0.00 nm (limit: under 2.5 nm in each axis)",
        "  MOS pair {DA, GA, S} / {DB, GB, S}: dx = 0.00 nm, dy = 0.00 nm"]


@pytest.mark.parametrize("pmos", [False, True])
def test_pair_one_grid_step_fails(tmp_path, kit, pmos):
    drawing = sketch.rows(kit, SHIFTED_PAIR, pmos=pmos, name="cc_pair")
    result = _centroid(tmp_path, kit, drawing)
    assert result.violations == [
        "groups {DA, GA, S} at (1.5050, 2.0000) um and {DB, GB, S} at (1.5000, 2.0000) um "
        "differ by dx = -5.00 nm, dy = 0.00 nm; each must be under 2.5 nm, half the 5 nm grid"]
    assert result.lines()[-1].startswith(f"VIOLATION centroid {kit.name} cc_pair: groups")


def test_mirror_groups_reference_and_output(tmp_path, kit):
    result = _centroid(tmp_path, kit, sketch.rows(kit, sketch.MIRROR, name="cc_mirror"))
    assert result.passed
    assert result.details == ["MOS pair {DO, G, S} / {G, S}: dx = 0.00 nm, dy = 0.00 nm"]


@pytest.mark.parametrize("shift, ok", [(0, True), (10, False)])
def test_mim_array_zero_and_one_grid_step(tmp_path, kit, shift, ok):
    result = _centroid(tmp_path, kit, sketch.mim_array(kit, shift))
    assert result.passed is ok
    dx = "0.00" if ok else "-5.00"
    assert result.details == [f"MIM pair {{A}} / {{B}}: dx = {dx} nm, dy = 0.00 nm"]


# half the grid is the edge: 2 nm off the grid passes, 2.5 nm fails
@pytest.mark.parametrize("shift, ok, dx", [(4, True, "-2.00"), (5, False, "-2.50")])
def test_mim_array_half_grid_edge(tmp_path, kit, shift, ok, dx):
    result = _centroid(tmp_path, kit, sketch.mim_array(kit, shift))
    assert result.passed is ok
    assert result.details == [f"MIM pair {{A}} / {{B}}: dx = {dx} nm, dy = 0.00 nm"]


def test_mim_dummies_are_left_out(tmp_path, kit):
    units = [(0, 0, "A"), (3000, 0, "B"), (6000, 0, "BOT"), (9000, 0, "BOT")]
    result = _centroid(tmp_path, kit, sketch.mim(kit, units))
    assert result.details == ["MIM pair {A} / {B}: dx = 3000.00 nm, dy = 0.00 nm"]


# ----------------------------------------------------------------------------
# The worst of unequal pairs, whichever place it takes
# ----------------------------------------------------------------------------

def _three_groups(kit, ea, ec):
    units = [(0, 0, "A"), (6000 + 2 * ea, 3000, "A"), (3000, 0, "B"), (3000, 3000, "B"),
             (6000, 0, "C"), (2 * ec, 3000, "C")]
    return sketch.mim(kit, units)


@pytest.mark.parametrize("ea, ec, worst", [
    (15, 5, "{A} / {B}: dx = -15.00 nm"),
    (-5, 10, "{A} / {C}: dx = 15.00 nm"),
    (5, 15, "{B} / {C}: dx = 15.00 nm")])
def test_worst_pair_printed(tmp_path, kit, ea, ec, worst):
    result = _centroid(tmp_path, kit, _three_groups(kit, ea, ec))
    assert result.summary.startswith(f"worst of 3 pairs {worst}, dy = 0.00 nm")
    assert len(result.details) == 3
    assert len(result.violations) == 3


@pytest.mark.parametrize("spec, worst", [
    ("S [S] S [GA] S [GC] S [GB] S [S] S", "{GA, S} / {GB, S}: dx = 900.00 nm"),
    ("S [S] S [GB] S [GA] S [GC] S [S] S", "{GB, S} / {GC, S}: dx = 900.00 nm")])
def test_worst_pair_between_mos_groups(tmp_path, kit, spec, worst):
    result = _centroid(tmp_path, kit, sketch.rows(kit, [spec]))
    assert result.summary.startswith(f"worst of 3 pairs {worst}, dy = 0.00 nm")
    assert len(result.violations) == 3


# ----------------------------------------------------------------------------
# Structures that need two groups
# ----------------------------------------------------------------------------

def test_structure_with_one_group_fails(tmp_path, kit):
    drawing = sketch.rows(kit, ["S [S] S [G] D [G] S [S] S"], name="cc_pair")
    result = _centroid(tmp_path, kit, drawing)
    assert result.violations == ["finds 1 matched MOS group, and cc_pair needs two or more "
                                 "for a centroid"]


def test_single_device_has_no_pair(tmp_path, kit):
    result = _centroid(tmp_path, kit, sketch.rows(kit, ["S [S] S [G] D [G] S [S] S"]))
    assert result.lines() == [f"centroid {kit.name} case: pass, no pair of matched groups "
                              f"(1 MOS group, 0 MIM groups)"]
