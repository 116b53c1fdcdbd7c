# ----------------------------------------------------------------------------
# build_vs_magic.py      One-cell build against Magic's nfet generator
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import statistics
import subprocess
import sys
import tempfile
import time

ROOT   = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = pathlib.Path(__file__).resolve().with_name("magic_nfet.tcl")
CELL   = "w2n32"
WHERE  = "import shrubcell; print(shrubcell.__file__)"


def timed(command, folder, environment, made):
    """Wall time of one whole process that must exit 0 and write `made`."""
    if made.exists():
        made.unlink()
    start = time.perf_counter()
    done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    seconds = time.perf_counter() - start
    if done.returncode != 0 or not made.is_file() or made.stat().st_size < 1000:
        raise RuntimeError(f"{' '.join(command)} failed or wrote no {made}:\n"
                           f"{done.stdout}{done.stderr}")
    return seconds


def pairs(tree, count, scratch):
    """Median times of shrubcell and Magic over `count` pairs, the order
    alternating from one pair to the next."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", ""))
    rcfile = root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise RuntimeError(f"Magic startup file {rcfile} is missing; set PDK_ROOT")
    environment = dict(os.environ, PYTHONPATH=str(tree))
    where = subprocess.run([sys.executable, "-c", WHERE], cwd=scratch, env=environment,
                           capture_output=True, text=True).stdout.strip()
    print(f"shrubcell from {where}")

    out = scratch / "build"
    own = ([sys.executable, "-m", "shrubcell.build", CELL, "--out", str(out)],
           out / "sky130" / "gds" / f"{CELL}.gds")
    magic = (["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
             scratch / "magic_nfet.gds")
    seconds = {"shrubcell": [], "magic": []}
    for i in range(count):
        order = [("shrubcell", own), ("magic", magic)]
        for name, (command, made) in order if i % 2 == 0 else order[::-1]:
            seconds[name].append(timed(command, scratch, environment, made))
        print(f"pair {i + 1:>2}   shrubcell {seconds['shrubcell'][-1]:.3f} s"
              f"   magic {seconds['magic'][-1]:.3f} s")
    return {name: statistics.median(values) for name, values in seconds.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="build_vs_magic.py")
    parser.add_argument("--tree", type=pathlib.Path, action="append",
                        help="source tree whose shrubcell is timed, repeatable "
                             "(default: this one)")
    parser.add_argument("--pairs", type=int, default=10)
    args = parser.parse_args(argv)
    trees = [tree.resolve() for tree in args.tree or [ROOT]]
    for tree in trees:
        if not (tree / "shrubcell" / "__init__.py").is_file():
            parser.error(f"{tree} holds no shrubcell package")

    # every run starts in a scratch folder, so that PYTHONPATH and not the
    # current folder decides which shrubcell is imported
    results = []
    for tree in trees:
        with tempfile.TemporaryDirectory(prefix="build_vs_magic.") as scratch:
            medians = pairs(tree, args.pairs, pathlib.Path(scratch))
        results.append((tree, medians))
    print(f"{'tree':<40}{'shrubcell s':>13}{'magic s':>10}{'ratio':>8}")
    for tree, medians in results:
        ratio = medians["shrubcell"] / medians["magic"]
        print(f"{str(tree):<40}{medians['shrubcell']:>13.3f}{medians['magic']:>10.3f}{ratio:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
