# ----------------------------------------------------------------------------
# centroid.py      Common-centroid pair, mirror and MIM array
# ----------------------------------------------------------------------------

import numbers

from shrubcell import LayoutError, kits
from shrubcell.draw import Canvas, write_views
from shrubcell.primitives import guard, mim


# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------

GROUPS = ("A", "B")
DUMMY  = "D"

# Channel between two rows of units, nm. The TA and TB tracks couple to each
# other along their common run, so they are held further apart than the rules ask.
TRACK_SPACE  = 1200    # track from the dummy ties below it
TRACK_GAP    = 2000    # TA track from TB track
TRACK_WIDTH  = 400     # SKY130 metal 4 track; an SG13G2 Metal5 track holds TopVia1
STUB_WIDTH   = 600     # SKY130 metal 4 stub; SG13G2 stubs are TM1.a wide
SPINE_WIDTH  = 1000    # bottom plate spines; group spines are at least this
SPINE_GAP    = 2000    # bottom plate spine to group spine
RING_GAP     = 1000    # drawn array to the tap ring

# Layer of the TA and TB tracks: the top metal, or the bottom plate's metal
TRACKS = {"sky130": "top", "sg13g2": "bottom"}

# Active units of one array, after doubling. The amplifier's largest group is
# 100 units, and Magic's extraction time grows with every unit.
MAX_UNITS = 4096

# Sign-off cells: about 100 fF a unit (SKY130 102 fF at 7 um, SG13G2 97 fF at 8 um)
SIGNOFF = {"sky130": {"counts": (1, 8), "w": 7}, "sg13g2": {"counts": (1, 8), "w": 8}}


def mim_array(kit):
    """The MIM array that the matched-structure sign-off holds on one kit."""
    kit = kit if hasattr(kit, "rule") else kits.load(kit)
    return MimArray(kit, name="mim_array", **SIGNOFF[kit.name])


def _counts(counts):
    if isinstance(counts, (str, bytes)) or not hasattr(counts, "__len__") or len(counts) != 2:
        raise LayoutError(f"counts = {counts!r} must be two unit counts, as (1, 8)")
    for value in counts:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != int(value):
            raise LayoutError(f"counts = {tuple(counts)!r} must hold whole numbers")
        if value < 1:
            raise LayoutError(f"counts = {tuple(counts)!r}: every group needs at least one unit")
    a, b = int(counts[0]), int(counts[1])
    active = a + b if a % 2 == 0 or b % 2 == 0 else 2 * (a + b)
    if active > MAX_UNITS:
        raise LayoutError(f"counts = {(a, b)!r} need {active} units, above {MAX_UNITS}, the "
                          f"largest array drawn")
    return a, b


def core_shape(active, centre):
    """Rows and columns of the smallest core that holds `active` units, no more
    than twice as wide as tall plus one; odd by odd where a group takes the centre."""
    best = None
    for rows in range(1, active + 1):
        for cols in range(rows, 2 * rows + 2):
            if rows * cols < active:
                continue
            if centre and not (rows % 2 and cols % 2):
                continue
            key = (rows * cols, cols - rows)
            if best is None or key < best[0]:
                best = (key, rows, cols)
            break
        if best and rows * rows > best[0][0]:
            break
    return best[1], best[2]


def pattern(counts):
    """Core of a point-symmetric placement: rows of 'A', 'B' and 'D' (dummy).
    A cell and its 180-degree image always hold the same group, and a group
    of odd count holds the centre cell. Where both counts are odd, both are
    doubled first, so that no two groups need the centre."""
    a, b = _counts(counts)
    if a % 2 and b % 2:
        a, b = 2 * a, 2 * b
    rows, cols = core_shape(a + b, (a + b) % 2 == 1)
    cells = rows * cols
    flat = [None] * cells
    left = {"A": a, "B": b, DUMMY: cells - a - b}
    if cells % 2:
        centre = next(g for g in ("A", "B", DUMMY) if left[g] % 2)
        flat[cells // 2] = centre
        left[centre] -= 1

    # pairs spread by largest deficit along the first half, row by row
    pairs = {g: n // 2 for g, n in left.items()}
    total = cells // 2
    placed = dict.fromkeys(pairs, 0)
    for k in range(total):
        group = max((g for g in ("A", "B", DUMMY) if placed[g] < pairs[g]),
                    key=lambda g: pairs[g] * (k + 1) / total - placed[g])
        placed[group] += 1
        flat[k] = flat[cells - 1 - k] = group
    return [flat[i * cols:(i + 1) * cols] for i in range(rows)]


class MimArray:
    """Groups A and B of MIM units on one shared bottom plate, in common centroid."""

    def __init__(self, kit, counts=(1, 8), w=7.0, name="mim_array", dummy_ring=True):
        self.kit = kit if hasattr(kit, "rule") else kits.load(kit)
        self.requested = _counts(counts)
        if not isinstance(dummy_ring, bool):
            raise LayoutError(f"dummy_ring = {dummy_ring!r} must be True or False")
        self.unit = mim.Unit(self.kit, w, w, name=f"{name}_unit")
        self.core = pattern(self.requested)
        self.counts = tuple(sum(row.count(g) for row in self.core) for g in GROUPS)
        self.doubled = self.counts != self.requested
        self.name, self.w, self.dummy_ring = name, self.unit.w, dummy_ring
        self.model = self.unit.model
        self.canvas = None
        self._plan()

        k, s = self.kit, mim.stack(self.kit)
        width = self.unit.w_nm - 2 * self.inset
        if width < k.rule(s.metal_width):
            least = (k.rule(s.metal_width) + 2 * self.inset) / 1000
            raise LayoutError(
                f"w = {self.w:g} um leaves a top metal cover of {width / 1000:g} um, below "
                f"{k.rule(s.metal_width) / 1000:g} um ({k.rule_name(s.metal_width)}); the "
                f"cover keeps {k.rule_name(s.metal_space)} to its neighbours, so an array "
                f"unit needs w of at least {least:g} um")
        self._check_channel()

    # ------------------------------------------------------------------------
    # Plan
    # ------------------------------------------------------------------------

    def _plan(self):
        """Grid of cells with the ring, and the channel between rows, in nm from
        a top plate edge. A channel holds no bottom plate: the TA track lies
        low in it and the TB track high, the dummies' ties on their own side
        of the tracks, so every active unit has one identical stub."""
        k, s = self.kit, mim.stack(self.kit)
        grid = k.rule("grid")
        ring = 1 if self.dummy_ring else 0
        core_rows, core_cols = len(self.core), len(self.core[0])
        self.rows, self.columns = core_rows + 2 * ring, core_cols + 2 * ring
        self.cells = [[DUMMY] * self.columns for _ in range(self.rows)]
        for i, row in enumerate(self.core):
            self.cells[i + ring][ring:ring + core_cols] = row
        self.core_rows = set(range(ring, ring + core_rows))

        self.enclosure = k.rule(s.bottom_enc)
        gap = k.rule(s.plate_space)
        self.inset = max(0, -(-(k.rule(s.metal_space) - gap) // (2 * grid)) * grid)
        self.pitch_x = self.unit.w_nm + gap

        # tie of a dummy: a cut from its top metal to a bottom plate tab
        if self.kit.name == "sky130":
            via, bottom_enc, bottom_end, metal_enc = (
                k.rule("via3"), k.rule("m3_via3_enc"), k.rule("m3_via3_enc_end"),
                k.rule("m4_via3_enc"))
            self.stub = STUB_WIDTH
            self.tie_low = max(k.rule("capm_via3_space"), self.enclosure) + bottom_enc
        else:
            via, bottom_enc, metal_enc = (k.rule("topvia1"), k.rule("m5_topvia1_enc"),
                                          k.rule("tm1_topvia1_enc"))
            bottom_end = bottom_enc
            self.stub = k.rule("tm1_width")
            self.tie_low = self.enclosure + bottom_enc
        self.via, self.via_bottom_enc, self.via_metal_enc = via, bottom_enc, metal_enc
        self.tab_half = via // 2 + bottom_end
        self.tie_high = self.tie_low + via
        self.tab_top = self.tie_high + bottom_end
        self.tie_top = self.tie_high + metal_enc

        # tracks on the top metal beside the stubs, or on the bottom metal under them
        self.on_top = TRACKS[self.kit.name] == "top"
        if self.on_top:
            self.track_low = self.tie_top + max(TRACK_SPACE, k.rule(s.metal_space))
            self.track_high = self.track_low + max(TRACK_WIDTH, k.rule(s.metal_width))
            self.land_top = self.track_high
            self.channel = 2 * self.track_high + max(TRACK_GAP, k.rule(s.metal_space))
        else:
            self.track_low = self.tab_top + TRACK_SPACE
            self.track_high = self.track_low + via + 2 * bottom_enc
            self.land_top = self.track_low + bottom_enc + via + metal_enc
            self.channel = max(2 * self.land_top + k.rule(s.metal_space),
                               2 * self.track_high + TRACK_GAP)
        self.channel = -(-self.channel // grid) * grid
        self.pitch_y = self.unit.l_nm + self.channel

        # the plate's ends leave room for a bottom metal track's cut and top metal
        # jumper clear of the first column's stubs
        self.offset = (self.unit.w_nm - self.stub) // 2 // grid * grid
        self.bay = self.enclosure
        if not self.on_top:
            jumper = TRACK_SPACE + bottom_enc + via + metal_enc + k.rule(s.metal_space)
            self.bay = max(self.bay, -(-(jumper - self.offset) // grid) * grid)

    def _check_channel(self):
        """The channel against the rules that its plan assumes."""
        k = self.kit
        if self.kit.name == "sky130":
            found = ((self.channel - 2 * self.enclosure, "capm_plate_space"),
                     (self.channel - self.tab_top, "capm_m3_space"))
        else:
            found = ((TRACK_SPACE, "m5_space"),
                     (self.channel - self.land_top, "tm1_mim_space"))
        for value, key in found:
            if value < k.rule(key):
                raise LayoutError(f"the channel between rows leaves {value / 1000:g} um where "
                                  f"rule {k.rule_name(key)} asks {k.rule(key) / 1000:g} um")

    def origin(self, i, j):
        return j * self.pitch_x, i * self.pitch_y

    def mirror(self, i, j):
        return self.rows - 1 - i, self.columns - 1 - j

    def tie_sides(self, i, j):
        """Channels that a dummy's tie reaches: up for the first half of the
        grid, down for its image, both for the centre, so the ties are point-symmetric."""
        mi, mj = self.mirror(i, j)
        first = (i, j) < (mi, mj)
        if (i, j) == (mi, mj):
            return ("up", "down")
        return ("up",) if first else ("down",)

    @property
    def dummies(self):
        return sum(row.count(DUMMY) for row in self.cells)

    @property
    def core_dummies(self):
        return sum(row.count(DUMMY) for row in self.core)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        k, s = self.kit, mim.stack(self.kit)
        c = Canvas(k, self.name)
        w, l, e = self.unit.w_nm, self.unit.l_nm, self.enclosure
        grid = k.rule("grid")
        width = (self.columns - 1) * self.pitch_x + w
        left, right = -self.bay, width + self.bay
        self.plates = {}

        # bottom plate: one strip per row, joined by a spine at each end
        for i in range(self.rows):
            _, y0 = self.origin(i, 0)
            c.box(s.bottom, left, y0 - e, right, y0 + l + e)
        bottom = -e
        top = (self.rows - 1) * self.pitch_y + l + e
        spines = ((left - SPINE_WIDTH, left), (right, right + SPINE_WIDTH))
        for x0, x1 in spines:
            c.box(s.bottom, x0, bottom, x1, top)

        # units, each with one stub or tie of the same width at its middle
        half = self.offset
        stubs = {"A": {}, "B": {}}
        for i in range(self.rows):
            for j in range(self.columns):
                x0, y0 = self.origin(i, j)
                cover = self.unit.plates(c, x0, y0, self.inset)
                group = self.cells[i][j]
                self.plates[(i, j)] = (group, (x0, y0, x0 + w, y0 + l))
                sx0, sx1 = x0 + half, x0 + half + self.stub
                if group == "A":
                    c.box(s.metal, sx0, cover[3] - grid, sx1, y0 + l + self.land_top)
                    self._landing(c, (sx0 + sx1) // 2, y0 + l, up=True)
                    stubs["A"].setdefault(i + 1, []).append((sx0, sx1))
                elif group == "B":
                    c.box(s.metal, sx0, y0 - self.land_top, sx1, cover[1] + grid)
                    self._landing(c, (sx0 + sx1) // 2, y0, up=False)
                    stubs["B"].setdefault(i, []).append((sx0, sx1))
                else:
                    for side in self.tie_sides(i, j):
                        self._tie(c, sx0, sx1, y0, l, cover, side)

        self.tracks = self._tracks(stubs, width)
        self._spines(c, left, right, spines)

        # port labels
        bx = (spines[0][0] + spines[0][1]) // 2
        c.label(s.bottom_label, "BOT", bx, (bottom + top) // 2)

        x0, y0, x1, y1 = c.bbox()
        self.ring = guard.ring(c, "p", x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP)
        self.canvas = c
        return c

    def _tracks(self, stubs, width):
        """Track of each group in each channel: its height and how far it reaches
        from its own side. A TA track runs from the left as far as its last stub,
        and a TB track from the right; each track also reaches as far as its image
        turned by 180 degrees, so the two groups' routing is the same shape."""
        if self.on_top:
            far = {"A": lambda x0, x1: x1, "B": lambda x0, x1: x0}
        else:
            edge = self.via // 2 + self.via_bottom_enc
            far = {"A": lambda x0, x1: (x0 + x1) // 2 + edge,
                   "B": lambda x0, x1: (x0 + x1) // 2 - edge}
        reach_a = {}
        for channel, found in stubs["A"].items():
            reach_a[channel] = max(far["A"](*stub) for stub in found)
        for channel, found in stubs["B"].items():
            image = self.rows - channel
            mirrored = width - min(far["B"](*stub) for stub in found)
            reach_a[image] = max(reach_a.get(image, mirrored), mirrored)
        l = self.unit.l_nm
        tracks = {"A": [], "B": []}
        for channel, reach in sorted(reach_a.items()):
            base = (channel - 1) * self.pitch_y + l
            tracks["A"].append((base + self.track_low, base + self.track_high, reach))
            image = self.rows - channel
            base = (image - 1) * self.pitch_y + l
            tracks["B"].append((base + self.channel - self.track_high,
                                base + self.channel - self.track_low, width - reach))
        return tracks

    def _landing(self, c, x, edge, up):
        """SG13G2: TopVia1 from an active stub down to its Metal5 track."""
        if self.on_top:
            return
        low = self.track_low + self.via_bottom_enc
        y0, y1 = (edge + low, edge + low + self.via) if up else (edge - low - self.via, edge - low)
        half = self.via // 2
        c.box(self._drop(), x - half, y0, x + half, y1)

    def _tie(self, c, sx0, sx1, y0, l, cover, side):
        """A dummy's top metal down to a tab of its own bottom plate strip,
        on the channel side away from the tracks."""
        s = mim.stack(self.kit)
        grid = self.kit.rule("grid")
        x = (sx0 + sx1) // 2
        half, tab = self.via // 2, self.tab_half
        if side == "up":
            edge = y0 + l
            c.box(s.metal, sx0, cover[3] - grid, sx1, edge + self.tie_top)
            c.box(s.bottom, x - tab, edge, x + tab, edge + self.tab_top)
            c.box(self._drop(), x - half, edge + self.tie_low, x + half, edge + self.tie_high)
        else:
            edge = y0
            c.box(s.metal, sx0, edge - self.tie_top, sx1, cover[1] + grid)
            c.box(s.bottom, x - tab, edge - self.tab_top, x + tab, edge)
            c.box(self._drop(), x - half, edge - self.tie_high, x + half, edge - self.tie_low)

    def _drop(self):
        """Cut from the top metal down to the bottom plate's metal."""
        return "via3" if self.kit.name == "sky130" else "topvia1"

    def _spines(self, c, left, right, spines):
        """TA leaves to the left and TB to the right over the bottom plate
        spines, so both cross the same bottom plate."""
        k, s = self.kit, mim.stack(self.kit)
        grid = k.rule("grid")
        wide = max(SPINE_WIDTH, k.rule(s.metal_width))
        outer = {"A": spines[0][0] - SPINE_GAP, "B": spines[1][1] + SPINE_GAP}
        self.spines = {}
        for group, tracks in self.tracks.items():
            if group == "A":
                sx0, sx1 = outer["A"] - wide, outer["A"]
            else:
                sx0, sx1 = outer["B"], outer["B"] + wide
            ys = []
            for y0, y1, reach in tracks:
                if self.on_top:
                    tx0, tx1 = (sx0, reach) if group == "A" else (reach, sx1)
                    c.box(s.metal, tx0, y0, tx1, y1)
                    ys += [y0, y1]
                    continue
                # bottom metal track inside the spines, top metal over them
                if group == "A":
                    tx0, tx1 = left + TRACK_SPACE, reach
                else:
                    tx0, tx1 = reach, right - TRACK_SPACE
                c.box(s.bottom, tx0, y0, tx1, y1)
                vy0, vy1 = y0 + self.via_bottom_enc, y1 - self.via_bottom_enc
                if group == "A":
                    vx0 = tx0 + self.via_bottom_enc
                else:
                    vx0 = tx1 - self.via_bottom_enc - self.via
                c.box(self._drop(), vx0, vy0, vx0 + self.via, vy1)
                middle = (vy0 + vy1) // 2 // grid * grid
                jumper = k.rule(s.metal_width) // 2
                if group == "A":
                    jx0, jx1 = sx0, vx0 + self.via + self.via_metal_enc
                else:
                    jx0, jx1 = vx0 - self.via_metal_enc, sx1
                c.box(s.metal, jx0, middle - jumper, jx1, middle + jumper)
                ys += [middle - jumper, middle + jumper]
            y0, y1 = min(ys), max(ys)
            c.box(s.metal, sx0, y0, sx1, y1)
            self.spines[group] = (sx0, y0, sx1, y1)
            c.label(s.metal_label, "T" + group, (sx0 + sx1) // 2, (y0 + y1) // 2)

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def spice(self):
        a, b = self.counts
        head = ("* generated by shrubcell (python3 -m shrubcell.build), do not edit\n"
                f"* {self.name}: {a} + {b} units of {self.w:g} x {self.w:g} um "
                f"{self.model} in common centroid, top plate first\n"
                f"* {self.dummies} dummy units have their top plates on BOT; LVS drops them\n"
                f".subckt {self.name} TA TB BOT B\n")
        lines, index = [], 0
        for group in GROUPS:
            for _ in range(self.counts[GROUPS.index(group)]):
                lines.append(self.unit.line(index, "T" + group, "BOT"))
                index += 1
        return head + "".join(lines) + f".ends {self.name}\n"

    def summary(self):
        c = self.canvas or self.draw()
        x0, y0, x1, y1 = c.bbox()
        values = mim.kit_module(self.kit).mim_values()
        a, b = self.counts
        return {"cell": self.name, "area_um2": (x1 - x0) * (y1 - y0) / 1e6,
                "units_a": a, "units_b": b, "requested": self.requested,
                "doubled": self.doubled, "dummies": self.dummies,
                "core_dummies": self.core_dummies,
                "unit_um": self.w, "ratio": b / a,
                "unit_hand_ff": self.unit.capacitance(), "unit_source": values["source"]}

    def write(self, gds, spice):
        write_views(self.canvas or self.draw(), self.spice(), gds, spice)
