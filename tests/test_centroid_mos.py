# ----------------------------------------------------------------------------
# test_centroid_mos.py      Common-centroid pair and mirror, both kits
# ----------------------------------------------------------------------------

import fractions
import math
import re

import klayout.db as db
import pytest

from conftest import scratch_signoff
from shrubcell import KitError, LayoutError
from shrubcell.primitives.centroid import Mirror, Pair, centroid

# the cells that the sign-off uses
SIGNOFF_CELLS = {
    "sky130": (lambda: Pair("sky130", "p", wf=4, l=1, fingers=2),
               lambda: Mirror("sky130", "n", wf=2, l=2, ratio=4)),
    "sg13g2": (lambda: Pair("sg13g2", "n", wf=2, l=1),
               lambda: Mirror("sg13g2", "p", wf=2, l=2, ratio=4)),
}

VARIANTS = [
    ("sky130", Pair, "n", 2, 0.5, {}),
    ("sky130", Pair, "p", 4, 1, {}),
    ("sky130", Mirror, "n", 2, 2, {"ratio": 4}),
    ("sky130", Mirror, "p", 2, 1, {"ratio": 3}),
    ("sky130", Mirror, "n", 2, 1, {"ratio": 1}),
    ("sg13g2", Pair, "n", 2, 1, {}),
    ("sg13g2", Pair, "p", 0.3, 0.13, {"fingers": 4}),
    ("sg13g2", Mirror, "p", 2, 2, {"ratio": 4}),
    ("sg13g2", Mirror, "n", 1, 0.5, {"ratio": 2, "dummies": 1}),
]


def variant_id(case):
    kit, cls, polarity, wf, l, options = case
    extra = "".join(f"_{key}{value}" for key, value in options.items())
    return f"{kit}_{cls.__name__.lower()}_{polarity}_w{wf:g}_l{l:g}{extra}"


@pytest.fixture(scope="module", params=VARIANTS, ids=variant_id)
def drawn(request, tmp_path_factory):
    kit, cls, polarity, wf, l, options = request.param
    device = cls(kit, polarity, wf, l, **options)
    folder = tmp_path_factory.mktemp("centroid")
    device.write(folder / f"{device.name}.gds", folder / f"{device.name}.spice")
    return device, folder / f"{device.name}.gds"


def gds_regions(path, kit):
    layout = db.Layout()
    layout.read(str(path))
    (cell,) = layout.top_cells()

    def region(key):
        index = layout.find_layer(*kit.layers[key])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    labels = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = labels.get(shape.text.string, 0) + 1
    return region, labels


# ----------------------------------------------------------------------------
# Unit patterns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pair_rows_abba_over_baab(kit):
    assert Pair(kit, "n", 2, 1).units == (("A", "B", "B", "A"), ("B", "A", "A", "B"))


@pytest.mark.parametrize("ratio, row", [(1, "ORRO"), (2, "ORO"), (3, "OOORROOO"), (4, "OOROO")])
def test_mirror_rows_are_palindromes(ratio, row):
    device = Mirror("sky130", "n", 2, 1, ratio=ratio)
    assert ["".join(r) for r in device.units] == [row, row]
    assert row == row[::-1]
    assert row.count("O") == ratio * row.count("R")
    reference = 2 if ratio % 2 else 1
    assert row.count("R") == reference


# ----------------------------------------------------------------------------
# Centroids of the drawn gates
# ----------------------------------------------------------------------------

def test_centroid_of_two_boxes_by_hand():
    # 2 x 1 at (1, 0.5) and 1 x 1 at (3.5, 0.5): (2 x 1 + 1 x 3.5) / 3 = 11/6
    cx, cy = centroid([(0, 0, 2, 1), (3, 0, 4, 1)])
    assert (cx, cy) == (fractions.Fraction(11, 6), fractions.Fraction(1, 2))


def test_centroid_of_nothing_refused():
    with pytest.raises(LayoutError, match="no area"):
        centroid([])


def test_small_pair_by_hand():
    # SKY130 strips are 290 nm at the ends and 280 nm inside. Ten gates of 500 nm
    # make a row of 2 x 290 + 9 x 280 + 10 x 500 = 8100 nm. The A gates start at
    # 1070, 1850, 5750 and 6530 and the B gates at 2630, 3410, 4190 and 4970, so
    # both groups centre at 4050 nm. Row 1 starts 185 + 2 x (300 + 370) + 300 =
    # 1825 nm above the axis (half the source bus, two drain busses, the gap).
    device = Pair("sky130", "n", wf=2, l=0.5, dummies=1)
    device.draw()
    a, b = device.channels["A"], device.channels["B"]
    assert sorted(x0 for x0, y0, _, _ in a if y0 > 0) == [1070, 1850, 5750, 6530]
    assert sorted(x0 for x0, y0, _, _ in b if y0 > 0) == [2630, 3410, 4190, 4970]
    assert (1070, 1825, 1570, 3825) in a
    assert (1070, -3825, 1570, -1825) in b
    assert centroid(a) == centroid(b) == (4050, 0)


def test_group_centroids_equal(drawn):
    device, _ = drawn
    first, second = (centroid(device.channels[g]) for g in device.GROUPS)
    assert first == second
    assert first[1] == 0


def test_channels_are_the_drawn_gates(drawn):
    device, gds = drawn
    region, _ = gds_regions(gds, device.kit)
    channels = list((region("poly") & region("diff")).merged().each())
    assert all(p.is_box() for p in channels)
    found = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in channels))
    recorded = sorted(box for boxes in device.channels.values() for box in boxes)
    assert recorded == found


def test_drawn_width_per_group_by_hand():
    pair = Pair("sky130", "p", wf=4, l=1).summary()
    assert pair["devices"] == 16
    assert pair["groups"]["A"]["w_um"] == pair["groups"]["B"]["w_um"] == 32.0
    assert pair["groups"]["A"]["l_um"] == 1.0
    mirror = Mirror("sky130", "n", wf=2, l=2, ratio=4).summary()
    # 2 reference units and 8 output units of 2 fingers of 2 um
    assert mirror["groups"]["R"]["w_um"] == 8.0
    assert mirror["groups"]["O"]["w_um"] == 32.0
    assert mirror["devices"] == 20
    assert mirror["area_um2"] > 0


def test_pair_fingers_equally_far_from_the_row_ends():
    device = Pair("sky130", "n", wf=2, l=0.5)
    device.draw()
    assert _end_distance(device, "A") == _end_distance(device, "B")


@pytest.mark.xfail(strict=True, reason="the reference units sit in the middle of every row, "
                   "so they lie farther from the diffusion ends than the output units and "
                   "a stress (LOD) or well-proximity gradient is not cancelled")
def test_mirror_fingers_equally_far_from_the_row_ends():
    device = Mirror("sky130", "n", wf=2, l=1, ratio=4)
    device.draw()
    assert _end_distance(device, "R") == _end_distance(device, "O")


def _end_distance(device, group):
    """Mean distance of a group's channels to the nearer end of their diffusion, nm."""
    length = max(x1 for boxes in device.channels.values() for _, _, x1, _ in boxes) + \
        min(x0 for boxes in device.channels.values() for x0, _, _, _ in boxes)
    boxes = device.channels[group]
    return fractions.Fraction(sum(min(x0, length - x1) for x0, _, x1, _ in boxes), len(boxes))


# ----------------------------------------------------------------------------
# Dummies, ring and labels
# ----------------------------------------------------------------------------

def test_dummies_at_both_ends_of_every_row(drawn):
    device, _ = drawn
    d = device.dummies
    assert len(device.row_gates) == 2
    for kinds in device.row_gates:
        assert kinds[:d] == ["dummy"] * d and kinds[-d:] == ["dummy"] * d
        assert "dummy" not in kinds[d:-d]


def test_ring_closed_around_every_diffusion(drawn):
    device, gds = drawn
    kit = device.kit
    region, _ = gds_regions(gds, kit)
    tap = region("tap").merged()
    rings = [p for p in tap.each() if p.holes() == 1]
    assert len(rings) == 1
    inside = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    diff = region("diff").merged() - db.Region(rings[0])
    assert not diff.is_empty()
    assert (diff - inside).is_empty()

    # body type: a p-tap ring with p implant, or an n-tap ring in an n-well over all
    ring = db.Region(rings[0])
    well = region("nwell")
    if device.polarity == "n":
        assert well.is_empty()
        assert (ring - region("psdm")).is_empty()
    else:
        assert (ring + diff - well).is_empty()
        assert (ring & region("psdm")).is_empty()
        assert (diff - region("psdm")).is_empty()


def test_ports_labelled_once(drawn):
    device, gds = drawn
    _, labels = gds_regions(gds, device.kit)
    assert labels == {port: 1 for port in device.PORTS}


# ----------------------------------------------------------------------------
# SPICE view
# ----------------------------------------------------------------------------

SKY130_LINE = re.compile(r"^XM(\w+) (\w+) (\w+) S B (\S+) W=(\S+) L=(\S+) nf=1$")
SG13G2_LINE = re.compile(r"^XM(\w+) (\w+) (\w+) S B (\S+) w=(\S+)u l=(\S+)u ng=1$")
DEVICES = {("sky130", "n"): "sky130_fd_pr__nfet_01v8", ("sky130", "p"): "sky130_fd_pr__pfet_01v8",
           ("sg13g2", "n"): "sg13_lv_nmos", ("sg13g2", "p"): "sg13_lv_pmos"}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("kind", ["pair", "mirror3"])
def test_spice_one_line_per_finger(kit, polarity, kind):
    if kind == "pair":
        device = Pair(kit, polarity, wf=2, l=0.5, fingers=4)
        expected = {("A", "DA", "GA"): 16, ("B", "DB", "GB"): 16}
        ports = "DA DB GA GB S B"
    else:
        # an odd ratio doubles both groups: 4 reference and 12 output units
        device = Mirror(kit, polarity, wf=2, l=0.5, ratio=3)
        expected = {("R", "DR", "DR"): 8, ("O", "DO", "DR"): 24}
        ports = "DR DO S B"
    text = device.spice()
    lines = text.splitlines()
    assert lines[0].startswith("* generated by shrubcell (python3 -m shrubcell.build)")
    assert "do not edit" in lines[0]
    assert lines[2] == f".subckt {device.name} {ports}"
    assert lines[-1] == f".ends {device.name}"
    pattern = SKY130_LINE if kit == "sky130" else SG13G2_LINE
    found = {}
    for line in lines[3:-1]:
        match = pattern.match(line)
        assert match, line
        name, drain, gate, model, w, l = match.groups()
        assert model == DEVICES[kit, polarity]
        assert (float(w), float(l)) == (2.0, 0.5)
        key = (name[0], drain, gate)
        found[key] = found.get(key, 0) + 1
    assert found == expected
    assert " m=" not in text and "mult" not in text.lower()


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def pair(**change):
    args = dict(kit="sky130", polarity="n", wf=2.0, l=0.5)
    args.update(change)
    return Pair(**args)


@pytest.mark.parametrize("fingers", [1, 3, 5])
def test_odd_fingers_refused(fingers):
    with pytest.raises(LayoutError, match=rf"fingers = {fingers} must be even.*source strip"):
        pair(fingers=fingers)


def test_fingers_just_inside():
    assert pair(fingers=2).fingers == 2
    with pytest.raises(LayoutError, match="fingers = 0"):
        pair(fingers=0)


def test_ratio_below_one_refused():
    assert Mirror("sky130", "n", 2, 1, ratio=1).ratio == 1
    for ratio in (0, -2):
        with pytest.raises(LayoutError, match=rf"ratio = {ratio} is below 1"):
            Mirror("sky130", "n", 2, 1, ratio=ratio)


def test_dummies_just_inside_and_past():
    assert pair(dummies=1).dummies == 1
    with pytest.raises(LayoutError, match="dummies = 0.*own check: dummies"):
        pair(dummies=0)


def test_width_at_and_below_difftap2():
    assert pair(wf=0.42).wf_nm == 420
    with pytest.raises(LayoutError, match=r"wf = 0\.415 um is below 0\.42 um.*difftap\.2"):
        pair(wf=0.415)


def test_sg13g2_width_at_and_below_contact():
    assert pair(kit="sg13g2", wf=0.3).wf_nm == 300
    with pytest.raises(LayoutError, match=r"0\.295 um cannot hold a contact.*Cnt\.a \+ 2 x Cnt\.c"):
        pair(kit="sg13g2", wf=0.295)
    with pytest.raises(LayoutError, match=r"below 0\.15 um.*Act\.a"):
        pair(kit="sg13g2", wf=0.145)


def test_length_at_and_below_minimum():
    assert pair(l=0.15).l_nm == 150
    with pytest.raises(LayoutError, match=r"l = 0\.145 um is below 0\.15 um \(rule poly\.1a\)"):
        pair(l=0.145)


@pytest.mark.parametrize("change", [{"wf": 2.002}, {"l": 0.501}])
def test_off_grid_refused(change):
    with pytest.raises(LayoutError, match=r"off the 5 nm grid \(rule x\.1b\)"):
        pair(**change)


@pytest.mark.parametrize("change, says", [
    ({"wf": "2u"}, "wf = '2u' is not a number"),
    ({"wf": math.nan}, "wf = nan is not finite"),
    ({"l": -1.0}, "l = -1 um must be positive"),
    ({"fingers": 2.5}, "fingers = 2.5 is not a whole number"),
    ({"fingers": True}, "not a number"),
    ({"dummies": None}, "dummies = None is not a number"),
    ({"polarity": "x"}, "polarity = 'x' must be 'n' or 'p'"),
    ({"name": "cc pair"}, "name = 'cc pair' must be a cell name"),
    ({"name": ""}, "must be a cell name"),
])
def test_garbled_input_refused(change, says):
    with pytest.raises(LayoutError, match=re.escape(says)):
        pair(**change)


def test_garbled_ratio_refused():
    with pytest.raises(LayoutError, match="ratio = 1.5 is not a whole number"):
        Mirror("sky130", "n", 2, 1, ratio=1.5)
    with pytest.raises(LayoutError, match="ratio = '4' is not a number"):
        Mirror("sky130", "n", 2, 1, ratio="4")


def test_row_beyond_the_database_refused():
    with pytest.raises(LayoutError, match="coordinate limit"):
        Mirror("sky130", "n", 2, 1, ratio=10 ** 7)


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        Pair("nokit", "n", 2, 1)


# ----------------------------------------------------------------------------
# Sign-off DRC and LVS of the matched cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_signoff_drc_and_lvs(tmp_path, kit):
    done, _ = scratch_signoff(tmp_path, kit, [make() for make in SIGNOFF_CELLS[kit]], "drc,lvs")
    assert "PASS  drc          2 of 2" in done.stdout, done.stdout
    assert "PASS  lvs          2 of 2" in done.stdout, done.stdout
