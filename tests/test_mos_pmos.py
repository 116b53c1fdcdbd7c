# ----------------------------------------------------------------------------
# test_mos_pmos.py      pMOS rows on both kits: geometry, netlist, sign-off
# ----------------------------------------------------------------------------

import json
import re

import klayout.db as db
import pytest

from conftest import scratch_signoff
from shrubcell import KitError, LayoutError, kits, sim
from shrubcell.measure import read, within
from shrubcell.primitives.mos import MultiFinger

KITS    = ("sky130", "sg13g2")
LENGTH  = {"sky130": 0.15, "sg13g2": 0.13}
DUMMIES = 2

# pMOS cells drawn for the tests
CELLS = {
    "sky130": [
        # name          wf    nf  islands  options
        ("pw2n32",      2.0,  32, 1,       {}),
        ("pod2",        2.0,  8,  2,       {}),
        ("pod4",        2.0,  8,  4,       {}),
        ("pw2n3_both",  2.0,  3,  1,       {"gate_ends": "both"}),
        ("pw2n4_strip", 2.0,  4,  1,       {"guard_ring": False}),
        ("pw042n1",     0.42, 1,  1,       {}),
    ],
    "sg13g2": [
        ("pw2n32",      2.0,  32, 1,       {}),
        ("pod4",        2.0,  32, 4,       {}),
        ("pod8",        2.0,  8,  8,       {"dogbone": True}),
        ("pw2n3_both",  2.0,  3,  1,       {"gate_ends": "both"}),
        ("pw2n4_strip", 2.0,  4,  1,       {"guard_ring": False}),
        ("pw03n1",      0.3,  1,  1,       {}),
    ],
}
TABLE = {(kit, name): (wf, nf, islands, options)
         for kit in KITS for name, wf, nf, islands, options in CELLS[kit]}
RINGS = sorted(key for key, value in TABLE.items() if value[3].get("guard_ring", True))


def pmos(kit, wf, nf, **options):
    return MultiFinger(kit, "p", wf, nf, LENGTH[kit], **options)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every pMOS cell of CELLS, written to GDS and SPICE."""
    out = tmp_path_factory.mktemp("pmos")
    for (kit, name), (wf, nf, islands, options) in TABLE.items():
        device = pmos(kit, wf, nf, islands=islands, name=name, **options)
        device.write(out / kit / f"{name}.gds", out / kit / f"{name}.spice")
    return out


def regions(path, kit):
    """Merged regions of one written cell by kit layer role."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def get(role):
        index = layout.find_layer(*kit.layers[role])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    found = {role: get(role) for role in ("diff", "tap", "poly", "licon", "psdm", "nwell")}
    found["nsdm"] = get("nsdm") if "nsdm" in kit.layers else db.Region()
    if kit.layers["diff"] == kit.layers["tap"]:
        activ = found["diff"]
        found["diff"] = (activ & found["psdm"]).merged()
        found["tap"] = (activ - found["psdm"]).merged()
    return found


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit, cell", sorted(TABLE))
def test_channel_width_and_gates(built, kit, cell):
    wf, nf, islands, options = TABLE[kit, cell]
    g = read(built / kit / f"{cell}.gds", kits.load(kit))
    assert g["l_um"] == pytest.approx(LENGTH[kit], abs=1e-9)
    assert within(g["active_width_um"], wf * nf, 0.005), g
    assert within(g["dummy_width_um"], 2 * DUMMIES * wf, 0.005), g
    assert g["gates"] == nf + 2 * DUMMIES
    assert g["active_gates"] == nf


@pytest.mark.parametrize("kit, cell", sorted(TABLE))
def test_ports_labelled_once(built, kit, cell):
    labels = read(built / kit / f"{cell}.gds", kits.load(kit))["labels"]
    assert labels == {"D": 1, "G": 1, "S": 1, "B": 1}


@pytest.mark.parametrize("kit, cell", sorted(TABLE))
def test_gate_ends(built, kit, cell):
    both = TABLE[kit, cell][3].get("gate_ends") == "both"
    sides = ["above", "below"] if both else ["above"]
    assert read(built / kit / f"{cell}.gds", kits.load(kit))["gate_contacts"] == sides


@pytest.mark.parametrize("kit, cell", RINGS)
def test_closed_ntap_ring_in_nwell(built, kit, cell):
    table = kits.load(kit)
    g = read(built / kit / f"{cell}.gds", table)
    assert g["taps"] == [{"holes": 1}]
    assert g["wells"] == [{"holes": 0}]

    # the ring's n-well is drawn at difftap.10 (NW.e) round the ring
    assert g["well_enclosure_um"]["tap"] == pytest.approx(table.rule("nwell_ntap_enc") / 1000)
    assert g["well_enclosure_um"]["diff"] >= table.rule("nwell_pdiff_enc") / 1000


# Hand values: the p implant reaches 0.125 um (psd.5a) or 0.18 um (pSD.c) past
# the row's end, and the n-well lies the larger of the two well enclosures
# beyond that: 0.18 um on SKY130 (difftap.8 and .10), 0.31 um (NW.c) on SG13G2.
STRIP_WELL = {"sky130": {"diff": 0.305, "tap": 0.18},
              "sg13g2": {"diff": 0.49,  "tap": 0.31}}


@pytest.mark.parametrize("kit", KITS)
def test_open_ntap_strip_in_nwell(built, kit):
    g = read(built / kit / "pw2n4_strip.gds", kits.load(kit))
    assert g["taps"] == [{"holes": 0}]
    assert g["wells"] == [{"holes": 0}]
    assert g["well_enclosure_um"] == pytest.approx(STRIP_WELL[kit])


@pytest.mark.parametrize("kit", KITS)
def test_nwell_removed_is_seen(built, kit, tmp_path):
    layout = db.Layout()
    layout.read(str(built / kit / "pw2n32.gds"))
    table = kits.load(kit)
    layout.top_cell().shapes(layout.find_layer(*table.layers["nwell"])).clear()
    path = tmp_path / "no_well.gds"
    layout.write(str(path))
    if kit == "sky130":
        g = read(path, table)
        assert g["wells"] == [] and g["well_enclosure_um"] == {"diff": None, "tap": None}
    else:
        # p+ Activ outside a well reads as tap, so no channel is left
        with pytest.raises(LayoutError, match="channels"):
            read(path, table)


@pytest.mark.parametrize("kit", KITS)
def test_nwell_short_of_the_row_reads_zero(built, kit, tmp_path):
    layout = db.Layout()
    layout.read(str(built / kit / "pw2n4_strip.gds"))
    table = kits.load(kit)
    shapes = layout.top_cell().shapes(layout.find_layer(*table.layers["nwell"]))
    well = db.Region(shapes).merged()
    shapes.clear()

    # cut the n-well back to 1 um above the row's bottom edge; on SG13G2 the
    # p+ Activ above the cut reads as tap, and the rest touches the well's edge
    box = well.bbox()
    shapes.insert(db.Box(box.left, box.bottom, box.right, 1000))
    path = tmp_path / "short_well.gds"
    layout.write(str(path))
    assert read(path, table)["well_enclosure_um"]["diff"] == 0.0


# Hand values of the implant box, um: psd.5a on every side on SKY130; on
# SG13G2 pSD.c past the row's ends and pSD.i past the gate ends
IMPLANT = {"sky130": (0.125, 0.125), "sg13g2": (0.18, 0.30)}


@pytest.mark.parametrize("kit, cell", sorted(TABLE))
def test_p_implant_over_the_row(built, kit, cell):
    table = kits.load(kit)
    r = regions(built / kit / f"{cell}.gds", table)
    implant, diff, channels = r["psdm"].bbox(), r["diff"].bbox(), (r["poly"] & r["diff"]).bbox()
    side, end = IMPLANT[kit]
    assert (diff.left - implant.left, implant.right - diff.right) == (round(side * 1000),) * 2
    assert (channels.bottom - implant.bottom, implant.top - channels.top) == (round(end * 1000),) * 2
    assert (r["psdm"] & r["tap"]).is_empty()
    assert (r["nsdm"] & r["diff"]).is_empty()


@pytest.mark.parametrize("cell", [name for name, *_ in CELLS["sg13g2"]])
def test_psd_clear_of_the_ntap(built, sg13g2, cell):
    r = regions(built / "sg13g2" / f"{cell}.gds", sg13g2)
    assert r["psdm"].separation_check(r["tap"], sg13g2.rule("pimplant_tap_space")).is_empty()


# The gate's licon sits 0.20 um (bar_low) + 0.08 um (licon.8a) above the row
@pytest.mark.parametrize("cell", [name for name, *_ in CELLS["sky130"]])
def test_gate_licon_clear_of_p_diffusion(built, sky130, cell):
    r = regions(built / "sky130" / f"{cell}.gds", sky130)
    gate_cuts = r["licon"].interacting(r["poly"]) - r["licon"].interacting(r["diff"] + r["tap"])
    assert gate_cuts.separation_check(r["diff"], sky130.rule("poly_licon_pdiff")).is_empty()
    near = gate_cuts.separation_check(r["diff"], 285)
    assert min(pair.distance() for pair in near.each()) == 280


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

SKY130_LINE = re.compile(r"^X\S+ D G S B sky130_fd_pr__pfet_01v8 W=(\S+) L=0\.15 nf=1 m=(\d+)$",
                         re.MULTILINE)
SG13G2_LINE = re.compile(r"^XM(\d+) D G S B sg13_lv_pmos w=(\S+)u l=0\.13u ng=(\d+)$", re.MULTILINE)


@pytest.mark.parametrize("cell", [name for name, *_ in CELLS["sky130"]])
def test_sky130_device_line(built, cell):
    wf, nf, islands, _ = TABLE["sky130", cell]
    text = (built / "sky130" / f"{cell}.spice").read_text()
    lines = SKY130_LINE.findall(text)
    assert len(lines) == 1, text
    w, m = lines[0]
    assert float(w) == pytest.approx(wf / islands)
    assert int(m) == nf * islands
    assert "nfet" not in text


@pytest.mark.parametrize("cell", [name for name, *_ in CELLS["sg13g2"]])
def test_sg13g2_one_line_per_island_row(built, cell):
    wf, nf, islands, _ = TABLE["sg13g2", cell]
    text = (built / "sg13g2" / f"{cell}.spice").read_text()
    lines = SG13G2_LINE.findall(text)
    assert [int(index) for index, _, _ in lines] == list(range(islands)), text
    for _, w, ng in lines:
        assert float(w) == pytest.approx(wf / islands * nf)
        assert int(ng) == nf
    assert "nmos" not in text


@pytest.mark.parametrize("kit, cell", sorted(TABLE))
def test_no_m_on_own_subcircuit(built, kit, cell):
    text = (built / kit / f"{cell}.spice").read_text()
    own = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    assert own == {cell}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and own & set(fields):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


# ----------------------------------------------------------------------------
# Drain current against single fingers
# ----------------------------------------------------------------------------

# Source and body at ground, gate and drain at -1.0 V: VSG = VSD = 1.0 V
R1_DECK = """* pMOS R1 on {kit}: {cell} against {count} fingers of {w} um, VSG = VSD = 1.0 V
{lib}
.include {spice}
Vg g 0 -1.0
Vd1 d1 0 -1.0
Vdn dn 0 -1.0
XM1 d1 g 0 0 {finger}
Xcell dn g 0 0 {cell}
.control
op
let id1 = i(vd1)
let idn = i(vdn)
print id1
print idn
.endc
.end
"""

FINGER = {"sky130": "sky130_fd_pr__pfet_01v8 W={w} L=0.15 nf=1",
          "sg13g2": "sg13_lv_pmos w={w}u l=0.13u ng=1"}


@pytest.mark.parametrize("kit, cell, count, w", [("sky130", "pw2n32", 32, 2),
                                                 ("sg13g2", "pw2n32", 32, 2),
                                                 ("sg13g2", "pod4", 128, 0.5)])
def test_drain_current_of_the_row(built, tmp_path, kit, cell, count, w):
    lib = f".lib {sim.library(kit)} tt" if kit == "sky130" else sim.lib_line(kit, "tt")
    deck = R1_DECK.format(kit=kit, cell=cell, count=count, w=w, lib=lib,
                          spice=built / kit / f"{cell}.spice", finger=FINGER[kit].format(w=w))
    got = sim.run(deck, tmp_path / cell, ["id1", "idn"], kit=kit)

    # an nMOS at these biases would be off, so the sign and size show a pMOS
    assert got["id1"] > 20e-6, got
    assert got["idn"] / got["id1"] == pytest.approx(count, rel=0.01)


# ----------------------------------------------------------------------------
# Refusals and limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", ["N", "x", "", None, "np", 1, ["p"]])
def test_unknown_polarity(polarity):
    with pytest.raises(LayoutError, match="must be 'n' or 'p'"):
        MultiFinger("sky130", polarity, 2.0, 4, 0.15)


@pytest.mark.parametrize("kit, inside, past, options, rule", [
    ("sky130", 0.42,  0.415, {},                 "difftap.2"),
    ("sg13g2", 0.30,  0.295, {},                 r"Cnt.a \+ 2 x Cnt.c"),
    ("sg13g2", 0.15,  0.145, {"dogbone": True},  "Act.a"),
])
def test_least_island_width(kit, inside, past, options, rule):
    assert pmos(kit, inside, 1, **options).draw().cell.bbox().width() > 0
    with pytest.raises(LayoutError, match=rule):
        pmos(kit, past, 1, **options)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        MultiFinger("nokit", "p", 2.0, 4, 0.15)


# Reach from the top of a 2-finger strip row: wf + 1.6 um to the strip on
# both kits, plus 0.12 um to the SKY130 contacts. Magic grows the contacts by
# 14.915 um (LU.3), the SG13G2 deck the tap by 20 um (LU.a); a probe put the
# decks' own edges between the same two widths.
@pytest.mark.parametrize("kit, inside, past, rule", [("sky130", 13.195, 13.2, "LU.3"),
                                                     ("sg13g2", 18.4, 18.405, "LU.a")])
def test_strip_reach(kit, inside, past, rule):
    assert pmos(kit, inside, 2, guard_ring=False).strip_reach()[0] == round(inside * 1000) + 1600
    with pytest.raises(LayoutError, match=rf"{rule}; draw it with guard_ring=True"):
        pmos(kit, past, 2, guard_ring=False)

    # a ring ties the row on every side
    pmos(kit, past, 2)


STRIP_CASES = [
    ("sky130", {"wf": 2.0, "nf": 4}),
    ("sky130", {"wf": 2.0, "nf": 3, "gate_ends": "both"}),
    ("sky130", {"wf": 0.42, "nf": 1, "dummies": 0}),
    ("sky130", {"wf": 2.0, "nf": 4, "islands": 2, "gate_ends": "both"}),
    ("sg13g2", {"wf": 2.0, "nf": 4}),
    ("sg13g2", {"wf": 2.0, "nf": 3, "gate_ends": "both"}),
    ("sg13g2", {"wf": 2.0, "nf": 4, "islands": 8, "dogbone": True}),
    ("sg13g2", {"wf": 2.0, "nf": 4, "islands": 8, "dogbone": True, "gate_ends": "both"}),
    ("sg13g2", {"wf": 0.3, "nf": 1, "gate_ends": "both"}),
]


@pytest.mark.parametrize("kit, case", STRIP_CASES,
                         ids=lambda c: c if isinstance(c, str) else "-".join(f"{k}{v}" for k, v in c.items()))
def test_strip_reach_is_the_drawn_one(kit, case, tmp_path):
    device = pmos(kit, guard_ring=False, name="reach", **case)
    device.write(tmp_path / "reach.gds", tmp_path / "reach.spice")
    table = kits.load(kit)
    r = regions(tmp_path / "reach.gds", table)
    cuts = r["licon"] & r["tap"]
    drawn = (r["diff"].bbox().top - r["tap"].bbox().top, r["diff"].bbox().top - cuts.bbox().top)
    assert device.strip_reach() == drawn


# Probes of about 48 x 50 um (SG13G2) and 34 x 36 um (SKY130) in a ring
# failed signoff's DRC on LU.a and LU.3 at the row's centre.
@pytest.mark.xfail(strict=True, reason="the ring form is not held to the latch-up reach; only "
                                       "the strip form is refused before drawing")
@pytest.mark.parametrize("kit, wf, nf", [("sky130", 34.0, 72), ("sg13g2", 48.0, 96)])
def test_large_ring_refused_for_latchup(kit, wf, nf):
    with pytest.raises(LayoutError, match="LU"):
        pmos(kit, wf, nf)


# ----------------------------------------------------------------------------
# Kit rules of the pMOS
# ----------------------------------------------------------------------------

# nm, from the kits' rule files
DOCUMENTED = {
    ("sky130", "pimplant_enc"):       125,
    ("sky130", "poly_licon_pdiff"):   235,
    ("sky130", "ntap_contact_reach"): 14915,
    ("sg13g2", "pimplant_enc"):       180,
    ("sg13g2", "pimplant_gate"):      300,
    ("sg13g2", "pimplant_tap_space"): 30,
    ("sg13g2", "ntap_reach"):         20000,
    ("sg13g2", "nwell_pdiff_enc"):    310,
    ("sg13g2", "nwell_ntap_enc"):     240,
}


@pytest.mark.parametrize("kit, key", sorted(DOCUMENTED))
def test_pmos_rule_values(kit, key):
    assert kits.load(kit).rule(key) == DOCUMENTED[kit, key]


@pytest.fixture
def copied_sg13g2(copied_kit):
    """The rule deck folder of a scratch copy of the SG13G2 kit files."""
    return copied_kit / "drc" / "rule_decks"


def _drop(decks, field, rule):
    values = decks / "sg13g2_tech_default.json"
    table = json.loads(values.read_text())
    del table["drc_rules"][field]
    values.write_text(json.dumps(table))
    if rule:
        extra = decks / "sg13g2_maximal.drc"
        extra.write_text(extra.read_text().replace(f'"{rule}"', '"dropped"'))


def test_pmos_rule_from_the_extra_deck(copied_sg13g2):
    _drop(copied_sg13g2, "pSD_i", None)
    kit = kits.load("sg13g2")
    assert kit.rule("pimplant_gate") == 300
    assert kit.rule_source("pimplant_gate").endswith("sg13g2_maximal.drc")


@pytest.mark.parametrize("field, rule", [("pSD_c", "pSD.c"), ("LU_a", "LU.a")])
def test_pmos_rule_missing_from_both_files(copied_sg13g2, field, rule):
    _drop(copied_sg13g2, field, rule)
    with pytest.raises(KitError, match=f"gives rule {re.escape(rule)}$"):
        kits.load("sg13g2")


# ----------------------------------------------------------------------------
# Sign-off DRC and LVS (and pex on SG13G2) in a scratch configuration
# ----------------------------------------------------------------------------

# ring with both gate ends and a split diffusion; strips at the reach limit
SIGNOFF_CELLS = {
    "sky130": [("ring_both", 2.0, 3, {"gate_ends": "both"}),
               ("strip_reach", 13.195, 2, {"guard_ring": False})],
    "sg13g2": [("ring_bone", 2.0, 4, {"islands": 8, "dogbone": True, "gate_ends": "both"}),
               ("strip_reach", 18.4, 2, {"guard_ring": False})],
}


def _signoff(tmp_path, kit, only):
    devices = [pmos(kit, wf, nf, name=name, **options)
               for name, wf, nf, options in SIGNOFF_CELLS[kit]]
    done, _ = scratch_signoff(tmp_path, kit, devices, only)
    return done.stdout


def test_sky130_pmos_passes_drc_and_lvs(tmp_path):
    out = _signoff(tmp_path, "sky130", "drc,lvs")
    assert "PASS  drc          2 of 2" in out, out
    assert "PASS  lvs          2 of 2" in out, out


def test_sg13g2_pmos_passes_drc_lvs_and_pex(tmp_path):
    out = _signoff(tmp_path, "sg13g2", "drc,lvs,pex")
    assert "PASS  drc          2 of 2" in out, out
    assert "PASS  lvs          2 of 2" in out, out
    assert "PASS  pex          2 of 2" in out, out
