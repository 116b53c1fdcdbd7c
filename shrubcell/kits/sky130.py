# ----------------------------------------------------------------------------
# sky130.py      SKY130A kit table: layers, rules, devices
# ----------------------------------------------------------------------------

import re

from shrubcell import KitError
from shrubcell.kits import Kit, magic_resistances, once, pdk_root, read_lyp

# Rule distances in nm, each with its name in the kit's KLayout deck
# libs.tech/klayout/drc/sky130A.lydrc. The deck has no nsd.5a, so that
# one is taken from the periphery rules, as Magic's CIF output grows it.
RULES = {
    "grid":               (5,   "x.1b"),
    "poly_width":         (150, "poly.1a"),
    "poly_space":         (210, "poly.2"),
    "poly_field_diff":    (75,  "poly.4"),
    "gate_tap":           (300, "poly.6"),
    "sd_length":          (250, "poly.7"),
    "poly_endcap":        (130, "poly.8"),
    "gate_width":         (420, "difftap.2"),
    "difftap_space":      (270, "difftap.3"),
    "npc_width":          (270, "npc.1"),
    "npc_gate":           (90,  "npc.4"),
    "licon":              (170, "licon.1"),
    "licon_space":        (170, "licon.2"),
    "licon_diff_enc":     (40,  "licon.5"),
    "licon_diff_enc_end": (60,  "licon.5c"),
    "licon_tap_enc":      (120, "licon.7"),
    "licon_poly_enc":     (50,  "licon.8"),
    "licon_poly_enc_end": (80,  "licon.8a"),
    "licon_gate":         (55,  "licon.11"),
    "poly_licon_diff":    (190, "licon.14"),
    "npc_licon_enc":      (100, "licon.15"),
    "li_width":           (170, "li.1"),
    "li_space":           (170, "li.3"),
    "li_licon_enc_end":   (80,  "li.5"),
    "mcon":               (170, "ct.1"),
    "mcon_space":         (190, "ct.2"),
    "m1_width":           (140, "m1.1"),
    "m1_space":           (140, "m1.2"),
    "m1_mcon_enc":        (30,  "m1.4"),
    "m1_mcon_enc_end":    (60,  "m1.5"),
    "via":                (150, "via.1a"),
    "via_space":          (170, "via.2"),
    "m1_via_enc":         (55,  "via.4a"),
    "m1_via_enc_end":     (85,  "via.5a"),
    "m2_width":           (140, "m2.1"),
    "m2_space":           (140, "m2.2"),
    "m2_via_enc":         (55,  "m2.4"),
    "m2_via_enc_end":     (85,  "m2.5"),
    "implant_enc":        (125, "nsd.5a"),
    "min_length":         (150, "poly.1a"),
    "contact_island":     (290, "licon.1 + 2 x licon.5c"),
    "m1_area":            (83000, "m1.6"),   # nm2, from sky130A_mr.drc
    # wells
    "nwell_width":        (840, "nwell.1"),
    "nwell_space":        (1270, "nwell.2a"),
    "nwell_pdiff_enc":    (180, "difftap.8"),
    "nwell_ndiff_space":  (340, "difftap.9"),
    "nwell_ntap_enc":     (180, "difftap.10"),
    "nwell_ptap_space":   (130, "difftap.11"),
    # metal 2 to metal 4
    "m2_area":            (67600, "m2.6"),   # nm2
    "via2":               (200, "via2.1a"),
    "via2_space":         (200, "via2.2"),
    "m2_via2_enc":        (40,  "via2.4"),
    "m2_via2_enc_end":    (85,  "via2.5"),
    "m3_width":           (300, "m3.1"),
    "m3_space":           (300, "m3.2"),
    "m3_via2_enc":        (65,  "m3.4"),
    "m3_via2_enc_end":    (85,  "m3.5"),
    "m3_area":            (240000, "m3.6"),  # nm2
    "via3":               (200, "via3.1"),
    "via3_space":         (200, "via3.2"),
    "m3_via3_enc":        (60,  "via3.4"),
    "m3_via3_enc_end":    (90,  "via3.5"),
    "m4_width":           (300, "m4.1"),
    "m4_space":           (300, "m4.2"),
    "m4_via3_enc":        (65,  "m4.3"),
    "m4_area":            (240000, "m4.4a"), # nm2
    # pMOS
    "pimplant_enc":       (125, "psd.5a"),
    "poly_licon_pdiff":   (235, "licon.9 + psd.5a"),   # as Magic's full rules sum them
    # Magic grows the n-tap contacts by 11 x 1.27 + 0.945 um for LU.3, not 15 um
    "ntap_contact_reach": (14915, "LU.3"),
    # MIM; capm.11 is Magic's, which asks 1.34 um where the KLayout deck asks 0.5 um
    "capm_width":         (1000, "capm.1",  "libs.tech/klayout/drc/sky130A_mr.drc"),
    "capm_space":         (840,  "capm.2a", "libs.tech/klayout/drc/sky130A_mr.drc"),
    "capm_plate_space":   (1200, "capm.2b", "libs.tech/klayout/drc/sky130A_mr.drc"),
    "m3_capm_enc":        (140,  "capm.3",  "libs.tech/klayout/drc/sky130A_mr.drc"),
    "capm_via3_enc":      (140,  "capm.4",  "libs.tech/klayout/drc/sky130A_mr.drc"),
    "capm_via3_space":    (140,  "capm.5",  "libs.tech/klayout/drc/sky130A_mr.drc"),
    "capm_m3_space":      (1340, "capm.11", "libs.tech/magic/sky130A.tech"),
    "m3_wide_space":      (400,  "m3.3cd",  "libs.tech/klayout/drc/sky130A_mr.drc"),
    "m4_wide_space":      (400,  "m4.5ab",  "libs.tech/klayout/drc/sky130A_mr.drc"),
}

# Row geometry of the multi-finger primitive in nm
ROW = {
    "strip_inner": 280,   # licon.11 + licon.1 + licon.11
    "strip_end":   290,   # end strip, licon.5c on the outer side
    "bar_low":     200,   # poly bar above diffusion
    "bar_high":    530,
    "strap_half":  130,   # metal 1 and 2 over a strip
    "strap_clear": 160,   # strips to the side gate strap
    "gate_metal":  290,   # metal 1 height of a gate bar
}

LAYERS = {
    "diff":  "diff.drawing",
    "tap":   "tap.drawing",
    "nwell": "nwell.drawing",
    "nsdm":  "nsdm.drawing",
    "psdm":  "psdm.drawing",
    "poly":  "poly.drawing",
    "npc":   "npc.drawing",
    "licon": "licon1.drawing",
    "li":    "li1.drawing",
    "mcon":  "mcon.drawing",
    "met1":  "met1.drawing",
    "via":   "via.drawing",
    "met2":  "met2.drawing",
    "via2":  "via2.drawing",
    "met3":  "met3.drawing",
    "via3":  "via3.drawing",
    "met4":  "met4.drawing",
    "via4":  "via4.drawing",
    "met5":  "met5.drawing",
    "capm":  "capm.drawing",
    "li_label":   "li1.label",
    "met1_label": "met1.label",
    "met2_label": "met2.label",
    "met3_label": "met3.label",
    "met4_label": "met4.label",
    "met5_label": "met5.label",
}


def load():
    lyp = pdk_root() / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return once("sky130 kit", [lyp], lambda: _read(lyp))


def _read(lyp):
    table = read_lyp(lyp)
    missing = [name for name in LAYERS.values() if name not in table]
    if missing:
        raise KitError(f"{lyp} names no layer {', '.join(missing)}")
    layers = {key: table[name] for key, name in LAYERS.items()}
    return Kit(name="sky130", source=str(lyp), layers=layers, rules=dict(RULES),
               nmos="sky130_fd_pr__nfet_01v8", pmos="sky130_fd_pr__pfet_01v8", row=dict(ROW),
               rule_file=str(lyp.parents[1] / "drc" / "sky130A.lydrc"))


# ----------------------------------------------------------------------------
# Sheet and contact resistance from Magic's extract section
# ----------------------------------------------------------------------------

# Magic variant read for each corner resistance; values are in milliohm
VARIANT = {"typ": "", "high": "hrhc", "low": "lrlc"}

RESIST = {            # per square, by the layer list that Magic names
    "poly": "(allpolynonres)/active",
    "li":   "(allli)/locali",
    "met1": "(allm1)/metal1",
    "met2": "(allm2)/metal2",
}
CONTACT = {           # per cut
    "licon_poly": "pc,xpc",
    "mcon":       "mcon",
    "via":        "m2c",
}


def resistances(res="typ"):
    """Sheet and cut resistances of one corner, read from the kit's Magic tech file."""
    if res not in VARIANT:
        raise KitError(f"res = {res!r} must be one of {', '.join(VARIANT)}")
    tech = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    return magic_resistances(tech, VARIANT[res], RESIST, CONTACT)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The tt section of sky130.lib.spice takes camimc and cpmimc from this file
MIM_FILE = ("libs.tech", "ngspice", "r+c", "res_typical__cap_typical__lin.spice")


def mim_values():
    """Area (fF/um2) and perimeter (fF/um) capacitance of the MIM at tt."""
    path = pdk_root().joinpath("sky130A", *MIM_FILE)
    if not path.is_file():
        raise KitError(f"MIM corner file {path} is missing")
    text = once("text", [path], path.read_text)
    found = {}
    for name in ("camimc", "cpmimc"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*(?:;|$)",
                          text, re.MULTILINE)
        if not match:
            raise KitError(f"{path} gives no {name}")
        found[name] = float(match.group(1)) * 1e15
    return {"area": found["camimc"], "perimeter": found["cpmimc"],
            "source": f"{path}, camimc and cpmimc"}
