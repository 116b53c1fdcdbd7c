# ----------------------------------------------------------------------------
# od_models.py      Narrow sg13_lv_nmos fingers in the models
# ----------------------------------------------------------------------------
"""Simulates one sg13_lv_nmos finger of L = 0.13 um at VGS = VDS = 1.0 V (tt)
for the island widths of od5, od8 and od16 and the Act.a least width, and
prints the drain current or the ngspice message that stopped the run."""

import pathlib
import sys

from shrubcell import sim

OUT = pathlib.Path("build/attempts/sg13g2/models")
WIDTHS = (0.4, 0.3, 0.25, 0.15, 0.125)   # od5, contacted, od8, Act.a, od16

DECK = """* one finger of W = {w} um, L = 0.13 um, written by benches/sg13g2/od_models.py
{lib}
Vg g 0 1.0
Vd d 0 1.0
XM1 d g 0 0 sg13_lv_nmos w={w}u l=0.13u ng=1
.control
op
let id = -i(vd)
print id
.endc
.end
"""


def main():
    lib = sim.lib_line("sg13g2", "tt")
    for w in WIDTHS:
        folder = OUT / f"w{w:g}"
        try:
            got = sim.run(DECK.format(w=w, lib=lib), folder, ["id"], kit="sg13g2")
            print(f"W = {w:<6g} um   id = {got['id'] * 1e6:8.2f} uA   "
                  f"{got['id'] / w * 1e6:8.2f} uA/um")
        except sim.SimError as error:
            print(f"W = {w:<6g} um   no figure: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
