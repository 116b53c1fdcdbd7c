# ----------------------------------------------------------------------------
# build.py      Builds the sweep cells and prints their table
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

from shrubcell import KitError, LayoutError
from shrubcell.primitives.mos import MultiFinger

# Sweep cells at 64 um total width, and two small cells for the options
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
    ],
}

LENGTH = {"sky130": 0.15}


def cells(kit):
    if kit not in SWEEP:
        raise KitError(f"no sweep is built for kit {kit!r} yet")
    for name, wf, nf, islands, options in SWEEP[kit]:
        yield MultiFinger(kit, "n", wf, nf, LENGTH[kit], islands=islands, name=name, **options)


def table(rows):
    head = f"{'cell':<12}{'WF um':>7}{'NF':>6}{'islands':>9}{'island um':>11}{'area um2':>11}{'devices':>9}"
    lines = [head, "-" * len(head)]
    for r in rows:
        lines.append(f"{r['cell']:<12}{r['wf_um']:>7g}{r['nf']:>6}{r['islands']:>9}"
                     f"{r['island_um']:>11g}{r['area_um2']:>11.1f}{r['devices']:>9}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.build")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", help="cell names (default: every sweep cell)")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out) / args.kit
    rows = []
    try:
        for device in cells(args.kit):
            if args.cells and device.name not in args.cells:
                continue
            device.draw()
            device.write(out / "gds" / f"{device.name}.gds", out / "spice" / f"{device.name}.spice")
            rows.append(device.summary())
    except (KitError, LayoutError) as error:
        print(f"shrubcell.build: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
