# ----------------------------------------------------------------------------
# test_gate_extract.py      Own gate net extraction against hand and Magic
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from shrubcell import KitError, kits, netlist, network, sweep
from shrubcell.extract import ExtractError, gate
from shrubcell.primitives.mos import MultiFinger
from shrubcell.kits import sg13g2 as kit_sg13g2


def strip(tmp_path, kit, label=(0, 2920), activ=True, tops=1):
    """One GatPoly strip 0.16 um wide from y = 0 to 3 um, Activ under its
    lower micron, one Cont and Metal1 at its top, labelled G."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    for extra in range(1, tops):
        layout.create_cell(f"other{extra}")

    def box(role, *corners):
        cell.shapes(layout.layer(*kit.layers[role])).insert(db.Box(*corners))

    box("poly", -80, 0, 80, 3000)
    if activ:
        box("diff", -500, 0, 500, 1000)
    box("licon", -80, 2840, 80, 3000)
    box("met1", -130, 2790, 130, 3050)
    if label:
        cell.shapes(layout.layer(*kit.layers["met1_label"])).insert(
            db.Text("G", db.Trans(*label)))
    path = tmp_path / "strip.gds"
    layout.write(str(path))
    return path


def test_strip_by_hand(tmp_path, sg13g2):
    # cut, then poly from the cut's lower edge to the channel centre
    values = kit_sg13g2.resistances("typ")
    hand = values.cut["licon_poly"] + values.sheet["poly"] * (2840 - 500) / 160
    got = gate.extract(strip(tmp_path, sg13g2), sg13g2)
    assert got.channels == 1
    assert got.rg_ohm == pytest.approx(hand, rel=0.05)


def test_strip_at_the_slow_corner(tmp_path, sg13g2):
    typ = gate.extract(strip(tmp_path, sg13g2), sg13g2, res="typ").rg_ohm
    wcs = gate.extract(strip(tmp_path, sg13g2), sg13g2, res="wcs").rg_ohm
    assert 1.10 < wcs / typ < 1.25


# ----------------------------------------------------------------------------
# Against Magic on SKY130, where Magic gives poly its resistance
# ----------------------------------------------------------------------------

MAGIC_CASES = {
    "gx_w2n32":     dict(wf=2, nf=32),
    "gx_w2n32_od4": dict(wf=2, nf=32, islands=4),
    "gx_w2n4":      dict(wf=2, nf=4),
    "gx_w2n4_od2":  dict(wf=2, nf=4, islands=2),
    "gx_w2n4_both": dict(wf=2, nf=4, gate_ends="both"),
}

# Listed miss: on a four-finger row the own extraction reads 7 to 8 % above
# Magic (135.3 against 125.6 ohm for gx_w2n4), where the sweep rows agree
# within 1 %; the short gate bar is taken apart differently by the two
SHORT_BAR = pytest.mark.xfail(strict=True, reason="own extraction 7 to 8 % above Magic "
                                                  "on a four-finger gate bar")
MAGIC_PARAMS = [pytest.param(name, marks=SHORT_BAR) if MAGIC_CASES[name]["nf"] == 4 else name
                for name in sorted(MAGIC_CASES)]


@pytest.fixture(scope="module")
def magic(extract):
    devices = [MultiFinger("sky130", "n", l=0.15, name=name, **args)
               for name, args in MAGIC_CASES.items()]
    return extract(*devices)


@pytest.mark.parametrize("cell", MAGIC_PARAMS)
def test_own_against_magic_on_sky130(magic, sky130, cell):
    path = magic[cell]
    ext = network.port_resistance(netlist.read(path, cell), "G")
    own = gate.extract(path.parents[2] / "cells" / f"{cell}.gds", sky130).rg_ohm
    assert own == pytest.approx(ext, rel=0.02)


def test_own_against_estimate_on_sg13g2(built_sg13g2, sg13g2):
    from shrubcell import rg
    for cell in ("w2n32", "od4", "w2n1"):
        own = gate.extract(built_sg13g2 / "gds" / f"{cell}.gds", sg13g2).rg_ohm
        est = sweep.estimate(cell, kit="sg13g2").est_ohm
        assert own == pytest.approx(est, rel=0.05), cell


def test_magic_gives_sg13g2_gate_poly_no_resistance(extract, sg13g2):
    # the reason the own extraction stands in on SG13G2: a 2 um finger reads
    # only its Cont, and twice the width does not change that
    one, two = (MultiFinger("sg13g2", "n", wf, 1, 0.13, name=f"gx13_w{wf}") for wf in (2, 4))
    paths = extract(one, two)
    ext = [network.port_resistance(netlist.read(paths[d.name], d.name), "G") for d in (one, two)]
    assert ext[0] == pytest.approx(ext[1], rel=0.01)
    own = [gate.extract(paths[d.name].parents[2] / "cells" / f"{d.name}.gds", sg13g2).rg_ohm
           for d in (one, two)]
    assert own[1] > 1.5 * own[0]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path, sg13g2):
    with pytest.raises(ExtractError, match="missing"):
        gate.extract(tmp_path / "none.gds", sg13g2)


def test_garbled_gds(tmp_path, sg13g2):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(ExtractError, match="cannot be read"):
        gate.extract(path, sg13g2)


def test_no_gate_label(tmp_path, sg13g2):
    with pytest.raises(ExtractError, match="no net is labelled G"):
        gate.extract(strip(tmp_path, sg13g2, label=None), sg13g2)


def test_label_off_the_gate_metal(tmp_path, sg13g2):
    with pytest.raises(ExtractError, match="no net is labelled G"):
        gate.extract(strip(tmp_path, sg13g2, label=(5000, 5000)), sg13g2)


def test_gate_over_no_diffusion(tmp_path, sg13g2):
    with pytest.raises(ExtractError, match="crosses no diffusion"):
        gate.extract(strip(tmp_path, sg13g2, activ=False), sg13g2)


def test_two_top_cells(tmp_path, sg13g2):
    with pytest.raises(ExtractError, match="2 top cells"):
        gate.extract(strip(tmp_path, sg13g2, tops=2), sg13g2)


def test_unknown_corner(tmp_path, sg13g2):
    with pytest.raises(KitError, match="must be one of"):
        gate.extract(strip(tmp_path, sg13g2), sg13g2, res="high")


def test_command_line(tmp_path, sg13g2, capsys):
    assert gate.main([str(strip(tmp_path, sg13g2)), "--kit", "sg13g2"]) == 0
    assert "rg_own_ohm = " in capsys.readouterr().out
    assert gate.main([str(tmp_path / "none.gds"), "--kit", "sg13g2"]) == 1
    assert gate.main([str(strip(tmp_path, sg13g2)), "--kit", "nokit"]) == 1
