# ----------------------------------------------------------------------------
# __init__.py      Rectangles, cut arrays and labels in nm
# ----------------------------------------------------------------------------

import math
import numbers
import os
import pathlib

import klayout.db as db

from shrubcell import LayoutError


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def number(name, value, integer=False):
    """A finite real (or whole) parameter, or a LayoutError that names it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"{name} = {value!r} is not finite")
    if integer and value != int(value):
        raise LayoutError(f"{name} = {value!r} is not a whole number")
    return int(value) if integer else float(value)


def on_grid(name, micron, grid):
    """A length in um as whole nm on the layout grid."""
    nm = micron * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % grid:
        raise LayoutError(f"{name} = {micron:.6g} um is off the {grid} nm grid (rule x.1b)")
    return whole


def half_for_area(area, height, grid):
    """Half width, on the grid, of a metal piece of `height` that meets a minimum area."""
    half = -(-area // (2 * height))
    return -(-half // grid) * grid


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """One top cell drawn on integer nm coordinates (DBU 1 nm)."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in kit.layers.items()}

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box ({x0}, {y0}, {x1}, {y1}) nm")
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Square cuts of one size, centred in a box, as many as fit; returns their extent."""
        grid = self.kit.rule("grid")
        nx = (x1 - x0 + space) // (size + space)
        ny = (y1 - y0 + space) // (size + space)
        if nx < 1 or ny < 1:
            raise LayoutError(f"no {layer} cut of {size} nm fits in "
                              f"{x1 - x0} x {y1 - y0} nm")
        pitch = size + space
        ox = x0 + ((x1 - x0 - (nx * pitch - space)) // 2) // grid * grid
        oy = y0 + ((y1 - y0 - (ny * pitch - space)) // 2) // grid * grid
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * pitch, oy + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return ox, oy, ox + nx * pitch - space, oy + ny * pitch - space

    def bbox(self):
        box = self.cell.bbox()
        return box.left, box.bottom, box.right, box.top


def write_views(canvas, text, gds, spice):
    """GDS and SPICE to temporary names first, then renamed: a failed build leaves no half cell."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    writers = ((pathlib.Path(gds), lambda p: canvas.layout.write(str(p), options)),
               (pathlib.Path(spice), lambda p: p.write_text(text)))
    staged = []
    try:
        for path, writer in writers:
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            staged.append((temporary, path))
            writer(temporary)
        for temporary, path in staged:
            os.replace(temporary, path)
    finally:
        for temporary, _ in staged:
            if temporary.exists():
                temporary.unlink()
