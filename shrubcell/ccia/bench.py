# ----------------------------------------------------------------------------
# bench.py      Shared parts of the ccia command benches
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import sys

from shrubcell import KitError, StudyError, sim
from shrubcell.ccia import spice

ROOT  = pathlib.Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "sky130" / "ccia"

TOP   = "ccia"
PORTS = ("vinp", "vinn", "voutp", "voutn", "clk", "rst", "iref", "vdd", "vss")

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

PLACEHOLDER = re.compile(r"@[A-Z]+@")
PRINTED     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER      = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def environment(environ=None):
    """Run folder, header and netlist as signoff hands them to a command bench."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    header = pathlib.Path(environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).resolve()
    for name, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise StudyError(f"the {name} file {path} is missing")
    folder = pathlib.Path(environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def flat_ccia(netlist):
    """The ccia subcircuit of a netlist file, flattened, with the bench's port order."""
    flat = spice.flatten(spice.read(netlist), TOP)
    if tuple(flat.ports) != PORTS:
        raise StudyError(f"{netlist}: .subckt {TOP} has ports {' '.join(flat.ports)}, "
                         f"the benches wire {' '.join(PORTS)}")
    return flat


def check_nets(subckt, nets, where):
    """Every named net must exist in the flat subcircuit."""
    present = subckt.nets()
    missing = [net for net in nets if net not in present]
    if missing:
        raise StudyError(f"{where}: {subckt.name} has no net {', '.join(missing)}")


def fill(template, values):
    """The deck template with every @NAME@ placeholder replaced."""
    path = pathlib.Path(template)
    if not path.is_file():
        raise StudyError(f"deck template {path} is missing")
    text = path.read_text()
    for name, value in values.items():
        mark = f"@{name}@"
        if mark not in text:
            raise StudyError(f"{path} has no placeholder {mark}")
        text = text.replace(mark, str(value))
    left = PLACEHOLDER.search(text)
    if left:
        raise StudyError(f"{path} has a placeholder {left.group()} that the bench does not fill")
    return text


def printed(text, names, where):
    """Values that ngspice printed as 'name = value'. `names` maps each name
    to the words that describe it in an error."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise StudyError(f"{where}: ngspice printed {names[name]} twice")
        if not NUMBER.match(value):
            raise StudyError(f"{where}: ngspice printed {names[name]} as {value!r}, "
                             f"not a number")
        values[name] = float(value)
    missing = [names[name] for name in names if name not in values]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)} in the ngspice output")
    return values


def report(figures):
    """Figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise StudyError(f"figure {name} is {value}")
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def command(name, measure, argv, parser):
    """Runs a bench as a command: figures on stdout, or a message and status 1."""
    args = parser.parse_args(argv)
    try:
        comments, figures = measure(args)
        text = report(figures)
    except (StudyError, sim.SimError, KitError, OSError) as error:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"ccia {name} at {corner}: {error}", file=sys.stderr)
        return 1
    for line in comments:
        print(f"* {line}")
    print(text)
    return 0
