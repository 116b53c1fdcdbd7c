# ----------------------------------------------------------------------------
# test_match_benches.py      Matching decks recover planted offsets and ratios
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from shrubcell import sim

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = {"sky130": 1.8, "sg13g2": 1.2}


def _deck(kit, bench, cell_text, plant=None):
    """The committed deck at tt on the schematic view, as signoff would feed it,
    with an optional (old, new) edit of its lines."""
    text = (ROOT / "benches" / kit / f"match_{bench}.sp").read_text()
    text = text.replace("{vdd}", str(VDD[kit]))
    if plant:
        old, new = plant
        assert old in text, old
        text = text.replace(old, new)
    models = sim.lib_line(kit, "tt") + "\n"
    if kit == "sg13g2":
        models += f".lib {sim.library(kit).parent / 'cornerCAP.lib'} cap_typ\n"
    return text.replace(".control", f"{models}{cell_text}\n.control", 1)


def _cell(built_match, kit, name):
    return (built_match[kit] / "spice" / f"{name}.spice").read_text()


@pytest.fixture(scope="module")
def built_match(built, built_sg13g2):
    return {"sky130": built / "match", "sg13g2": built_sg13g2 / "match"}


# ----------------------------------------------------------------------------
# Pair offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("gate, expected", [("GA", -1.0), ("GB", 1.0)])
def test_pair_reads_a_planted_offset(built_match, tmp_path, kit, gate, expected):
    body = "VDD" if kit == "sky130" else "0"
    instance = f"Xdut DA DB GA GB S {body} cc_pair"
    moved = instance.replace(f" {gate} ", f" {gate}X ", 1)
    plant = (instance, f"{moved}\nVPLANT {gate}X {gate} 1m")
    deck = _deck(kit, "pair", _cell(built_match, kit, "cc_pair"), plant)
    got = sim.run(deck, tmp_path / "pair", ["vos_mv"], kit=kit)
    assert got["vos_mv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pair_balanced_reads_zero(built_match, tmp_path, kit):
    deck = _deck(kit, "pair", _cell(built_match, kit, "cc_pair"))
    got = sim.run(deck, tmp_path / "pair", ["vos_mv"], kit=kit)
    assert abs(got["vos_mv"]) < 1e-3


# ----------------------------------------------------------------------------
# Mirror ratio
# ----------------------------------------------------------------------------

def _fingers(text, change):
    """The mirror's view with one output finger more (+1) or fewer (-1)."""
    lines = text.splitlines()
    outputs = [i for i, line in enumerate(lines) if re.match(r"XMO\d+ DO ", line)]
    assert len(outputs) == 16, outputs
    if change > 0:
        lines.insert(outputs[-1] + 1, re.sub(r"^XMO\d+", "XMO99", lines[outputs[-1]]))
    else:
        del lines[outputs[-1]]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("change, expected", [(1, 100 / 16), (-1, -100 / 16), (0, 0.0)])
def test_mirror_reads_a_planted_ratio(built_match, tmp_path, kit, change, expected):
    text = _cell(built_match, kit, "cc_mirror")
    if change:
        text = _fingers(text, change)
    got = sim.run(_deck(kit, "mirror", text), tmp_path / "mirror", ["ratio_error_pct"], kit=kit)
    assert got["ratio_error_pct"] == pytest.approx(expected, abs=0.02)



# ----------------------------------------------------------------------------
# Capacitance ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_caps_reads_a_planted_one_percent(built_match, tmp_path, kit):
    text = _cell(built_match, kit, "mim_array")
    names = ["ca_ff", "cb_ff", "ratio_error_pct"]
    nominal = sim.run(_deck(kit, "caps", text), tmp_path / "nominal", names, kit=kit)
    assert abs(nominal["ratio_error_pct"]) < 1e-6
    assert nominal["cb_ff"] == pytest.approx(8 * nominal["ca_ff"], rel=1e-6)

    instance = "Xdut TA TB BOT 0 mim_array"
    for plate, extra, expected in (("TB", nominal["cb_ff"] / 100, 1.0),
                                   ("TA", nominal["ca_ff"] / 100, 100 * (1 / 1.01 - 1))):
        plant = (instance, f"{instance}\nCPLANT {plate} BOT {extra:.6g}f")
        got = sim.run(_deck(kit, "caps", text, plant), tmp_path / plate, names, kit=kit)
        assert got["ratio_error_pct"] == pytest.approx(expected, abs=0.005), plate
