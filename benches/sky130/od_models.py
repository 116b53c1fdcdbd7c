# ----------------------------------------------------------------------------
# od_models.py      Third od8/od16 attempt: narrow fingers in the models
# ----------------------------------------------------------------------------
"""Simulates one nfet_01v8 finger of L = 0.15 um at VGS = VDS = 1.0 V (tt)
for the island widths of od4, od8 and od16 and the width between, and prints
the drain current or the ngspice message that stopped the run."""

import pathlib
import sys

from shrubcell import sim

OUT = pathlib.Path("build/attempts/sky130/models")
WIDTHS = (0.5, 0.42, 0.36, 0.25, 0.125)   # od4, difftap.2 least, between, od8, od16

DECK = """* one finger of W = {w} um, L = 0.15 um, written by benches/sky130/od_models.py
.lib {lib} tt
Vg g 0 1.0
Vd d 0 1.0
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1
.control
op
let id = -i(vd)
print id
.endc
.end
"""


def main():
    lib = sim.library("sky130")
    for w in WIDTHS:
        try:
            got = sim.run(DECK.format(w=w, lib=lib), OUT / f"w{w:g}", ["id"])
            print(f"W = {w:<6g} um   id = {got['id'] * 1e6:8.2f} uA")
        except sim.SimError as error:
            log = OUT / f"w{w:g}" / "ngspice.log"
            said = [line.strip() for line in log.read_text().splitlines()
                    if "modelname" in line] if log.is_file() else []
            print(f"W = {w:<6g} um   no figure: {said[0] if said else error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
