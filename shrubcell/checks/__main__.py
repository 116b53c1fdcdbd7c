# ----------------------------------------------------------------------------
# __main__.py      Command line of the own layout checks
# ----------------------------------------------------------------------------

import argparse
import sys

from shrubcell import KitError, kits
from shrubcell.checks import STRUCTURES, CheckError, check_file, structure_path

PROG = "check-layout"


def _error(text):
    sys.stdout.flush()
    print(f"{PROG}: {text}", file=sys.stderr)
    sys.stderr.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m shrubcell.checks",
        description="Own layout checks (guard ring, dummies, centroid) of GDS files.")
    parser.add_argument("--kit", help=f"kit of the GDS files: {' or '.join(kits.KITS)}")
    parser.add_argument("--build", help="build folder: checks BUILD/KIT/match/gds/CELL.gds "
                        f"of both kits for {', '.join(STRUCTURES)}")
    parser.add_argument("gds", nargs="*", help="GDS files (with --kit)")
    args = parser.parse_args(argv)

    if args.build is not None and (args.kit is not None or args.gds):
        parser.error("--build takes no --kit and no GDS files")
    if args.build is None and (args.kit is None or not args.gds):
        parser.error("give --kit KIT and one or more GDS files, or --build BUILD")

    if args.build is not None:
        jobs = [(kit, structure_path(args.build, kit, cell), cell)
                for kit in kits.KITS for cell in STRUCTURES]
    else:
        jobs = [(args.kit, path, None) for path in args.gds]

    violations, errors = 0, 0
    tables = {}
    for kit_name, path, cell in jobs:
        if kit_name not in tables:
            try:
                tables[kit_name] = kits.load(kit_name)
            except KitError as error:
                tables[kit_name] = error
        if isinstance(tables[kit_name], KitError):
            _error(f"{kit_name} {cell or path}: GDS {path} is not checked: {tables[kit_name]}")
            errors += 1
            continue
        try:
            results = check_file(path, tables[kit_name], cell)
        except CheckError as error:
            _error(f"{kit_name} {cell or path}: {error}")
            errors += 1
            continue
        except Exception as error:       # a check that fails in itself fails the file, untraced
            _error(f"{kit_name} {cell or path}: GDS {path} could not be checked: "
                   f"{type(error).__name__}: {error}")
            errors += 1
            continue
        for result in results:
            for line in result.lines():
                print(line)
            violations += len(result.violations)

    tail = f", {errors} GDS file(s) not checked" if errors else ""
    print(f"{PROG}: {violations} violation(s){tail}")
    return 1 if violations or errors else 0


if __name__ == "__main__":
    sys.exit(main())
