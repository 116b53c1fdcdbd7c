# ----------------------------------------------------------------------------
# test_sg13g2_kit.py      SG13G2 kit table and refusals (R5)
# ----------------------------------------------------------------------------

import json

import pytest

from shrubcell import KitError, LayoutError, kits
from shrubcell.kits import sg13g2
from shrubcell.primitives.mos import MultiFinger


def mos(**change):
    args = dict(kit="sg13g2", polarity="n", wf=2.0, nf=32, l=0.13, islands=1)
    args.update(change)
    return MultiFinger(**args)


# ----------------------------------------------------------------------------
# Values and their sources
# ----------------------------------------------------------------------------

# rule values of the kit's DRC documentation, nm
DOCUMENTED = {"gate_width": 150, "difftap_space": 210, "licon": 160, "licon_diff_enc": 70,
              "licon_gate": 110, "poly_licon_diff": 140, "poly_endcap": 180, "min_length": 130,
              "m1_space": 180, "m1_licon_enc_end": 50, "via": 190, "m2_via_enc_end": 50,
              "implant_gate": 300, "contact_island": 300, "m1_area": 90000}


@pytest.mark.parametrize("key", sorted(DOCUMENTED))
def test_rule_values(key):
    assert kits.load("sg13g2").rule(key) == DOCUMENTED[key]


def test_rules_name_their_source():
    kit = kits.load("sg13g2")
    assert kit.rule_name("licon_gate") == "Cnt.f"
    assert kit.rule_source("licon_gate").endswith("sg13g2_tech_default.json")
    # M2.c1 is in the extra-rule deck only
    assert kit.rule_source("m2_via_enc_end").endswith("sg13g2_maximal.drc")


def test_layers_from_the_kit():
    layers = kits.load("sg13g2").layers
    assert layers["diff"] == (1, 0) and layers["psdm"] == (14, 0)
    assert layers["met1_label"] == (8, 25) and layers["met2_label"] == (10, 25)
    assert "nsdm" not in layers and not kits.load("sg13g2").local


def test_resistances_by_corner():
    typ, wcs, bcs = (sg13g2.resistances(r) for r in ("typ", "wcs", "bcs"))
    assert (typ.sheet["poly"], wcs.sheet["poly"], bcs.sheet["poly"]) == (7.0, 7.98, 6.02)
    assert (typ.cut["licon_poly"], wcs.cut["licon_poly"], bcs.cut["licon_poly"]) == (15, 20, 8)
    assert typ.sheet["met1"] == pytest.approx(0.110)
    assert "cornerRES.lib" in typ.source and "ihp-sg13g2-extract.tech" in typ.source


def test_gate_sheet_agrees_with_stack_file():
    itf = kits.pdk_root() / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    line = next(x for x in itf.read_text().splitlines() if x.startswith("CONDUCTOR GatPoly"))
    assert "RPSQ=7.0" in line
    assert sg13g2.resistances("typ").sheet["poly"] == 7.0


@pytest.mark.parametrize("res", ["high", "nokit", ""])
def test_unknown_resistance_corner(res):
    with pytest.raises(KitError, match="must be one of"):
        sg13g2.resistances(res)


# ----------------------------------------------------------------------------
# Missing and garbled kit files
# ----------------------------------------------------------------------------

def test_copied_kit_loads(copied_kit):
    assert kits.load("sg13g2").rule("licon") == 160


def test_missing_value_file(copied_kit):
    (copied_kit / "drc" / "rule_decks" / "sg13g2_tech_default.json").unlink()
    with pytest.raises(KitError, match="value file .* is missing"):
        kits.load("sg13g2")


def test_garbled_value_file(copied_kit):
    (copied_kit / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text("{drc_rules")
    with pytest.raises(KitError, match="no readable drc_rules"):
        kits.load("sg13g2")


def test_value_file_without_a_rule(copied_kit):
    path = copied_kit / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    table = json.loads(path.read_text())
    del table["drc_rules"]["Cnt_e"]
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match="gives rule Cnt.e"):
        kits.load("sg13g2")


def test_extra_deck_stands_in_for_a_value(copied_kit):
    path = copied_kit / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    table = json.loads(path.read_text())
    del table["drc_rules"]["Cnt_f"]
    path.write_text(json.dumps(table))
    kit = kits.load("sg13g2")
    assert kit.rule("licon_gate") == 110
    assert kit.rule_source("licon_gate").endswith("sg13g2_maximal.drc")


def test_negative_rule_value(copied_kit):
    path = copied_kit / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    table = json.loads(path.read_text())
    table["drc_rules"]["Act_b"] = -0.21
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match="Act.b = -0.21 is no length"):
        kits.load("sg13g2")


def test_missing_extra_rule_deck(copied_kit):
    (copied_kit / "drc" / "rule_decks" / "sg13g2_maximal.drc").unlink()
    with pytest.raises(KitError, match="DRC deck .* is missing"):
        kits.load("sg13g2")


def test_missing_layer_file(copied_kit):
    (copied_kit / "sg13g2.lyp").unlink()
    with pytest.raises(KitError, match="layer properties file .* is missing"):
        kits.load("sg13g2")


# ----------------------------------------------------------------------------
# Refusals just past each limit
# ----------------------------------------------------------------------------

def test_contacted_island_at_and_just_below():
    assert mos(wf=0.3, nf=1).island_nm == 300
    with pytest.raises(LayoutError, match=r"0\.295 um .* cannot hold a contact.*0\.3 um "
                                          r"\(Cnt\.a \+ 2 x Cnt\.c\)"):
        mos(wf=0.295, nf=1)


def test_od8_refused_unless_dogbone():
    with pytest.raises(LayoutError, match=r"island width 0\.25 um .*dogbone=True"):
        mos(islands=8)
    device = mos(islands=8, dogbone=True)
    assert device.dogbone and device.island_nm == 250


def test_activ_at_and_just_below():
    assert mos(wf=0.15, nf=1, dogbone=True).island_nm == 150
    with pytest.raises(LayoutError, match=r"0\.145 um .*below 0\.15 um.*Act\.a"):
        mos(wf=0.145, nf=1, dogbone=True)


def test_od16_refused_by_act_a():
    with pytest.raises(LayoutError, match=r"island width 0\.125 um .*Act\.a"):
        mos(islands=16, dogbone=True)


def test_width_off_grid():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        mos(wf=2.002)


def test_length_just_below_minimum():
    assert mos(l=0.13).l_nm == 130
    with pytest.raises(LayoutError, match=r"below 0\.13 um \(rule Gat\.a1\)"):
        mos(l=0.125)


def test_dogbone_flag_must_be_bool():
    with pytest.raises(LayoutError, match="dogbone"):
        mos(dogbone="yes")


def test_dogbone_flag_ignored_on_a_contacted_island():
    device = mos(dogbone=True)
    assert not device.dogbone and device.island_gap == 210


def test_nokit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        mos(kit="nokit")
