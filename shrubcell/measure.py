# ----------------------------------------------------------------------------
# measure.py      Gate widths, counts and labels from a GDS
# ----------------------------------------------------------------------------

import pathlib

import klayout.db as db

from shrubcell import LayoutError


class Geometry(dict):
    """Figures read from one written cell, in um and counts."""


def _region(cell, layout, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read(gds, kit):
    """Active and dummy channel widths, gate count, labels, tap rings and n-wells."""
    path = pathlib.Path(gds)
    if not path.is_file():
        raise LayoutError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"GDS {path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"GDS {path} has {len(tops)} top cells, not one")
    cell = tops[0]
    dbu = layout.dbu

    poly = _region(cell, layout, kit.layers["poly"]).merged()
    diff = _region(cell, layout, kit.layers["diff"]).merged()
    tap = _region(cell, layout, kit.layers["tap"]).merged()
    well = _region(cell, layout, kit.layers["nwell"]).merged()
    if kit.layers["tap"] == kit.layers["diff"]:
        # SG13G2 draws both in Activ. A MOS diffusion is n+ (no pSD) outside
        # the n-well or p+ inside it; a tap is either of the other two.
        implant = _region(cell, layout, kit.layers["psdm"])
        activ = diff
        tap = ((activ & implant) - well) + ((activ - implant) & well)
        diff = ((activ - implant) - well) + ((activ & implant) & well)
        tap, diff = tap.merged(), diff.merged()
    if diff.is_empty() or poly.is_empty():
        raise LayoutError(f"GDS {path} has no diffusion or no poly on the kit's layers")

    # labels on every layer of the top cell
    labels = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(
                    (shape.text.trans.disp.x, shape.text.trans.disp.y))
    if len(labels.get("G", [])) != 1:
        raise LayoutError(f"GDS {path} has {len(labels.get('G', []))} G labels, not one")

    # gate net: the poly polygon under the G label
    gx, gy = labels["G"][0]
    probe = db.Region(db.Box(gx - 1, gy - 1, gx + 1, gy + 1))
    gate_poly = poly.interacting(probe)
    if gate_poly.count() != 1:
        raise LayoutError(f"GDS {path}: the G label lies on {gate_poly.count()} poly shapes")
    channels = poly & diff
    active = gate_poly & diff
    dummy = channels - active

    # one gate per distinct x range of channel poly
    columns = {(box.left, box.right) for box in (p.bbox() for p in channels.each())}
    lengths = {right - left for left, right in columns}
    if len(lengths) != 1:
        raise LayoutError(f"GDS {path}: channels of unequal length {sorted(lengths)} nm")
    length = lengths.pop()

    rings = [{"holes": p.holes()} for p in tap.each()]
    return Geometry(
        wells=[{"holes": p.holes()} for p in well.each()],
        well_enclosure_um={"diff": _enclosure(well, diff, dbu), "tap": _enclosure(well, tap, dbu)},
        l_um=length * dbu,
        active_width_um=active.area() / length * dbu,
        dummy_width_um=dummy.area() / length * dbu,
        gates=len(columns),
        active_gates=len({(p.bbox().left, p.bbox().right) for p in active.each()}),
        labels={name: len(points) for name, points in labels.items()},
        taps=rings,
        gate_contacts=_contact_sides(cell, layout, kit, gate_poly, diff),
    )


def _enclosure(well, inner, dbu):
    """Least distance in um from the shapes of `inner` to the edge of the n-well
    around them; 0 where a part lies outside it, None where the cell has no n-well."""
    if well.is_empty():
        return None
    if inner.is_empty() or not (inner - well).is_empty():
        return 0.0
    box = well.bbox()
    reach = max(box.width(), box.height()) + 1
    pairs = well.enclosing_check(inner, reach)
    return min(pair.distance() for pair in pairs.each()) * dbu


def _contact_sides(cell, layout, kit, gate_poly, diff):
    """Sides of the diffusion ('above', 'below') with licons on the gate net."""
    licon = _region(cell, layout, kit.layers["licon"])
    on_gate = licon.interacting(gate_poly) - licon.interacting(diff)
    box = diff.bbox()
    sides = set()
    for cut in on_gate.each():
        if cut.bbox().bottom >= box.top:
            sides.add("above")
        elif cut.bbox().top <= box.bottom:
            sides.add("below")
    return sorted(sides)


def within(measured, expected, tolerance):
    """True where measured is within a relative tolerance of expected."""
    if expected == 0:
        raise ValueError("no relative tolerance about zero")
    return abs(measured - expected) <= tolerance * abs(expected)
