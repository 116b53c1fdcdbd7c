# ----------------------------------------------------------------------------
# dummies.py      Every row of matched gates ends in dummy gates on both sides
# ----------------------------------------------------------------------------

from shrubcell.checks.result import Result, count


def _gap(scene, left, right):
    """Diffusion gap in database units from the piece of one gate to the piece of
    the next gate on its right; 0 where both are on one piece."""
    if left.piece == right.piece:
        return 0
    return max(0, scene.pieces[right.piece].box.left - scene.pieces[left.piece].box.right)


def runs(scene, band, space):
    """A band of gates cut where the diffusion of one gate lies further than the
    diffusion spacing from the next one's: each run is one row of devices."""
    out = [[band[0]]]
    for left, right in zip(band, band[1:]):
        if _gap(scene, left, right) <= space:
            out[-1].append(right)
        else:
            out.append([right])
    return out


def _widest_strip(row, skip):
    """Widest diffusion strip between two neighbouring gates on one piece, other
    than the pairs in `skip`; None where the row has no such strip."""
    widths = [b.box.left - a.box.right for i, (a, b) in enumerate(zip(row, row[1:]))
              if a.piece == b.piece and i not in skip]
    return max(widths) if widths else None


def check(scene, expect=None):
    """Rows are the gates of one y band, cut where the diffusion gap between two
    neighbouring gates passes the kit's minimum diffusion spacing. The gate just
    outside the outermost active gate of each row, on each side, must be a dummy
    (poly, left and right diffusion on one net) whose channel spans the active
    gates' y extent, on their diffusion or on one at no more than the spacing.
    On one diffusion the strip to it may be no wider than the row's widest strip
    between other neighbouring gates (else a gate is missing there), and both
    ends of a row hold the same number of dummies."""
    kit = scene.kit
    result = Result("dummies", kit.name, scene.cell, "")
    space_nm = kit.rule("difftap_space")
    space = scene.to_dbu(space_nm)
    rule = kit.rule_name("difftap_space")
    dbu = scene.layout.dbu

    if not scene.gates:
        if expect == "mos":
            result.violations.append(f"finds no MOS gate, and {scene.cell} is a MOS structure")
        result.summary = "no MOS gate, so no row to end in dummies"
        return result
    rows = [(band, row) for band in scene.rows for row in runs(scene, band, space)
            if any(not g.dummy for g in row)]
    if not rows:
        if expect == "mos":
            result.violations.append(f"finds only dummy gates, and {scene.cell} is a MOS "
                                     f"structure")
        result.summary = f"{count(len(scene.gates), 'gate')}, all dummies: no row of matched gates"
        return result

    ends = []
    for band, row in rows:
        active = [i for i, g in enumerate(row) if not g.dummy]
        first, last = active[0], active[-1]
        y0 = min(row[i].box.bottom for i in active)
        y1 = max(row[i].box.top for i in active)
        span = scene.y_span(y0, y1)
        widest = _widest_strip(row, {first - 1, last})
        counts = {"left": first, "right": len(row) - 1 - last}
        for side, edge, step in (("left", first, -1), ("right", last, 1)):
            inner = row[edge]
            where = scene.um(inner.box.center())
            j = edge + step
            if not 0 <= j < len(row):
                # the next gate of the band, if any, lies beyond the spacing
                k = band.index(inner) + step
                outer = band[k] if 0 <= k < len(band) else None
                if outer is not None and outer.dummy:
                    pair = (outer, inner) if side == "left" else (inner, outer)
                    gap = _gap(scene, *pair)
                    result.violations.append(
                        f"dummy gate at {scene.um(outer.box.center())} lies on a diffusion "
                        f"{float(scene.to_nm(gap)):g} nm from the active gate's diffusion at "
                        f"{where}, more than the minimum diffusion spacing of {space_nm} nm "
                        f"({rule})")
                else:
                    result.violations.append(f"active gate at {where} ends the row at {span} "
                                             f"with no dummy gate on its {side}")
                continue
            outer = row[j]
            at = scene.um(outer.box.center())
            if outer.box.bottom > y0 or outer.box.top < y1:
                result.violations.append(
                    f"dummy gate at {at} spans {scene.y_span(outer.box.bottom, outer.box.top)}, "
                    f"short of the active gates' {span}")
            if outer.piece == inner.piece:
                strip = outer.box.left - inner.box.right if side == "right" \
                    else inner.box.left - outer.box.right
                if widest is not None and strip > widest:
                    result.violations.append(
                        f"dummy gate at {at} is {strip * dbu:.3f} um from the active gate at "
                        f"{where} on one diffusion, more than the row's widest strip of "
                        f"{widest * dbu:.3f} um, so a gate is missing between them")
        if counts["left"] != counts["right"] and min(counts.values()) > 0:
            result.violations.append(
                f"row at {span} ends in {count(counts['left'], 'dummy gate')} on the left "
                f"and {counts['right']} on the right")
        ends.append(f"{counts['left']}/{counts['right']}")

    if result.violations:
        parts = [f"{count(len(rows), 'row')} of matched gates (left/right dummies: "
                 f"{', '.join(ends)})", count(len(result.violations), "violation")]
    else:
        parts = [f"{count(len(rows), 'row')} of matched gates, each ending in dummy gates on "
                 f"both sides (left/right: {', '.join(ends)})"]
    result.summary = "; ".join(parts)
    return result
