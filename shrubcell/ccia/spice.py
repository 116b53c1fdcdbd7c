# ----------------------------------------------------------------------------
# spice.py      Netlist reading, flattening, device lists and net splits
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import re

from shrubcell import StudyError

# Nodes of each primitive element ahead of its value or model
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}

# Terminals of a kit device and of its device list entry, which leaves out the MOS body
KIND_TERMINALS = {"mos": 4, "cap": 2, "res": 3}
KIND_NETS      = {"mos": 3, "cap": 2, "res": 2}

# ngspice takes both names as its ground node
GROUND = ("0", "gnd")

# An inline comment starts at a '$' or ';' after white space
INLINE_COMMENT = re.compile(r"\s[$;].*$")
TOKEN          = re.compile(r"\S+")


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: str
    where: str

    @property
    def letter(self):
        return self.name[0]


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    elements: list
    where: str
    params: str = ""

    def nets(self):
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nodes)
        return found


@dataclasses.dataclass
class Netlist:
    path: str
    subckts: dict
    globals: tuple


@dataclasses.dataclass(frozen=True)
class Entry:
    label: str
    model: str
    nets: tuple
    where: str

    def __str__(self):
        return f"{self.label} {self.model} {' '.join(self.nets)}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _logical_lines(text):
    """Lines with their first line number, '+' lines joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", " " + raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StudyError(f"line {number}: a '+' line continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def _split_parameters(line):
    """The positional tokens of a line and the parameter text after them, unchanged."""
    spans = [(m.start(), m.group()) for m in TOKEN.finditer(line)]
    for index, (start, token) in enumerate(spans):
        if token.lower() == "params:":
            return [t for _, t in spans[:index]], line[start:]
        if "=" in token:
            if token.startswith("=") and index > 1:
                index -= 1
                start = spans[index][0]
            return [t for _, t in spans[:index]], line[start:]
    return [t for _, t in spans], ""


def _element(line, where):
    letter = line[0].lower()
    if letter == "x":
        positional, params = _split_parameters(line)
        if len(positional) < 3:
            raise StudyError(f"{where}: an instance needs nodes and a subcircuit: {line[:80]!r}")
        return Element(positional[0].lower(), [n.lower() for n in positional[1:-1]],
                       positional[-1].lower(), params, where)
    if letter in PRIMITIVE_NODES:
        count = PRIMITIVE_NODES[letter]
        spans = list(TOKEN.finditer(line))
        if len(spans) < count + 1 or any("=" in s.group() for s in spans[1:count + 1]):
            raise StudyError(f"{where}: {letter.upper()} element needs {count} nodes: "
                             f"{line[:80]!r}")
        rest = line[spans[count + 1].start():] if len(spans) > count + 1 else ""
        return Element(spans[0].group().lower(),
                       [s.group().lower() for s in spans[1:count + 1]], "", rest, where)
    raise StudyError(f"{where}: cannot read element {line[:80]!r}; the reader takes "
                     f"subcircuit instances and R, C, L, V, I, D and M lines")


def read(path):
    """Every subcircuit of a SPICE netlist file, names lowercased."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"netlist {path} is missing")
    try:
        lines = _logical_lines(path.read_text())
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None

    subckts = {}
    names = set(GROUND)
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        head = line.split()[0].lower()

        if head == ".subckt":
            if current is not None:
                raise StudyError(f"{where}: .subckt inside {current.name}")
            positional, params = _split_parameters(line)
            if len(positional) < 2:
                raise StudyError(f"{where}: .subckt without a name")
            name = positional[1].lower()
            ports = [p.lower() for p in positional[2:]]
            if len(set(ports)) != len(ports):
                raise StudyError(f"{where}: .subckt {name} names a port twice")
            if name in subckts:
                raise StudyError(f"{where}: .subckt {name} is defined twice")
            current = Subckt(name, ports, [], where, params)
        elif head == ".ends":
            if current is None:
                raise StudyError(f"{where}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif head == ".end":
            break
        elif head == ".global":
            if current is not None:
                raise StudyError(f"{where}: .global inside {current.name}")
            names.update(n.lower() for n in line.split()[1:])
        elif head.startswith("."):
            raise StudyError(f"{where}: the reader does not take {head} lines")
        elif current is None:
            raise StudyError(f"{where}: {line[:60]!r} lies outside any subcircuit")
        else:
            current.elements.append(_element(line, where))

    if current is not None:
        raise StudyError(f"{path}: .subckt {current.name} has no .ends")
    return Netlist(str(path), subckts, tuple(sorted(names)))


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def _leaf_name(element, path):
    # Bus members such as xm1[3] become xm1_3, because ngspice reads the
    # brackets of @m.xdut.xm1[3]...[vds] as an index and finds no device
    joined = "_".join(path + [element.name]).replace("[", "_").replace("]", "")
    return joined if element.letter == "x" or not path else element.letter + joined


def flatten(netlist, top):
    """The top subcircuit with every own subcircuit expanded. Kit devices and
    primitives are the leaves, and path names are joined by '_'."""
    top = top.lower()
    if top not in netlist.subckts:
        raise StudyError(f"{netlist.path} defines no subcircuit {top}")
    root = netlist.subckts[top]
    if root.params:
        raise StudyError(f"{root.where}: .subckt {top} carries parameters ({root.params})")

    elements = []
    origins = {"net": {}, "element": {}}

    def claim(kind, name, origin):
        seen = origins[kind].setdefault(name, origin)
        if seen != origin:
            raise StudyError(f"{netlist.path}: flat {kind} name {name} arises from both "
                             f"{'/'.join(seen)} and {'/'.join(origin)}")

    def expand(subckt, path, mapping, stack):
        for element in subckt.elements:
            nodes = []
            for node in element.nodes:
                if node in mapping:
                    nodes.append(mapping[node])
                elif node in netlist.globals:
                    nodes.append(node)
                else:
                    flat = "_".join(path + [node])
                    claim("net", flat, tuple(path + [node]))
                    nodes.append(flat)

            child = netlist.subckts.get(element.model) if element.letter == "x" else None
            if child is None:
                name = _leaf_name(element, path)
                claim("element", name, tuple(path + [element.name]))
                elements.append(dataclasses.replace(element, name=name, nodes=nodes))
                continue

            if child.name in stack:
                raise StudyError(f"{element.where}: {child.name} instantiates itself")
            if child.params:
                raise StudyError(f"{child.where}: own subcircuit {child.name} carries "
                                 f"parameters ({child.params})")
            if element.rest:
                raise StudyError(f"{element.where}: instance {element.name} of own subcircuit "
                                 f"{child.name} carries {element.rest!r}; own subcircuits are "
                                 f"repeated, never multiplied or given parameters")
            if len(nodes) != len(child.ports):
                raise StudyError(f"{element.where}: instance {element.name} has {len(nodes)} "
                                 f"nodes, {child.name} has {len(child.ports)} ports")
            expand(child, path + [element.name], dict(zip(child.ports, nodes)),
                   stack + [child.name])

    for port in root.ports:
        claim("net", port, (port,))
    expand(root, [], {port: port for port in root.ports}, [top])
    return Subckt(top, list(root.ports), elements, root.where)


def write(subckt, path, source=""):
    """The flat subcircuit as a SPICE file, parameter text kept as read."""
    lines = []
    if source:
        lines.append(f"* {subckt.name} flattened from {source}")
    lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
    for element in subckt.elements:
        fields = [element.name, *element.nodes]
        if element.model:
            fields.append(element.model)
        if element.rest:
            fields.append(element.rest)
        lines.append(" ".join(fields))
    lines.append(".ends")
    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

def kind(model):
    """mos, cap or res for a kit device model, None for any other."""
    model = model.lower()
    if "fet" in model:
        return "mos"
    if "cap_" in model:
        return "cap"
    if "res_" in model:
        return "res"
    return None


def read_entries(path):
    """The entries of a device list, one 'label model net net ...' a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"device list {path} is missing")
    entries = []
    labels = set()
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) < 2:
            raise StudyError(f"{where}: an entry needs a label, a model and nets: {raw.strip()!r}")
        label, model, nets = fields[0], fields[1].lower(), tuple(n.lower() for n in fields[2:])
        device_kind = kind(model)
        if device_kind is None:
            raise StudyError(f"{where}: {model} is no MOS (fet), capacitor (cap_) or "
                             f"resistor (res_) model")
        if len(nets) != KIND_NETS[device_kind]:
            names = {"mos": "drain, gate and source", "cap": "both plates",
                     "res": "both ends"}[device_kind]
            raise StudyError(f"{where}: a {device_kind} entry gives {names}, "
                             f"{KIND_NETS[device_kind]} nets, not {len(nets)}")
        if label in labels:
            raise StudyError(f"{where}: label {label} is used twice")
        labels.add(label)
        entries.append(Entry(label, model, nets, where))
    if not entries:
        raise StudyError(f"device list {path} holds no entry")
    return entries


def matches(element, entry):
    """True where a flat leaf is a device of the entry."""
    if element.letter != "x" or element.model != entry.model:
        return False
    device_kind = kind(entry.model)
    if len(element.nodes) != KIND_TERMINALS[device_kind]:
        raise StudyError(f"{element.where}: {element.name} ({element.model}) has "
                         f"{len(element.nodes)} terminals, a {device_kind} has "
                         f"{KIND_TERMINALS[device_kind]}")
    if device_kind == "mos":
        drain, gate, source = entry.nets
        return (element.nodes[1] == gate
                and sorted((element.nodes[0], element.nodes[2])) == sorted((drain, source)))
    return sorted(element.nodes[:2]) == sorted(entry.nets)


def find(subckt, entries):
    """Every device of each entry, as (entry, devices). An entry without one fails."""
    found = []
    for entry in entries:
        devices = [e for e in subckt.elements if matches(e, entry)]
        if not devices:
            raise StudyError(f"{entry.where}: entry '{entry}' matches no device of "
                             f"{subckt.name}")
        found.append((entry, devices))
    return found


# ----------------------------------------------------------------------------
# Net splits
# ----------------------------------------------------------------------------

def split(subckt, nets, found):
    """A copy of `subckt` in which every listed device's terminals on each of
    `nets` move to '<net>_drv'. The new nets are added as ports."""
    nets = [n.lower() for n in nets]
    present = subckt.nets()
    for net in nets:
        if net not in present:
            raise StudyError(f"{subckt.name} has no net {net} to split")
        if net + "_drv" in present:
            raise StudyError(f"{subckt.name} already has a net {net}_drv")

    moved = {}
    for entry, devices in found:
        for device in devices:
            if not set(device.nodes) & set(nets):
                raise StudyError(f"{entry.where}: device {device.name} of entry '{entry}' "
                                 f"sits on none of {', '.join(nets)}")
            moved[device.name] = device

    driven = set()
    elements = []
    for element in subckt.elements:
        if element.name in moved:
            nodes = [n + "_drv" if n in nets else n for n in element.nodes]
            driven.update(n for n in element.nodes if n in nets)
            element = dataclasses.replace(element, nodes=nodes)
        elements.append(element)
    for net in nets:
        if net not in driven:
            raise StudyError(f"no listed device sits on {net}, so {net} cannot be split")
    return Subckt(subckt.name, subckt.ports + [n + "_drv" for n in nets], elements,
                  subckt.where)
