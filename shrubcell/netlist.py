# ----------------------------------------------------------------------------
# netlist.py      Reader for Magic's extracted SPICE netlists
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import re

from shrubcell import StudyError

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohm: float


@dataclasses.dataclass
class Netlist:
    path: str
    cell: str
    ports: list
    devices: list
    resistors: list
    capacitors: int


def in_net(node, port):
    """Magic names the pieces of net P as P__..., the port piece as P."""
    return node == port or node.startswith(port + "__")


def _value(text, where):
    """A SPICE number, with its scale suffix where it has one (Magic writes 0.38p on SG13G2)."""
    match = NUMBER.match(text)
    if not match:
        raise StudyError(f"{where}: {text!r} is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def _lines(text):
    """Logical lines with their first line number, '+' lines joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read(path, cell=None):
    """The one subcircuit (or `cell`) of an extracted netlist; any line it cannot place fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"extracted netlist {path} is missing")
    found = None
    current = None
    for number, line in _lines(path.read_text()):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2:
                raise StudyError(f"{where}: .subckt without a name")
            if current is not None:
                raise StudyError(f"{where}: .subckt inside {current.cell}")
            current = Netlist(str(path), fields[1], fields[2:], [], [], 0)
            continue
        if head == ".ends":
            if current is None:
                raise StudyError(f"{where}: .ends without .subckt")
            if cell is None or current.cell == cell:
                if found is not None:
                    raise StudyError(f"{path} holds more than one subcircuit; name the cell")
                found = current
            current = None
            continue
        if current is None:
            raise StudyError(f"{where}: {line[:60]!r} lies outside any subcircuit")
        if head[0] == "x" or head[0] == "m":
            positional = [f for f in fields[1:] if "=" not in f]
            if len(positional) != 5:
                raise StudyError(f"{where}: a device needs four nodes and a model: {line[:80]!r}")
            params = {}
            for item in fields[1:]:
                if "=" in item:
                    key, _, value = item.partition("=")
                    params[key.lower()] = _value(value, where)
            current.devices.append(Device(fields[0], *positional, params))
        elif head[0] == "r":
            if len(fields) != 4:
                raise StudyError(f"{where}: a resistor needs two nodes and a value: {line[:80]!r}")
            ohm = _value(fields[3], where)
            if ohm <= 0:
                raise StudyError(f"{where}: resistor {fields[0]} of {ohm} ohm")
            current.resistors.append(Resistor(fields[0], fields[1], fields[2], ohm))
        elif head[0] == "c":
            if len(fields) != 4:
                raise StudyError(f"{where}: a capacitor needs two nodes and a value: {line[:80]!r}")
            _value(fields[3], where)
            current.capacitors += 1
        else:
            raise StudyError(f"{where}: cannot read {line[:80]!r}")
    if current is not None:
        raise StudyError(f"{path}: .subckt {current.cell} has no .ends")
    if found is None:
        wanted = f"subcircuit {cell}" if cell else "subcircuit"
        raise StudyError(f"{path} holds no {wanted}")
    return found
