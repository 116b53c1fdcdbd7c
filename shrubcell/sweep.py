# ----------------------------------------------------------------------------
# sweep.py      Sweep cells of the layout-dependence study
# ----------------------------------------------------------------------------

from shrubcell import KitError, rg
from shrubcell.primitives.mos import MultiFinger

# Sweep cells at 64 um total width, small cells for the options, single fingers
SWEEP = {
    "sky130": [
        # name          wf    nf   islands  options
        ("w2n32",       2.0,  32,  1,       {}),
        ("w1n64",       1.0,  64,  1,       {}),
        ("w05n128",     0.5,  128, 1,       {}),
        ("od2",         2.0,  32,  2,       {}),
        ("od4",         2.0,  32,  4,       {}),
        ("w2n4_both",   2.0,  4,   1,       {"gate_ends": "both"}),
        ("w2n4_strip",  2.0,  4,   1,       {"guard_ring": False}),
        ("w042n1",      0.42, 1,   1,       {}),
        ("w042n1_both", 0.42, 1,   1,       {"gate_ends": "both"}),
        ("w2n1",        2.0,  1,   1,       {}),
        ("w2n1_both",   2.0,  1,   1,       {"gate_ends": "both"}),
    ],
    "sg13g2": [
        ("w2n32",       2.0,  32,  1,       {}),
        ("w1n64",       1.0,  64,  1,       {}),
        ("w05n128",     0.5,  128, 1,       {}),
        ("od2",         2.0,  32,  2,       {}),
        ("od4",         2.0,  32,  4,       {}),
        ("od5",         2.0,  32,  5,       {}),
        ("od8",         2.0,  32,  8,       {"dogbone": True}),
        ("w2n4_both",   2.0,  4,   1,       {"gate_ends": "both"}),
        ("w2n4_strip",  2.0,  4,   1,       {"guard_ring": False}),
        ("w03n1",       0.3,  1,   1,       {}),
        ("w03n1_both",  0.3,  1,   1,       {"gate_ends": "both"}),
        ("w2n1",        2.0,  1,   1,       {}),
        ("w2n1_both",   2.0,  1,   1,       {"gate_ends": "both"}),
    ],
}

LENGTH = {"sky130": 0.15, "sg13g2": 0.13}


def cells(kit):
    if kit not in SWEEP:
        raise KitError(f"no sweep is built for kit {kit!r} yet")
    for name, wf, nf, islands, options in SWEEP[kit]:
        yield MultiFinger(kit, "n", wf, nf, LENGTH[kit], islands=islands, name=name, **options)


def device(cell, kit="sky130"):
    """One sweep cell by name, not yet drawn."""
    for found in cells(kit):
        if found.name == cell:
            return found
    raise KitError(f"{cell!r} is no sweep cell of {kit}")


def estimate(cell, kit="sky130", res="typ", extracted_res="typ"):
    """Gate resistance estimate of one sweep cell by name."""
    return rg.estimate(device(cell, kit), res, extracted_res)
