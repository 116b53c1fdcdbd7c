# ----------------------------------------------------------------------------
# mos.py      Multi-finger, multi-island MOS with guard ring
# ----------------------------------------------------------------------------

import math
import numbers
import os
import pathlib

import klayout.db as db

from shrubcell import LayoutError
from shrubcell import kits
from shrubcell.draw import Canvas

GATE_ENDS = ("one", "both")

# Row geometry in nm, derived from the kit rules in MultiFinger.__init__
STRIP_INNER = 280      # licon.11 + licon.1 + licon.11
STRIP_END   = 290      # end strip, licon.5 on the outer side
BAR_LOW     = 200      # poly bar above diffusion
BAR_HIGH    = 530
BUS_GAP     = 700      # diffusion edge to metal 2 bus
BUS_WIDTH   = 500
RING_GAP    = 400      # drawn shapes to tap ring
RING_WIDTH  = 410

# Room outside the row for busses, bars, straps, ring and implants
BORDER      = 2500

# Layout database: 32-bit coordinates at 1 nm per unit
DATABASE_LIMIT = 2 ** 31 - 1


def _number(name, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"{name} = {value!r} is not finite")
    if integer and value != int(value):
        raise LayoutError(f"{name} = {value!r} is not a whole number")
    return int(value) if integer else float(value)


def _on_grid(name, micron, grid):
    nm = micron * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % grid:
        raise LayoutError(f"{name} = {micron:.6g} um is off the {grid} nm grid (rule x.1b)")
    return whole


class MultiFinger:
    """One row of nf gate fingers, each across `islands` diffusion islands."""

    def __init__(self, kit, polarity, wf, nf, l, islands=1, gate_ends="one",
                 dummies=2, guard_ring=True, name="mos"):
        self.kit = kit if hasattr(kit, "rule") else kits.load(kit)
        if polarity not in ("n", "p"):
            raise LayoutError(f"polarity = {polarity!r} must be 'n' or 'p'")
        if polarity == "p":
            raise LayoutError("the pMOS form is not drawn yet: polarity must be 'n'")
        wf = _number("wf", wf)
        l = _number("l", l)
        nf = _number("nf", nf, integer=True)
        islands = _number("islands", islands, integer=True)
        dummies = _number("dummies", dummies, integer=True)
        for key, value in (("wf", wf), ("l", l)):
            if value <= 0:
                raise LayoutError(f"{key} = {value:g} um must be positive")
        if nf < 1:
            raise LayoutError(f"nf = {nf} is below 1 finger")
        if islands < 1:
            raise LayoutError(f"islands = {islands} is below 1")
        if dummies < 0:
            raise LayoutError(f"dummies = {dummies} is negative")
        if gate_ends not in GATE_ENDS:
            raise LayoutError(f"gate_ends = {gate_ends!r} must be one of {GATE_ENDS}")
        if not isinstance(guard_ring, bool):
            raise LayoutError(f"guard_ring = {guard_ring!r} must be True or False")

        grid = self.kit.rule("grid")
        wf_nm = _on_grid("wf", wf, grid)
        l_nm = _on_grid("l", l, grid)
        if wf_nm % islands or (wf_nm // islands) % grid:
            raise LayoutError(
                f"island width wf / islands = {wf:g} / {islands} = {wf / islands:.4g} um "
                f"is off the {grid} nm grid (rule x.1b)")
        island = wf_nm // islands
        least = self.kit.rule("gate_width")
        if island < least:
            raise LayoutError(
                f"island width {island / 1000:g} um (wf = {wf:g} um over {islands} islands) "
                f"is below {least / 1000:g} um, the minimum gate width of rule "
                f"{self.kit.rule_name('gate_width')}")
        if l_nm < self.kit.rule("min_length"):
            raise LayoutError(
                f"l = {l:g} um is below {self.kit.rule('min_length') / 1000:g} um "
                f"(rule {self.kit.rule_name('min_length')})")

        self.polarity = polarity
        self.wf, self.l, self.nf = wf, l, nf
        self.islands, self.dummies = islands, dummies
        self.gate_ends, self.guard_ring = gate_ends, guard_ring
        self.name = name
        self.island_nm, self.l_nm = island, l_nm
        self.canvas = None

        x0, y0, x1, y1 = self.extent()
        reach = max(-x0, -y0, x1, y1)
        if reach > DATABASE_LIMIT:
            raise LayoutError(
                f"the cell would reach {reach} nm from its origin (a row of "
                f"{(x1 - x0 - 2 * BORDER) / 1000:g} x {(y1 - y0 - 2 * BORDER) / 1000:g} um "
                f"and {BORDER} nm around it), beyond {DATABASE_LIMIT} nm, the coordinate "
                f"limit of the layout database (32 bits at 1 nm)")

    # ------------------------------------------------------------------------
    # Row plan
    # ------------------------------------------------------------------------

    def extent(self):
        """Bound of the drawn cell in nm, counted without drawing: the row and BORDER."""
        d, nf, gate = self.dummies, self.nf, self.l_nm
        length = STRIP_END + (d + nf - 1) * STRIP_INNER + (d + nf) * gate
        breaks = nf % 2 == 1 and d > 0
        length += STRIP_END if (d == 0 or breaks) else STRIP_INNER
        if breaks:
            length += self.kit.rule("difftap_space") + STRIP_END
        if d:
            length += d * gate + (d - 1) * STRIP_INNER + STRIP_END
        n = self.islands
        height = n * self.island_nm + (n - 1) * self.kit.rule("difftap_space")
        return -BORDER, -BORDER, length + BORDER, height + BORDER

    def _plan(self):
        """Strips and gates from left to right, with x ranges in nm."""
        strips, gates, segments = [], [], []
        x = 0
        start = 0
        pending_gate = [None]

        def strip(net, width):
            nonlocal x
            left_gate = pending_gate[0] is not None
            strips.append({"net": net, "x0": x, "x1": x + width, "gate_left": left_gate})
            x += width
            pending_gate[0] = None

        def gate(kind):
            nonlocal x
            gates.append({"kind": kind, "x0": x, "x1": x + self.l_nm})
            x += self.l_nm
            pending_gate[0] = kind

        d = self.dummies
        for i in range(d):
            strip("S", STRIP_END if i == 0 else STRIP_INNER)
            gate("dummy")
        for j in range(self.nf):
            first = (j == 0 and d == 0)
            strip("S" if j % 2 == 0 else "D", STRIP_END if first else STRIP_INNER)
            gate("active")
        last = "S" if self.nf % 2 == 0 else "D"
        breaks = last == "D" and d > 0
        strip(last, STRIP_END if (d == 0 or breaks) else STRIP_INNER)
        if breaks:
            segments.append((start, x))
            x += self.kit.rule("difftap_space")
            start = x
            strip("S", STRIP_END)
        for i in range(d):
            gate("dummy")
            strip("S", STRIP_END if i == d - 1 else STRIP_INNER)
        segments.append((start, x))
        return strips, gates, segments

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        k = self.kit
        c = Canvas(k, self.name)
        strips, gates, segments = self._plan()
        n, wi = self.islands, self.island_nm
        gap = k.rule("difftap_space")
        top = n * wi + (n - 1) * gap
        lic, lic_sp = k.rule("licon"), k.rule("licon_space")
        mc, mc_sp = k.rule("mcon"), k.rule("mcon_space")
        via, via_sp = k.rule("via"), k.rule("via_space")
        li_end = k.rule("li_licon_enc_end")
        both = self.gate_ends == "both"

        # diffusion islands
        for x0, x1 in segments:
            for i in range(n):
                y0 = i * (wi + gap)
                c.box("diff", x0, y0, x1, y0 + wi)

        # source and drain strips
        enc = k.rule("licon_diff_enc_end")
        for s in strips:
            lx0 = s["x0"] + k.rule("licon_gate") if s["gate_left"] else \
                s["x1"] - k.rule("licon_gate") - lic
            s["lx"] = (lx0, lx0 + lic)
            arrays = []
            for i in range(n):
                y0 = i * (wi + gap)
                arrays.append(c.cuts("licon", lx0, y0 + enc, lx0 + lic, y0 + wi - enc, lic, lic_sp))
            y0, y1 = arrays[0][1] - li_end, arrays[-1][3] + li_end
            s["y"] = (y0, y1)
            cx = lx0 + lic // 2
            s["m"] = (cx - 130, cx + 130)
            c.box("li", lx0, y0, lx0 + lic, y1)
            c.box("met1", cx - 130, y0, cx + 130, y1)
            c.cuts("mcon", cx - mc // 2, y0 + k.rule("m1_mcon_enc_end"),
                   cx + mc // 2, y1 - k.rule("m1_mcon_enc_end"), mc, mc_sp)
            c.cuts("via", cx - via // 2, y0 + k.rule("m1_via_enc_end"),
                   cx + via // 2, y1 - k.rule("m1_via_enc_end"), via, via_sp)

        # gate bars
        active = [g for g in gates if g["kind"] == "active"]
        dummies = [g for g in gates if g["kind"] == "dummy"]
        bar_y = [(top + BAR_LOW, top + BAR_HIGH)]
        if both:
            bar_y.append((-BAR_HIGH, -BAR_LOW))
        endcap = k.rule("poly_endcap")
        for g in active:
            c.box("poly", g["x0"], -BAR_HIGH if both else -endcap, g["x1"], top + BAR_HIGH)
        for g in dummies:
            c.box("poly", g["x0"], -endcap, g["x1"], top + BAR_HIGH)

        bars = []
        least_bar = lic + 2 * k.rule("licon_poly_enc")
        least_strap = max(least_bar, mc + 2 * k.rule("m1_mcon_enc_end"))
        ax0, ax1 = active[0]["x0"], active[-1]["x1"]
        if ax1 - ax0 < least_strap:
            grow = (least_strap - (ax1 - ax0) + 9) // 10 * 5
            ax0, ax1 = ax0 - grow, ax1 + grow
        for y0, y1 in bar_y:
            bars.append(("active", ax0, y0, ax1, y1))

        left = [g for g in dummies if g["x1"] <= ax0]
        right = [g for g in dummies if g["x0"] >= ax1]
        for side, group, outer in (("left", left, strips[0]), ("right", right, strips[-1])):
            if not group:
                continue
            bx0, bx1 = group[0]["x0"], group[-1]["x1"]
            if bx1 - bx0 < least_bar:
                if side == "left":
                    bx0 = bx1 - least_bar
                else:
                    bx1 = bx0 + least_bar
            y0, y1 = bar_y[0]
            bars.append(("dummy", bx0, y0, bx1, y1))
            lx0, lx1 = outer["lx"]
            c.box("li", lx0, outer["y"][1] - lic, lx1, y1)
            c.box("li", min(lx0, bx0), y0, max(lx1, bx1), y1)

        npc_boxes = {}
        pe = k.rule("licon_poly_enc")
        for kind, x0, y0, x1, y1 in bars:
            c.box("poly", x0, y0, x1, y1)
            ly0, ly1 = y0 + li_end, y1 - li_end
            cx0, _, cx1, _ = c.cuts("licon", x0 + pe, ly0, x1 - pe, ly1, lic, lic_sp)
            nx0 = cx0 - k.rule("npc_licon_enc")
            nx1 = cx1 + k.rule("npc_licon_enc")
            key = y0
            old = npc_boxes.get(key, (nx0, nx1))
            npc_boxes[key] = (min(old[0], nx0), max(old[1], nx1))
            if kind == "active":
                c.box("li", x0, y0, x1, y1)
                m0, m1 = y0 + 20, y1 - 20
                c.box("met1", x0, m0, x1, m1)
                c.cuts("mcon", x0 + k.rule("m1_mcon_enc_end"), ly0,
                       x1 - k.rule("m1_mcon_enc_end"), ly1, mc, mc_sp)
        npc_enc = k.rule("npc_licon_enc")
        for y0, (x0, x1) in npc_boxes.items():
            c.box("npc", x0, y0 + li_end - npc_enc, x1, y0 + BAR_HIGH - BAR_LOW - li_end + npc_enc)

        # gate strap at both ends
        gate_y = (top + BAR_LOW + 20, top + BAR_HIGH - 20)
        self.gate_bars = [b[1:] for b in bars if b[0] == "active"]
        self.gate_fingers = [(g["x0"], g["x1"]) for g in active]
        self.gate_strap = None
        if both:
            edge = min(s["m"][0] for s in strips) - 160
            cx0 = edge - 300
            self.gate_strap = (cx0, edge)
            c.box("met1", cx0, -BAR_HIGH + 20, edge, top + BAR_HIGH - 20)
            c.box("met1", cx0, gate_y[0], ax0, gate_y[1])
            c.box("met1", cx0, -BAR_HIGH + 20, ax0, -BAR_LOW - 20)

        # metal 2 busses
        dbus = (top + BUS_GAP, top + BUS_GAP + BUS_WIDTH)
        sbus = (-BUS_GAP - BUS_WIDTH, -BUS_GAP)
        for net, (y0, y1) in (("D", dbus), ("S", sbus)):
            members = [s for s in strips if s["net"] == net]
            bx0 = min(s["m"][0] for s in members)
            bx1 = max(s["m"][1] for s in members)
            c.box("met2", bx0, y0, bx1, y1)
            for s in members:
                c.box("met2", s["m"][0], min(y0, s["y"][0]), s["m"][1], max(y1, s["y"][1]))
            c.label("met2_label", net, (bx0 + bx1) // 2, (y0 + y1) // 2)
        c.label("met1_label", "G", (ax0 + ax1) // 2, sum(gate_y) // 2)
        self.gate_label = ((ax0 + ax1) // 2, sum(gate_y) // 2)

        # implant
        imp = k.rule("implant_enc")
        c.box("nsdm", segments[0][0] - imp, -imp, segments[-1][1] + imp, top + imp)

        # body tie
        x0, y0, x1, y1 = c.bbox()
        if self.guard_ring:
            self._ring(c, x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP)
        else:
            self._strip(c, x0, y0 - RING_GAP - RING_WIDTH, x1, y0 - RING_GAP)
        self.canvas = c
        return c

    def _tap(self, c, x0, y0, x1, y1, horizontal, trim=0):
        """One tap bar with licons, li, mcons and metal 1 along its length."""
        k = self.kit
        lic, mc = k.rule("licon"), k.rule("mcon")
        imp = k.rule("implant_enc")
        c.box("tap", x0, y0, x1, y1)
        c.box("psdm", x0 - imp, y0 - imp, x1 + imp, y1 + imp)
        tap_enc = k.rule("licon_tap_enc")
        inset = 40
        c.box("li", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        c.box("met1", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        if horizontal:
            c.cuts("licon", x0 + tap_enc, y0 + tap_enc, x1 - tap_enc, y1 - tap_enc,
                   lic, k.rule("licon_space"))
            c.cuts("mcon", x0 + inset + 60, y0 + tap_enc, x1 - inset - 60, y1 - tap_enc,
                   mc, k.rule("mcon_space"))
        else:
            c.cuts("licon", x0 + tap_enc, y0 + trim + tap_enc + lic, x1 - tap_enc,
                   y1 - trim - tap_enc - lic, lic, k.rule("licon_space"))
            c.cuts("mcon", x0 + tap_enc, y0 + trim + tap_enc + mc + 20, x1 - tap_enc,
                   y1 - trim - tap_enc - mc - 20, mc, k.rule("mcon_space"))

    def _ring(self, c, x0, y0, x1, y1):
        w = RING_WIDTH
        ox0, oy0, ox1, oy1 = x0 - w, y0 - w, x1 + w, y1 + w
        self._tap(c, ox0, oy0, ox1, oy0 + w, True)
        self._tap(c, ox0, oy1 - w, ox1, oy1, True)
        self._tap(c, ox0, oy0, ox0 + w, oy1, False, trim=w)
        self._tap(c, ox1 - w, oy0, ox1, oy1, False, trim=w)
        c.label("met1_label", "B", (ox0 + ox1) // 2, oy0 + w // 2)

    def _strip(self, c, x0, y0, x1, y1):
        self._tap(c, x0, y0, x1, y1, True)
        c.label("met1_label", "B", (x0 + x1) // 2, (y0 + y1) // 2)

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def spice(self):
        w = self.island_nm / 1000
        return (f"* {self.name}: {self.nf} fingers of {self.wf:g} um, {self.islands} island(s) each\n"
                f"* generated by shrubcell (python3 -m shrubcell.build), do not edit\n"
                f".subckt {self.name} D G S B\n"
                f"XM0 D G S B {self.kit.nmos} W={w:g} L={self.l:g} nf=1 m={self.devices}\n"
                f".ends {self.name}\n")

    @property
    def devices(self):
        return self.nf * self.islands

    def summary(self):
        from shrubcell import rg
        c = self.canvas or self.draw()
        x0, y0, x1, y1 = c.bbox()
        estimate = rg.estimate(self)
        return {"cell": self.name, "wf_um": self.wf, "l_um": self.l, "nf": self.nf,
                "islands": self.islands,
                "island_um": self.island_nm / 1000,
                "area_um2": (x1 - x0) * (y1 - y0) / 1e6, "devices": self.devices,
                "rg_est_ohm": estimate.est_ohm, "rg_layout_ohm": estimate.layout_ohm,
                "rg_source": estimate.source}

    def write(self, gds, spice):
        """Both views to temporary names first, then renamed: a failed build leaves no half cell."""
        c = self.canvas or self.draw()
        text = self.spice()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        writers = ((pathlib.Path(gds), lambda p: c.layout.write(str(p), options)),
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
