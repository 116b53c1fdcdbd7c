# ----------------------------------------------------------------------------
# guard.py      Every MOS diffusion and MIM unit in a closed, labelled tap ring
# ----------------------------------------------------------------------------

from shrubcell.checks.result import Result, count


def _place(scene, box):
    return scene.um(box.center())


def check(scene, expect=None):
    """nMOS diffusion and MIM units need a closed p-tap ring, pMOS diffusion a
    closed n-tap ring: a hole of the merged tap of that type that holds the
    whole shape, in a ring whose net carries a label (the body net)."""
    result = Result("guard_ring", scene.kit.name, scene.cell, "")
    items = [("pMOS diffusion" if p.pmos else "nMOS diffusion", p.polygon, p.box,
              "n" if p.pmos else "p", {g.row for g in p.gates}) for p in scene.pieces]
    items += [("MIM unit", u.polygon, u.box, "p", None) for u in scene.units]

    found = {}     # (type, body net name): [rows, units]
    for what, polygon, box, kind, rows in items:
        rings = scene.rings[kind]
        around = [(ring, ring.hole_around(polygon)) for ring in rings]
        around = [(ring, hole) for ring, hole in around if hole is not None]
        if not around:
            open_note = f" (no hole of the cell's {count(len(rings), f'{kind}-tap piece')} " \
                f"holds it)" if rings else f" (the cell has no {kind}-tap)"
            result.violations.append(f"{what} at {_place(scene, box)} lies in no closed "
                                     f"{kind}-tap ring{open_note}")
            continue
        labelled = [(ring, hole) for ring, hole in around if scene.named(ring.net)]
        if not labelled:
            ring, _ = min(around, key=lambda pair: pair[1].area())
            edge = ring.polygon.bbox()
            inner = scene.inner_names(ring.net)
            carries = f"only the sub-cell label {'='.join(inner)}" if inner else "no label"
            result.violations.append(
                f"{what} at {_place(scene, box)} lies in a closed {kind}-tap ring from "
                f"{scene.um(edge.p1)} to {scene.um(edge.p2)} whose net carries {carries}, "
                f"so it reaches no body net")
            continue
        ring, _ = min(labelled, key=lambda pair: pair[1].area())
        entry = found.setdefault((kind, scene.name(ring.net)), [set(), 0])
        if rows is None:
            entry[1] += 1
        else:
            entry[0] |= rows

    if expect == "mos" and not scene.pieces:
        result.violations.append(f"finds no MOS diffusion, and {scene.cell} is a MOS structure")
    if expect == "mim" and not scene.units:
        result.violations.append(f"finds no MIM unit, and {scene.cell} is a MIM structure")
    if not items and expect is None:
        result.violations.append("finds no MOS diffusion and no MIM unit on the kit's layers")

    parts = []
    if not scene.pieces:
        parts.append("no MOS diffusion")
    for (kind, name), (rows, units) in sorted(found.items()):
        if rows:
            parts.append(f"{count(len(rows), 'row')} in a closed {kind}-tap ring on net {name}")
    for (kind, name), (rows, units) in sorted(found.items()):
        if units:
            parts.append(f"{count(units, 'MIM unit')} in a closed {kind}-tap ring on net {name}")
    if scene.units:
        spare = sum(1 for u in scene.units if u.top is not None and u.top == u.bottom)
        verb = "is a dummy" if spare == 1 else "are dummies"
        parts.append(f"{spare} of the {count(len(scene.units), 'MIM unit')} {verb}")
    if result.violations:
        parts.append(count(len(result.violations), "violation"))
    result.summary = "; ".join(parts)
    return result
