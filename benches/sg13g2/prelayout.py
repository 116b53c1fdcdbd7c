# ----------------------------------------------------------------------------
# prelayout.py      w2n32 schematic fT at both pre_layout settings
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import re
import shutil
import sys
import tomllib

from shrubcell import KitError, LayoutError, StudyError, sim, sweep
from shrubcell.study import report, rf_bench

KIT     = "sg13g2"
CELL    = "w2n32"
LIMITS  = pathlib.Path("signoff/mos_sg13g2.limits.toml")
RUN     = pathlib.Path("build/signoff/mos_sg13g2")
OUT     = pathlib.Path("build/prelayout/sg13g2")
CORNERS = ("tt", "ss_hot", "ff_cold")

# Device forms: the primitive's SPICE view, and one ng=1 device per finger
# island as Magic writes the extracted netlist. The kit divides the outer
# fringe capacitance of sg13_lv_nmos by ng, so the two forms differ in Cgg
# before any layout is drawn.
FORMS = (
    # key        heading
    ("view",     "view"),
    ("fingers",  "fingers"),
)

# pre_layout settings: the kit default, and the value Magic writes
SETTINGS = (
    # key        heading           added
    ("default",  "pre_layout=1",   None),
    ("zero",     "pre_layout=0",   0),
)

# (figure, heading, format)
ROWS = (
    ("ft_eq1_ghz", "fT eq. (1) (GHz)", "{:.1f}"),
    ("ft_sim_ghz", "fT sim (GHz)",     "{:.1f}"),
    ("gm_ms",      "gm (mS)",          "{:.2f}"),
    ("cgg_ff",     "Cgg (fF)",         "{:.1f}"),
    ("cgd_ff",     "Cgd (fF)",         "{:.1f}"),
)

FT_FIGURES  = ("ft_eq1_ghz", "ft_sim_ghz")
DEVICE_LINE = re.compile(r"^X\S*\s.*\bsg13_lv_nmos\b", re.IGNORECASE)
PRE_LAYOUT  = re.compile(r"\bpre_layout\s*=", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def corners(path=LIMITS, names=CORNERS):
    """Process, supply, temperature and resistance corner of each named corner
    of the locked table; a corner without `res` is at the typical value."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"the limits file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}") from error
    found = {entry.get("name"): entry for entry in table.get("corner", [])}
    result = {}
    for name in names:
        if name not in found:
            raise StudyError(f"{path} has no corner {name}")
        entry = found[name]
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise StudyError(f"corner {name} of {path} gives no {', '.join(missing)}")
        result[name] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                        "temp": float(entry["temp"]), "res": entry.get("res", "typ")}
    return result


def fingers(device):
    """The device as one ng=1 line per finger island, the form of the extracted netlist."""
    if device.kit.finger_param != "ng":
        raise StudyError(f"the {device.kit.name} device takes no ng; the form is for {KIT}")
    w = device.island_nm / 1000
    lines = "".join(f"XM{i} D G S B {device.kit.nmos} w={w:g}u l={device.l:g}u ng=1\n"
                    for i in range(device.devices))
    return (f"* {device.name}: {device.devices} devices of {w:g} um, one per finger island\n"
            f".subckt {device.name} D G S B\n{lines}.ends {device.name}\n")


def with_pre_layout(text, value):
    """The netlist with pre_layout=VALUE on every sg13_lv_nmos line."""
    lines = text.splitlines(keepends=True)
    count = 0
    for i, line in enumerate(lines):
        if not DEVICE_LINE.match(line):
            continue
        if PRE_LAYOUT.search(line):
            raise StudyError(f"the device line {line.strip()!r} already sets pre_layout")
        lines[i] = f"{line.rstrip()} pre_layout={value}\n"
        count += 1
    if count == 0:
        raise StudyError("the netlist holds no sg13_lv_nmos line")
    return "".join(lines)


def views(device, folder):
    """Both forms of one device at both settings, written into `folder`;
    {(form, setting): path}."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"view": device.spice(), "fingers": fingers(device)}
    if PRE_LAYOUT.search(texts["view"]):
        raise StudyError(f"the SPICE view of {device.name} already sets pre_layout")
    paths = {}
    for form, _ in FORMS:
        for key, _, value in SETTINGS:
            path = folder / f"{device.name}_{form}_{key}.spice"
            text = texts[form]
            path.write_text(text if value is None else with_pre_layout(text, value))
            paths[form, key] = path
    return paths


def header(folder, corner, setting):
    """The models, temperature and supply of one corner, as the rf bench includes them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner}.spice"
    path.write_text(f"{sim.lib_line(KIT, setting['process'])}\n"
                    f".temp {setting['temp']:g}\n"
                    f".param vdd={setting['vdd']:g}\n")
    return path


def run_folder(argument=None):
    """The signoff run folder whose extracted figures go beside the schematic,
    or None where no folder was named and the default one does not exist."""
    if argument is None and not RUN.exists():
        return None
    folder = pathlib.Path(argument) if argument is not None else RUN
    if not folder.is_dir():
        raise StudyError(f"the signoff run folder {folder} is missing")
    if not (folder / "report.json").is_file():
        raise StudyError(f"{folder / 'report.json'} is missing; the signoff run did not finish")
    return folder


def verdict(folder):
    path = pathlib.Path(folder) / "report.json"
    try:
        return json.loads(path.read_text()).get("verdict", "?")
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}") from error


def extracted(folder, corner, cell=CELL):
    """The extracted cell's figures from the rf bench log of one signoff run."""
    path = pathlib.Path(folder) / "spec" / f"rf_{cell}" / corner / "command.log"
    figures = report.read_log(path)
    missing = [name for name, *_ in ROWS if name not in figures]
    if missing:
        raise StudyError(f"bench log {path} holds no {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(cell, paths, folder, corner, setting, rg_ohm):
    """The rf bench on every netlist of `paths` at one corner; {key: figures}.
    No netlist has a source resistance, so rs_ohm is 0."""
    folder = pathlib.Path(folder) / corner
    head = header(folder, corner, setting)
    result = {}
    for key, path in paths.items():
        result[key] = rf_bench.measure(cell, path, head, folder / "_".join(key),
                                       setting["vdd"], setting["temp"], rg_ohm, 0.0, KIT)
    return result


def change_pct(figure, reference):
    """`figure` against `reference`, in per cent of the reference."""
    if not reference > 0:
        raise StudyError(f"the reference figure {reference:g} is not positive")
    return (figure - reference) / reference * 100


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(corner, setting, schematic, layout=None):
    columns = [(form, key, f"{name} {heading}")
               for form, name in FORMS for key, heading, _ in SETTINGS]
    headings = [heading for *_, heading in columns] + (["extracted"] if layout else [])
    lines = [f"{CELL} at {corner} ({setting['process']}, {setting['vdd']:g} V, "
             f"{setting['temp']:g} C, res {setting['res']})",
             f"{'':<18}" + "".join(f"{h:>22}" for h in headings)]
    for name, heading, style in ROWS:
        values = [schematic[form, key][name] for form, key, _ in columns]
        if layout:
            values.append(layout[name])
        lines.append(f"{heading:<18}" + "".join(f"{style.format(v):>22}" for v in values))
    if layout:
        lines.append("extracted fT against each schematic, per cent of the schematic figure "
                     "(fingers pre_layout=0 is like for like):")
        for name in FT_FIGURES:
            against = "".join(
                f"{change_pct(layout[name], schematic[form, key][name]):>+22.1f}"
                for form, key, _ in columns)
            lines.append(f"{name:<18}{against}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/sg13g2/prelayout.py",
                                     description=f"{CELL} schematic at both pre_layout "
                                                 f"settings against the extracted cell")
    parser.add_argument("--run", help=f"signoff run folder of mos_{KIT} (default {RUN})")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run, repeatable (default all three)")
    args = parser.parse_args(argv)
    try:
        settings = corners(LIMITS, args.corner or CORNERS)
        folder = run_folder(args.run)
        device = sweep.device(CELL, KIT)

        # Fresh run folder, so that no raw file of an earlier run is read
        if OUT.exists():
            shutil.rmtree(OUT)
        paths = views(device, OUT)
        print(f"commit {report.revision()}")
        print(f"netlists of {CELL} in {OUT}: view is the primitive's SPICE view "
              f"(one line, ng={device.nf}), fingers is {device.devices} ng=1 devices "
              f"as Magic writes them")
        print("rs_ohm = 0 in fMAX, because neither netlist has a source resistance")
        if folder is None:
            print(f"no signoff run folder was named and {RUN} does not exist, "
                  f"so the extracted column is not printed")
        else:
            print(f"extracted {CELL} (pre_layout=0) from {folder}, verdict {verdict(folder)}")

        for corner, setting in settings.items():
            rg_ohm = sweep.estimate(CELL, kit=KIT, res=setting["res"]).layout_ohm
            schematic = measure(CELL, paths, OUT, corner, setting, rg_ohm)
            layout = extracted(folder, corner) if folder is not None else None
            print()
            print(table(corner, setting, schematic, layout))
    except (StudyError, sim.SimError, KitError, LayoutError, OSError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
