# ----------------------------------------------------------------------------
# mim.py      One MIM capacitor unit on either kit
# ----------------------------------------------------------------------------

import dataclasses
import importlib
import math
import numbers

from shrubcell import LayoutError, kits
from shrubcell.draw import Canvas, write_views


@dataclasses.dataclass(frozen=True)
class Stack:
    """Layer roles and rule keys of one kit's MIM, bottom plate upwards."""
    bottom:         str     # bottom plate metal
    plate:          str     # top plate
    cut:            str     # top plate to top metal
    metal:          str     # top metal
    bottom_label:   str
    metal_label:    str
    width:          str     # least top plate width
    bottom_enc:     str     # bottom metal around the top plate
    cut_size:       str
    cut_space:      object  # rule key, or nm where no rule gives it
    cut_enc:        str     # top plate around a cut
    metal_cut_enc:  str     # top metal around a cut
    metal_width:    str
    metal_space:    str     # top metal beside a wide top metal
    plate_space:    str     # top plates on one shared bottom plate


# The SG13G2 kit writes no Vmim spacing; 0.84 um is its cmim PCell's
STACKS = {
    "sky130": Stack("met3", "capm", "via3", "met4", "met3_label", "met4_label",
                    "capm_width", "m3_capm_enc", "via3", "via3_space", "capm_via3_enc",
                    "m4_via3_enc", "m4_width", "m4_wide_space", "capm_space"),
    "sg13g2": Stack("met5", "mim", "vmim", "topmetal1", "met5_label", "topmetal1_label",
                    "mim_width", "m5_mim_enc", "topvia1", 840, "mim_vmim_enc",
                    "tm1_topvia1_enc", "tm1_width", "tm1_space", "mim_space"),
}


def stack(kit):
    return STACKS[kit.name]


def kit_module(kit):
    return importlib.import_module(f"shrubcell.kits.{kit.name}")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"{name} = {value!r} is not finite")
    if value <= 0:
        raise LayoutError(f"{name} = {value:g} um must be positive")
    return float(value)


def _on_grid(kit, name, micron):
    grid = kit.rule("grid")
    nm = micron * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % grid:
        raise LayoutError(f"{name} = {micron:.6g} um is off the {grid} nm grid "
                          f"(rule {kit.rule_name('grid')})")
    return whole


def size(kit, w, l):
    """Top plate width and length in nm, refused where a rule forbids them."""
    w_nm = _on_grid(kit, "w", _number("w", w))
    l_nm = _on_grid(kit, "l", _number("l", l))
    s = stack(kit)
    least = kit.rule(s.width)
    for key, value in (("w", w_nm), ("l", l_nm)):
        if value < least:
            raise LayoutError(f"{key} = {value / 1000:g} um is below {least / 1000:g} um, the "
                              f"minimum {kit.rule_name(s.width)} width of the top plate")
    area = w_nm * l_nm
    if "mim_area_min" in kit.rules and area < kit.rule("mim_area_min"):
        raise LayoutError(f"area {area / 1e6:.6g} um2 is below "
                          f"{kit.rule('mim_area_min') / 1e6:g} um2 (rule "
                          f"{kit.rule_name('mim_area_min')})")
    if "mim_area_max" in kit.rules and area > kit.rule("mim_area_max"):
        raise LayoutError(f"area {area / 1e6:.6g} um2 is above "
                          f"{kit.rule('mim_area_max') / 1e6:g} um2, the largest MIM device "
                          f"(rule {kit.rule_name('mim_area_max')})")
    return w_nm, l_nm


class Unit:
    """One MIM capacitor: bottom plate, top plate, cut array and top metal."""

    def __init__(self, kit, w, l, name="mim_unit"):
        self.kit = kit if hasattr(kit, "rule") else kits.load(kit)
        self.w_nm, self.l_nm = size(self.kit, w, l)
        self.w, self.l = self.w_nm / 1000, self.l_nm / 1000
        self.name = name
        self.model = kit_module(self.kit).MIM_MODEL
        self.canvas = None

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def cover(self, inset):
        """Top metal box over a top plate at the origin. A negative inset grows
        it, and a cover narrower than the top metal's minimum width widens."""
        k, s = self.kit, stack(self.kit)
        grid = k.rule("grid")
        least = k.rule(s.metal_width)
        box = []
        for extent in (self.w_nm, self.l_nm):
            lo, hi = inset, extent - inset
            if hi - lo < least:
                grow = -(-(least - (hi - lo)) // (2 * grid)) * grid
                lo, hi = lo - grow, hi + grow
            box.append((lo, hi))
        return box[0][0], box[1][0], box[0][1], box[1][1]

    def plates(self, c, x0, y0, inset):
        """Top plate, cuts and top metal at (x0, y0); the bottom plate is the caller's.
        Returns the top metal box."""
        k, s = self.kit, stack(self.kit)
        c.box(s.plate, x0, y0, x0 + self.w_nm, y0 + self.l_nm)
        mx0, my0, mx1, my1 = self.cover(inset)
        c.box(s.metal, x0 + mx0, y0 + my0, x0 + mx1, y0 + my1)
        enc = k.rule(s.metal_cut_enc)
        edge = max(k.rule(s.cut_enc), mx0 + enc, my0 + enc)
        space = s.cut_space if isinstance(s.cut_space, int) else k.rule(s.cut_space)
        c.cuts(s.cut, x0 + edge, y0 + edge, x0 + self.w_nm - edge, y0 + self.l_nm - edge,
               k.rule(s.cut_size), space)
        return x0 + mx0, y0 + my0, x0 + mx1, y0 + my1

    def draw(self):
        k, s = self.kit, stack(self.kit)
        c = Canvas(k, self.name)
        e = k.rule(s.bottom_enc)
        c.box(s.bottom, -e, -e, self.w_nm + e, self.l_nm + e)
        # the kit's PCell lets the SG13G2 cover pass the top plate to hold Vmim's TV1.d
        grow = max(0, k.rule(s.metal_cut_enc) - k.rule(s.cut_enc))
        x0, y0, x1, y1 = self.plates(c, 0, 0, -grow)
        c.label(s.metal_label, "TOP", (x0 + x1) // 2, (y0 + y1) // 2)
        # off the top plate, where Magic would read it as the top plate's
        c.label(s.bottom_label, "BOT", -e // 2, self.l_nm // 2)
        self.canvas = c
        return c

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def line(self, index, top, bottom):
        """One device line, top plate first, in the units that LVS compares."""
        w, l = f"{self.w:g}", f"{self.l:g}"
        if self.kit.name == "sg13g2":
            return f"XC{index} {top} {bottom} {self.model} w={w}u l={l}u\n"
        return f"XC{index} {top} {bottom} {self.model} W={w} L={l}\n"

    def spice(self):
        return (f"* generated by shrubcell (python3 -m shrubcell.build), do not edit\n"
                f"* {self.name}: one {self.w:g} x {self.l:g} um {self.model}, top plate first\n"
                f".subckt {self.name} TOP BOT\n"
                + self.line(0, "TOP", "BOT") +
                f".ends {self.name}\n")

    def capacitance(self):
        """Hand value in fF from the kit's area and perimeter values and the drawn
        size. The SKY130 model narrows w and l by m3_dw (25 nm), 0.7 % less at 7 um."""
        values = kit_module(self.kit).mim_values()
        return values["area"] * self.w * self.l + values["perimeter"] * 2 * (self.w + self.l)

    def summary(self):
        c = self.canvas or self.draw()
        x0, y0, x1, y1 = c.bbox()
        return {"cell": self.name, "w_um": self.w, "l_um": self.l, "model": self.model,
                "area_um2": (x1 - x0) * (y1 - y0) / 1e6, "c_hand_ff": self.capacitance(),
                "c_source": kit_module(self.kit).mim_values()["source"]}

    def write(self, gds, spice):
        write_views(self.canvas or self.draw(), self.spice(), gds, spice)
