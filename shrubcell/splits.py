# ----------------------------------------------------------------------------
# splits.py      Own device splits: names, views, scratch sign-off
# ----------------------------------------------------------------------------

import json
import pathlib
import re
import tomllib

from shrubcell import KitError, LayoutError, kits
from shrubcell.primitives.mos import MultiFinger
from shrubcell.sweep import SWEEP

ROOT = pathlib.Path(__file__).resolve().parents[1]

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# The build folder goes into the benches' command lines, so it is held to plain characters
PLAIN_PATH = re.compile(r"[A-Za-z0-9_./-]+")

# The study rows of this sweep cell are the split's rows, renamed
TEMPLATE = "w2n32"

PARAMETERS = ("wf", "nf", "l", "islands", "gate_ends", "dummies", "guard_ring", "dogbone")


def folder(out, kit):
    return pathlib.Path(out) / kit / "split"


# ----------------------------------------------------------------------------
# Device and name
# ----------------------------------------------------------------------------

def _short(value):
    return format(value, "g").replace(".", "p")


def default_name(device):
    """Name from the parameters. The length is always named, which no sweep
    cell's name does, so a split never takes a sweep cell's name."""
    name = f"w{_short(device.wf)}n{device.nf}"
    if device.islands > 1:
        name += f"_od{device.islands}"
    name += f"_l{_short(device.l)}"
    if device.gate_ends == "both":
        name += "_both"
    if device.dummies != 2:
        name += f"_d{device.dummies}"
    if not device.guard_ring:
        name += "_strip"
    if device.dogbone:
        name += "_bone"
    return name


def device(kit, wf, nf, l=None, islands=1, gate_ends="one", dummies=2, guard_ring=True,
           dogbone=False, name=None):
    """One split, checked and named but not drawn."""
    table = kits.load(kit)
    if l is None:
        l = table.rule("min_length") / 1000
    split = MultiFinger(table, "n", wf, nf, l, islands=islands, gate_ends=gate_ends,
                        dummies=dummies, guard_ring=guard_ring, dogbone=dogbone,
                        name=name or "split")
    if dogbone and not split.dogbone:
        raise LayoutError(
            f"dogbone=True does not apply: islands of {split.island_nm / 1000:g} um hold a "
            f"contact ({table.rule_name('contact_island')}), so the row is drawn plain; "
            f"leave dogbone out")
    name = name or default_name(split)
    if not NAME.fullmatch(name):
        raise LayoutError(f"name = {name!r} is no cell name: a letter, then letters, "
                          f"digits and _")
    if name in {row[0] for row in SWEEP.get(kit, [])}:
        raise LayoutError(f"name = {name!r} is a sweep cell of {kit}; give the split a name "
                          f"of its own")
    split.name = name
    return split


def parameters(split):
    return {"kit": split.kit.name, "wf": split.wf, "nf": split.nf, "l": split.l,
            "islands": split.islands, "gate_ends": split.gate_ends, "dummies": split.dummies,
            "guard_ring": split.guard_ring, "dogbone": split.dogbone}


def load(where, cell, kit):
    """A split that the build wrote, from the parameters beside its views."""
    path = pathlib.Path(where) / "params" / f"{cell}.json"
    if not path.is_file():
        raise KitError(f"split {cell} has no parameter file {path}; build it first")
    try:
        given = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{path} cannot be read: {error}") from error
    if not isinstance(given, dict) or sorted(given) != sorted(("kit",) + PARAMETERS):
        raise KitError(f"{path} does not hold exactly kit and {', '.join(PARAMETERS)}")
    if given["kit"] != kit:
        raise KitError(f"split {cell} in {path} was drawn on {given['kit']}, not {kit}")
    return MultiFinger(kit, "n", given["wf"], given["nf"], given["l"],
                       islands=given["islands"], gate_ends=given["gate_ends"],
                       dummies=given["dummies"], guard_ring=given["guard_ring"],
                       dogbone=given["dogbone"], name=cell)


# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    raise KitError(f"no TOML form is written for {value!r}")


def _table(title, entry):
    width = max(len(key) for key in entry)
    lines = [f"[[{title}]]"]
    lines += [f"{key:<{width}} = {_toml(value)}" for key, value in entry.items()]
    return "\n".join(lines)


def _read(path, needs=()):
    """One sign-off file as a table; a missing or garbled file fails."""
    if not path.is_file():
        raise KitError(f"the sign-off file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} cannot be read: {error}") from error
    missing = [key for key in needs if key not in table]
    if missing:
        raise KitError(f"{path} gives no {', '.join(missing)}")
    return table


def _rows(kit, name):
    """Study rows of the template cell in the locked limits and the own
    configuration, renamed to the split."""
    rows = []
    for path in (ROOT / "signoff" / f"mos_{kit}.limits.toml", ROOT / "signoff" / f"mos_{kit}.toml"):
        for row in _read(path).get("spec", []):
            bench, _, figure = row.get("figure", "").partition(".")
            if bench in (f"rg_{TEMPLATE}", f"rf_{TEMPLATE}"):
                renamed = dict(row)
                renamed["name"] = row["name"].replace(TEMPLATE, name)
                renamed["figure"] = f"{bench.replace(TEMPLATE, name)}.{figure}"
                rows.append(renamed)
    if not rows:
        raise KitError(f"no study row of {TEMPLATE} was found for {kit}")
    return rows


def config(split, where):
    """Scratch configuration: the locked corners of the kit's sweep, the split's
    views, its rg and rf benches and the study rows of a sweep cell."""
    kit, name = split.kit.name, split.name
    limits = ROOT / "signoff" / f"mos_{kit}.limits.toml"
    locked = _read(limits, needs=("kind", "kit", "corner"))
    where = pathlib.Path(where).as_posix()
    lines = [
        "# " + "-" * 76,
        f"# {name}.toml      Scratch sign-off of one split, generated by shrubcell.splits",
        "# " + "-" * 76,
        "",
        f"kind       = {_toml(locked['kind'])}",
        f"kit        = {_toml(locked['kit'])}",
        f"name       = {_toml(f'split_{kit}_{name}')}",
        "",
        "[library]",
        f"cells      = [{_toml(name)}]",
        f"layout     = {_toml(where + '/gds/{cell}.gds')}",
        f"schematic  = {_toml(where + '/spice/{cell}.spice')}",
        'parasitics = "rc"',
        "",
        f"# corners of {limits.relative_to(ROOT).as_posix()}",
    ]
    tables = [_table("corner", corner) for corner in locked["corner"]]
    for bench in ("rg", "rf"):
        tables.append(_table("bench", {
            "name": f"{bench}_{name}", "cell": name,
            "command": f"python3 -m shrubcell.study.{bench}_bench {name} --kit {kit} "
                       f"--split {where}"}))
    tables += [_table("spec", row) for row in _rows(kit, name)]
    return "\n".join(lines) + "\n" + "\n\n".join(tables) + "\n"


def write(split, out):
    """Views, figures, parameters and scratch configuration of one split;
    returns the drawn figures and the configuration's path."""
    where = folder(out, split.kit.name)
    if not PLAIN_PATH.fullmatch(pathlib.Path(where).as_posix()):
        raise LayoutError(f"build folder {str(where)!r} holds characters other than letters, "
                          f"digits and _ . / -")
    split.draw()
    name = split.name
    split.write(where / "gds" / f"{name}.gds", where / "spice" / f"{name}.spice")
    row = split.summary()
    write_figures(row, where / "figures" / f"{name}.txt")
    params = where / "params" / f"{name}.json"
    params.parent.mkdir(parents=True, exist_ok=True)
    params.write_text(json.dumps(parameters(split), indent=1) + "\n")
    path = where / f"{name}.toml"
    path.write_text(config(split, where))
    return row, path


def write_figures(row, path):
    """The drawn figures beside the GDS and SPICE, as name = value."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {row['cell']}: figures of the drawn cell, written by shrubcell",
             f"# Rg from {row['rg_source']}"]
    lines += [f"{key} = {value:.6g}" for key, value in row.items()
              if key not in ("cell", "rg_source")]
    path.write_text("\n".join(lines) + "\n")


def table(rows):
    width = max([14] + [len(r["cell"]) + 2 for r in rows])
    count = max([6] + [len(str(r["nf"])) + 2 for r in rows])
    head = (f"{'cell':<{width}}{'WF um':>7}{'L um':>7}{'NF':>{count}}{'islands':>9}"
            f"{'island um':>11}{'area um2':>11}{'devices':>9}{'Rg est ohm':>12}"
            f"{'Rg layout ohm':>15}")
    lines = [head, "-" * len(head)]
    for r in rows:
        lines.append(f"{r['cell']:<{width}}{r['wf_um']:>7g}{r['l_um']:>7g}{r['nf']:>{count}}"
                     f"{r['islands']:>9}{r['island_um']:>11g}{r['area_um2']:>11.1f}"
                     f"{r['devices']:>9}{r['rg_est_ohm']:>12.2f}{r['rg_layout_ohm']:>15.2f}")
    lines.append(f"Rg from {rows[0]['rg_source']}" if rows else "")
    return "\n".join(lines)
