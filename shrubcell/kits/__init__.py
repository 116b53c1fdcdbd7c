# ----------------------------------------------------------------------------
# __init__.py      Kit tables, loaded by name
# ----------------------------------------------------------------------------

import importlib
import os
import pathlib
import re

from shrubcell import KitError

KITS = ("sky130", "sg13g2")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not pathlib.Path(root).is_dir():
        raise KitError(f"PDK_ROOT is not set to a folder (it is {root!r})")
    return pathlib.Path(root)


def read_lyp(path):
    """Layer numbers by 'name.purpose' from a KLayout layer properties file."""
    if not path.is_file():
        raise KitError(f"layer properties file {path} is missing")
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>",
                                            path.read_text()):
        found.setdefault(name, (int(layer), int(datatype)))
    if not found:
        raise KitError(f"no layer names could be read from {path}")
    return found


def load(name):
    if not isinstance(name, str) or name not in KITS:
        raise KitError(f"unknown kit {name!r}: shrubcell draws on {' and '.join(KITS)} only")
    module = importlib.import_module(f"shrubcell.kits.{name}")
    return module.load()
