# ----------------------------------------------------------------------------
# build.py      Builds the sweep cells or one split
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

from shrubcell import KitError, LayoutError, splits, structures
from shrubcell.sweep import cells

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

SPLIT_OPTIONS = ("wf", "nf", "l", "islands", "gate_ends", "dummies", "name")


def _value(text):
    """A number where the text is one; otherwise the text, for the primitive to refuse."""
    try:
        return float(text)
    except ValueError:
        return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.build")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*",
                        help="sweep cell names (default: every sweep cell and matched structure)")
    parser.add_argument("--match", action="store_true",
                        help="the matched structures only, built in OUT/KIT/match")
    own = parser.add_argument_group("own split, built in OUT/KIT/split")
    own.add_argument("--wf", type=_value, help="finger width, um")
    own.add_argument("--nf", type=_value, help="finger count")
    own.add_argument("--l", type=_value, help="gate length, um (default: the kit minimum)")
    own.add_argument("--islands", type=_value, help="diffusion islands per finger (default 1)")
    own.add_argument("--gate-ends", help="one or both (default one)")
    own.add_argument("--dummies", type=_value, help="dummy gates at each end (default 2)")
    own.add_argument("--no-ring", action="store_true", help="tap strip in place of the ring")
    own.add_argument("--dogbone", action="store_true",
                     help="islands too narrow for a contact widen away from the gate")
    own.add_argument("--name", help="cell name (default from the parameters, as w3n20_l0p15)")
    args = parser.parse_args(argv)

    given = [key for key in SPLIT_OPTIONS if getattr(args, key) is not None] + \
        (["no_ring"] if args.no_ring else []) + (["dogbone"] if args.dogbone else [])
    try:
        if given:
            if args.wf is None or args.nf is None:
                raise LayoutError("a split needs --wf and --nf")
            if args.cells or args.match:
                raise LayoutError("sweep cells or matched structures and a split cannot be "
                                  "built in one call")
            options = {key: getattr(args, key) for key in ("l", "islands", "gate_ends", "dummies")
                       if getattr(args, key) is not None}
            device = splits.device(args.kit, args.wf, args.nf, guard_ring=not args.no_ring,
                                   dogbone=args.dogbone, name=args.name, **options)
            row, config = splits.write(device, args.out)
            print(splits.table([row]))
            print(f"configuration {config}")
            return 0

        if args.match and args.cells:
            raise LayoutError("--match builds every matched structure; name no sweep cell with it")
        if not args.match:
            sweep(args)
        if args.match or not args.cells:
            match(args)
    except (KitError, LayoutError) as error:
        print(f"shrubcell.build: {error}", file=sys.stderr)
        return 1
    return 0


def sweep(args):
    devices = list(cells(args.kit))
    unknown = sorted(set(args.cells) - {device.name for device in devices})
    if unknown:
        raise LayoutError(f"no sweep cell {', '.join(unknown)} for {args.kit}; "
                          f"the sweep cells are {' '.join(d.name for d in devices)}")
    out = pathlib.Path(args.out) / args.kit
    rows = []
    for device in devices:
        if args.cells and device.name not in args.cells:
            continue
        device.draw()
        device.write(out / "gds" / f"{device.name}.gds", out / "spice" / f"{device.name}.spice")
        rows.append(device.summary())
        splits.write_figures(rows[-1], out / "figures" / f"{device.name}.txt")
    print(splits.table(rows))


def match(args):
    out = pathlib.Path(args.out) / args.kit / "match"
    for structure in structures.cells(args.kit):
        structure.draw()
        structure.write(out / "gds" / f"{structure.name}.gds",
                        out / "spice" / f"{structure.name}.spice")
        summary = structure.summary()
        if "devices" in summary:
            parts = [f"{summary['devices']} devices"] + [
                f"{group} {value['w_um']:g}/{value['l_um']:g} um"
                for group, value in summary["groups"].items()]
        else:
            parts = [f"units {summary['units_a']}:{summary['units_b']}",
                     f"{summary['dummies']} dummies",
                     f"unit {summary['unit_hand_ff']:.1f} fF by hand"]
        print(f"{args.kit} {structure.name}: {summary['area_um2']:.1f} um2, " + ", ".join(parts))


if __name__ == "__main__":
    sys.exit(main())
