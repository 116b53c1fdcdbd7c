# ----------------------------------------------------------------------------
# test_rg.py      Gate resistance: solver, estimate, extraction, refusals
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from shrubcell import KitError, StudyError, netlist, network, rg
from shrubcell.sweep import cells
from shrubcell.kits import sky130 as kit_sky130
from shrubcell.primitives.mos import MultiFinger
from shrubcell.study.rg_bench import main as rg_bench

RSH   = 48.2       # poly, ohm per square, Magic's nominal value
L_NM  = 150
GAP   = 86.76      # 0.27 um island gap over 0.15 um poly
SWEEP = {device.name: device for device in cells("sky130")}


def finger(width, gate_ends="one", name=None):
    return MultiFinger("sky130", "n", width, 1, 0.15, gate_ends=gate_ends,
                       name=name or f"r13_w{width:g}".replace(".", "p"))


# ----------------------------------------------------------------------------
# Solver on hand-solved ladders
# ----------------------------------------------------------------------------

def test_ladder_one_end():
    # four nodes, 86.8 ohm apart, port at node 1, 1/4 into each:
    # V = 0, 3/4 R, 5/4 R, 6/4 R, so the mean is 14/16 R = 75.95 ohm
    resistors = [("port", "a2", 86.8), ("a2", "a3", 86.8), ("a3", "a4", 86.8)]
    value = network.mean_resistance(resistors, "port", ["port", "a2", "a3", "a4"])
    assert value == pytest.approx(86.8 * 14 / 16, rel=0.01)


def test_ladder_both_ends():
    # ports at nodes 1 and 4: nodes 2 and 3 each carry 3/8 R, mean 2/16 R = 10.85 ohm
    resistors = [("port", "b2", 86.8), ("b2", "b3", 86.8), ("b3", "b4", 86.8),
                 ("b4", "port", 1e-9)]
    value = network.mean_resistance(resistors, "port", ["port", "b2", "b3", "b4"])
    assert value == pytest.approx(86.8 * 2 / 16, rel=0.01)


def test_lumped_channel_ladder():
    # od4 finger from its contacted edge: 80.33 ohm to the first centre, then
    # 247.4 ohm between centres (0.77 um); mean of 80.33, 265.9, 389.6, 451.5 = 296.8
    first, step = RSH * 250 / L_NM, RSH * 770 / L_NM
    resistors = [("port", "c1", first), ("c1", "c2", step), ("c2", "c3", step),
                 ("c3", "c4", step)]
    value = network.mean_resistance(resistors, "port", ["c1", "c2", "c3", "c4"])
    assert value == pytest.approx(296.8, rel=0.01)


def test_parallel_fingers_divide():
    resistors = [("port", f"t{i}", 100.0 * (i + 1)) for i in range(2)]
    assert network.mean_resistance(resistors, "port", ["t0", "t1"]) == pytest.approx(75.0)


def test_floating_terminal_refused():
    with pytest.raises(StudyError, match="reached by no resistor"):
        network.mean_resistance([("port", "a", 10.0)], "port", ["a", "b"])


def test_island_without_port_refused():
    with pytest.raises(StudyError, match="floating"):
        network.mean_resistance([("port", "a", 10.0), ("b", "c", 5.0)], "port", ["a", "b"])


def test_no_terminal_refused():
    with pytest.raises(StudyError, match="no terminal"):
        network.mean_resistance([("port", "a", 10.0)], "port", [])


# ----------------------------------------------------------------------------
# Distributed value and gap weights
# ----------------------------------------------------------------------------

def gap_part(device):
    values = kit_sky130.resistances("typ")
    k = rg.K_BOTH if device.gate_ends == "both" else rg.K_ONE
    channel = device.islands * RSH * device.island_nm / (k * L_NM)
    return rg.distributed(device, values) - channel


def test_gap_weight_one_end():
    device = MultiFinger("sky130", "n", 2, 1, 0.15, islands=4, name="gap_one")
    assert gap_part(device) == pytest.approx(GAP * 14 / 16, rel=0.01)


def test_gap_weight_both_ends():
    device = MultiFinger("sky130", "n", 2, 1, 0.15, islands=4, gate_ends="both",
                         name="gap_both")
    assert gap_part(device) == pytest.approx(GAP * 2 / 16, rel=0.01)


def test_distributed_reference_values():
    # channel poly per finger: 214 (w2n32), 236 (od2), 290 (od4) ohm
    values = kit_sky130.resistances("typ")
    found = [rg.distributed(SWEEP[name], values) for name in ("w2n32", "od2", "od4")]
    assert found == pytest.approx([214.2, 235.9, 290.1], rel=0.005)


@pytest.mark.parametrize("first, second", [("w2n32", "od4"), ("w2n32", "od2"), ("od2", "od4")])
def test_layout_rises_with_islands(first, second):
    low = rg.estimate(SWEEP[first]).layout_ohm
    high = rg.estimate(SWEEP[second]).layout_ohm
    assert high > low
    assert not low > high


def test_layout_follows_corner_resistance():
    device = SWEEP["w2n32"]
    figures = {res: rg.estimate(device, res=res).layout_ohm for res in ("low", "typ", "high")}
    assert figures["low"] < figures["typ"] < figures["high"]
    lumped = {res: rg.estimate(device, res=res).est_ohm for res in ("low", "typ", "high")}
    assert len(set(lumped.values())) == 1


# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

def test_kit_values_named():
    values = kit_sky130.resistances("typ")
    assert values.sheet["poly"] == pytest.approx(48.2)
    assert values.cut["licon_poly"] == pytest.approx(152.0)
    assert "sky130A.tech" in values.source


def test_unknown_corner_refused():
    with pytest.raises(KitError, match="res"):
        kit_sky130.resistances("nokit")


@pytest.fixture
def scratch_kit(tmp_path, monkeypatch):
    """A copy of the kit's Magic tech file under a scratch PDK_ROOT."""
    import os
    source = kit_sky130.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    target = tmp_path / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert os.environ["PDK_ROOT"] == str(tmp_path)
    return target


def test_missing_tech_file_refused(scratch_kit):
    scratch_kit.unlink()
    with pytest.raises(KitError, match="missing"):
        kit_sky130.resistances("typ")


def test_garbled_sheet_refused(scratch_kit):
    text = scratch_kit.read_text().replace("(allpolynonres)/active   48200",
                                           "(allpolynonres)/active   48k2")
    scratch_kit.write_text(text)
    with pytest.raises(KitError, match="not a number"):
        kit_sky130.resistances("typ")


def test_missing_contact_refused(scratch_kit):
    text = scratch_kit.read_text().replace("contact pc,xpc", "contact pcx")
    scratch_kit.write_text(text)
    with pytest.raises(KitError, match="pc,xpc"):
        kit_sky130.resistances("high")


# ----------------------------------------------------------------------------
# Against Magic's extraction
# ----------------------------------------------------------------------------

WIDTHS = (1, 2, 4, 8)


@pytest.fixture(scope="module")
def single_fingers(extract):
    devices = [finger(width) for width in WIDTHS]
    paths = extract(*devices)
    return {device.name: (device, paths[device.name]) for device in devices}


@pytest.mark.parametrize("width", WIDTHS)
def test_r13_single_finger_within_5pct(single_fingers, width):
    device, path = single_fingers[finger(width).name]
    extracted = network.port_resistance(netlist.read(path, device.name), "G")
    assert rg.estimate(device).est_ohm == pytest.approx(extracted, rel=0.05)


def test_r13_slope_is_half_finger(single_fingers):
    # Magic lumps the gate at the channel centre: Rsh / (2 L) = 160.7 ohm per um
    widths, values = [], []
    for width in WIDTHS:
        device, path = single_fingers[finger(width).name]
        widths.append(width)
        values.append(network.port_resistance(netlist.read(path, device.name), "G"))
    slope = np.polyfit(widths, values, 1)[0]
    assert slope == pytest.approx(RSH / (2 * 0.15), rel=0.02)


@pytest.fixture(scope="module")
def w2n32_od4(extract):
    paths = extract(SWEEP["w2n32"], SWEEP["od4"])
    return {name: network.port_resistance(netlist.read(path, name), "G")
            for name, path in paths.items()}


# Hand value of the centre-lumped network, per device of 32 fingers: finger
# poly from bar to channel 64.27 ohm, channel to the centres 321.3 (w2n32) or
# 296.8 (od4, lumped ladder above), 39 licons of 152 ohm and 37 mcons of
# 9.3 ohm along the 13.48 um bar, and about 85 nm of bar poly from a finger to
# its nearest licon (12.4 ohm a finger)
SHARED = 152 / 39 + 9.3 / 37 + RSH * 85 / 330 / 32
HAND = {"w2n32": (RSH * 200 / L_NM + 321.3) / 32 + SHARED,
        "od4":   (RSH * 200 / L_NM + 296.8) / 32 + SHARED}


@pytest.mark.parametrize("cell", ["w2n32", "od4"])
def test_extracted_against_hand_value(w2n32_od4, cell):
    assert w2n32_od4[cell] == pytest.approx(HAND[cell], rel=0.05)


def test_extracted_od4_reads_the_gaps(w2n32_od4):
    # gates shorted together would hide the gaps and give od4 = w2n32 less
    # the channel difference only; lumped, od4 reads 24.5 / 32 = 0.77 ohm lower
    difference = w2n32_od4["w2n32"] - w2n32_od4["od4"]
    assert difference == pytest.approx((321.3 - 296.8) / 32, rel=0.25)


@pytest.mark.parametrize("cell", ["w2n32", "od4"])
def test_estimate_within_5pct_of_extraction(w2n32_od4, cell):
    assert rg.estimate(SWEEP[cell]).est_ohm == pytest.approx(w2n32_od4[cell], rel=0.05)


# ----------------------------------------------------------------------------
# Bench inputs that must fail
# ----------------------------------------------------------------------------

CELL = """\
* case, extracted by Magic
.subckt case D G S B
X0 D G__t0 S B sky130_fd_pr__nfet_01v8 w=2 l=0.15
{resistors}
.ends case
"""


def write_case(tmp_path, resistors, name="case.spice"):
    path = tmp_path / name
    path.write_text(CELL.format(resistors=resistors))
    return path


def test_case_netlist_reads(tmp_path):
    path = write_case(tmp_path, "Rw0 G G__t0 500\nRw1 S S__x 1\nRw2 S__x S 2")
    assert network.port_resistance(netlist.read(path), "G") == pytest.approx(500)


def test_c_extraction_refused(tmp_path):
    path = write_case(tmp_path, "C0 G S 1e-15")
    with pytest.raises(StudyError, match="no resistors"):
        network.port_resistance(netlist.read(path), "G")


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        netlist.read(tmp_path / "none.spice")


@pytest.mark.parametrize("line, words", [
    ("Rw0 G G__t0 5OO", "not a number"),
    ("Rw0 G G__t0", "two nodes"),
    ("Rw0 G G__t0 -5", "ohm"),
    ("Q0 a b c npn", "cannot read"),
    ("X9 D G S sky130_fd_pr__nfet_01v8 w=2", "four nodes"),
])
def test_garbled_line_refused(tmp_path, line, words):
    path = write_case(tmp_path, line)
    with pytest.raises(StudyError, match=words):
        netlist.read(path)


def test_no_channel_device_refused(tmp_path):
    path = tmp_path / "dummy.spice"
    path.write_text(".subckt case D G S B\nX0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                    "Rw0 G G__t0 5\n.ends case\n")
    with pytest.raises(StudyError, match="no device"):
        network.port_resistance(netlist.read(path), "G")


def test_bench_fails_without_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    assert rg_bench(["w2n32"]) == 1
    assert "missing" in capsys.readouterr().err


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert rg_bench(["w2n32"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_bench_fails_on_other_cell(tmp_path, monkeypatch, capsys):
    path = write_case(tmp_path, "Rw0 G G__t0 500")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    assert rg_bench(["w2n32"]) == 1
    assert "no subcircuit w2n32" in capsys.readouterr().err


def test_bench_prints_figures(w2n32_od4, extract, monkeypatch, capsys):
    path = extract(SWEEP["w2n32"])["w2n32"]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_RES", "high")
    assert rg_bench(["w2n32"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rg_ext_ohm"]) == pytest.approx(w2n32_od4["w2n32"], rel=1e-4)
    assert float(printed["rg_error_pct"]) < 20
    assert float(printed["rg_layout_ohm"]) > rg.estimate(SWEEP["w2n32"]).layout_ohm


# ----------------------------------------------------------------------------
# Splits beyond the sweep: long gates and short bars
# ----------------------------------------------------------------------------

SPLITS = {
    "g_w1n6_l05":  (1, 6, 0.5),
    "g_w1n2_l1":   (1, 2, 1.0),
    "g_w2n8":      (2, 8, 0.15),
    "g_w2n2_l05":  (2, 2, 0.5),
}


@pytest.fixture(scope="module")
def splits(extract):
    devices = [MultiFinger("sky130", "n", wf, nf, l, name=name)
               for name, (wf, nf, l) in SPLITS.items()]
    paths = extract(*devices)
    return {d.name: (d, network.port_resistance(netlist.read(paths[d.name], d.name), "G"))
            for d in devices}


@pytest.mark.parametrize("name", [
    "g_w1n6_l05", "g_w1n2_l1", "g_w2n8",
    pytest.param("g_w2n2_l05", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: two 0.5 um gates under one 1.28 um bar read 5.4 % low; Magic "
        "adds a licon-to-edge drop that the lateral bar model leaves out"))),
])
def test_split_within_5pct(splits, name):
    device, extracted = splits[name]
    assert rg.estimate(device).est_ohm == pytest.approx(extracted, rel=0.05)
