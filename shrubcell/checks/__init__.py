# ----------------------------------------------------------------------------
# __init__.py      Own layout checks: guard rings, dummies, centroid error
# ----------------------------------------------------------------------------

import pathlib

from shrubcell.checks import centroid, dummies, guard
from shrubcell.checks.result import Result
from shrubcell.checks.scene import CheckError, Scene

CHECKS = ("guard_ring", "dummies", "centroid")

# The matched structures, what each must hold, and where the build writes them
STRUCTURES = {"cc_pair": "mos", "cc_mirror": "mos", "mim_array": "mim"}


def structure_path(build, kit, cell):
    """BUILD/KIT/match/gds/CELL.gds, where the build writes a matched structure."""
    return pathlib.Path(build) / kit / "match" / "gds" / f"{cell}.gds"


def check_file(path, kit, cell=None):
    """The three checks of one GDS; `cell` is the structure's name (default the
    top cell's). Raises CheckError where the file cannot be checked."""
    scene = Scene(path, kit, cell)
    expect = STRUCTURES.get(scene.cell)
    return [guard.check(scene, expect), dummies.check(scene, expect),
            centroid.check(scene, expect)]


__all__ = ["CHECKS", "STRUCTURES", "CheckError", "Result", "Scene", "check_file",
           "structure_path"]
