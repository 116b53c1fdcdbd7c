# ----------------------------------------------------------------------------
# od_attempts.py      Drawing attempts for od8 and od16 on SKY130
# ----------------------------------------------------------------------------
"""Writes the straight and dog-bone attempts into build/attempts/sky130/ with a
scratch configuration for `signoff run ... --only drc,lvs`."""

import dataclasses
import pathlib
import sys

import klayout.db as db

from shrubcell import LayoutError, kits
from shrubcell.primitives.mos import MultiFinger

OUT = pathlib.Path("build/attempts/sky130")
CONTACTED = 420                      # island width that holds a licon and meets difftap.2

CONFIG = """\
# scratch configuration written by benches/sky130/od_attempts.py
include = "signoff/mos_sky130.limits.toml"
name    = "mos_sky130-attempts"

[library]
cells      = [{cells}]
layout     = "build/attempts/sky130/{{cell}}.gds"
schematic  = "build/attempts/sky130/{{cell}}.spice"
parasitics = "c"
"""


def straight(name, islands):
    """The primitive with the difftap.2 refusal lifted in a copied kit table."""
    kit = kits.load("sky130")
    rules = dict(kit.rules)
    rules["gate_width"] = (0, "lifted for the attempt")
    rules["licon_diff_enc_end"] = (40, "licon.5a")
    kit = dataclasses.replace(kit, rules=rules)
    device = MultiFinger(kit, "n", 2.0, 32, 0.15, islands=islands, name=name)
    device.draw()
    return device, 2000 // islands


def dogbone(name, islands):
    """Contacted islands of 0.42 um, narrowed under every gate."""
    narrow = 2000 // islands
    device = MultiFinger("sky130", "n", CONTACTED * islands / 1000, 32, 0.15,
                         islands=islands, name=name)
    c = device.draw()
    diff = c.index["diff"]
    poly = db.Region(c.cell.begin_shapes_rec(c.index["poly"]))
    region = db.Region(c.cell.begin_shapes_rec(diff))
    cut = db.Region()
    grid = device.kit.rule("grid")
    low = (CONTACTED - narrow) // 2 // grid * grid
    high = CONTACTED - narrow - low
    for gate in (poly & region).each():
        box = gate.bbox()
        cut.insert(db.Box(box.left, box.bottom, box.right, box.bottom + low))
        cut.insert(db.Box(box.left, box.top - high, box.right, box.top))
    shaped = (region - cut).merged()
    c.cell.shapes(diff).clear()
    c.cell.shapes(diff).insert(shaped)
    return device, narrow


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    built = []
    for name, islands, form in (("od8_straight", 8, straight), ("od16_straight", 16, straight),
                                ("od8_dogbone", 8, dogbone), ("od16_dogbone", 16, dogbone)):
        try:
            device, width = form(name, islands)
        except LayoutError as error:
            print(f"{name:<15} not drawn: {error}")
            continue
        device.canvas.layout.write(str(OUT / f"{name}.gds"))
        (OUT / f"{name}.spice").write_text(
            f"* {name}, written by benches/sky130/od_attempts.py\n"
            f".subckt {name} D G S B\n"
            f"XM0 D G S B sky130_fd_pr__nfet_01v8 W={width / 1000:g} L=0.15 nf=1 m={32 * islands}\n"
            f".ends {name}\n")
        print(f"{name:<15} drawn, gate width {width / 1000:g} um per island")
        built.append(name)
    (OUT / "attempts.toml").write_text(CONFIG.format(cells=", ".join(f'"{n}"' for n in built)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
