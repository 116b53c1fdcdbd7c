# ----------------------------------------------------------------------------
# centroid.py      Common-centroid pair, mirror and MIM array
# ----------------------------------------------------------------------------

import fractions
import numbers
import re

import klayout.db as db

from shrubcell import LayoutError, kits
from shrubcell.draw import Canvas, half_for_area, number, on_grid, write_views
from shrubcell.primitives import guard, mim

# ----------------------------------------------------------------------------
# Pair and mirror
# ----------------------------------------------------------------------------

POLARITIES = ("n", "p")

# Array geometry in nm common to both kits
CHANNEL_GAP = 300      # diffusion edge to the nearest drain bus
GATE_GAP    = 300      # gate bar metal to the nearest gate bus
RING_GAP    = 400      # drawn shapes to tap ring

# Layout database: 32-bit coordinates at 1 nm per unit
DATABASE_LIMIT = 2 ** 31 - 1

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _mirrored(box):
    x0, y0, x1, y1 = box
    return x0, -y1, x1, -y0


def centroid(boxes):
    """Area centroid of boxes in nm, as exact fractions."""
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    if not area:
        raise LayoutError("no area to take a centroid of")
    x = sum(fractions.Fraction((x1 - x0) * (y1 - y0) * (x0 + x1), 2) for x0, y0, x1, y1 in boxes)
    y = sum(fractions.Fraction((x1 - x0) * (y1 - y0) * (y0 + y1), 2) for x0, y0, x1, y1 in boxes)
    return x / area, y / area


class _Matched:
    """Two mirrored rows of equal units with shorted dummies, busses on metal 3
    and a closed tap ring. Subclasses give the groups, nets and unit order."""

    GROUPS = ()
    PORTS  = ()
    DRAIN  = {}        # group: drain net
    GATE   = {}        # group: gate net
    TITLE  = ""

    def __init__(self, kit, polarity, wf, l, fingers, dummies, name):
        self.kit = kit if hasattr(kit, "rule") else kits.load(kit)
        if polarity not in POLARITIES:
            raise LayoutError(f"polarity = {polarity!r} must be 'n' or 'p'")
        if not isinstance(name, str) or not CELL_NAME.match(name):
            raise LayoutError(f"name = {name!r} must be a cell name of letters, digits "
                              f"and underscores, not starting with a digit")
        wf = number("wf", wf)
        l = number("l", l)
        fingers = number("fingers", fingers, integer=True)
        dummies = number("dummies", dummies, integer=True)
        for key, value in (("wf", wf), ("l", l)):
            if value <= 0:
                raise LayoutError(f"{key} = {value:g} um must be positive")
        if fingers < 2 or fingers % 2:
            raise LayoutError(
                f"fingers = {fingers} must be even and at least 2, so that every unit "
                f"begins and ends on a source strip that its neighbour shares")
        if dummies < 1:
            raise LayoutError(
                f"dummies = {dummies} leaves a row end without a dummy gate "
                f"(own check: dummies, on both sides of every row)")

        k = self.kit
        grid = k.rule("grid")
        wf_nm = on_grid("wf", wf, grid)
        l_nm = on_grid("l", l, grid)
        least = k.rule("gate_width")
        if wf_nm < least:
            raise LayoutError(
                f"wf = {wf:g} um is below {least / 1000:g} um, the minimum gate width "
                f"of rule {k.rule_name('gate_width')}")
        contact = k.rule("contact_island")
        if wf_nm < contact:
            raise LayoutError(
                f"wf = {wf:g} um cannot hold a contact, which needs {contact / 1000:g} um "
                f"({k.rule_name('contact_island')})")
        if l_nm < k.rule("min_length"):
            raise LayoutError(
                f"l = {l:g} um is below {k.rule('min_length') / 1000:g} um "
                f"(rule {k.rule_name('min_length')})")

        self.polarity = polarity
        self.wf, self.l = wf, l
        self.fingers, self.dummies = fingers, dummies
        self.name = name
        self.wf_nm, self.l_nm = wf_nm, l_nm
        self.canvas = None
        self.channels = {}

        # the array's size, counted before the unit lists are made
        _, inner, _ = self._strips()
        gates = 2 * dummies + self._count() * fingers
        reach = max(gates * (l_nm + inner), 2 * wf_nm)
        if reach > DATABASE_LIMIT // 2:
            raise LayoutError(
                f"a row of {gates} gates of {wf:g} um would span about {reach} nm, beyond "
                f"{DATABASE_LIMIT // 2} nm, half the coordinate limit of the layout "
                f"database (32 bits at 1 nm)")
        self.units = self._rows()

    # ------------------------------------------------------------------------
    # Units and nets
    # ------------------------------------------------------------------------

    def _count(self):
        """Units in one row."""
        raise NotImplementedError

    def _rows(self):
        """Units of both rows from left to right."""
        raise NotImplementedError

    def _drain_busses(self, row):
        """Drain bus nets of a row from the array centre outwards. Row 2 takes
        them in the other order, so that every net has one near and one far bus."""
        nets = [self.DRAIN[g] for g in self.GROUPS]
        return nets if row == 0 else nets[::-1]

    def _gate_busses(self, row):
        """Gate bus nets of a row from the gate bars outwards."""
        nets = list(dict.fromkeys(self.GATE[g] for g in self.GROUPS))
        return nets if row == 0 else nets[::-1]

    # ------------------------------------------------------------------------
    # Row plan
    # ------------------------------------------------------------------------

    def _strips(self):
        """End and inner strip widths and the contact's distance from the gate, nm."""
        k = self.kit
        offset, lic = k.rule("licon_gate"), k.rule("licon")
        end = max(k.row["strip_end"], offset + lic + k.rule("licon_diff_enc_end"))
        inner = max(k.row["strip_inner"], 2 * offset + lic)
        return end, inner, offset

    def _plan(self):
        """Strips and gates of one row from left to right, x in nm. A gate's
        kind is its unit's slot in the row, or 'dummy'."""
        grid = self.kit.rule("grid")
        lic = self.kit.rule("licon")
        end, inner, offset = self._strips()
        d, f = self.dummies, self.fingers
        slots = len(self.units[0])
        kinds = ["dummy"] * d + [s for s in range(slots) for _ in range(f)] + ["dummy"] * d
        strips, gates = [], []
        x = 0
        for i in range(len(kinds) + 1):
            first, last = i == 0, i == len(kinds)
            width = end if first or last else inner
            if first:
                cx = x + width - offset - lic // 2
            elif last:
                cx = x + offset + lic // 2
            else:
                cx = x + width // (2 * grid) * grid
            drain = not last and kinds[i] != "dummy" and (i - d) % f % 2 == 1
            strips.append({"x0": x, "x1": x + width, "cx": cx,
                           "slot": kinds[i] if drain else None})
            x += width
            if not last:
                gates.append({"kind": kinds[i], "x0": x, "x1": x + self.l_nm})
                x += self.l_nm
        return strips, gates, x

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        k = self.kit
        grid = k.rule("grid")
        strips, gates, length = self._plan()
        row = self._geometry(strips)
        part = Canvas(k, self.name)
        self._row(part, strips, gates, length, row)

        # row 1 as drawn, row 2 its mirror image in y
        c = Canvas(k, self.name)
        for key, index in part.index.items():
            for shape in part.cell.shapes(index).each():
                c.cell.shapes(c.index[key]).insert(shape.box)
                c.cell.shapes(c.index[key]).insert(shape.box.transformed(db.Trans.M0))

        # channels of both rows by group, gates from left to right
        self.channels = {g: [] for g in self.GROUPS + ("dummy",)}
        self.row_gates = []
        lift, top = row["diff"]
        for r in (0, 1):
            kinds = ["dummy" if g["kind"] == "dummy" else self.units[r][g["kind"]] for g in gates]
            self.row_gates.append(kinds)
            for g, group in zip(gates, kinds):
                box = (g["x0"], lift, g["x1"], top)
                self.channels[group].append(box if r == 0 else _mirrored(box))

        # source bus, shared by both rows on the axis
        half = row["source_half"]
        x0, x1 = row["bus_x"]
        c.box("met3", x0, -half, x1, half)

        # bus centres of each net, both rows
        drain, gate = {}, {}
        for r in (0, 1):
            sign = 1 if r == 0 else -1
            for table, nets, pieces in ((drain, self._drain_busses(r), row["drain_y"]),
                                        (gate, self._gate_busses(r), row["gate_y"])):
                for net, (y0, y1) in zip(nets, pieces):
                    table.setdefault(net, []).append(sign * ((y0 + y1) // 2))
        centres = {net: drain.get(net, []) + gate.get(net, []) for net in {**drain, **gate}}

        # via 2 from every strip and gate stub to its own net's bus in each row
        for s in strips:
            if s["slot"] is None:
                self._via2(c, s["cx"], 0)
                continue
            for r in (0, 1):
                self._via2(c, s["cx"], drain[self.DRAIN[self.units[r][s["slot"]]]][r])
        for slot, cx in enumerate(row["stubs"]):
            for r in (0, 1):
                self._via2(c, cx, gate[self.GATE[self.units[r][slot]]][r])

        # joins of each net's busses, metal 2 beside the rows at both ends
        stub = row["stub"]
        half = row["bus"] // 2
        for cx, net, kind in row["columns"]:
            ends = (drain if kind == "drain" else gate)[net]
            y0, y1 = min(ends) - half, max(ends) + half
            c.box("met2", cx - stub // 2, y0, cx + stub // 2, y1)
            for y in centres[net]:
                if y0 < y < y1:
                    self._via2(c, cx, y)

        # port labels on metal 3, on row 1's busses
        mid = length // (2 * grid) * grid
        c.label("met3_label", "S", mid, 0)
        for net in self.PORTS:
            if net in drain:
                c.label("met3_label", net, mid, drain[net][0])
            elif net in gate:
                c.label("met3_label", net, mid, gate[net][0])

        # body tie
        body = "p" if self.polarity == "n" else "n"
        x0, y0, x1, y1 = c.bbox()
        self.ring = guard.ring(c, body, x0 - RING_GAP, y0 - RING_GAP,
                               x1 + RING_GAP, y1 + RING_GAP)
        self.canvas = c
        return c

    def _via2(self, c, x, y):
        half = self.kit.rule("via2") // 2
        c.box("via2", x - half, y - half, x + half, y + half)

    def _geometry(self, strips):
        """Heights of row 1 above the axis and the metal widths, nm."""
        k = self.kit
        grid = k.rule("grid")
        row = k.row
        local = k.local
        lic, lic_sp = k.rule("licon"), k.rule("licon_space")
        via, via2 = k.rule("via"), k.rule("via2")

        # metal 3 busses, each wide enough for a via 2 with end enclosure
        bus = max(k.rule("m3_width"), via2 + 2 * k.rule("m3_via2_enc_end"))
        bus = -(-bus // (2 * grid)) * 2 * grid
        space = k.rule("m3_space")
        half = bus // 2
        drain_y = []
        y = half
        for _ in self.GROUPS:
            drain_y.append((y + space, y + space + bus))
            y += space + bus
        lift = y + CHANNEL_GAP
        top = lift + self.wf_nm

        # strip metal, as the contact column sets it
        enc = k.rule("licon_diff_enc_end")
        count = (self.wf_nm - 2 * enc + lic_sp) // (lic + lic_sp)
        used = count * (lic + lic_sp) - lic_sp
        first = lift + enc + (self.wf_nm - 2 * enc - used) // 2 // grid * grid
        cap = k.rule("li_licon_enc_end") if local else k.rule("m1_licon_enc_end")
        strip_y = (first - cap, first + used + cap)
        if not local:
            strip_y = (min(strip_y[0], lift), max(strip_y[1], top))
        height = strip_y[1] - strip_y[0]
        wide = max(row["strap_half"], half_for_area(k.rule("m1_area"), height, grid))
        stub = max(2 * wide, via2 + 2 * k.rule("m2_via2_enc"), via + 2 * k.rule("m2_via_enc"))
        stub = -(-stub // (2 * grid)) * 2 * grid
        pitch = min(b["cx"] - a["cx"] for a, b in zip(strips, strips[1:]))
        if pitch - stub < k.rule("m2_space"):
            raise LayoutError(
                f"strips {pitch} nm apart leave {pitch - stub} nm between their metal 2, "
                f"below {k.rule('m2_space')} nm (rule {k.rule_name('m2_space')})")

        # gate bar and the via 1 of its stub, clear of the strips' metal 2
        bar = (top + row["bar_low"], top + row["bar_high"])
        metal = bar[0] + 20
        via_y0 = max(metal + k.rule("m1_via_enc_end"),
                     strip_y[1] + k.rule("m2_space") + k.rule("m2_via_enc_end"))
        via_y0 = -(-via_y0 // grid) * grid
        metal_top = max(bar[1] - 20, via_y0 + via + k.rule("m1_via_enc_end"))
        gate_y = []
        y = metal_top + GATE_GAP - space
        for _ in dict.fromkeys(self.GATE.values()):
            gate_y.append((y + space, y + space + bus))
            y += space + bus

        # bus joins at both ends, drains nearest. The right end takes each kind's
        # nets in the other order, so that every net has one near and one far join.
        edge = strips[0]["cx"] - stub // 2
        length = strips[-1]["x1"]
        columns = []
        slot = 0
        for kind, nets in (("drain", [self.DRAIN[g] for g in self.GROUPS]),
                           ("gate", list(dict.fromkeys(self.GATE[g] for g in self.GROUPS)))):
            for left, right in zip(nets, nets[::-1]):
                x = edge - k.rule("m2_space") - slot * (stub + k.rule("m2_space")) - stub // 2
                columns += [(x, left, kind), (length - x, right, kind)]
                slot += 1
        bus_x0 = min(x for x, _, _ in columns) - via2 // 2 - k.rule("m3_via2_enc_end")

        # gate stubs at the unit centres
        d, f = self.dummies, self.fingers
        stubs = [strips[d + slot * f + f // 2]["cx"] for slot in range(len(self.units[0]))]

        return {"bus": bus, "source_half": half, "drain_y": drain_y, "gate_y": gate_y,
                "diff": (lift, top), "strip_y": strip_y, "wide": wide, "stub": stub,
                "bar": bar, "bar_metal": (metal, metal_top), "via1_y0": via_y0,
                "columns": columns, "bus_x": (bus_x0, length - bus_x0), "stubs": stubs}

    def _row(self, c, strips, gates, length, row):
        """Row 1 above the axis, without the shared source bus and the via 2 cuts."""
        k = self.kit
        local = k.local
        lic, lic_sp = k.rule("licon"), k.rule("licon_space")
        via, via_sp = k.rule("via"), k.rule("via_space")
        lift, top = row["diff"]
        sy0, sy1 = row["strip_y"]
        wide, stub = row["wide"], row["stub"]
        enc = k.rule("licon_diff_enc_end")

        # diffusion and implant
        c.box("diff", 0, lift, length, top)
        if self.polarity == "p":
            keys = [key for key in ("pimplant_enc", "pimplant_gate") if key in k.rules]
            imp = max(k.rule(key) for key in keys)
            c.box("psdm", -imp, lift - imp, length + imp, top + imp)
        elif "nsdm" in k.layers:
            imp = k.rule("implant_enc")
            c.box("nsdm", -imp, lift - imp, length + imp, top + imp)

        # source and drain strips, metal 2 down to their busses
        inner_drain = row["drain_y"][0][0]
        for s in strips:
            cx = s["cx"]
            lx0 = cx - lic // 2
            s["lx"] = (lx0, lx0 + lic)
            s["m"] = (cx - wide, cx + wide)
            c.cuts("licon", lx0, lift + enc, lx0 + lic, top - enc, lic, lic_sp)
            c.box("met1", cx - wide, sy0, cx + wide, sy1)
            if local:
                mc = k.rule("mcon")
                c.box("li", lx0, sy0, lx0 + lic, sy1)
                c.cuts("mcon", cx - mc // 2, sy0 + k.rule("m1_mcon_enc_end"),
                       cx + mc // 2, sy1 - k.rule("m1_mcon_enc_end"), mc, k.rule("mcon_space"))
            c.cuts("via", cx - via // 2, sy0 + k.rule("m1_via_enc_end"),
                   cx + via // 2, sy1 - k.rule("m1_via_enc_end"), via, via_sp)
            bottom = 0 if s["slot"] is None else inner_drain
            c.box("met2", cx - stub // 2, bottom, cx + stub // 2, sy1)

        # gate fingers, and one poly bar over each unit and each dummy group
        endcap = k.rule("poly_endcap")
        bar_low, bar_high = row["bar"]
        for g in gates:
            c.box("poly", g["x0"], lift - endcap, g["x1"], bar_high)
        bars = []
        for slot in range(len(self.units[0])):
            own = [g for g in gates if g["kind"] == slot]
            bars.append(("unit", own[0]["x0"], own[-1]["x1"]))
        least = lic + 2 * k.rule("licon_poly_enc")
        left = [g for g in gates if g["kind"] == "dummy" and g["x1"] <= bars[0][1]]
        right = [g for g in gates if g["kind"] == "dummy" and g["x0"] >= bars[-1][2]]
        for side, group in (("left", left), ("right", right)):
            x0, x1 = group[0]["x0"], group[-1]["x1"]
            if x1 - x0 < least:
                x0, x1 = (x1 - least, x1) if side == "left" else (x0, x0 + least)
            bars.append((side, x0, x1))

        pe, pe_end = k.rule("licon_poly_enc"), k.rule("licon_poly_enc_end")
        metal, metal_top = row["bar_metal"]
        cut_x = []
        for kind, x0, x1 in bars:
            c.box("poly", x0, bar_low, x1, bar_high)
            cx0, _, cx1, _ = c.cuts("licon", x0 + pe, bar_low + pe_end, x1 - pe,
                                    bar_high - pe_end, lic, lic_sp)
            cut_x += [cx0, cx1]
            if kind != "unit":
                continue
            c.box("met1", x0, metal, x1, metal_top)
            if local:
                mc = k.rule("mcon")
                c.box("li", x0, bar_low, x1, bar_high)
                c.cuts("mcon", x0 + k.rule("m1_mcon_enc_end"), bar_low + pe_end,
                       x1 - k.rule("m1_mcon_enc_end"), bar_high - pe_end, mc, k.rule("mcon_space"))
        if local:
            npc = k.rule("npc_licon_enc")
            c.box("npc", min(cut_x) - npc, bar_low + pe_end - npc,
                  max(cut_x) + npc, bar_high - pe_end + npc)

        # dummy bars tied to the outer source strip
        tie = "li" if local else "met1"
        inset = 0 if local else 20
        for (side, x0, x1), outer in zip(bars[-2:], (strips[0], strips[-1])):
            tx0, tx1 = outer["lx"] if local else outer["m"]
            c.box(tie, tx0, sy1 - lic, tx1, bar_high - inset)
            c.box(tie, min(tx0, x0), bar_low + inset, max(tx1, x1), bar_high - inset)

        # gate stubs from the unit centres to the farthest gate bus
        via_y0 = row["via1_y0"]
        for cx in row["stubs"]:
            c.box("via", cx - via // 2, via_y0, cx + via // 2, via_y0 + via)
            c.box("met2", cx - stub // 2, via_y0 - k.rule("m2_via_enc_end"),
                  cx + stub // 2, row["gate_y"][-1][1])

        # row 1's busses
        bx0, bx1 = row["bus_x"]
        for y0, y1 in row["drain_y"] + row["gate_y"]:
            c.box("met3", bx0, y0, bx1, y1)

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    @property
    def device(self):
        return self.kit.nmos if self.polarity == "n" else self.kit.pmos

    def counts(self):
        """Active fingers of each group, both rows."""
        return {g: sum(r.count(g) for r in self.units) * self.fingers for g in self.GROUPS}

    def spice(self):
        k = self.kit
        rows = " and ".join("".join(r) for r in self.units)
        head = (f"* generated by shrubcell (python3 -m shrubcell.build), do not edit\n"
                f"* {self.name}: {self.TITLE}, rows {rows}, units of {self.fingers} fingers "
                f"of {self.wf:g} by {self.l:g} um\n"
                f".subckt {self.name} {' '.join(self.PORTS)}\n")
        lines = []
        for g, count in self.counts().items():
            drain, gate = self.DRAIN[g], self.GATE[g]
            for i in range(count):
                # every finger its own line, so that a mismatch run draws one sample per finger
                if k.finger_param:
                    size = f"w={self.wf:g}u l={self.l:g}u {k.finger_param}=1"
                else:
                    size = f"W={self.wf:g} L={self.l:g} nf=1"
                lines.append(f"XM{g}{i + 1} {drain} {gate} S B {self.device} {size}\n")
        return head + "".join(lines) + f".ends {self.name}\n"

    def summary(self):
        c = self.canvas or self.draw()
        x0, y0, x1, y1 = c.bbox()
        groups = {}
        for g in self.GROUPS:
            boxes = self.channels[g]
            cx, cy = centroid(boxes)
            groups[g] = {"w_um": sum(b[3] - b[1] for b in boxes) / 1000,
                         "l_um": self.l, "fingers": len(boxes),
                         "centroid_um": (float(cx) / 1000, float(cy) / 1000)}
        return {"cell": self.name, "kit": self.kit.name, "polarity": self.polarity,
                "area_um2": (x1 - x0) * (y1 - y0) / 1e6,
                "devices": sum(self.counts().values()), "groups": groups}

    def write(self, gds, spice):
        write_views(self.canvas or self.draw(), self.spice(), gds, spice)


class Pair(_Matched):
    """Differential pair, rows ABBA over BAAB."""

    GROUPS = ("A", "B")
    PORTS  = ("DA", "DB", "GA", "GB", "S", "B")
    DRAIN  = {"A": "DA", "B": "DB"}
    GATE   = {"A": "GA", "B": "GB"}
    TITLE  = "common-centroid pair"

    def __init__(self, kit, polarity, wf, l, fingers=2, dummies=2, name="cc_pair"):
        super().__init__(kit, polarity, wf, l, fingers, dummies, name)

    def _count(self):
        return 4

    def _rows(self):
        return ("A", "B", "B", "A"), ("B", "A", "A", "B")


class Mirror(_Matched):
    """Current mirror of integer ratio, each row a palindrome of units."""

    GROUPS = ("R", "O")
    PORTS  = ("DR", "DO", "S", "B")
    DRAIN  = {"R": "DR", "O": "DO"}
    GATE   = {"R": "DR", "O": "DR"}
    TITLE  = "common-centroid current mirror"

    def __init__(self, kit, polarity, wf, l, ratio=4, fingers=2, dummies=2, name="cc_mirror"):
        ratio = number("ratio", ratio, integer=True)
        if ratio < 1:
            raise LayoutError(f"ratio = {ratio} is below 1, the least output of the mirror")
        self.ratio = ratio
        super().__init__(kit, polarity, wf, l, fingers, dummies, name)

    def _count(self):
        return 2 * self.ratio + 2 if self.ratio % 2 else self.ratio + 1

    def _rows(self):
        r = self.ratio
        if r % 2:
            # an odd ratio doubles both groups, so that the row stays a palindrome
            order = ("O",) * r + ("R", "R") + ("O",) * r
        else:
            order = ("O",) * (r // 2) + ("R",) + ("O",) * (r // 2)
        return order, order


# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------

GROUPS = ("A", "B")
DUMMY  = "D"

# Channel between two rows of units, nm. The TA and TB tracks couple to each
# other along their common run, so they are held further apart than the rules ask.
TRACK_SPACE    = 1200    # track from the dummy ties below it
TRACK_GAP      = 2000    # TA track from TB track
TRACK_WIDTH    = 400     # SKY130 metal 4 track; an SG13G2 Metal5 track holds TopVia1
STUB_WIDTH     = 600     # SKY130 metal 4 stub; SG13G2 stubs are TM1.a wide
SPINE_WIDTH    = 400     # bottom plate spines; group spines are at least this
SPINE_GAP      = 2000    # bottom plate spine to group spine
SHIELD_SPACE   = 400     # B shield to the routing beside it, above the wide-metal spacings
TIE_STEP       = 600     # cut to cut along a shield's tie to the ring
ARRAY_RING_GAP = 1000   # drawn array to the tap ring

# TA and TB are routed alike, so routing that couples to BOT adds as much to
# one unit as to eight. The tracks, jumpers and group spines are therefore
# shielded by metal on B, which reaches the tap ring through a bar on a lower metal.
SHIELD = {
    # kit       bar     cuts and metals from the bar down to metal 1
    "sky130": ("met3", (("via2", "met2"), ("via", "met1"))),
    "sg13g2": ("met4", (("via3", "met3"), ("via2", "met2"), ("via", "met1"))),
}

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
        self.via_bottom_end = bottom_end
        self.tab_half = via // 2 + bottom_end
        self.tie_high = self.tie_low + via
        self.tab_top = self.tie_high + bottom_end
        self.tie_top = self.tie_high + metal_enc

        # tracks on the top metal beside the stubs, or on the bottom metal under them
        self.on_top = TRACKS[self.kit.name] == "top"
        if self.on_top:
            # the channel shield keeps capm.11 from the top plates, and a piece
            # below the track holds a cut onto it
            self.shield_low = k.rule("capm_m3_space")
            piece_top = self.shield_low + bottom_end + via + metal_enc
            self.track_low = max(self.tie_top + max(TRACK_SPACE, k.rule(s.metal_space)),
                                 piece_top + SHIELD_SPACE)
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
            jumper = TRACK_SPACE + bottom_enc + via + metal_enc
            clear = jumper + k.rule(s.metal_space) - self.offset
            self.bay = max(self.bay, -(-clear // grid) * grid)
            # The jumper ends no further in than the first column's covers, which on
            # a dummy are BOT. Beside them it would add the same to TA as to TB.
            self.bay = max(self.bay, -(-(jumper - self.inset) // grid) * grid)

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
        self.fence = self._fence_plan(left, spines)
        self._spines(c, left, right, spines)
        self._shield(c, width, left, right, bottom, top)

        # port labels
        bx = (spines[0][0] + spines[0][1]) // 2
        c.label(s.bottom_label, "BOT", bx, (bottom + top) // 2)

        x0, y0, x1, y1 = c.bbox()
        gap = ARRAY_RING_GAP
        self.ring = guard.ring(c, "p", x0 - gap, y0 - gap, x1 + gap, y1 + gap)
        self._ring_ties(c, width, (x0 - gap, y0 - gap, x1 + gap, y1 + gap), (y0, y1),
                        (bottom, top))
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
        inner = min(spines[0][0] - SPINE_GAP, self.fence["x0"] - self.fence["space"])
        width = (self.columns - 1) * self.pitch_x + self.unit.w_nm
        outer = {"A": inner, "B": width - inner}
        self.spines = {}
        self.crossings = {"A": [], "B": []}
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
                    self.crossings[group].append((y0, y1))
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
                self.crossings[group].append((middle - jumper, middle + jumper))
            y0, y1 = min(ys), max(ys)
            c.box(s.metal, sx0, y0, sx1, y1)
            self.spines[group] = (sx0, y0, sx1, y1)
            c.label(s.metal_label, "T" + group, (sx0 + sx1) // 2, (y0 + y1) // 2)

    # ------------------------------------------------------------------------
    # B shield
    # ------------------------------------------------------------------------

    def _fence_plan(self, left, spines):
        """Left fence in nm: the top metal from x0 to x1, clear of column 0's covers,
        and under it the bar (SKY130) or pad (SG13G2) on the bottom metal from x0
        to bar, clear of the bottom plate spine, with one column of cuts at cut."""
        k, s = self.kit, mim.stack(self.kit)
        space = max(SHIELD_SPACE, k.rule(s.metal_space))
        x1 = self.inset - space
        bar = spines[0][0] - SHIELD_SPACE
        if self.on_top:
            # SKY130 metal 3 keeps capm.11 from the top plates and capm.2b from the bottom plate
            bar = min(bar, left - k.rule("capm_plate_space"), -k.rule("capm_m3_space"))
        cut = min(bar - max(self.via_bottom_end, self.via_bottom_enc),
                  x1 - self.via_metal_enc) - self.via
        x0 = min(x1 - k.rule(s.metal_width), cut - self.via_metal_enc)
        return {"x0": x0, "x1": x1, "bar": bar, "cut": cut, "space": space}

    def _mirrored(self, width, box):
        """A box turned by 180 degrees about the centre of the plates."""
        height = (self.rows - 1) * self.pitch_y + self.unit.l_nm
        x0, y0, x1, y1 = box
        return width - x1, height - y1, width - x0, height - y0

    def _both(self, c, width, layer, box):
        c.box(layer, *box)
        c.box(layer, *self._mirrored(width, box))

    def _cuts_both(self, c, width, layer, box, size, space):
        c.cuts(layer, *box, size, space)
        c.cuts(layer, *self._mirrored(width, box), size, space)

    def _shield(self, c, width, left, right, bottom, top):
        k, s = self.kit, mim.stack(self.kit)
        fence = self.fence
        drop = self._drop()
        drop_space = k.rule("via3_space" if self.kit.name == "sky130" else "topvia1_space")
        lower = SHIELD[self.kit.name][0]

        # fence, broken where the group's tracks or jumpers leave the array
        pieces, y = [], bottom
        for y0, y1 in sorted(self.crossings["A"]):
            if y0 - fence["space"] > y:
                pieces.append((y, y0 - fence["space"]))
            y = max(y, y1 + fence["space"])
        if top > y:
            pieces.append((y, top))
        enc = max(self.via_metal_enc, self.via_bottom_end, self.via_bottom_enc)
        for y0, y1 in pieces:
            self._both(c, width, s.metal, (fence["x0"], y0, fence["x1"], y1))
            self._both(c, width, s.bottom, (fence["x0"], y0, fence["bar"], y1))
            self._cuts_both(c, width, drop,
                            (fence["cut"], y0 + enc, fence["cut"] + self.via, y1 - enc),
                            self.via, drop_space)

        if self.on_top:
            self._shield_top(c, width, left, right, bottom, top, lower, drop, drop_space)
        else:
            self._shield_bottom(c, width, left, pieces, bottom, top, lower)

    def _shield_top(self, c, width, left, right, bottom, top, lower, drop, drop_space):
        """SKY130: the tracks are on metal 4 beside the covers, so the flanks are
        on metal 4 too, over a metal 3 shield that fills each channel."""
        s = mim.stack(self.kit)
        fence = self.fence
        w, l = self.unit.w_nm, self.unit.l_nm
        half = (self.pitch_x - w) // 2
        enc = max(self.via_bottom_end, self.via_bottom_enc)

        # bar on metal 3 under each fence, down to the ring
        self._both(c, width, lower, (fence["x0"], bottom, fence["bar"], top))

        for channel in range(1, self.rows):
            base = (channel - 1) * self.pitch_y + l

            # metal 3 shield, capm.11 from the top plates
            sy0, sy1 = base + self.shield_low, base + self.channel - self.shield_low
            c.box(s.bottom, left + SHIELD_SPACE, sy0, right - SHIELD_SPACE, sy1)

            # middle flank, from fence to fence
            my0 = base + self.track_high + SHIELD_SPACE
            my1 = base + self.channel - self.track_high - SHIELD_SPACE
            c.box(s.metal, fence["x0"], my0, width - fence["x0"], my1)
            for j in range(self.columns):
                x = j * self.pitch_x + w // 2 - self.via // 2
                c.cuts(drop, x, my0 + enc, x + self.via, my1 - enc, self.via, drop_space)

            # pieces between the TA track and the dummy covers below it, and their images
            py0 = base + self.tie_top + SHIELD_SPACE
            py1 = base + self.track_low - SHIELD_SPACE
            for j in range(self.columns):
                if self.cells[channel - 1][j] != DUMMY:
                    continue
                x0 = fence["x0"] if j == 0 else j * self.pitch_x - half
                x1 = width - fence["x0"] if j == self.columns - 1 else j * self.pitch_x + w + half
                self._both(c, width, s.metal, (x0, py0, x1, py1))
                x = j * self.pitch_x + w // 2 - self.via // 2
                cy = sy0 + enc
                self._both(c, width, drop, (x, cy, x + self.via, cy + self.via))

    def _shield_bottom(self, c, width, left, pieces, bottom, top, lower):
        """SG13G2: the tracks are on Metal5 beside the bottom plate, so three
        Metal5 flanks run in each channel and leave under the bottom plate
        spine on Metal4. Via4 takes Via3's rules, as the kit table notes."""
        k, s = self.kit, mim.stack(self.kit)
        fence = self.fence
        l = self.unit.l_nm
        size, space = k.rule("via3"), k.rule("via3_space")
        enc = k.rule("m3_via3_enc_end")
        finger = left + SHIELD_SPACE + 2 * enc + size

        # Metal4 bar under the fence and spine, and Via4 up to the fence pads
        self._both(c, width, lower, (fence["x0"], bottom, left, top))
        for y0, y1 in pieces:
            pad = (fence["x0"] + enc, y0 + enc, fence["bar"] - enc, y1 - enc)
            self._cuts_both(c, width, "via4", pad, size, space)

        for channel in range(1, self.rows):
            base = (channel - 1) * self.pitch_y + l
            span = self.channel
            flanks = ((self.tab_top, self.track_low),
                      (self.track_high, span - self.track_high),
                      (span - self.track_low, span - self.tab_top))
            self._both(c, width, lower, (fence["x0"], base + self.tab_top + SHIELD_SPACE, finger,
                                         base + span - self.tab_top - SHIELD_SPACE))
            for low, high in flanks:
                y0, y1 = base + low + SHIELD_SPACE, base + high - SHIELD_SPACE
                c.box(s.bottom, left + SHIELD_SPACE, y0, width - left - SHIELD_SPACE, y1)
                self._cuts_both(c, width, "via4", (left + SHIELD_SPACE + enc, y0 + enc,
                                                   finger - enc, y1 - enc), size, space)

    def _ring_ties(self, c, width, ring, edges, bars):
        """The shield bars to the ring: a row of cuts down to metal 1 in the
        gap below the left bar and above the right one."""
        k = self.kit
        grid = k.rule("grid")
        bar_layer, levels = SHIELD[self.kit.name]
        fence = self.fence
        enclose = 100
        if self.on_top:
            x_left = fence["bar"] - k.rule(levels[0][0]) // 2 - enclose
        else:
            x_left = (fence["x0"] - self.bay) // 2 // grid * grid
        for side in ("low", "high"):
            x = x_left if side == "low" else width - x_left
            edge, array = (ring[1], bars[0]) if side == "low" else (ring[3], bars[1])
            outer = edges[0] if side == "low" else edges[1]
            sign = 1 if side == "low" else -1
            middle = (edge + outer) // 2 // grid * grid
            shapes, upper, step = [], bar_layer, -sign * TIE_STEP
            cx = x
            for n, (cut, metal) in enumerate(levels):
                size = k.rule(cut)
                lo, hi = middle - size // 2, middle - size // 2 + size
                shapes.append((cut, (cx - size // 2, lo, cx - size // 2 + size, hi)))
                pad = (cx - size // 2 - enclose, lo - enclose, cx - size // 2 + size + enclose,
                       hi + enclose)
                if n == 0:
                    # the bar's own metal down from the array to the first cut
                    reach = (pad[0], min(pad[1], array), pad[2], max(pad[3], array))
                    shapes.append((upper, reach))
                else:
                    shapes.append((upper, (min(pad[0], previous[0]), pad[1],
                                           max(pad[2], previous[2]), pad[3])))
                previous, upper = pad, metal
                cx += step
            # metal 1 onto the ring bar
            last = previous
            shapes.append(("met1", (last[0], min(last[1], edge - 200), last[2],
                                    max(last[3], edge + 200))))
            for layer, box in shapes:
                c.box(layer, min(box[0], box[2]), min(box[1], box[3]),
                      max(box[0], box[2]), max(box[1], box[3]))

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
