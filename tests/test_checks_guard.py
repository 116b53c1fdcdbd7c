# ----------------------------------------------------------------------------
# test_checks_guard.py      Own guard ring check on drawn cases of both kits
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


def _guard(tmp_path, kit, drawing, cell=None):
    path = drawing.write(tmp_path / f"{drawing.cell.name}.gds")
    return check_file(path, kit, cell)[0]


@pytest.fixture(params=KITS)
def kit(request):
    return kits.load(request.param)


# closed ring just inside, a 5 nm (one grid step) gap just past
@pytest.mark.parametrize("pmos", [False, True])
def test_closed_ring_passes(tmp_path, kit, pmos):
    result = _guard(tmp_path, kit, sketch.rows(kit, sketch.PAIR, pmos=pmos))
    kind = "n" if pmos else "p"
    assert result.passed, result.lines()
    assert result.lines() == [f"guard_ring {kit.name} case: pass, "
                              f"2 rows in a closed {kind}-tap ring on net B"]


@pytest.mark.parametrize("pmos", [False, True])
def test_ring_with_one_grid_gap_fails(tmp_path, kit, pmos):
    assert kit.rule("grid") == 5
    result = _guard(tmp_path, kit, sketch.rows(kit, sketch.PAIR, pmos=pmos, ring_gap=5))
    kind = "n" if pmos else "p"
    device = "pMOS" if pmos else "nMOS"
    assert len(result.violations) == 2
    for line in result.lines()[1:]:
        assert line.startswith(f"VIOLATION guard_ring {kit.name} case: {device} diffusion at (")
        assert f"um lies in no closed {kind}-tap ring" in line


def test_pmos_in_p_tap_ring_fails(tmp_path, kit):
    result = _guard(tmp_path, kit, sketch.rows(kit, sketch.PAIR, pmos=True, ring_kind="p"))
    assert len(result.violations) == 2
    assert all("pMOS diffusion" in v and "no closed n-tap ring" in v
               for v in result.violations)


def test_nmos_in_n_tap_ring_fails(tmp_path, kit):
    result = _guard(tmp_path, kit, sketch.rows(kit, sketch.PAIR, ring_kind="n"))
    assert len(result.violations) == 2
    assert all("nMOS diffusion" in v and "no closed p-tap ring" in v
               for v in result.violations)


def test_unlabelled_ring_fails(tmp_path, kit):
    result = _guard(tmp_path, kit, sketch.rows(kit, sketch.PAIR, ring_net=None))
    assert len(result.violations) == 2
    assert all("whose net carries no label" in v for v in result.violations)


def test_body_label_reached_through_via(tmp_path, kit):
    drawing = sketch.rows(kit, sketch.PAIR, ring_net="VSUB", ring_up="met2")
    result = _guard(tmp_path, kit, drawing)
    assert result.summary == "2 rows in a closed p-tap ring on net VSUB"


def test_no_ring_at_all_fails(tmp_path, kit):
    result = _guard(tmp_path, kit, sketch.rows(kit, sketch.PAIR, ring_kind="none"))
    assert all("(the cell has no p-tap)" in v for v in result.violations)
    assert len(result.violations) == 2


# MIM units need a closed p-tap ring too
@pytest.mark.parametrize("gap, ok", [(0, True), (5, False)])
def test_mim_array_ring(tmp_path, kit, gap, ok):
    units = [(0, 0, "A"), (3000, 0, "B"), (6000, 0, "BOT")]
    result = _guard(tmp_path, kit, sketch.mim(kit, units, ring_gap=gap))
    assert result.passed is ok
    if ok:
        assert result.summary == ("no MOS diffusion; 3 MIM units in a closed p-tap ring on net B; "
                                  "1 of the 3 MIM units is a dummy")
    else:
        assert len(result.violations) == 3
        assert all("MIM unit at (" in v and "no closed p-tap ring" in v
                   for v in result.violations)


def test_empty_cell_fails(tmp_path, kit):
    result = _guard(tmp_path, kit, sketch.Sketch(kit, "empty"))
    assert result.violations == ["finds no MOS diffusion and no MIM unit on the kit's layers"]


def test_structure_without_its_devices_fails(tmp_path, kit):
    units = [(0, 0, "A"), (3000, 0, "B")]
    result = _guard(tmp_path, kit, sketch.mim(kit, units, name="cc_pair"))
    assert result.violations == ["finds no MOS diffusion, and cc_pair is a MOS structure"]


# ----------------------------------------------------------------------------
# The project's own nMOS row: its ring passes, a tap strip in its place fails
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ring", [True, False])
def test_multifinger_ring(tmp_path, kit, ring):
    device = MultiFinger(kit, "n", 1, 4, L[kit.name], dummies=1, guard_ring=ring, name="row")
    device.write(tmp_path / "row.gds", tmp_path / "row.spice")
    result = check_file(tmp_path / "row.gds", kit)[0]
    assert result.passed is ring
    if ring:
        assert result.summary == "1 row in a closed p-tap ring on net B"
    else:
        assert "nMOS diffusion at (" in result.violations[0]


def test_multifinger_ring_removed_fails(tmp_path, kit):
    device = MultiFinger(kit, "n", 1, 4, L[kit.name], dummies=1, name="row")
    device.write(tmp_path / "row.gds", tmp_path / "row.spice")
    layout = db.Layout()
    layout.read(str(tmp_path / "row.gds"))
    cell = layout.top_cell()
    tap = layout.find_layer(*kit.layers["tap"])
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["poly"])))
    ring = [s for s in cell.shapes(tap).each()
            if db.Region(s.polygon).overlapping(poly).is_empty()]
    assert len(ring) == 4
    for shape in ring:
        cell.shapes(tap).erase(shape)
    layout.write(str(tmp_path / "bare.gds"))
    result = check_file(tmp_path / "bare.gds", kit)[0]
    assert len(result.violations) == 1
    assert result.lines()[1].startswith(f"VIOLATION guard_ring {kit.name} row: "
                                        f"nMOS diffusion at (")
    assert result.lines()[1].endswith("lies in no closed p-tap ring (the cell has no p-tap)")


# ----------------------------------------------------------------------------
# Sub-cells: labels inside an instance are no port labels of the cell
# ----------------------------------------------------------------------------

def _two_rows(tmp_path, kit, port):
    """Two instances (an array of 2) of the project's nMOS row under one top
    cell; the left ring gets the port label `port` on its metal 1."""
    device = MultiFinger(kit, "n", 1, 4, L[kit.name], dummies=1, name="row")
    device.write(tmp_path / "row.gds", tmp_path / "row.spice")
    layout = db.Layout()
    layout.read(str(tmp_path / "row.gds"))
    row = layout.top_cell()
    box = row.bbox()
    top = layout.create_cell("pair")
    pitch = box.width() + 2000
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(), db.Vector(pitch, 0),
                                db.Vector(0, 0), 2, 1))
    if port:
        label = layout.layer(*kit.layers["met1_label"])
        top.shapes(label).insert(db.Text(port, db.Trans(box.center().x, box.bottom + 205)))
    layout.write(str(tmp_path / "pair.gds"))
    return check_file(tmp_path / "pair.gds", kit)


def test_sub_cell_labels_are_no_port_labels(tmp_path, kit):
    guard, dummies, centroid = _two_rows(tmp_path, kit, None)
    assert len(guard.violations) == 2
    assert all("whose net carries only the sub-cell label B, so it reaches no body net" in v
               for v in guard.violations)
    assert dummies.passed, dummies.lines()
    assert dummies.summary.startswith("2 rows of matched gates")
    assert len(centroid.details) == 1
    assert "{net of sub-cell label D at (" in centroid.details[0]


def test_port_label_on_one_instance(tmp_path, kit):
    guard = _two_rows(tmp_path, kit, "VSS")[0]
    assert len(guard.violations) == 1
    assert guard.summary.startswith("1 row in a closed p-tap ring on net VSS; ")
