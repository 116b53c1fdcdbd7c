# ----------------------------------------------------------------------------
# test_mos_geometry.py      Channel width, gates, labels and taps from GDS
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from shrubcell import LayoutError
from shrubcell.sweep import SWEEP
from shrubcell.measure import read, within
from shrubcell.primitives.mos import BORDER, MultiFinger

TABLE = {name: (wf, nf, islands, options) for name, wf, nf, islands, options in SWEEP["sky130"]}
DUMMIES = 2


@pytest.mark.parametrize("cell", sorted(TABLE))
def test_channel_width_and_gates(built, sky130, cell):
    wf, nf, islands, options = TABLE[cell]
    g = read(built / "gds" / f"{cell}.gds", sky130)
    assert g["l_um"] == pytest.approx(0.15, abs=1e-9)
    assert within(g["active_width_um"], wf * nf, 0.005), g
    assert within(g["dummy_width_um"], 2 * DUMMIES * wf, 0.005), g
    assert g["gates"] == nf + 2 * DUMMIES
    assert g["active_gates"] == nf


@pytest.mark.parametrize("cell", ["w2n32", "w1n64", "w05n128", "od2", "od4"])
def test_sweep_cells_are_64um(built, sky130, cell):
    assert within(read(built / "gds" / f"{cell}.gds", sky130)["active_width_um"], 64.0, 0.005)


@pytest.mark.parametrize("cell", sorted(TABLE))
def test_ports_labelled_once(built, sky130, cell):
    labels = read(built / "gds" / f"{cell}.gds", sky130)["labels"]
    assert labels == {"D": 1, "G": 1, "S": 1, "B": 1}


def test_guard_ring_closed_and_strip_open(built, sky130):
    assert read(built / "gds" / "w2n32.gds", sky130)["taps"] == [{"holes": 1}]
    assert read(built / "gds" / "w2n4_strip.gds", sky130)["taps"] == [{"holes": 0}]


@pytest.mark.parametrize("cell", sorted(TABLE))
def test_gate_ends(built, sky130, cell):
    both = TABLE[cell][3].get("gate_ends") == "both"
    sides = ["above", "below"] if both else ["above"]
    assert read(built / "gds" / f"{cell}.gds", sky130)["gate_contacts"] == sides


# tolerance just inside and just past 0.5 %
@pytest.mark.parametrize("measured, ok", [(64.31, True), (64.33, False),
                                          (63.69, True), (63.67, False)])
def test_within_half_percent(measured, ok):
    assert within(measured, 64.0, 0.005) is ok


def test_within_about_zero_refused():
    with pytest.raises(ValueError):
        within(0.0, 0.0, 0.005)


def test_missing_gds(tmp_path, sky130):
    with pytest.raises(LayoutError, match="missing"):
        read(tmp_path / "none.gds", sky130)


def test_garbled_gds(tmp_path, sky130):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(LayoutError):
        read(path, sky130)


def _cell(tmp_path, sky130, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    poly = layout.layer(*sky130.layers["poly"])
    diff = layout.layer(*sky130.layers["diff"])
    m1 = layout.layer(*sky130.layers["met1_label"])
    top.shapes(diff).insert(db.Box(0, 0, 1000, 2000))
    top.shapes(poly).insert(db.Box(400, -200, 550, 2600))
    top.shapes(poly).insert(db.Box(300, 2300, 650, 2600))
    for x, y in labels:
        top.shapes(m1).insert(db.Text("G", db.Trans(x, y)))
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return path


def test_one_finger_by_hand(tmp_path, sky130):
    g = read(_cell(tmp_path, sky130, [(475, 2450)]), sky130)
    assert (g["active_width_um"], g["gates"], g["dummy_width_um"]) == (pytest.approx(2.0), 1, 0.0)


def test_two_gate_labels_refused(tmp_path, sky130):
    with pytest.raises(LayoutError, match="2 G labels"):
        read(_cell(tmp_path, sky130, [(475, 2450), (500, 2450)]), sky130)


def test_gate_label_off_poly_refused(tmp_path, sky130):
    with pytest.raises(LayoutError, match="0 poly"):
        read(_cell(tmp_path, sky130, [(5000, 5000)]), sky130)


# ----------------------------------------------------------------------------
# Planned extent, which the database range check uses
# ----------------------------------------------------------------------------

EXTENT_CASES = [
    {"wf": 2.0, "nf": 32},
    {"wf": 0.42, "nf": 1},
    {"wf": 0.42, "nf": 1, "dummies": 0},
    {"wf": 0.42, "nf": 1, "dummies": 1, "gate_ends": "both"},
    {"wf": 2.0, "nf": 3, "gate_ends": "both"},
    {"wf": 2.0, "nf": 3, "guard_ring": False},
    {"wf": 2.0, "nf": 2, "dummies": 0, "guard_ring": False},
    {"wf": 1.26, "nf": 5, "islands": 3, "dummies": 3},
    {"wf": 2.0, "nf": 32, "islands": 4, "l": 0.5},
]


@pytest.mark.parametrize("case", EXTENT_CASES, ids=lambda c: "-".join(f"{k}{v}" for k, v in c.items()))
def test_extent_bounds_drawn_cell(case):
    args = dict(case)
    device = MultiFinger("sky130", "n", l=args.pop("l", 0.15), **args)
    x0, y0, x1, y1 = device.extent()
    box = device.draw().cell.bbox()
    assert x0 <= box.left and y0 <= box.bottom and box.right <= x1 and box.top <= y1, box

    # the row itself is counted exactly; only the border is a bound
    assert box.width() >= x1 - x0 - 2 * BORDER
    assert box.height() >= y1 - y0 - 2 * BORDER
