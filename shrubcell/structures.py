# ----------------------------------------------------------------------------
# structures.py      Matched structures signed off on each kit
# ----------------------------------------------------------------------------

from shrubcell import KitError
from shrubcell.primitives import centroid

# Pair and mirror sized for matching (long L), one of each polarity per kit:
# the SKY130 amplifier's pair is pMOS over nMOS sinks, the SG13G2 pair nMOS
# under pMOS top sources. The MIM unit is the amplifier's Cu, near 100 fF.
MATCH = {
    "sky130": [
        # name         kind         parameters
        ("cc_pair",    "pair",      {"polarity": "p", "wf": 4.0, "l": 1.0, "fingers": 2}),
        ("cc_mirror",  "mirror",    {"polarity": "n", "wf": 2.0, "l": 2.0, "ratio": 4}),
        ("mim_array",  "mim_array", {"counts": (1, 8), "w": 7.0}),
    ],
    "sg13g2": [
        ("cc_pair",    "pair",      {"polarity": "n", "wf": 2.0, "l": 1.0, "fingers": 2}),
        ("cc_mirror",  "mirror",    {"polarity": "p", "wf": 2.0, "l": 2.0, "ratio": 4}),
        ("mim_array",  "mim_array", {"counts": (1, 8), "w": 8.0}),
    ],
}

KINDS = {"pair": centroid.Pair, "mirror": centroid.Mirror, "mim_array": centroid.MimArray}

NAMES = ("cc_pair", "cc_mirror", "mim_array")


def cells(kit):
    if kit not in MATCH:
        raise KitError(f"no matched structures are built for kit {kit!r}")
    for name, kind, parameters in MATCH[kit]:
        yield KINDS[kind](kit, name=name, **parameters)
