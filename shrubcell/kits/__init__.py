# ----------------------------------------------------------------------------
# __init__.py      Kit tables, loaded by name
# ----------------------------------------------------------------------------

import dataclasses
import importlib
import os
import pathlib
import re
import types

from shrubcell import KitError

KITS = ("sky130", "sg13g2")


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    source: str
    layers: dict           # role: (layer, datatype)
    rules: dict            # key: (nm, rule name) or (nm, rule name, source)
    nmos: str
    pmos: str
    row: dict              # row geometry of the multi-finger primitive, nm
    rule_file: str = ""    # where rules without their own source were read
    finger_param: str = "" # the model's finger count, where it has one (no bins)

    def __post_init__(self):
        # one Kit is shared by every caller of load(), so its tables are read-only
        for field in ("layers", "rules", "row"):
            object.__setattr__(self, field, types.MappingProxyType(dict(getattr(self, field))))

    def rule(self, key):
        return self.rules[key][0]

    def rule_name(self, key):
        return self.rules[key][1]

    def rule_source(self, key):
        entry = self.rules[key]
        return entry[2] if len(entry) > 2 else self.rule_file

    @property
    def local(self):
        """True where a local interconnect (SKY130 li) lies between contact and metal 1."""
        return "li" in self.layers


# ----------------------------------------------------------------------------
# Tables read once per process
# ----------------------------------------------------------------------------

_KEPT = {}


def _stamp(path):
    """Resolved path, size and modification time of a file; None where it is missing."""
    try:
        status = path.stat()
    except OSError:
        return None
    return str(path.resolve()), status.st_size, status.st_mtime_ns


def once(kind, paths, read):
    """read() for the files at `paths`, kept for the process. A failure is not
    kept, and a file that moves or changes size or time is read again."""
    stamps = tuple(_stamp(pathlib.Path(path)) for path in paths)
    if None in stamps:
        return read()
    key = (kind, stamps)
    if key not in _KEPT:
        _KEPT[key] = read()
    return _KEPT[key]


def forget():
    """Drops every kept table; for tests that edit a kit file in place."""
    _KEPT.clear()


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not pathlib.Path(root).is_dir():
        raise KitError(f"PDK_ROOT is not set to a folder (it is {root!r})")
    return pathlib.Path(root)


def read_lyp(path):
    """Layer numbers by 'name.purpose' from a KLayout layer properties file. The
    numbers are read from the name ('diff.drawing - 65/20', SKY130) or else from
    the entry's source ('1/0', SG13G2)."""
    if not path.is_file():
        raise KitError(f"layer properties file {path} is missing")
    text = path.read_text()
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found.setdefault(name, (int(layer), int(datatype)))
    for entry in re.findall(r"<properties>(.*?)</properties>", text, re.DOTALL):
        name = re.search(r"<name>\s*([\w.]+)\s*</name>", entry)
        source = re.search(r"<source>\s*(\d+)/(\d+)(?:@\d+)?\s*</source>", entry)
        if name and source:
            found.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    if not found:
        raise KitError(f"no layer names could be read from {path}")
    return found


def load(name):
    if not isinstance(name, str) or name not in KITS:
        raise KitError(f"unknown kit {name!r}: shrubcell draws on {' and '.join(KITS)} only")
    module = importlib.import_module(f"shrubcell.kits.{name}")
    return module.load()


# ----------------------------------------------------------------------------
# Sheet and contact resistance from a Magic extract section
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Resistance:
    sheet: dict        # ohm per square
    cut: dict          # ohm per contact or via
    source: str


def _extract_entries(tech):
    """resist and contact lines of the extract section, each with the variant
    groups of the variants line above it (None before the first one)."""
    if not tech.is_file():
        raise KitError(f"Magic tech file {tech} is missing")
    section, groups = False, None
    entries = []
    for line in tech.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            groups = tuple(re.findall(r"\(([^)]*)\)|(\*)", " ".join(words[1:])))
            continue
        if words[0] in ("resist", "contact") and len(words) >= 3:
            entries.append((groups, words[0], words[1], words[2]))
    return tuple(entries)


def magic_resistances(tech, variant, resist, contact):
    """Values of one variant of the extract section, in ohm; Magic writes milliohm.
    `resist` and `contact` map own keys to the layer lists that Magic names."""
    found = {}
    for groups, kind, layers, text in once("magic extract", [tech], lambda: _extract_entries(tech)):
        if groups and any(star or name == variant for name, star in groups):
            found.setdefault((kind, layers), text)
    sheet, cut = {}, {}
    for table, kind, keys in ((sheet, "resist", resist), (cut, "contact", contact)):
        for key, layers in keys.items():
            text = found.get((kind, layers))
            if text is None:
                raise KitError(f"{tech} gives no '{kind} {layers}' for variant ({variant})")
            try:
                table[key] = float(text) / 1000.0
            except ValueError as error:
                raise KitError(f"{tech}: '{kind} {layers} {text}' is not a number") from error
    return Resistance(sheet, cut, f"{tech}, extract section, variant ({variant})")
