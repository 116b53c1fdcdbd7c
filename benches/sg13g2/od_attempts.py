# ----------------------------------------------------------------------------
# od_attempts.py      Drawing attempts for od8 and od16 on SG13G2
# ----------------------------------------------------------------------------
"""Writes the attempts that the sweep does not hold into build/attempts/sg13g2/
with a scratch configuration for `signoff run ... --only drc,lvs,pex`. The
dog-bone od8 of the sweep is the attempt that passed."""

import dataclasses
import pathlib
import sys

from shrubcell import LayoutError, kits
from shrubcell.primitives.mos import MultiFinger

OUT = pathlib.Path("build/attempts/sg13g2")

CONFIG = """\
# scratch configuration written by benches/sg13g2/od_attempts.py
include = "signoff/mos_sg13g2.limits.toml"
name    = "mos_sg13g2-attempts"

[library]
cells      = [{cells}]
layout     = "build/attempts/sg13g2/{{cell}}.gds"
schematic  = "build/attempts/sg13g2/{{cell}}.spice"
parasitics = "rc"
"""


def _lifted(*keys):
    """The kit table with the named refusals lifted, for an attempt only."""
    kit = kits.load("sg13g2")
    rules = dict(kit.rules)
    for key in keys:
        rules[key] = (0, "lifted for the attempt")
    return dataclasses.replace(kit, rules=rules)


def od8_act_b():
    """Dog-bone od8 with the islands at Act.b under the gates, as a straight row has them."""
    device = MultiFinger("sg13g2", "n", 2.0, 32, 0.13, islands=8, name="od8_act_b",
                         dogbone=True)
    device.island_gap = device.kit.rule("difftap_space")
    return device


def od16_straight():
    """od16 with Act.a and the contact width lifted: no contact fits a 0.125 um island."""
    return MultiFinger(_lifted("gate_width", "contact_island"), "n", 2.0, 32, 0.13,
                       islands=16, name="od16_straight")


def od16_dogbone():
    """Dog-bone od16 with Act.a lifted: 0.125 um necks under 0.30 um strips."""
    return MultiFinger(_lifted("gate_width"), "n", 2.0, 32, 0.13, islands=16,
                       name="od16_dogbone", dogbone=True)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    built = []
    for form in (od8_act_b, od16_straight, od16_dogbone):
        name = form.__name__
        try:
            device = form()
            device.draw()
        except LayoutError as error:
            print(f"{name:<15} not drawn: {error}")
            continue
        device.write(OUT / f"{device.name}.gds", OUT / f"{device.name}.spice")
        print(f"{device.name:<15} drawn, gate width {device.island_nm / 1000:g} um per island, "
              f"islands {device.island_gap / 1000:g} um apart")
        built.append(device.name)
    (OUT / "attempts.toml").write_text(CONFIG.format(cells=", ".join(f'"{n}"' for n in built)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
