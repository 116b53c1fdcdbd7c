# ----------------------------------------------------------------------------
# dummies.py      Every row of matched gates ends in dummy gates on both sides
# ----------------------------------------------------------------------------

from shrubcell.checks.result import Result, count


def _gap(scene, inner, outer, side):
    """Diffusion gap in database units between the pieces of two gates of a row,
    0 where both are on one piece."""
    if inner.piece == outer.piece:
        return 0
    a, b = scene.pieces[inner.piece].box, scene.pieces[outer.piece].box
    return max(0, a.left - b.right) if side == "left" else max(0, b.left - a.right)


def _contiguous(scene, inner, outer, side, space):
    return outer.piece >= 0 and inner.piece >= 0 and _gap(scene, inner, outer, side) <= space


def _widest_strip(row, skip):
    """Widest diffusion strip between two neighbouring gates on one piece, other
    than the pairs in `skip`; None where the row has no such strip."""
    widths = [b.box.left - a.box.right for i, (a, b) in enumerate(zip(row, row[1:]))
              if a.piece == b.piece and a.piece >= 0 and i not in skip]
    return max(widths) if widths else None


def check(scene, expect=None):
    """The gate just outside the outermost active gate of each row, on each side,
    must be a dummy (poly, left and right diffusion on one net) whose channel spans
    the active gates' y extent, on the active gates' diffusion or on a diffusion
    no further than the kit's minimum diffusion spacing. On one diffusion the
    strip to it may be no wider than the row's widest strip between other
    neighbouring gates (else a gate is missing there), and both ends of a row
    hold the same number of dummies."""
    kit = scene.kit
    result = Result("dummies", kit.name, scene.cell, "")
    space_nm = kit.rule("difftap_space")
    space = scene.to_dbu(space_nm)
    rule = kit.rule_name("difftap_space")
    dbu = scene.layout.dbu

    rows = [row for row in scene.rows if any(not g.dummy for g in row)]
    if not scene.gates:
        if expect == "mos":
            result.violations.append(f"finds no MOS gate, and {scene.cell} is a MOS structure")
        result.summary = "no MOS gate, so no row to end in dummies"
        return result
    if not rows:
        if expect == "mos":
            result.violations.append(f"finds only dummy gates, and {scene.cell} is a MOS "
                                     f"structure")
        result.summary = f"{count(len(scene.gates), 'gate')}, all dummies: no row of matched gates"
        return result

    ends = []
    for row in rows:
        active = [i for i, g in enumerate(row) if not g.dummy]
        first, last = active[0], active[-1]
        y0 = min(row[i].box.bottom for i in active)
        y1 = max(row[i].box.top for i in active)
        band = scene.y_span(y0, y1)
        widest = _widest_strip(row, {first - 1, last})
        counts = {}
        for side, edge, step in (("left", first, -1), ("right", last, 1)):
            inner = row[edge]
            where = scene.um(inner.box.center())
            j = edge + step
            if not 0 <= j < len(row):
                result.violations.append(f"active gate at {where} ends the row at {band} "
                                         f"with no dummy gate on its {side}")
                counts[side] = 0
                continue
            outer = row[j]
            at = scene.um(outer.box.center())
            if outer.box.bottom > y0 or outer.box.top < y1:
                result.violations.append(
                    f"dummy gate at {at} spans {scene.y_span(outer.box.bottom, outer.box.top)}, "
                    f"short of the active gates' {band}")
            if outer.piece == inner.piece:
                strip = outer.box.left - inner.box.right if side == "right" \
                    else inner.box.left - outer.box.right
                if widest is not None and strip > widest:
                    result.violations.append(
                        f"dummy gate at {at} is {strip * dbu:.3f} um from the active gate at "
                        f"{where} on one diffusion, more than the row's widest strip of "
                        f"{widest * dbu:.3f} um, so a gate is missing between them")
            elif outer.piece < 0 or inner.piece < 0:
                result.violations.append(f"dummy gate at {at} lies on no MOS diffusion")
            else:
                gap = _gap(scene, inner, outer, side)
                if gap > space:
                    result.violations.append(
                        f"dummy gate at {at} lies on a diffusion {float(scene.to_nm(gap)):g} nm "
                        f"from the active gate's diffusion at {where}, more than the minimum "
                        f"diffusion spacing of {space_nm} nm ({rule})")
            # dummies that continue the row outwards, one diffusion or at the spacing
            number = 0
            while 0 <= j < len(row) and _contiguous(scene, row[j - step], row[j], side, space):
                number += 1
                j += step
            counts[side] = number
        if counts["left"] != counts["right"] and min(counts.values()) > 0:
            result.violations.append(
                f"row at {band} ends in {count(counts['left'], 'dummy gate')} on the left "
                f"and {counts['right']} on the right")
        ends.append(f"{counts['left']}/{counts['right']}")

    parts = [f"{count(len(rows), 'row')} of matched gates, each ending in dummy gates on "
             f"both sides (left/right: {', '.join(ends)})"]
    if result.violations:
        parts = [f"{count(len(rows), 'row')} of matched gates (left/right dummies: "
                 f"{', '.join(ends)})", count(len(result.violations), "violation")]
    result.summary = "; ".join(parts)
    return result
