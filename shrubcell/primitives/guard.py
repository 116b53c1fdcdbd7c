# ----------------------------------------------------------------------------
# guard.py      Tap bars and closed tap rings of either body type
# ----------------------------------------------------------------------------

from shrubcell import LayoutError

RING_WIDTH = 410       # tap bar width, nm
BODIES     = ("p", "n")


def _body(body):
    if body not in BODIES:
        raise LayoutError(f"body = {body!r} must be 'p' (p-tap on substrate) or 'n' (n-tap in an n-well)")
    return body


def _implant(c, body, x0, y0, x1, y1):
    """The tap's own implant. An SG13G2 n-tap is Activ without pSD, so it has none."""
    k = c.kit
    layer = "psdm" if body == "p" else "nsdm"
    if layer in k.layers:
        imp = k.rule("implant_enc")
        c.box(layer, x0 - imp, y0 - imp, x1 + imp, y1 + imp)


def bar(c, body, x0, y0, x1, y1, horizontal, trim=0):
    """One tap bar with contacts and metal 1 along its length."""
    k = c.kit
    _body(body)
    lic = k.rule("licon")
    c.box("tap", x0, y0, x1, y1)
    _implant(c, body, x0, y0, x1, y1)
    tap_enc = k.rule("licon_tap_enc")
    inset = 40
    c.box("met1", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    if k.local:
        c.box("li", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    mc = k.rule("mcon") if k.local else 0
    if horizontal:
        c.cuts("licon", x0 + tap_enc, y0 + tap_enc, x1 - tap_enc, y1 - tap_enc,
               lic, k.rule("licon_space"))
        if k.local:
            c.cuts("mcon", x0 + inset + 60, y0 + tap_enc, x1 - inset - 60, y1 - tap_enc,
                   mc, k.rule("mcon_space"))
    else:
        c.cuts("licon", x0 + tap_enc, y0 + trim + tap_enc + lic, x1 - tap_enc,
               y1 - trim - tap_enc - lic, lic, k.rule("licon_space"))
        if k.local:
            c.cuts("mcon", x0 + tap_enc, y0 + trim + tap_enc + mc + 20, x1 - tap_enc,
                   y1 - trim - tap_enc - mc - 20, mc, k.rule("mcon_space"))


def ring(c, body, x0, y0, x1, y1, label="B", width=RING_WIDTH):
    """A closed ring of four bars whose inner edge is the box given, labelled
    on metal 1. An n-tap ring also draws the n-well over itself and all inside
    it. Returns the ring's outer box."""
    _body(body)
    w = width
    ox0, oy0, ox1, oy1 = x0 - w, y0 - w, x1 + w, y1 + w
    bar(c, body, ox0, oy0, ox1, oy0 + w, True)
    bar(c, body, ox0, oy1 - w, ox1, oy1, True)
    bar(c, body, ox0, oy0, ox0 + w, oy1, False, trim=w)
    bar(c, body, ox1 - w, oy0, ox1, oy1, False, trim=w)
    if body == "n":
        enc = c.kit.rule("nwell_ntap_enc")
        c.box("nwell", ox0 - enc, oy0 - enc, ox1 + enc, oy1 + enc)
    if label:
        c.label("met1_label", label, (ox0 + ox1) // 2, oy0 + w // 2)
    return ox0, oy0, ox1, oy1


def strip(c, body, x0, y0, x1, y1, label="B"):
    """One open tap bar, in place of a ring."""
    bar(c, body, x0, y0, x1, y1, True)
    if body == "n":
        enc = c.kit.rule("nwell_ntap_enc")
        c.box("nwell", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
    if label:
        c.label("met1_label", label, (x0 + x1) // 2, (y0 + y1) // 2)
