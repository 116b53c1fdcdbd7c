# ----------------------------------------------------------------------------
# sketch.py      Small drawn cases for the own layout checks, on the kit layers
# ----------------------------------------------------------------------------

# Every case is drawn at test time into tmp_path; no GDS is committed. The
# cases are connectivity sketches in nm on the kits' layers, not DRC-clean
# cells: the checks read nets, gates, taps and units, never spacing rules
# other than the diffusion spacing. README.md beside this file lists them.

import klayout.db as db

L_GATE    = 150      # gate length
STRIP     = 300      # diffusion strip between gates
WIDTH     = 1000     # channel width
ENDCAP    = 130      # poly beyond diffusion, below
PAD       = 300      # gate pad: poly, contact and metal 1 above diffusion
CUT       = 170
RING_W    = 300
RING_GAP  = 500      # row or plate to ring
ROW_PITCH = 3000

# Two rows of each matched structure: strips are nets, [NET] is a gate of that
# net, |GAP starts a new diffusion GAP nm away, @W sets the width of the
# diffusion that follows, NET/NM a strip of NM nm.
PAIR = ("DA [DA] DA [GA] S [GB] DB [GB] S [GA] DA [DA] DA",
        "DB [DB] DB [GB] S [GA] DA [GA] S [GB] DB [DB] DB")
MIRROR = ("S [S] S [G] G [G] S [G] DO [G] S [S] S",
          "S [S] S [G] DO [G] S [G] G [G] S [S] S")

# Per kit: MIM unit, its via, top metal, the bottom plate and the via from
# the top metal down to it
MIM = {"sky130": ("capm", "via3", "met4", "met3", "via3"),
       "sg13g2": ("mim", "vmim", "topmetal1", "met5", "topvia1")}


class Sketch:
    def __init__(self, kit, name="case"):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, role, x0, y0, x1, y1):
        index = self.layout.layer(*self.kit.layers[role])
        self.cell.shapes(index).insert(db.Box(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*self.kit.layers[f"{metal}_label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def contact(self, cx, cy, net=None, up="met1"):
        """A contact from diffusion, tap or poly to metal 1 at (cx, cy), on to
        metal 2 where up is met2, with the net's label on the top metal."""
        h = CUT // 2
        self.box("licon", cx - h, cy - h, cx + h, cy + h)
        if "li" in self.kit.layers:
            self.box("li", cx - h - 40, cy - h - 40, cx + h + 40, cy + h + 40)
            self.box("mcon", cx - h, cy - h, cx + h, cy + h)
        self.box("met1", cx - h - 60, cy - h - 60, cx + h + 60, cy + h + 60)
        if up == "met2":
            self.box("via", cx - 75, cy - 75, cx + 75, cy + 75)
            self.box("met2", cx - 150, cy - 150, cx + 150, cy + 150)
        if net:
            self.label(up, net, cx, cy)

    def write(self, path):
        self.layout.write(str(path))
        return path

    def bbox(self):
        box = self.cell.bbox()
        return box.left, box.bottom, box.right, box.top


def row(s, x, y, spec, pmos=False, width=WIDTH):
    """One row from a spec; returns its diffusion extent (x0, y0, x1, y1)."""
    segments, seg = [], {"x0": x, "w": width}
    is_gate = False
    for token in spec.split():
        if token.startswith("|"):
            seg["x1"] = x
            segments.append(seg)
            x += int(token[1:])
            seg = {"x0": x, "w": width}
        elif token.startswith("@"):
            seg["w"] = int(token[1:])
        elif token.startswith("["):
            net = token.strip("[]")
            w = seg["w"]
            s.box("poly", x, y - ENDCAP, x + L_GATE, y + w + PAD)
            cx = x + L_GATE // 2
            s.box("poly", cx - 150, y + w + 100, cx + 150, y + w + PAD + 100)
            s.contact(cx, y + w + 100 + (PAD // 2), net)
            x += L_GATE
        else:
            net, _, size = token.partition("/")
            size = int(size) if size else STRIP
            s.contact(x + size // 2, y + seg["w"] // 2, net)
            x += size
    seg["x1"] = x
    segments.append(seg)
    for seg in segments:
        s.box("diff", seg["x0"], y, seg["x1"], y + seg["w"])
        if pmos:
            s.box("psdm", seg["x0"] - 100, y - 100, seg["x1"] + 100, y + seg["w"] + 100)
        elif "nsdm" in s.kit.layers:
            s.box("nsdm", seg["x0"] - 100, y - 100, seg["x1"] + 100, y + seg["w"] + 100)
    return segments[0]["x0"], y, segments[-1]["x1"], y + max(seg["w"] for seg in segments)


def ring(s, x0, y0, x1, y1, kind="p", net="B", gap=0, up="met1", width=RING_W):
    """A tap ring of one type around the inner box (x0, y0, x1, y1); with gap > 0
    the bottom bar is cut by a gap of that many nm."""
    w = width
    bars = [(x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    if gap:
        middle = (x0 + x1) // 2
        bars += [(x0 - w, y0 - w, middle, y0), (middle + gap, y0 - w, x1 + w, y0)]
    else:
        bars.append((x0 - w, y0 - w, x1 + w, y0))
    for bar in bars:
        s.box("tap", *bar)
        a0, b0, a1, b1 = bar
        if kind == "p":
            s.box("psdm", a0 - 100, b0 - 100, a1 + 100, b1 + 100)
        elif "nsdm" in s.kit.layers:
            s.box("nsdm", a0 - 100, b0 - 100, a1 + 100, b1 + 100)
    if net:
        s.contact((x0 + x1) // 2, y1 + w // 2, net, up)


def rows(kit, specs, pmos=False, ring_kind=None, ring_gap=0, ring_net="B", ring_up="met1",
         name="case", pitch=ROW_PITCH):
    """Rows stacked by `pitch` in a tap ring (of the body type unless ring_kind
    says), in an n-well when pmos."""
    s = Sketch(kit, name)
    extents = [row(s, 0, i * pitch, spec, pmos) for i, spec in enumerate(specs)]
    x0, y0, x1, y1 = s.bbox()
    kind = ring_kind or ("n" if pmos else "p")
    if kind != "none":
        g = RING_GAP
        ring(s, x0 - g, y0 - g, x1 + g, y1 + g, kind, ring_net, ring_gap, ring_up)
    if pmos:
        bx0, by0, bx1, by1 = s.bbox()
        s.box("nwell", bx0 - 300, by0 - 300, bx1 + 300, by1 + 300)
    return s


def mim(kit, units, bottom="BOT", ring_gap=0, ring_net="B", name="case"):
    """MIM units [(x, y, top net[, size])], square of size nm (2000 unless given),
    on one bottom plate in a p-tap ring. A unit whose top net is the bottom net
    is a dummy, its top plate strapped down to the bottom plate beside it."""
    cap, cut, top, plate, down = MIM[kit.name]
    s = Sketch(kit, name)
    for x, y, net, *given in units:
        size = given[0] if given else 2000
        s.box(cap, x, y, x + size, y + size)
        c = size // 2
        s.box(cut, x + c - 100, y + c - 100, x + c + 100, y + c + 100)
        s.box(top, x + 100, y + 100, x + size - 100, y + size - 100)
        if net == bottom:
            s.box(top, x - 400, y + c - 200, x + 100, y + c + 200)
            s.box(down, x - 300, y + c - 100, x - 100, y + c + 100)
        else:
            s.label(top, net, x + c, y + c)
    x0, y0, x1, y1 = s.bbox()
    s.box(plate, x0 - 500, y0 - 500, x1 + 500, y1 + 500)
    s.label(plate, bottom, x0 - 250, y0 - 250)
    x0, y0, x1, y1 = s.bbox()
    ring(s, x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y1 + RING_GAP, "p", ring_net, ring_gap)
    return s


def mim_array(kit, shift=0, name="mim_array"):
    """2 x 2 units A B over B A, dummies on every edge of the array; `shift` nm
    moves the upper A unit to the right."""
    pitch = 3000
    units = []
    for i in range(-1, 3):
        for j in range(-1, 3):
            if i in (-1, 2) or j in (-1, 2):
                units.append((i * pitch, j * pitch, "BOT"))
    units += [(0, 0, "A"), (pitch, 0, "B"), (0, pitch, "B"), (pitch + shift, pitch, "A")]
    return mim(kit, units, name=name)
