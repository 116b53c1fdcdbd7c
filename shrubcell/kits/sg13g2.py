# ----------------------------------------------------------------------------
# sg13g2.py      IHP SG13G2 kit table: layers, rules, devices
# ----------------------------------------------------------------------------

import json
import re

from shrubcell import KitError
from shrubcell.kits import Kit, Resistance, magic_resistances, once, pdk_root, read_lyp

KIT = "ihp-sg13g2"

# Roles follow the SKY130 stack. SG13G2 has no local interconnect, no mcon,
# no npc and no n implant (n+ is Activ outside pSD), so those roles are absent
# and the contact role (licon) is Cont, from Activ or GatPoly to Metal1.
LAYERS = {
    "diff":       "Activ.drawing",
    "tap":        "Activ.drawing",
    "nwell":      "NWell.drawing",
    "psdm":       "pSD.drawing",
    "poly":       "GatPoly.drawing",
    "licon":      "Cont.drawing",
    "met1":       "Metal1.drawing",
    "via":        "Via1.drawing",
    "met2":       "Metal2.drawing",
    "via2":       "Via2.drawing",
    "met3":       "Metal3.drawing",
    "via3":       "Via3.drawing",
    "met4":       "Metal4.drawing",
    "via4":       "Via4.drawing",
    "met5":       "Metal5.drawing",
    "mim":        "MIM.drawing",
    "vmim":       "Vmim.drawing",
    "topvia1":    "TopVia1.drawing",
    "topmetal1":  "TopMetal1.drawing",
    "met1_label": "Metal1.text",
    "met2_label": "Metal2.text",
    "met3_label": "Metal3.text",
    "met4_label": "Metal4.text",
    "met5_label": "Metal5.text",
    "topmetal1_label": "TopMetal1.text",
}

# Rule names as the kit writes them; Metal2 to Metal5 share the Mn values
RULES = {
    "grid":               "grid",
    "poly_width":         "Gat.a",
    "poly_space":         "Gat.b",
    "poly_field_diff":    "Gat.d",
    "poly_endcap":        "Gat.c",
    "sd_length":          "Act.c",
    "gate_width":         "Act.a",
    "difftap_space":      "Act.b",
    "licon":              "Cnt.a",
    "licon_space":        "Cnt.b",
    "licon_diff_enc":     "Cnt.c",
    "licon_diff_enc_end": "Cnt.c",
    "licon_tap_enc":      "Cnt.c",
    "licon_poly_enc":     "Cnt.d",
    "licon_poly_enc_end": "Cnt.d",
    "licon_gate":         "Cnt.f",
    "poly_licon_diff":    "Cnt.e",
    "m1_width":           "M1.a",
    "m1_space":           "M1.b",
    "m1_licon_enc":       "M1.c",
    "m1_licon_enc_end":   "M1.c1",
    "via":                "V1.a",
    "via_space":          "V1.b",
    "m1_via_enc":         "V1.c",
    "m1_via_enc_end":     "V1.c1",
    "m2_width":           "M2.a",
    "m2_space":           "M2.b",
    "m2_via_enc":         "M2.c",
    "m2_via_enc_end":     "M2.c1",
    "implant_enc":        "pSD.c1",
    "implant_gate":       "pSD.j",
    "min_length":         "Gat.a1",
    # wells
    "nwell_width":        "NW.a",
    "nwell_space":        "NW.b",
    "nwell_pdiff_enc":    "NW.c",
    "nwell_ndiff_space":  "NW.d",
    "nwell_ntap_enc":     "NW.e",
    "nwell_ptap_space":   "NW.f",
    # metal 2 to metal 4; Metal2 to Metal5 and Via1 to Via4 share the Mn and Vn values
    "via2":               "V2.a",
    "via2_space":         "V2.b",
    "m2_via2_enc":        "V2.c",
    "m2_via2_enc_end":    "V2.c1",
    "m3_width":           "M3.a",
    "m3_space":           "M3.b",
    "m3_via2_enc":        "M3.c",
    "m3_via2_enc_end":    "M3.c1",
    "via3":               "V3.a",
    "via3_space":         "V3.b",
    "m3_via3_enc":        "V3.c",
    "m3_via3_enc_end":    "V3.c1",
    "m4_width":           "M4.a",
    "m4_space":           "M4.b",
    "m4_via3_enc":        "M4.c",
    # pMOS
    "pimplant_enc":       "pSD.c",
    "pimplant_gate":      "pSD.i",
    "pimplant_tap_space": "pSD.d1",
    "ntap_reach":         "LU.a",
    # MIM; Mim.d is written for TopVia1 and the kit's cmim PCell applies it to Vmim
    "mim_width":          "Mim.a",
    "mim_space":          "Mim.b",
    "m5_mim_enc":         "Mim.c",
    "mim_vmim_enc":       "Mim.d",
    "tm1_mim_space":      "Mim.e",
    "m5_width":           "M5.a",
    "m5_space":           "M5.b",
    "topvia1":            "TV1.a",
    "topvia1_space":      "TV1.b",
    "m5_topvia1_enc":     "TV1.c",
    "tm1_topvia1_enc":    "TV1.d",
    "tm1_width":          "TM1.a",
    "tm1_space":          "TM1.b",
}

# Area rules, read in um2 and kept in nm2
AREAS = {
    "m1_area":            "M1.d",
    "m2_area":            "M2.d",
    "m3_area":            "M3.d",
    "m4_area":            "M4.d",
    # MIM, per device
    "mim_area_min":       "Mim.f",
    "mim_area_max":       "Mim.g",
}

# Row geometry in nm. The strips are the model's z1 and z2. The gate Cont
# sits 0.26 um above Activ, so that the bar's Metal1 clears the strips'
# Metal1 by M1.b. GatPoly is salicided (7 ohm/sq), so a gate bar of
# minimum Metal1 would hold most of the gate resistance of a long row; the
# bar's Metal1 is therefore 1.09 um tall and runs under the drain bus.
ROW = {
    "strip_inner": 380,   # Cnt.f + Cnt.a + Cnt.f
    "strip_end":   340,   # Cnt.f + Cnt.a + Cnt.c
    "bar_low":     190,   # Cont at 260, Cnt.d below it
    "bar_high":    490,
    "strap_half":  105,   # V1.a + 2 x V1.c
    "strap_clear": 180,   # M1.b
    "bone_step":   70,    # Gat.d, gate edge to a dog-bone's widened Activ
    "gate_metal":  1090,  # metal 1 height of a gate bar, under the drain bus
}


def _tech():
    return pdk_root() / KIT / "libs.tech" / "klayout" / "tech"


def _deck_values(path):
    """Rule values that a KLayout deck prints in its output lines ('NAME', '... = 0.05')."""
    if not path.is_file():
        raise KitError(f"DRC deck {path} is missing")
    found = {}
    pattern = r'\.output\(\s*"([\w.]+)"\s*,\s*"[^"]*=\s*([-+]?\d*\.?\d+)\s*(?:\(|")'
    for name, value in re.findall(pattern, path.read_text()):
        found.setdefault(name, float(value))
    return found


def _rule_files():
    drc = _tech() / "drc" / "rule_decks"
    return drc / "sg13g2_tech_default.json", drc / "sg13g2_maximal.drc"


def read_rules():
    """Every rule of RULES in nm with its name and source: the main deck's
    value file first, then the output lines of the extra-rule deck."""
    values_file, extra_file = _rule_files()
    if not values_file.is_file():
        raise KitError(f"DRC value file {values_file} is missing")
    try:
        values = json.loads(values_file.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{values_file} holds no readable drc_rules table: {error}") from error
    extra = _deck_values(extra_file)

    rules = {}
    for key, name in list(RULES.items()) + list(AREAS.items()):
        field = re.sub(r"^M[2-5]_", "Mn_", name.replace(".", "_"))
        field = re.sub(r"^V[2-4]_", "Vn_", field)
        if field in values:
            value, source = values[field], str(values_file)
        elif name in extra:
            value, source = extra[name], str(extra_file)
        else:
            raise KitError(f"neither {values_file} nor {extra_file} gives rule {name}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise KitError(f"{source}: rule {name} = {value!r} is no length")
        scale = 1e6 if key in AREAS else 1e3
        rules[key] = (round(value * scale), name, source)

    contact = rules["licon"][0] + 2 * rules["licon_diff_enc"][0]
    rules["contact_island"] = (contact, "Cnt.a + 2 x Cnt.c", rules["licon"][2])
    return rules


def load():
    lyp = _tech() / "sg13g2.lyp"
    return once("sg13g2 kit", [lyp, *_rule_files()], lambda: _read(lyp))


def _read(lyp):
    table = read_lyp(lyp)
    missing = [name for name in LAYERS.values() if name not in table]
    if missing:
        raise KitError(f"{lyp} names no layer {', '.join(missing)}")
    layers = {key: table[name] for key, name in LAYERS.items()}
    return Kit(name="sg13g2", source=str(lyp), layers=layers, rules=read_rules(),
               nmos="sg13_lv_nmos", pmos="sg13_lv_pmos", row=dict(ROW), finger_param="ng",
               rule_file=str(_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"))


# ----------------------------------------------------------------------------
# Sheet and contact resistance
# ----------------------------------------------------------------------------

# Magic variant and model library section for each corner resistance
VARIANT = {"typ": "", "wcs": "hrhc", "bcs": "lrlc"}
SECTION = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}

RESIST = {
    "met1": "(allm1)/metal1",
    "met2": "(allm2)/metal2",
}
CONTACT = {
    "licon_poly": "pc",
    "licon_diff": "alldiffcont",
    "via":        "via1",
}


def _gate_sheet(res):
    """Salicided GatPoly per square (the rsil resistor's sheet) of one corner
    section of the kit's resistor corner library."""
    path = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    if not path.is_file():
        raise KitError(f"resistor corner library {path} is missing")
    section = SECTION[res]
    text = once("text", [path], path.read_text)
    match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{path} has no section {section}")
    value = re.search(r"^\s*\.param\s+rsh_rsil\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$",
                      match.group(1), re.MULTILINE)
    if not value:
        raise KitError(f"{path} gives no rsh_rsil in section {section}")
    return float(value.group(1)), f"{path}, section {section}, rsh_rsil"


def resistances(res="typ"):
    """Sheet and cut resistances of one corner. Metal and cuts come from the
    Magic tech file, whose extract section gives no GatPoly value, so the gate
    poly comes from the resistor corner library."""
    if res not in VARIANT:
        raise KitError(f"res = {res!r} must be one of {', '.join(VARIANT)}")
    tech = pdk_root() / KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    values = magic_resistances(tech, VARIANT[res], RESIST, CONTACT)
    poly, source = _gate_sheet(res)
    return Resistance(dict(values.sheet, poly=poly), values.cut, f"{values.source}; {source}")


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

MIM_MODEL = "cap_cmim"

NUMBER = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


def mim_values():
    """Area (fF/um2) and perimeter (fF/um) capacitance of the MIM at tt: the
    area value of the cap_typ section of the capacitor corner library and the
    sidewall value of the cmim_core model. The model scales w and l to um."""
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    corner, model = models / "cornerCAP.lib", models / "capacitors_mod.lib"
    for path in (corner, model):
        if not path.is_file():
            raise KitError(f"capacitor library {path} is missing")
    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL",
                        once("text", [corner], corner.read_text),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    area = section and re.search(rf"^\s*\.param\s+cap_carea\s*=\s*{NUMBER}\s*$",
                                 section.group(1), re.MULTILINE)
    if not area:
        raise KitError(f"{corner} gives no cap_carea in section cap_typ")
    line = re.search(r"^\s*\.model\s+cmim_core\s+C\s*\((.*?)\)",
                     once("text", [model], model.read_text), re.MULTILINE | re.IGNORECASE)
    sidewall = line and re.search(rf"\bCJSW\s*=\s*{NUMBER}", line.group(1), re.IGNORECASE)
    if not sidewall:
        raise KitError(f"{model} gives no CJSW for cmim_core")
    return {"area": float(area.group(1)) * 1e15, "perimeter": float(sidewall.group(1)) * 1e15,
            "source": f"{corner}, section cap_typ, cap_carea; {model}, cmim_core CJSW"}
