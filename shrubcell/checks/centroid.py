# ----------------------------------------------------------------------------
# centroid.py      Area centroids of matched groups, pair by pair, on the grid
# ----------------------------------------------------------------------------

import fractions

from shrubcell.checks.result import Result, count
from shrubcell.checks.scene import area_centroid


def _named(scene, groups, name):
    """Groups by display name; a name that two groups would share gets a number."""
    out = {}
    for key, polygons in groups.items():
        text = name(key)
        number = 2
        while text in out:
            text, number = f"{name(key)} #{number}", number + 1
        out[text] = polygons
    return out


def mos_groups(scene):
    """Active channels grouped by the set of their terminal nets {gate, left, right}."""
    groups = {}
    for gate in scene.gates:
        if not gate.dummy:
            key = frozenset({gate.net, gate.left, gate.right})
            groups.setdefault(key, []).append(gate.polygon)
    return _named(scene, groups,
                  lambda key: "{" + ", ".join(sorted(scene.name(n) for n in key)) + "}")


def mim_groups(scene):
    """MIM units grouped by top-plate net; a unit whose top plate is its bottom
    plate's net is a dummy and left out."""
    groups = {}
    for unit in scene.units:
        if unit.top is not None and unit.top != unit.bottom:
            groups.setdefault(unit.top, []).append(unit.polygon)
    return _named(scene, groups, lambda key: "{" + scene.name(key) + "}")


def _nm(scene, value):
    text = f"{float(scene.to_nm(value)):.2f}"
    return "0.00" if text == "-0.00" else text


def _um(scene, point):
    dbu = scene.layout.dbu
    return f"({float(point[0]) * dbu:.4f}, {float(point[1]) * dbu:.4f}) um"


def pairs(groups):
    """(name a, name b, centroid a, centroid b, dx, dy) for every pair of groups,
    in the order of the names; dx and dy are b less a, in database units."""
    centres = {name: area_centroid(polygons) for name, polygons in groups.items()}
    names = sorted(centres)
    out = []
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            (ax, ay), (bx, by) = centres[a], centres[b]
            out.append((a, b, centres[a], centres[b], bx - ax, by - ay))
    return out


def worst(found):
    """The pair of the largest error in either axis, of equal ones the larger sum;
    each pair ends in its dx and dy."""
    return max(found, key=lambda p: (max(abs(p[-2]), abs(p[-1])), abs(p[-2]) + abs(p[-1])))


def check(scene, expect=None):
    """Every pair of matched groups must have dx and dy of their area centroids
    under half the kit's layout grid, that is zero on the grid."""
    kit = scene.kit
    result = Result("centroid", kit.name, scene.cell, "")
    grid = kit.rule("grid")
    half = scene.to_dbu(fractions.Fraction(grid, 2))
    families = (("MOS", mos_groups(scene)), ("MIM", mim_groups(scene)))

    found = []
    for family, groups in families:
        if expect == family.lower() and len(groups) < 2:
            result.violations.append(
                f"finds {count(len(groups), f'matched {family} group')}, and {scene.cell} "
                f"needs two or more for a centroid")
        for pair in (pairs(groups) if len(groups) > 1 else []):
            found.append((family,) + pair)

    for family, a, b, ca, cb, dx, dy in found:
        result.details.append(f"{family} pair {a} / {b}: dx = {_nm(scene, dx)} nm, "
                              f"dy = {_nm(scene, dy)} nm")
        if abs(dx) >= half or abs(dy) >= half:
            result.violations.append(
                f"groups {a} at {_um(scene, ca)} and {b} at {_um(scene, cb)} differ by "
                f"dx = {_nm(scene, dx)} nm, dy = {_nm(scene, dy)} nm; each must be under "
                f"{float(fractions.Fraction(grid, 2)):g} nm, half the {grid} nm grid")

    if not found:
        sizes = ", ".join(f"{count(len(g), f'{f} group')}" for f, g in families)
        parts = [f"no pair of matched groups ({sizes})"]
    else:
        family, a, b, _, _, dx, dy = worst(found)
        parts = [f"worst of {count(len(found), 'pair')} {a} / {b}: dx = {_nm(scene, dx)} nm, "
                 f"dy = {_nm(scene, dy)} nm (limit: under {float(fractions.Fraction(grid, 2)):g} "
                 f"nm in each axis)"]
    if result.violations:
        parts.append(count(len(result.violations), "violation"))
    result.summary = "; ".join(parts)
    return result
