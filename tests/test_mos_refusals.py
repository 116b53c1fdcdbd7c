# ----------------------------------------------------------------------------
# test_mos_refusals.py      R5: parameters no layout can meet
# ----------------------------------------------------------------------------

import math
import os

import pytest

from shrubcell import KitError, LayoutError
from shrubcell import build
from shrubcell.primitives import mos as mos_module
from shrubcell.primitives.mos import MultiFinger


def mos(**change):
    args = dict(kit="sky130", polarity="n", wf=2.0, nf=32, l=0.15, islands=1)
    args.update(change)
    return MultiFinger(**args)


# od5, od8 and od16 of the reference at wf = 2 um
@pytest.mark.parametrize("islands, width", [(5, "0.4"), (8, "0.25"), (16, "0.125")])
def test_reference_islands_below_difftap2(islands, width):
    with pytest.raises(LayoutError, match=rf"island width {width} um.*0\.42 um.*difftap\.2"):
        mos(islands=islands)


def test_island_just_below_and_at_difftap2():
    with pytest.raises(LayoutError, match="difftap.2"):
        mos(wf=0.415, nf=1)
    assert mos(wf=0.42, nf=1).island_nm == 420


def test_three_islands_of_2um_off_grid():
    with pytest.raises(LayoutError, match=r"2 / 3 = 0\.6667 um is off the 5 nm grid \(rule x\.1b\)"):
        mos(islands=3)


def test_width_off_grid():
    with pytest.raises(LayoutError, match="x.1b"):
        mos(wf=2.002)


@pytest.mark.parametrize("nf", [0, -1])
def test_no_fingers(nf):
    with pytest.raises(LayoutError, match="below 1 finger"):
        mos(nf=nf)


@pytest.mark.parametrize("change, says", [
    ({"wf": "2u"}, "wf = '2u' is not a number"),
    ({"wf": math.nan}, "wf = nan is not finite"),
    ({"wf": math.inf}, "not finite"),
    ({"wf": -2.0}, "wf = -2 um must be positive"),
    ({"nf": 2.5}, "nf = 2.5 is not a whole number"),
    ({"nf": True}, "not a number"),
    ({"islands": 0}, "islands = 0 is below 1"),
    ({"l": 0.145}, "below 0.15 um"),
    ({"gate_ends": "three"}, "gate_ends"),
    ({"guard_ring": "yes"}, "guard_ring"),
    ({"dummies": -1}, "dummies = -1 is negative"),
])
def test_garbled_parameter(change, says):
    with pytest.raises(LayoutError, match=says.replace("(", r"\(").replace(")", r"\)")):
        mos(**change)


@pytest.mark.parametrize("kit", ["nokit", "", None, 130])
def test_unknown_kit(kit):
    with pytest.raises(KitError, match="unknown kit"):
        mos(kit=kit)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    with pytest.raises(KitError, match="PDK_ROOT"):
        mos()


def test_kit_without_layer_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="layer properties file .* is missing"):
        mos()


# garbled, and readable without the poly layer
@pytest.mark.parametrize("name, says", [("garbled", "no layer names"),
                                        ("diff.drawing - 65/20", "names no layer .*poly.drawing")])
def test_bad_layer_file(monkeypatch, tmp_path, name, says):
    lyp = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    lyp.parent.mkdir(parents=True)
    lyp.write_text(f"<layer-properties><name>{name}</name></layer-properties>\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=says):
        mos()


def test_build_of_unknown_kit_fails(capsys):
    assert build.main(["--kit", "nokit", "--out", "unused"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_crashed_write_leaves_good_cell(tmp_path, monkeypatch):
    gds, spice = tmp_path / "c.gds", tmp_path / "c.spice"
    good = mos(nf=2, name="c")
    good.write(gds, spice)
    before = gds.read_bytes(), spice.read_text()

    # second view fails after the first is staged
    other = mos(nf=4, name="c")
    monkeypatch.setattr(type(other), "spice", lambda self: "x")
    real = type(spice).write_text

    def crash(path, text, *args, **kwargs):
        real(path, text[:1], *args, **kwargs)
        raise OSError("disk full (planted in the test)")

    monkeypatch.setattr(type(spice), "write_text", crash)
    with pytest.raises(OSError, match="planted"):
        other.write(gds, spice)
    monkeypatch.undo()
    assert (gds.read_bytes(), spice.read_text()) == before
    assert sorted(os.listdir(tmp_path)) == ["c.gds", "c.spice"]


# ----------------------------------------------------------------------------
# One finger at the least legal width
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate_ends", ["one", "both"])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_one_finger_draws_at_least_width(gate_ends, dummies):
    device = mos(wf=0.42, nf=1, gate_ends=gate_ends, dummies=dummies)
    assert device.draw().cell.bbox().width() > 0


# ----------------------------------------------------------------------------
# Layout database range: 32-bit coordinates at 1 nm
# ----------------------------------------------------------------------------

LIMIT_NM = 2 ** 31 - 1
WF_INSIDE_NM = (LIMIT_NM - mos_module.BORDER) // 5 * 5


def test_database_limit_just_inside():
    device = mos(wf=WF_INSIDE_NM / 1000, nf=1)
    assert max(abs(v) for v in device.extent()) <= LIMIT_NM


def test_database_limit_just_past():
    with pytest.raises(LayoutError, match=r"2147483647 nm.*layout database"):
        mos(wf=(WF_INSIDE_NM + 5) / 1000, nf=1)


@pytest.mark.parametrize("change", [{"wf": 1e9}, {"nf": 10 ** 9}, {"l": 1e7},
                                    {"dummies": 10 ** 9}, {"wf": 2e6, "nf": 1, "islands": 2 * 10 ** 6}])
def test_database_limit_refused_before_drawing(change):
    with pytest.raises(LayoutError, match="layout database"):
        mos(**change)
