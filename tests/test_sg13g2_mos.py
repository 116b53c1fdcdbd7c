# ----------------------------------------------------------------------------
# test_sg13g2_mos.py      SG13G2 sweep: geometry, netlist and R1 current
# ----------------------------------------------------------------------------

import re

import pytest

from shrubcell import sim
from shrubcell.sweep import SWEEP
from shrubcell.measure import read, within

TABLE = {name: (wf, nf, islands, options) for name, wf, nf, islands, options in SWEEP["sg13g2"]}
DUMMIES = 2
DEVICE = re.compile(r"^XM(\d+) D G S B sg13_lv_nmos w=(\S+)u l=0\.13u ng=(\d+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(TABLE))
def test_channel_width_and_gates(built_sg13g2, sg13g2, cell):
    wf, nf, islands, options = TABLE[cell]
    g = read(built_sg13g2 / "gds" / f"{cell}.gds", sg13g2)
    assert g["l_um"] == pytest.approx(0.13, abs=1e-9)
    assert within(g["active_width_um"], wf * nf, 0.005), g
    assert within(g["dummy_width_um"], 2 * DUMMIES * wf, 0.005), g
    assert g["gates"] == nf + 2 * DUMMIES
    assert g["active_gates"] == nf


@pytest.mark.parametrize("cell", ["w2n32", "w1n64", "w05n128", "od2", "od4", "od5", "od8"])
def test_sweep_cells_are_64um(built_sg13g2, sg13g2, cell):
    g = read(built_sg13g2 / "gds" / f"{cell}.gds", sg13g2)
    assert within(g["active_width_um"], 64.0, 0.005)


@pytest.mark.parametrize("cell", sorted(TABLE))
def test_ports_labelled_once(built_sg13g2, sg13g2, cell):
    labels = read(built_sg13g2 / "gds" / f"{cell}.gds", sg13g2)["labels"]
    assert labels == {"D": 1, "G": 1, "S": 1, "B": 1}


def test_guard_ring_closed_and_strip_open(built_sg13g2, sg13g2):
    assert read(built_sg13g2 / "gds" / "w2n32.gds", sg13g2)["taps"] == [{"holes": 1}]
    assert read(built_sg13g2 / "gds" / "w2n4_strip.gds", sg13g2)["taps"] == [{"holes": 0}]


@pytest.mark.parametrize("cell", sorted(TABLE))
def test_gate_ends(built_sg13g2, sg13g2, cell):
    both = TABLE[cell][3].get("gate_ends") == "both"
    sides = ["above", "below"] if both else ["above"]
    assert read(built_sg13g2 / "gds" / f"{cell}.gds", sg13g2)["gate_contacts"] == sides


def test_od8_is_a_dogbone(built_sg13g2, sg13g2):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(built_sg13g2 / "gds" / "od8.gds"))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layers["diff"])))
    psd = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layers["psdm"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layers["poly"])))
    device = (activ - psd).merged()
    heights = sorted({p.bbox().height() for p in (device & poly).each()})
    assert heights == [250]
    # strips widen to the contacted width away from the gates
    strips = (device - poly).merged()
    assert max(p.bbox().height() for p in strips.each()) >= 300


# ----------------------------------------------------------------------------
# Netlist (R1 on SG13G2)
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(TABLE))
def test_one_line_per_island_row(built_sg13g2, cell):
    wf, nf, islands, _ = TABLE[cell]
    text = (built_sg13g2 / "spice" / f"{cell}.spice").read_text()
    lines = DEVICE.findall(text)
    assert [int(index) for index, _, _ in lines] == list(range(islands)), text
    for _, w, ng in lines:
        assert float(w) == pytest.approx(wf / islands * nf)
        assert int(ng) == nf
    assert not re.search(r"\bm\s*=", text)


R1_DECK = """* R1 on SG13G2: {cell} against {count} fingers of {w} um, VGS = VDS = 1.0 V
{lib}
.include {spice}
Vg g 0 1.0
Vd1 d1 0 1.0
Vdn dn 0 1.0
XM1 d1 g 0 0 sg13_lv_nmos w={w}u l=0.13u ng=1
Xcell dn g 0 0 {cell}
.control
op
let id1 = -i(vd1)
let idn = -i(vdn)
print id1
print idn
.endc
.end
"""


@pytest.mark.parametrize("cell, count, w", [("w2n32", 32, 2), ("od4", 128, 0.5)])
def test_r1_drain_current(built_sg13g2, tmp_path, cell, count, w):
    deck = R1_DECK.format(cell=cell, count=count, w=w, lib=sim.lib_line("sg13g2", "tt"),
                          spice=built_sg13g2 / "spice" / f"{cell}.spice")
    got = sim.run(deck, tmp_path / cell, ["id1", "idn"], kit="sg13g2")
    assert got["id1"] > 20e-6, got
    assert got["idn"] / got["id1"] == pytest.approx(count, rel=0.01)


def test_missing_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    with pytest.raises(sim.SimError, match="psp103.osdi is missing"):
        sim.spiceinit("sg13g2")


def test_spiceinit_of_unknown_kit():
    with pytest.raises(sim.SimError, match="nokit"):
        sim.spiceinit("nokit")
    with pytest.raises(sim.SimError, match="nokit"):
        sim.lib_line("nokit", "tt")


# ----------------------------------------------------------------------------
# Dog-bone islands between Act.a and the contacted width
# ----------------------------------------------------------------------------

BONE_CONFIG = """\
include = "signoff/mos_sg13g2.limits.toml"
name = "bones"
[library]
cells = ["bone020", "bone015_both"]
layout = "cells/{cell}.gds"
schematic = "cells/{cell}.spice"
parasitics = "rc"
"""


def test_dogbone_splits_pass_drc_and_lvs(tmp_path):
    # 0.20 and 0.15 um islands widen by 50 and 75 nm, more than od8's 25 nm
    from conftest import ROOT
    from shrubcell.primitives.mos import MultiFinger
    import subprocess
    (tmp_path / "signoff").mkdir()
    limits = "signoff/mos_sg13g2.limits.toml"
    (tmp_path / limits).write_text((ROOT / limits).read_text())
    for name, wf, islands, ends in (("bone020", 0.6, 3, "one"), ("bone015_both", 0.3, 2, "both")):
        device = MultiFinger("sg13g2", "n", wf, 3, 0.13, islands=islands, gate_ends=ends,
                             dogbone=True, name=name)
        assert device.dogbone
        device.write(tmp_path / "cells" / f"{name}.gds", tmp_path / "cells" / f"{name}.spice")
    (tmp_path / "bones.toml").write_text(BONE_CONFIG)
    done = subprocess.run(["signoff", "run", "bones.toml", "--only", "drc,lvs"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert "PASS  drc          2 of 2" in done.stdout, done.stdout
    assert "PASS  lvs          2 of 2" in done.stdout, done.stdout
