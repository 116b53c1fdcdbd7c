# ----------------------------------------------------------------------------
# mos.py      Multi-finger, multi-island MOS with guard ring
# ----------------------------------------------------------------------------

from shrubcell import LayoutError, kits, rg
from shrubcell.draw import Canvas, half_for_area, number, on_grid, write_views
from shrubcell.primitives import guard

GATE_ENDS  = ("one", "both")
POLARITIES = ("n", "p")

# Row geometry in nm common to both kits; the strips, bars and straps are
# the kit table's (Kit.row)
BUS_GAP     = 700      # diffusion edge to metal 2 bus
BUS_WIDTH   = 500
RING_GAP    = 400      # drawn shapes to tap ring
RING_WIDTH  = guard.RING_WIDTH

# Room outside the row for busses, bars, straps, ring and implants
BORDER      = 2500

# Layout database: 32-bit coordinates at 1 nm per unit
DATABASE_LIMIT = 2 ** 31 - 1


class MultiFinger:
    """One row of nf gate fingers, each across `islands` diffusion islands."""

    def __init__(self, kit, polarity, wf, nf, l, islands=1, gate_ends="one",
                 dummies=2, guard_ring=True, name="mos", dogbone=False):
        self.kit = kit if hasattr(kit, "rule") else kits.load(kit)
        if polarity not in POLARITIES:
            raise LayoutError(f"polarity = {polarity!r} must be 'n' or 'p'")
        wf = number("wf", wf)
        l = number("l", l)
        nf = number("nf", nf, integer=True)
        islands = number("islands", islands, integer=True)
        dummies = number("dummies", dummies, integer=True)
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
        if not isinstance(dogbone, bool):
            raise LayoutError(f"dogbone = {dogbone!r} must be True or False")
        if dogbone and "bone_step" not in self.kit.row:
            raise LayoutError(f"kit {self.kit.name} draws no dog-bone islands, so "
                              f"dogbone=True is no option there")

        grid = self.kit.rule("grid")
        wf_nm = on_grid("wf", wf, grid)
        l_nm = on_grid("l", l, grid)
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
        contact = self.kit.rule("contact_island")
        if island < contact and not dogbone:
            raise LayoutError(
                f"island width {island / 1000:g} um (wf = {wf:g} um over {islands} islands) "
                f"cannot hold a contact, which needs {contact / 1000:g} um "
                f"({self.kit.rule_name('contact_island')}); draw it with dogbone=True")
        if l_nm < self.kit.rule("min_length"):
            raise LayoutError(
                f"l = {l:g} um is below {self.kit.rule('min_length') / 1000:g} um "
                f"(rule {self.kit.rule_name('min_length')})")

        self.polarity = polarity
        self.wf, self.l, self.nf = wf, l, nf
        self.islands, self.dummies = islands, dummies
        self.gate_ends, self.guard_ring = gate_ends, guard_ring
        self.dogbone = dogbone and island < contact
        self.name = name
        self.island_nm, self.l_nm = island, l_nm
        # a dog-bone row keeps Act.b between the widened strips
        self.island_gap = self.kit.rule("difftap_space") + 2 * self._bone_grow()
        self.canvas = None

        x0, y0, x1, y1 = self.extent()
        reach = max(-x0, -y0, x1, y1)
        if reach > DATABASE_LIMIT:
            raise LayoutError(
                f"the cell would reach {reach} nm from its origin (a row of "
                f"{(x1 - x0 - 2 * BORDER) / 1000:g} x {(y1 - y0 - 2 * BORDER) / 1000:g} um "
                f"and {BORDER} nm around it), beyond {DATABASE_LIMIT} nm, the coordinate "
                f"limit of the layout database (32 bits at 1 nm)")
        if polarity == "p" and not guard_ring:
            self._check_strip_reach()

    # ------------------------------------------------------------------------
    # Row plan
    # ------------------------------------------------------------------------

    def _strips(self):
        """End and inner strip lengths and the contact's distance from the gate, nm.
        A dog-bone strip keeps its contact inside the widened Activ."""
        k = self.kit
        offset = k.rule("licon_gate")
        if self.dogbone:
            offset = max(offset, k.row["bone_step"] + k.rule("licon_diff_enc"))
        lic = k.rule("licon")
        end = max(k.row["strip_end"], offset + lic + k.rule("licon_diff_enc_end"))
        inner = max(k.row["strip_inner"], 2 * offset + lic)
        return end, inner, offset

    def extent(self):
        """Bound of the drawn cell in nm, counted without drawing: the row and BORDER."""
        d, nf, gate = self.dummies, self.nf, self.l_nm
        strip_end, strip_inner, _ = self._strips()
        length = strip_end + (d + nf - 1) * strip_inner + (d + nf) * gate
        breaks = nf % 2 == 1 and d > 0
        length += strip_end if (d == 0 or breaks) else strip_inner
        if breaks:
            length += self.kit.rule("difftap_space") + strip_end
        if d:
            length += d * gate + (d - 1) * strip_inner + strip_end
        n = self.islands
        height = n * self.island_nm + (n - 1) * self.island_gap
        return -BORDER, -BORDER, length + BORDER, height + BORDER

    def strip_reach(self):
        """Distance in nm from the top edge of the row to a tap strip below it,
        and to that strip's contacts (one row of cuts, centred in the strip)."""
        k = self.kit
        n = self.islands
        bone = self._bone_grow()
        top = n * self.island_nm + (n - 1) * self.island_gap + bone
        below = BUS_GAP + BUS_WIDTH
        if self.gate_ends == "both":
            # a tall gate bar metal (SG13G2) hangs below the source bus
            below = max(below, k.row["bar_low"] + bone + 20 + k.row["gate_metal"])
        edge = top + below + RING_GAP
        grid = k.rule("grid")
        return edge, edge + (RING_WIDTH - k.rule("licon")) // 2 // grid * grid

    def _check_strip_reach(self):
        """Latch-up reach of a pMOS tap strip. SG13G2 measures LU.a from the
        tap's Activ; Magic measures SKY130's LU.3 from the tap contacts."""
        k = self.kit
        edge, cut = self.strip_reach()
        for key, far, to in (("ntap_reach", edge, "n-tap strip"),
                             ("ntap_contact_reach", cut, "n-tap strip's contacts")):
            if key in k.rules and far > k.rule(key):
                raise LayoutError(
                    f"the top of the pMOS row lies {far / 1000:g} um from its {to}, beyond "
                    f"the {k.rule(key) / 1000:g} um of rule {k.rule_name(key)}; draw it "
                    f"with guard_ring=True or with shorter islands")

    def _plan(self):
        """Strips and gates from left to right, with x ranges in nm."""
        strips, gates, segments = [], [], []
        strip_end, strip_inner, _ = self._strips()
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
            strip("S", strip_end if i == 0 else strip_inner)
            gate("dummy")
        for j in range(self.nf):
            first = (j == 0 and d == 0)
            strip("S" if j % 2 == 0 else "D", strip_end if first else strip_inner)
            gate("active")
        last = "S" if self.nf % 2 == 0 else "D"
        breaks = last == "D" and d > 0
        strip(last, strip_end if (d == 0 or breaks) else strip_inner)
        if breaks:
            segments.append((start, x))
            x += self.kit.rule("difftap_space")
            start = x
            strip("S", strip_end)
        for i in range(d):
            gate("dummy")
            strip("S", strip_end if i == d - 1 else strip_inner)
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
        gap = self.island_gap
        top = n * wi + (n - 1) * gap
        lic, lic_sp = k.rule("licon"), k.rule("licon_space")
        via, via_sp = k.rule("via"), k.rule("via_space")
        local = k.local
        if local:
            mc, mc_sp = k.rule("mcon"), k.rule("mcon_space")
            cap = k.rule("li_licon_enc_end")
        else:
            cap = k.rule("m1_licon_enc_end")
        row = k.row
        grid = k.rule("grid")
        bar_low, bar_high, half = row["bar_low"], row["bar_high"], row["strap_half"]
        both = self.gate_ends == "both"
        _, _, offset = self._strips()

        # diffusion islands
        for x0, x1 in segments:
            for i in range(n):
                y0 = i * (wi + gap)
                c.box("diff", x0, y0, x1, y0 + wi)
        if self.dogbone:
            self._bones(c, strips, gates, top)

        # source and drain strips
        enc = k.rule("licon_diff_enc_end")
        bone = self._bone_grow()
        for s in strips:
            lx0 = s["x0"] + offset if s["gate_left"] else s["x1"] - offset - lic
            s["lx"] = (lx0, lx0 + lic)
            arrays = []
            for i in range(n):
                y0 = i * (wi + gap)
                arrays.append(c.cuts("licon", lx0, y0 - bone + enc, lx0 + lic,
                                     y0 + wi + bone - enc, lic, lic_sp))
            y0, y1 = arrays[0][1] - cap, arrays[-1][3] + cap
            if not local:
                # metal 1 over the whole island, so that a via fits a narrow one
                y0, y1 = min(y0, -bone), max(y1, top + bone)
            cx = lx0 + lic // 2
            wide = max(half, half_for_area(k.rule("m1_area"), y1 - y0, grid))
            s["y"] = (y0, y1)
            s["m"] = (cx - wide, cx + wide)
            c.box("met1", cx - wide, y0, cx + wide, y1)
            if local:
                c.box("li", lx0, y0, lx0 + lic, y1)
                c.cuts("mcon", cx - mc // 2, y0 + k.rule("m1_mcon_enc_end"),
                       cx + mc // 2, y1 - k.rule("m1_mcon_enc_end"), mc, mc_sp)
            c.cuts("via", cx - via // 2, y0 + k.rule("m1_via_enc_end"),
                   cx + via // 2, y1 - k.rule("m1_via_enc_end"), via, via_sp)

        # gate bars, clear of a dog-bone's widened strips
        bar_low, bar_high = bar_low + bone, bar_high + bone
        self.bar_low = bar_low
        active = [g for g in gates if g["kind"] == "active"]
        dummies = [g for g in gates if g["kind"] == "dummy"]
        bar_y = [(top + bar_low, top + bar_high)]
        if both:
            bar_y.append((-bar_high, -bar_low))
        endcap = k.rule("poly_endcap")
        for g in active:
            c.box("poly", g["x0"], -bar_high if both else -endcap, g["x1"], top + bar_high)
        for g in dummies:
            c.box("poly", g["x0"], -endcap, g["x1"], top + bar_high)

        bars = []
        least_bar = lic + 2 * k.rule("licon_poly_enc")
        if local:
            least_strap = max(least_bar, mc + 2 * k.rule("m1_mcon_enc_end"))
        else:
            least_strap = max(least_bar, lic + 2 * k.rule("m1_licon_enc_end"))
        least_strap = max(least_strap,
                          2 * half_for_area(k.rule("m1_area"), row["gate_metal"], grid))
        ax0, ax1 = active[0]["x0"], active[-1]["x1"]
        if ax1 - ax0 < least_strap:
            grow = (least_strap - (ax1 - ax0) + 9) // 10 * 5
            ax0, ax1 = ax0 - grow, ax1 + grow
        for y0, y1 in bar_y:
            bars.append(("active", ax0, y0, ax1, y1))

        # dummy bars, tied to the outer source strip
        tie = "li" if local else "met1"
        inset = 0 if local else 20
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
            tx0, tx1 = outer["lx"] if local else outer["m"]
            c.box(tie, tx0, outer["y"][1] - lic, tx1, y1 - inset)
            c.box(tie, min(tx0, bx0), y0 + inset, max(tx1, bx1), y1 - inset)

        npc_boxes = {}
        pe, pe_end = k.rule("licon_poly_enc"), k.rule("licon_poly_enc_end")
        for kind, x0, y0, x1, y1 in bars:
            c.box("poly", x0, y0, x1, y1)
            ly0, ly1 = y0 + pe_end, y1 - pe_end
            cx0, _, cx1, _ = c.cuts("licon", x0 + pe, ly0, x1 - pe, ly1, lic, lic_sp)
            if local:
                nx0 = cx0 - k.rule("npc_licon_enc")
                nx1 = cx1 + k.rule("npc_licon_enc")
                old = npc_boxes.get(y0, (nx0, nx1))
                npc_boxes[y0] = (min(old[0], nx0), max(old[1], nx1))
            if kind == "active":
                if y0 > 0:
                    c.box("met1", x0, y0 + 20, x1, y0 + 20 + row["gate_metal"])
                else:
                    c.box("met1", x0, y1 - 20 - row["gate_metal"], x1, y1 - 20)
                if local:
                    c.box("li", x0, y0, x1, y1)
                    c.cuts("mcon", x0 + k.rule("m1_mcon_enc_end"), ly0,
                           x1 - k.rule("m1_mcon_enc_end"), ly1, mc, mc_sp)
        for y0, (x0, x1) in npc_boxes.items():
            npc_enc = k.rule("npc_licon_enc")
            c.box("npc", x0, y0 + pe_end - npc_enc, x1, y0 + bar_high - bar_low - pe_end + npc_enc)

        # gate strap at both ends
        gate_y = (top + bar_low + 20, top + bar_high - 20)
        self.gate_bars = [b[1:] for b in bars if b[0] == "active"]
        self.gate_fingers = [(g["x0"], g["x1"]) for g in active]
        self.gate_strap = None
        self.gate_riser = None
        if both:
            edge = min(s["m"][0] for s in strips) - row["strap_clear"]
            cx0 = edge - 300
            self.gate_strap = (cx0, edge)
            c.box("met1", cx0, -bar_high + 20, ax0, -bar_low - 20)
            if local:
                c.box("met1", cx0, -bar_high + 20, edge, top + bar_high - 20)
                c.box("met1", cx0, gate_y[0], ax0, gate_y[1])
            else:
                # the dummy tie is metal 1 at bar height, so the top run passes above it
                run = (top + bar_high - 20 + k.rule("m1_space"),
                       top + bar_high + 240 + k.rule("m1_space"))
                rise = (ax0, min(ax0 + 300, ax1))
                self.gate_riser = rise + run
                c.box("met1", cx0, -bar_high + 20, edge, run[1])
                c.box("met1", cx0, run[0], rise[1], run[1])
                c.box("met1", rise[0], gate_y[0], rise[1], run[1])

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

        # source and drain implant
        if self.polarity == "p":
            c.box("psdm", *self._p_implant(segments[0][0], segments[-1][1], top))
        elif "nsdm" in k.layers:
            imp = k.rule("implant_enc")
            c.box("nsdm", segments[0][0] - imp, -imp, segments[-1][1] + imp, top + imp)

        # body tie
        x0, y0, x1, y1 = c.bbox()
        if self.guard_ring:
            self._ring(c, x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP)
        else:
            self._strip(c, x0, y0 - RING_GAP - RING_WIDTH, x1, y0 - RING_GAP)
            if self.body == "n":
                # the strip's own n-well covers the strip only, so the row gets one too
                enc = max(k.rule("nwell_pdiff_enc"), k.rule("nwell_ntap_enc"))
                c.box("nwell", x0 - enc, y0 - RING_GAP - RING_WIDTH - enc, x1 + enc, y1 + enc)
        self.canvas = c
        return c

    def _p_implant(self, x0, x1, top):
        """p implant box over the row: the diffusion's enclosure, and on SG13G2
        also the PFET gate's (pSD.i), which reaches past the gate ends."""
        k = self.kit
        enc = k.rule("pimplant_enc")
        grow = self._bone_grow()
        gate = k.rule("pimplant_gate") if "pimplant_gate" in k.rules else 0
        strip_end, _, _ = self._strips()
        side = max(enc, gate - strip_end)
        return (x0 - side, min(-grow - enc, -gate),
                x1 + side, max(top + grow + enc, top + gate))

    def _bone_grow(self):
        """Activ added on each side of a dog-bone strip, up to the contacted width."""
        if not self.dogbone:
            return 0
        grid = self.kit.rule("grid")
        return -(-(self.kit.rule("contact_island") - self.island_nm) // (2 * grid)) * grid

    def _bones(self, c, strips, gates, top):
        """Widened Activ of every strip of a dog-bone row, held back from the gates."""
        k = self.kit
        step = k.row["bone_step"]
        n, wi, gap = self.islands, self.island_nm, self.island_gap
        grow = self._bone_grow()
        gate_starts = {g["x0"] for g in gates}
        for s in strips:
            x0 = s["x0"] + (step if s["gate_left"] else 0)
            x1 = s["x1"] - (step if s["x1"] in gate_starts else 0)
            for i in range(n):
                y0 = i * (wi + gap)
                c.box("diff", x0, y0 - grow, x1, y0 + wi + grow)

    @property
    def body(self):
        """Tap type of the body tie: p-tap for the nMOS, n-tap in an n-well for the pMOS."""
        return "p" if self.polarity == "n" else "n"

    @property
    def model(self):
        return self.kit.nmos if self.polarity == "n" else self.kit.pmos

    def _ring(self, c, x0, y0, x1, y1):
        guard.ring(c, self.body, x0, y0, x1, y1)

    def _strip(self, c, x0, y0, x1, y1):
        guard.strip(c, self.body, x0, y0, x1, y1)

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def spice(self):
        k = self.kit
        w = self.island_nm / 1000
        head = (f"* {self.name}: {self.nf} fingers of {self.wf:g} um, "
                f"{self.islands} island(s) each\n"
                f"* generated by shrubcell (python3 -m shrubcell.build), do not edit\n"
                f".subckt {self.name} D G S B\n")
        if k.finger_param:
            # one line per island row, the group's total width over nf fingers
            lines = "".join(f"XM{i} D G S B {self.model} w={w * self.nf:g}u l={self.l:g}u "
                            f"{k.finger_param}={self.nf}\n" for i in range(self.islands))
        else:
            # binned models pick the bin by W, so every finger island is one device
            lines = f"XM0 D G S B {self.model} W={w:g} L={self.l:g} nf=1 m={self.devices}\n"
        return head + lines + f".ends {self.name}\n"

    @property
    def devices(self):
        return self.nf * self.islands

    def summary(self):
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
        write_views(self.canvas or self.draw(), self.spice(), gds, spice)
