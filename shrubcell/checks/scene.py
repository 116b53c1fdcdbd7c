# ----------------------------------------------------------------------------
# scene.py      One cell read from a GDS: nets, gates, rows, tap rings, MIM units
# ----------------------------------------------------------------------------

import dataclasses
import fractions
import pathlib

import klayout.db as db

from shrubcell import LayoutError

GDS_HEADER = b"\x00\x06\x00\x02"     # record of 6 bytes, type HEADER
GZIP_MAGIC = b"\x1f\x8b"

# How the layers of each kit connect. The kit tables name the layers but not
# their order in the stack, so the stack is kept here: (lower, cut, upper).
# "sd" is the diffusion outside the gates (diff NOT poly), so that poly and
# diffusion never join where a gate is. On SKY130 via3 over capm joins the
# MIM top plate to met4 and every other via3 joins met3 to met4.
STACK = {
    "sky130": (("sd", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"),
               ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
               ("met3", "via3_metal", "met4"), ("capm", "via3_cap", "met4"),
               ("met4", "via4", "met5")),
    "sg13g2": (("sd", "licon", "met1"), ("poly", "licon", "met1"),
               ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
               ("met4", "via4", "met5"), ("met5", "topvia1", "topmetal1"),
               ("mim", "vmim", "topmetal1")),
}

# MIM unit layer and the metal under it (bottom plate), by kit
MIM = {"sky130": ("capm", "met3"), "sg13g2": ("mim", "met5")}


class CheckError(LayoutError):
    """A GDS that cannot be checked: missing, unreadable or holding no cell."""


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def _contour(points):
    """Twice the area and six times the first moments of one closed contour,
    counted positive whatever its orientation."""
    points = list(points)
    twice = mx = my = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        twice += cross
        mx += (p.x + q.x) * cross
        my += (p.y + q.y) * cross
    if twice < 0:
        twice, mx, my = -twice, -mx, -my
    return twice, mx, my


def moments(polygon):
    """(2A, 6A cx, 6A cy) of a polygon with holes, exact integers in database units."""
    twice, mx, my = _contour(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        h_twice, h_mx, h_my = _contour(polygon.each_point_hole(hole))
        twice, mx, my = twice - h_twice, mx - h_mx, my - h_my
    return twice, mx, my


def area_centroid(polygons):
    """Area centroid (x, y) of polygons as exact fractions of database units."""
    twice = mx = my = 0
    for polygon in polygons:
        t, x, y = moments(polygon)
        twice, mx, my = twice + t, mx + x, my + y
    if twice == 0:
        raise ValueError("no area, so no centroid")
    return fractions.Fraction(mx, 3 * twice), fractions.Fraction(my, 3 * twice)


def inner_point(polygon):
    """A point inside a polygon, away from its edges where it can be: the middle
    of its largest trapezoid."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda p: p.area()) if pieces else polygon
    points = list(piece.each_point()) if pieces else list(polygon.each_point_hull())
    x = sum(p.x for p in points) / len(points)
    y = sum(p.y for p in points) / len(points)
    return db.Point(round(x), round(y))


def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]


# ----------------------------------------------------------------------------
# Parts of a cell
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Gate:
    polygon: db.Polygon
    box: db.Box
    net: tuple            # poly net key
    left: tuple           # net key of the diffusion strip on the left, None where there is none
    right: tuple
    piece: int            # index of its diffusion piece
    pmos: bool
    dummy: bool = False
    row: int = -1


@dataclasses.dataclass
class Piece:
    polygon: db.Polygon   # one merged MOS diffusion
    box: db.Box
    pmos: bool
    gates: list


@dataclasses.dataclass
class Ring:
    polygon: db.Polygon   # one merged tap piece of one type
    holes: list
    net: tuple

    def hole_around(self, polygon):
        """The hole that holds the whole polygon, or None."""
        shape = db.Region(polygon)
        for hole in self.holes:
            if (shape - db.Region(hole)).is_empty():
                return hole
        return None


@dataclasses.dataclass
class Unit:
    polygon: db.Polygon   # one merged MIM unit
    box: db.Box
    top: tuple
    bottom: tuple


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path, cell=None):
    """The layout of a GDS file, its top cell, flattened, and the texts that the
    top cell held itself (its port labels) as (layer, text, x, y). `cell` names
    the top cell to take where the file has several."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CheckError(f"GDS {path} is missing")
    if not path.is_file():
        raise CheckError(f"GDS {path} is not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"GDS {path} cannot be read: {error.strerror}") from error
    if not (head.startswith(GDS_HEADER) or head.startswith(GZIP_MAGIC)):
        what = "is empty" if not head else f"starts with bytes {head.hex(' ')}"
        raise CheckError(f"GDS {path} is no GDS stream: it {what}, not a GDS header record")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0          # a garbled file fails with one error, not warnings on stdout
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "unknown error"
        reason = reason.split(", in file:")[0]
        raise CheckError(f"GDS {path} cannot be read: {reason}") from error
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"GDS {path} holds no cell")
    if len(tops) > 1:
        wanted = cell or path.stem
        named = [top for top in tops if top.name == wanted]
        if len(named) != 1:
            names = ", ".join(sorted(t.name for t in tops))
            raise CheckError(f"GDS {path} has {len(tops)} top cells ({names}) "
                             f"and none named {wanted}")
        tops = named
    top = tops[0]
    ports = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                disp = shape.text.trans.disp
                ports.add((index, shape.text.string, disp.x, disp.y))
    layout.flatten(top.cell_index(), -1, True)
    return layout, top, ports


class Scene:
    """The nets, MOS gates and rows, tap rings and MIM units of one cell."""

    def __init__(self, path, kit, cell=None):
        if kit.name not in STACK:
            raise CheckError(f"the layout checks know no stack of kit {kit.name}")
        self.path = pathlib.Path(path)
        self.kit = kit
        self.layout, self.top, self.ports = read_layout(path, cell)
        self.cell = cell or self.top.name
        self.nm = fractions.Fraction(repr(self.layout.dbu)) * 1000   # nm per database unit
        self._connect()
        self._label()
        self._mos()
        self._rings()
        self._units()

    # ------------------------------------------------------------------------
    # Units and names
    # ------------------------------------------------------------------------

    def um(self, point):
        """'(x, y)' in um of a point in database units."""
        dbu = self.layout.dbu
        return f"({float(point.x) * dbu:.3f}, {float(point.y) * dbu:.3f}) um"

    def to_dbu(self, nm):
        return fractions.Fraction(nm) / self.nm

    def to_nm(self, value):
        return value * self.nm

    def y_span(self, y0, y1):
        dbu = self.layout.dbu
        return f"y = {y0 * dbu:.3f} to {y1 * dbu:.3f} um"

    def named(self, key):
        """True where a net carries a port label."""
        return key is not None and key[0] == "name"

    def inner_names(self, key):
        """Sub-cell label names of a net without a port label."""
        return sorted(self.inner.get(key[1], ())) if key and key[0] == "net" else []

    def name(self, key):
        """A net's port label names, or where it carries none, where it was found."""
        if key is None:
            return "no net"
        if key[0] == "name":
            return "=".join(key[1])
        inner = self.inner_names(key)
        what = f"net of sub-cell label {'='.join(inner)}" if inner else "unlabelled net"
        return f"{what} at {self.um(self.where[key[1]])}"

    # ------------------------------------------------------------------------
    # Connectivity
    # ------------------------------------------------------------------------

    def _index(self, role):
        if role not in self.kit.layers:
            raise CheckError(f"kit {self.kit.name} names no layer for role {role}")
        pair = self.kit.layers[role]
        index = self.layout.find_layer(*pair)
        return index if index is not None else self.layout.layer(*pair)

    def flat(self, role):
        return db.Region(self.top.begin_shapes_rec(self._index(role)))

    def _connect(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        names = {role for entry in STACK[self.kit.name] for role in entry}
        layers = {}
        for role in sorted(names - {"sd", "via3_metal", "via3_cap"}):
            layers[role] = l2n.make_layer(self._index(role), role)
        layers["sd"] = l2n.make_layer(self._index("diff"), "diff") - layers["poly"]
        l2n.register(layers["sd"], "sd")
        if self.kit.name == "sky130":
            via3 = l2n.make_layer(self._index("via3"), "via3")
            layers["via3_cap"] = via3.interacting(layers["capm"])
            layers["via3_metal"] = via3.not_interacting(layers["capm"])
            l2n.register(layers["via3_cap"], "via3_cap")
            l2n.register(layers["via3_metal"], "via3_metal")
        for region in layers.values():
            l2n.connect(region)
        for lower, cut, upper in STACK[self.kit.name]:
            l2n.connect(layers[lower], layers[cut])
            l2n.connect(layers[cut], layers[upper])
        l2n.extract_netlist()
        self.l2n, self.layers = l2n, layers

    def _label(self):
        """Label names of each net: every text on a *_label role that lies on its
        metal. Texts of the top cell are port labels and name the net; texts from
        sub-cells name a net of one instance only, so they are kept apart."""
        self.labels, self.inner, self.where = {}, {}, {}
        for role in self.kit.layers:
            if not role.endswith("_label") or role[:-6] not in self.layers:
                continue
            metal = self.layers[role[:-6]]
            index = self.layout.find_layer(*self.kit.layers[role])
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if not shape.is_text():
                    continue
                disp = shape.text.trans.disp
                net = self.l2n.probe_net(metal, db.Point(disp.x, disp.y))
                if net is None:
                    continue
                port = (index, shape.text.string, disp.x, disp.y) in self.ports
                kept = self.labels if port else self.inner
                kept.setdefault(net.cluster_id, set()).add(shape.text.string)

    def net(self, role, point):
        """Key of the net at a point of a conductor: its port label names where it
        carries any (nets of one port name are one net), else the net itself.
        None where nothing of the layer is there."""
        net = self.l2n.probe_net(self.layers[role], point)
        if net is None:
            return None
        names = self.labels.get(net.cluster_id)
        if names:
            return ("name", tuple(sorted(names)))
        self.where.setdefault(net.cluster_id, point)
        return ("net", net.cluster_id)

    # ------------------------------------------------------------------------
    # MOS
    # ------------------------------------------------------------------------

    @property
    def shared_tap(self):
        """True where diffusion and tap are one layer (SG13G2 Activ)."""
        return self.kit.layers["tap"] == self.kit.layers["diff"]

    def _mos(self):
        diff = self.flat("diff").merged()
        poly = self.flat("poly").merged()
        self.nwell = self.flat("nwell").merged()
        channels = (poly & diff).merged()
        self.diff = diff
        wells = list(self.nwell.each())

        pieces = list(diff.overlapping(channels).each())
        self.pieces = [Piece(p, p.bbox(), False, []) for p in pieces]
        self.gates = []
        for polygon in channels.each():
            box = polygon.bbox()
            inner = inner_point(polygon)
            piece = next((i for i, p in enumerate(pieces) if p.inside(inner)), -1)
            y = inner.y
            left = self.net("sd", db.Point(box.left - 1, y))
            right = self.net("sd", db.Point(box.right + 1, y))
            gate = Gate(polygon, box, self.net("poly", inner), left, right, piece,
                        any(w.inside(inner) for w in wells))
            strips = [n for n in (left, right) if n is not None]
            gate.dummy = bool(strips) and all(n == gate.net for n in strips)
            self.gates.append(gate)
            if piece >= 0:
                self.pieces[piece].gates.append(gate)
                self.pieces[piece].pmos |= gate.pmos
        self._rows()

    def _rows(self):
        """Gates whose channels share a y band, each row ordered in x, rows by y."""
        order = sorted(self.gates, key=lambda g: (g.box.bottom, g.box.top))
        rows, top = [], None
        for gate in order:
            if rows and gate.box.bottom < top:
                rows[-1].append(gate)
                top = max(top, gate.box.top)
            else:
                rows.append([gate])
                top = gate.box.top
        self.rows = [sorted(row, key=lambda g: (g.box.left, g.box.bottom)) for row in rows]
        for number, row in enumerate(self.rows):
            for gate in row:
                gate.row = number

    # ------------------------------------------------------------------------
    # Tap rings
    # ------------------------------------------------------------------------

    def _rings(self):
        psdm = self.flat("psdm")
        if self.shared_tap:
            taps = self.diff.not_overlapping((self.flat("poly") & self.diff))
            ptap = (taps & psdm) - self.nwell
            ntap = (taps & self.nwell) - psdm
            conductor = "sd"
        else:
            taps = self.flat("tap").merged()
            ptap = taps & psdm
            ntap = taps & self.flat("nsdm")
            conductor = "tap"
        self.rings = {}
        for kind, region in (("p", ptap.merged()), ("n", ntap.merged())):
            self.rings[kind] = [Ring(p, _holes(p), self.net(conductor, inner_point(p)))
                                for p in region.each()]

    # ------------------------------------------------------------------------
    # MIM units
    # ------------------------------------------------------------------------

    def _units(self):
        role, bottom = MIM[self.kit.name]
        self.units = []
        for polygon in self.flat(role).merged().each():
            inner = inner_point(polygon)
            self.units.append(Unit(polygon, polygon.bbox(), self.net(role, inner),
                                   self.net(bottom, inner)))
