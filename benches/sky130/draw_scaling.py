# ----------------------------------------------------------------------------
# draw_scaling.py      Drawing time against finger count, a benchmark
# ----------------------------------------------------------------------------
"""Draws w2 rows of 512, 2048 and 8192 fingers, each in a process of its own,
and prints the time of each and the ratio of 8192 to 2048 fingers. A linear
step gives about 4; a step that grows with nf squared gives about 16. The
shrubcell imported is the one on PYTHONPATH, so an older tree can be timed by
pointing PYTHONPATH at it."""

import subprocess
import sys

FINGERS = (512, 2048, 8192)

ONE = """\
import time
from shrubcell.primitives.mos import MultiFinger
device = MultiFinger("sky130", "n", 2.0, {nf}, 0.15)
start = time.perf_counter()
device.draw()
print(time.perf_counter() - start)
"""


def main():
    seconds = {}
    for nf in FINGERS:
        done = subprocess.run([sys.executable, "-c", ONE.format(nf=nf)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            print(done.stderr, file=sys.stderr)
            return 1
        seconds[nf] = float(done.stdout)
        print(f"nf = {nf:<5}  draw = {seconds[nf]:8.2f} s")
    print(f"ratio 8192 / 2048 = {seconds[8192] / seconds[2048]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
