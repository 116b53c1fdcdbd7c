# ----------------------------------------------------------------------------
# sim.py      ngspice batch runs in a run folder
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

from spicelib import RawRead

from shrubcell import StudyError, kits

# Kit settings as the kit's spinit gives them; one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

LIBRARY = {"sky130": ("sky130A", "libs.tech", "combined", "sky130.lib.spice"),
           "sg13g2": ("ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")}

# Section of the library for a process corner
SECTION = {"sky130": "{process}", "sg13g2": "mos_{process}"}

# Compiled Verilog-A models that the kit's own spiceinit loads; SG13G2 needs
# them for every corner library that signoff's header names
OSDI = {"sg13g2": (("ihp-sg13g2", "libs.tech", "ngspice", "osdi"),
                   ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))}

# Output that means the run is not to be trusted
ERRORS = re.compile(r"^\s*error\b|could not find a valid modelname|fatal|"
                    r"unknown (subckt|model)|singular matrix|timestep too small",
                    re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                    re.MULTILINE)

# Hang guard only; a run that reaches it fails
GUARD_S = 600


class SimError(RuntimeError):
    """An ngspice run that failed or printed no usable figure."""


def library(kit="sky130"):
    """The kit's corner library for `.lib PATH CORNER`."""
    if kit not in LIBRARY:
        raise SimError(f"no ngspice library is known for kit {kit!r}")
    try:
        path = kits.pdk_root().joinpath(*LIBRARY[kit])
    except kits.KitError as error:
        raise SimError(str(error)) from error
    if not path.is_file():
        raise SimError(f"the {kit} model library {path} is missing")
    return path


def lib_line(kit, process):
    """The .lib line of the kit's MOS library at one process corner."""
    if kit not in SECTION:
        raise SimError(f"no ngspice library is known for kit {kit!r}")
    return f".lib {library(kit)} {SECTION[kit].format(process=process)}"


def spiceinit(kit="sky130"):
    """The run folder's .spiceinit: kit settings, one thread, the kit's compiled models."""
    if kit not in LIBRARY:
        raise SimError(f"no ngspice set-up is known for kit {kit!r}")
    lines = [SPICEINIT]
    if kit in OSDI:
        parts, files = OSDI[kit]
        try:
            folder = kits.pdk_root().joinpath(*parts)
        except kits.KitError as error:
            raise SimError(str(error)) from error
        for name in files:
            if not (folder / name).is_file():
                raise SimError(f"the {kit} compiled model {folder / name} is missing")
            lines.append(f"osdi {folder / name}\n")
    return "".join(lines)


def parse(text, names):
    """Figures printed as 'name = value'; every name must appear once."""
    for match in ERRORS.finditer(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
        raise SimError(f"ngspice reported: {line.strip()}")
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found and name in names:
            raise SimError(f"{name} was printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"ngspice printed no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(deck, folder, names, kit="sky130"):
    """Runs `deck` in batch in its own folder and returns the named figures."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.cir").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([exe, "-b", "deck.cir"], cwd=folder, env=env, text=True,
                              capture_output=True, timeout=GUARD_S)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice did not end within the {GUARD_S} s guard") from error
    text = done.stdout + "\n" + done.stderr
    (folder / "ngspice.log").write_text(text)
    if done.returncode != 0:
        raise SimError(f"ngspice ended with status {done.returncode}; see {folder / 'ngspice.log'}")
    return parse(text, names)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

class Raw:
    """One raw file that ngspice wrote, read with spicelib."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise StudyError(f"ngspice wrote no {self.path}")
        try:
            self.data = RawRead(str(self.path), verbose=False)
        except Exception as error:
            raise StudyError(f"{self.path} cannot be read: {error}") from error

        # Refuse a file without a plot, because RawRead reads one that is cut in
        # its header without an error
        if not self.data.get_trace_names():
            raise StudyError(f"{self.path} cannot be read: it holds no plot")

    def wave(self, name):
        try:
            return self.data.get_trace(name).get_wave()
        except (IndexError, KeyError) as error:
            raise StudyError(f"{self.path} holds no trace {name}") from error
