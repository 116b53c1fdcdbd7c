# ----------------------------------------------------------------------------
# build_scaling.py      Whole build time against finger count, a benchmark
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]

FINGERS = (256, 512, 1024, 2048, 4096, 8192, 16384)

WHERE = "import shrubcell; print(shrubcell.__file__)"


def run(command, tree, folder, limit):
    """Wall time of one command in its own process, or None past `limit` seconds."""
    environment = dict(os.environ, PYTHONPATH=str(tree))
    start = time.perf_counter()
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        return None, ""
    seconds = time.perf_counter() - start
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed:\n{done.stderr}")
    return seconds, done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="build_scaling.py")
    parser.add_argument("--tree", type=pathlib.Path, default=ROOT,
                        help="source tree whose shrubcell is timed (default: this one)")
    parser.add_argument("--wf", type=float, default=1.0, help="finger width, um")
    parser.add_argument("--fingers", type=int, nargs="+", default=FINGERS)
    parser.add_argument("--limit", type=float, default=900.0,
                        help="seconds after which a run is stopped and larger ones skipped")
    args = parser.parse_args(argv)
    if not (args.tree / "shrubcell" / "__init__.py").is_file():
        parser.error(f"{args.tree} holds no shrubcell package")

    # the build runs in a scratch folder, so that PYTHONPATH and not the
    # current folder decides which shrubcell is imported
    with tempfile.TemporaryDirectory(prefix="build_scaling.") as scratch:
        _, where = run([sys.executable, "-c", WHERE], args.tree.resolve(), scratch, 60)
        print(f"shrubcell from {where.strip()}")
        print(f"{'nf':>7}{'build s':>11}{'GDS MB':>10}{'step':>8}{'ratio':>9}")
        previous = None
        for nf in sorted(args.fingers):
            out = pathlib.Path(scratch) / f"n{nf}"
            command = [sys.executable, "-m", "shrubcell.build", "--wf", f"{args.wf:g}",
                       "--nf", str(nf), "--name", f"scaling{nf}", "--out", str(out)]
            seconds, _ = run(command, args.tree.resolve(), scratch, args.limit)
            if seconds is None:
                over = f"> {args.limit:g}"
                print(f"{nf:>7}{over:>11}   stopped, larger counts skipped")
                break
            size = sum(p.stat().st_size for p in out.rglob("*.gds")) / 1e6
            step, ratio = "", ""
            if previous:
                step = f"{nf / previous[0]:g}x"
                ratio = f"{seconds / previous[1]:.2f}"
            print(f"{nf:>7}{seconds:>11.2f}{size:>10.1f}{step:>8}{ratio:>9}")
            previous = (nf, seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
