# ----------------------------------------------------------------------------
# rg.py      Gate resistance of a drawn multi-finger device
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import importlib

import klayout.db as db

from shrubcell import KitError
from shrubcell.network import mean_resistance

# Distributed channel poly: one contacted end, two contacted ends
K_ONE  = 3
K_BOTH = 12

PORT = "port"
JOIN = 1e-3            # ohm, for pieces that Magic joins without resistance


@dataclasses.dataclass(frozen=True)
class Estimate:
    cell: str
    est_ohm: float          # centre-lumped network, as Magic extracts it
    layout_ohm: float       # access plus distributed channel poly
    access_ohm: float       # port to the contacted channel edges
    channel_ohm: float      # distributed channel and gap poly of one finger
    source: str


# ----------------------------------------------------------------------------
# Network from the drawing
# ----------------------------------------------------------------------------

def _cuts(canvas, layer, box):
    """Cut boxes on `layer` inside `box`."""
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.index[layer]))
    return [p.bbox() for p in (region & db.Region(db.Box(*box))).each()]


def _columns(cuts):
    columns = {}
    for b in cuts:
        x = (b.left + b.right) // 2
        columns[x] = columns.get(x, 0) + 1
    return columns


def _chain(resistors, prefix, points, sheet, width):
    """Nodes at `points` along one conductor of constant width, joined in order."""
    points = sorted(set(float(p) for p in points))
    for a, b in zip(points, points[1:]):
        resistors.append((_node(prefix, a), _node(prefix, b), sheet * (b - a) / width))


def _node(prefix, value):
    return f"{prefix}{float(value):.1f}"


def _bar(resistors, device, canvas, bar, name, values):
    """Metal 1, its cuts down to poly (SKY130 mcons, li and licons, SG13G2
    Cont) and the poly of one gate bar; returns the nodes where the fingers
    leave the bar, by finger centre."""
    x0, y0, x1, y1 = bar
    sheet, cut = values.sheet, values.cut
    licons = _cuts(canvas, "licon", bar)
    if not licons:
        raise KitError(f"{device.name}: a gate bar holds no contact")
    licon_x = _columns(licons)
    fingers = [(a + b) // 2 for a, b in device.gate_fingers]
    ends = [x0, x1, device.gate_label[0]]

    # SKY130 li between metal 1 and the licons; SG13G2 Cont straight to metal 1
    if device.kit.local:
        mcons = _cuts(canvas, "mcon", bar)
        if not mcons:
            raise KitError(f"{device.name}: a gate bar holds no mcon")
        mcon_x = _columns(mcons)
        _chain(resistors, f"{name}.m1.", list(mcon_x) + ends, sheet["met1"],
               device.kit.row["gate_metal"])
        _chain(resistors, f"{name}.li.", list(mcon_x) + list(licon_x), sheet["li"], y1 - y0)
        for x, count in mcon_x.items():
            resistors.append((_node(f"{name}.m1.", x), _node(f"{name}.li.", x),
                              cut["mcon"] / count))
        upper = "li"
    else:
        _chain(resistors, f"{name}.m1.", list(licon_x) + ends, sheet["met1"],
               device.kit.row["gate_metal"])
        upper = "m1"
    _chain(resistors, f"{name}.po.", list(licon_x) + fingers, sheet["poly"], y1 - y0)
    for x, count in licon_x.items():
        resistors.append((_node(f"{name}.{upper}.", x), _node(f"{name}.po.", x),
                          cut["licon_poly"] / count))

    # Magic takes a bar longer than it is tall as a lateral conductor that the
    # fingers join at its edge; a lone finger or a short bar adds the licon row
    # to edge drop
    row = sum((b.bottom + b.top) / 2 for b in licons) / len(licons)
    drop = abs(row - (y0 if y0 > 0 else y1))
    if len(fingers) > 1 and x1 - x0 > y1 - y0:
        drop = 0.0
    share = max(device.l_nm, (x1 - x0) / len(fingers))
    columns = sorted(licon_x)
    stubs = {}
    for x in fingers:
        stubs[x] = f"{name}.stub.{x}"
        left, right = x - share / 2, x + share / 2
        near = columns[bisect.bisect_left(columns, left):bisect.bisect_right(columns, right)]
        feeds = sorted({x} | set(near))
        bounds = [left] + [(a + b) / 2 for a, b in zip(feeds, feeds[1:])] + [right]
        for feed, a, b in zip(feeds, bounds, bounds[1:]):
            resistors.append((_node(f"{name}.po.", feed), stubs[x],
                              max(sheet["poly"] * drop / (b - a), JOIN)))
    return stubs


def _network(device, values):
    """Every resistor of the gate net up to the channel edges, the finger chains
    apart; returns (access resistors, finger chains, edge nodes per finger)."""
    canvas = device.canvas or device.draw()
    sheet = values.sheet
    l_nm = device.l_nm
    n, wi = device.islands, device.island_nm
    gap = device.island_gap
    top = n * wi + (n - 1) * gap

    access = []
    bars = sorted(device.gate_bars, key=lambda b: -b[1])
    stubs = [_bar(access, device, canvas, bar, f"bar{i}", values) for i, bar in enumerate(bars)]
    label_x = device.gate_label[0]
    access.append((PORT, _node("bar0.m1.", label_x), JOIN))

    # side strap of metal 1 between the two bars
    if device.gate_strap:
        cx0, edge = device.gate_strap
        middle = (cx0 + edge) / 2
        strap = edge - cx0
        height = device.kit.row["gate_metal"]
        upper = (bars[0][1] + bars[0][3]) / 2
        for i, bar in enumerate(bars):
            ohm = sheet["met1"] * (bar[0] - middle) / height
            if i == 0 and device.gate_riser:
                # SG13G2: the top run passes above the dummy tie and drops onto the bar
                rx0, rx1, ry0, ry1 = device.gate_riser
                ohm = sheet["met1"] * ((rx0 + rx1) / 2 - middle) / (ry1 - ry0) + \
                    sheet["met1"] * ((ry0 + ry1) / 2 - upper) / (rx1 - rx0)
                upper = (ry0 + ry1) / 2
            access.append((_node(f"bar{i}.m1.", bar[0]), f"strap{i}", ohm))
        rise = upper - (bars[1][1] + bars[1][3]) / 2
        access.append(("strap0", "strap1", sheet["met1"] * rise / strap))

    # finger poly from each bar to the nearest island edge
    chains, edges = [], []
    stub = device.bar_low
    for a, b in device.gate_fingers:
        x = (a + b) // 2
        head, foot = _node(f"f{x}.y", top), _node(f"f{x}.y", 0)
        access.append((stubs[0][x], head, sheet["poly"] * stub / l_nm))
        finger_edges = [head]
        if len(stubs) > 1:
            access.append((stubs[1][x], foot, sheet["poly"] * stub / l_nm))
            finger_edges.append(foot)
        points = [0, top]
        centres = []
        for i in range(n):
            low = i * (wi + gap)
            points += [low, low + wi, low + wi / 2]
            centres.append(_node(f"f{x}.y", low + wi / 2))
        chain = []
        _chain(chain, f"f{x}.y", points, sheet["poly"], l_nm)
        chains.append((chain, centres))
        edges.append(finger_edges)
    return access, chains, edges


def distributed(device, values):
    """Channel and gap poly of one finger for equal current per unit of width."""
    sheet = values.sheet["poly"]
    n, wi, l_nm = device.islands, device.island_nm, device.l_nm
    gap = device.island_gap
    both = device.gate_ends == "both"
    k = K_BOTH if both else K_ONE
    total = n * sheet * wi / (k * l_nm)
    for j in range(1, n):
        weight = ((n / 2 - j) / n) ** 2 if both else ((n - j) / n) ** 2
        total += weight * sheet * gap / l_nm
    return total


def estimate(device, res="typ", extracted_res="typ"):
    """Both gate resistance figures of a drawn device. The lumped figure uses the
    resistances that the extraction used (`extracted_res`), the layout figure
    those of the corner (`res`)."""
    table = importlib.import_module(f"shrubcell.kits.{device.kit.name}")
    lumped = table.resistances(extracted_res)
    corner = table.resistances(res)

    access, chains, _ = _network(device, lumped)
    resistors = access + [r for chain, _ in chains for r in chain]
    terminals = [t for _, centres in chains for t in centres]
    est = mean_resistance(resistors, PORT, terminals)

    access, _, edges = _network(device, corner)
    access_ohm = mean_resistance(access, PORT, [e for finger in edges for e in finger])
    channel = distributed(device, corner)
    source = lumped.source if lumped.source == corner.source else \
        f"{lumped.source} (lumped), {corner.source} (layout)"
    return Estimate(device.name, est, access_ohm + channel / device.nf, access_ohm, channel,
                    source)

