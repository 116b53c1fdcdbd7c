# ----------------------------------------------------------------------------
# gate.py      Gate net resistance extracted from a GDS
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import importlib
import pathlib
import sys

import klayout.db as db
import klayout.pex as pex

from shrubcell import KitError, StudyError, kits
from shrubcell.extract import ExtractError
from shrubcell.network import mean_resistance

# Conductor ids of the tech stack
POLY, LOCAL, METAL1, CONTACT, MCON = range(5)

PORT = "port"


@dataclasses.dataclass(frozen=True)
class GateNetwork:
    cell: str
    rg_ohm: float            # port to the channel centres, equal currents
    channels: int
    resistors: list          # (a, b, ohm)
    source: str


def _layer(layout, kit, role):
    return layout.layer(*kit.layers[role])


def _tech(kit, values):
    """Conductors and cuts of the gate stack; klayout.pex takes a cut's
    resistance per unit of area, so the cut's ohm is scaled by its area."""
    tech = pex.RExtractorTech()
    sheets = [(POLY, "poly"), (METAL1, "met1")] + ([(LOCAL, "li")] if kit.local else [])
    for layer, key in sheets:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = layer
        conductor.resistance = values.sheet[key]
        conductor.algorithm = pex.Algorithm.SquareCounting
        tech.add_conductor(conductor)
    cuts = [(CONTACT, POLY, LOCAL if kit.local else METAL1, "licon", "licon_poly")]
    if kit.local:
        cuts.append((MCON, LOCAL, METAL1, "mcon", "mcon"))
    for cut, bottom, top, rule, key in cuts:
        via = pex.RExtractorTechVia()
        via.cut_layer = cut
        via.bottom_conductor = bottom
        via.top_conductor = top
        via.resistance = values.cut[key] * (kit.rule(rule) / 1000.0) ** 2
        tech.add_via(via)
    return tech


def _gate_shapes(layout, top, kit, label):
    """Regions of the net labelled `label` on the gate stack, by conductor id."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    roles = [("poly", POLY), ("licon", CONTACT), ("met1", METAL1)]
    if kit.local:
        roles += [("li", LOCAL), ("mcon", MCON)]
    regions = {ident: l2n.make_layer(_layer(layout, kit, role), role) for role, ident in roles}
    texts = l2n.make_text_layer(_layer(layout, kit, "met1_label"), "met1_label")
    for region in regions.values():
        l2n.connect(region)
    if kit.local:
        l2n.connect(regions[POLY], regions[CONTACT])
        l2n.connect(regions[CONTACT], regions[LOCAL])
        l2n.connect(regions[LOCAL], regions[MCON])
        l2n.connect(regions[MCON], regions[METAL1])
    else:
        l2n.connect(regions[POLY], regions[CONTACT])
        l2n.connect(regions[CONTACT], regions[METAL1])
    l2n.connect(regions[METAL1], texts)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name(label) if circuit else None
    if net is None:
        raise ExtractError(f"{top.name}: no net is labelled {label} on metal 1")
    return {ident: l2n.shapes_of_net(net, region, True) for ident, region in regions.items()}


def extract(gds, kit, res="typ", label="G"):
    """Gate network of one drawn cell, from the label to the centre of every channel."""
    path = pathlib.Path(gds)
    if not path.is_file():
        raise ExtractError(f"GDS {path} is missing")
    kit = kit if hasattr(kit, "rule") else kits.load(kit)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"{path} cannot be read: {error}") from error
    if len(list(layout.each_top_cell())) != 1:
        raise ExtractError(f"{path} holds {len(list(layout.each_top_cell()))} top cells, not one")
    top = layout.top_cell()
    values = importlib.import_module(f"shrubcell.kits.{kit.name}").resistances(res)

    geometry = _gate_shapes(layout, top, kit, label)
    diffusion = db.Region(top.begin_shapes_rec(_layer(layout, kit, "diff")))
    channels = list((geometry[POLY] & diffusion).merged().each())
    if not channels:
        raise ExtractError(f"{top.name}: the {label} net crosses no diffusion")
    labels = [t for t in db.Texts(top.begin_shapes_rec(_layer(layout, kit, "met1_label"))).each()
              if t.string == label]
    if len(labels) != 1:
        raise ExtractError(f"{top.name}: {len(labels)} labels {label} on metal 1, not one")

    centres = [c.bbox().center() for c in channels]
    vertex = {POLY: centres, METAL1: [labels[0].position()]}
    network = pex.RNetExtractor(layout.dbu).extract(_tech(kit, values), geometry, vertex, {})

    names, terminals = {}, set()
    for node in network.each_node():
        ident = node.object_id()
        vertex_port = node.type() == pex.RNodeType.VertexPort
        if vertex_port and node.layer() == METAL1:
            names[ident] = PORT
        elif vertex_port and node.layer() == POLY:
            names[ident] = f"channel{node.port_index()}"
            terminals.add(names[ident])
        else:
            names[ident] = f"n{ident}"
    if len(terminals) != len(centres):
        raise ExtractError(f"{top.name}: {len(terminals)} of {len(centres)} channel centres "
                           "reached the network")
    resistors = [(names[e.a().object_id()], names[e.b().object_id()], e.resistance())
                 for e in network.each_element()]
    try:
        rg = mean_resistance(resistors, PORT, sorted(terminals))
    except StudyError as error:
        raise ExtractError(f"{top.name}: {error}") from error
    return GateNetwork(top.name, rg, len(centres), resistors,
                       f"klayout.pex square counting with {values.source}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.extract.gate")
    parser.add_argument("gds")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--res", default="typ")
    args = parser.parse_args(argv)
    try:
        found = extract(args.gds, args.kit, args.res)
    except (ExtractError, KitError) as error:
        print(f"shrubcell.extract.gate: {error}", file=sys.stderr)
        return 1
    print(f"rg_own_ohm = {found.rg_ohm:.6g}")
    print(f"channels = {found.channels}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
