# ----------------------------------------------------------------------------
# schematics.py      xschem netlists of the amplifier cells
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
from typing import NamedTuple

from shrubcell import kits

ROOT   = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design"

# The top cell is written as a real .subckt. Undo is kept in memory because
# several xschem runs started at once clash over the undo files on disk.
BATCH_TCL = "set top_is_subckt 1; set undo_type memory"

# Hang guard only; a run that reaches it fails
GUARD_S = 120

# xschem output that means the netlist is not to be trusted
ERROR_LINE = re.compile(r"\berror\b|\bnot found\b|\bmissing\b|\bcannot\b|\bcan't\b|\bfailed\b",
                        re.IGNORECASE)

# Start-up lines that name files, whose paths may hold any word
STARTUP_LINE = re.compile(r"^(Using run time directory|Sourcing) ")

# xschem's comment in place of an instance whose symbol it could not load
MISSING_SYMBOL = re.compile(r"^\*.*\bIS MISSING\b", re.MULTILINE)

MULTIPLIERS = ("m", "mult")


class SchematicError(RuntimeError):
    """A schematic that xschem cannot netlist, or a netlist that cannot be checked."""


class Offence(NamedTuple):
    """An instance of an own subcircuit that carries a multiplier."""
    subcircuit: str
    number: int
    line: str


# ----------------------------------------------------------------------------
# Netlisting
# ----------------------------------------------------------------------------

def xschem_home(build):
    """A HOME for batch runs under the build folder. xschem without a
    ~/.xschem folder can exit 1 and write nothing."""
    home = pathlib.Path(build) / "xschem_home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return home


def command(schematic, out, rcfile, exe="xschem"):
    """The xschem batch command that writes OUT/<cell>.spice."""
    # --pipe keeps stdout and stderr open, which xschem otherwise closes when
    # they are not a terminal, so that its error lines can be read
    return [exe, "--pipe", "-q", "-x", "-n", "-s", "--rcfile", str(rcfile),
            "--tcl", BATCH_TCL, "-o", str(out), str(schematic)]


def check_netlist(path, cell, schematic):
    """Raises SchematicError unless `path` is a netlist of `cell` with every symbol found."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SchematicError(f"{schematic}: xschem wrote no netlist {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SchematicError(f"{schematic}: the netlist {path} is empty")
    missing = MISSING_SYMBOL.search(text)
    if missing:
        raise SchematicError(f"{schematic}: a symbol could not be loaded "
                             f"({missing.group(0).lstrip('* ').strip()})")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text,
                     re.IGNORECASE | re.MULTILINE):
        raise SchematicError(f"{schematic}: the netlist {path} has no '.subckt {cell}' line")


def netlist(schematic, out, rcfile, home):
    """Netlists one schematic with xschem in batch; returns the netlist's path."""
    schematic = pathlib.Path(schematic)
    exe = shutil.which("xschem")
    if exe is None:
        raise SchematicError(f"{schematic}: xschem is not on PATH")
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: the schematic is missing")
    if not pathlib.Path(rcfile).is_file():
        raise SchematicError(f"{schematic}: the xschemrc {rcfile} is missing")

    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cell = schematic.stem
    path = out / f"{cell}.spice"

    # A netlist of an earlier run must not pass for this one
    path.unlink(missing_ok=True)

    argv = command(schematic.resolve(), out.resolve(), pathlib.Path(rcfile).resolve(), exe)
    env = dict(os.environ, HOME=str(pathlib.Path(home).resolve()))
    try:
        done = subprocess.run(argv, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=GUARD_S)
    except subprocess.TimeoutExpired as error:
        raise SchematicError(f"{schematic}: xschem did not end within the {GUARD_S} s "
                             "guard") from error

    lines = (done.stdout + "\n" + done.stderr).splitlines()
    errors = [line.strip() for line in lines
              if ERROR_LINE.search(line) and not STARTUP_LINE.match(line)]
    if done.returncode != 0:
        tail = f": {errors[0]}" if errors else ""
        raise SchematicError(f"{schematic}: xschem ended with status {done.returncode}{tail}")
    if errors:
        raise SchematicError(f"{schematic}: xschem reported: {errors[0]}")
    check_netlist(path, cell, schematic)
    return path


# ----------------------------------------------------------------------------
# Own-multiplier check
# ----------------------------------------------------------------------------

def _statements(text, source):
    """Netlist statements as (first line number, text), continuations joined
    and comments dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise SchematicError(f"{source}:{number}: continuation line with no "
                                     "statement before it")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            statements.append((number, line))
    return statements


def _words(statement, source, number):
    """Whitespace-separated words, keeping quoted and braced values whole and
    'key = value' as one word."""
    words, word, closing = [], "", None
    for char in re.sub(r"\s*=\s*", "=", statement):
        if closing:
            word += char
            if char == closing:
                closing = None
        elif char in "'\"":
            word, closing = word + char, char
        elif char == "{":
            word, closing = word + char, "}"
        elif char.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if closing:
        raise SchematicError(f"{source}:{number}: unclosed {closing} in: {statement}")
    if word:
        words.append(word)
    return words


def own_multipliers(path):
    """Instances of subcircuits defined in the netlist at `path` that carry an
    m= or mult= parameter, of any value."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: the netlist is missing")
    text = path.read_text(errors="replace")
    statements = _statements(text, path)
    if not statements:
        raise SchematicError(f"{path}: the netlist is empty")

    defined = set()
    for number, statement in statements:
        if statement.lower().startswith(".subckt"):
            words = _words(statement, path, number)
            if len(words) < 2:
                raise SchematicError(f"{path}:{number}: .subckt without a name")
            defined.add(words[1].lower())

    offences = []
    for number, statement in statements:
        if statement[0] not in "xX":
            continue
        words = [word for word in _words(statement, path, number)
                 if word.lower() != "params:"]
        positional = [word for word in words if "=" not in word]
        parameters = [word for word in words if "=" in word]
        if words[:len(positional)] != positional:
            raise SchematicError(f"{path}:{number}: a node or subcircuit name follows a "
                                 f"parameter in: {statement}")
        if len(positional) < 2:
            raise SchematicError(f"{path}:{number}: instance without a subcircuit name: "
                                 f"{statement}")
        subcircuit = positional[-1]
        if subcircuit.lower() not in defined:
            continue
        keys = {word.split("=", 1)[0].lower() for word in parameters}
        if keys & set(MULTIPLIERS):
            offences.append(Offence(subcircuit, number, statement))
    return offences


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PROG = "schematics"


def _error(text):
    sys.stdout.flush()
    print(f"{PROG}: {text}", file=sys.stderr)
    sys.stderr.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.schematics",
                                     description="xschem netlists of the amplifier cells.")
    parser.add_argument("--kit", default="sky130", help=f"{' or '.join(kits.KITS)}")
    parser.add_argument("--out", default="build", help="build folder (netlists go to "
                        "OUT/design/KIT/CELL.spice)")
    parser.add_argument("schematics", nargs="*", help="schematics to netlist with the kit's "
                        "xschemrc (default: every design/KIT/*.sch)")
    args = parser.parse_args(argv)

    if args.kit not in kits.KITS:
        parser.error(f"--kit must be one of: {', '.join(kits.KITS)}")
    folder = DESIGN / args.kit
    rcfile = folder / "xschemrc"
    if args.schematics:
        sources = [pathlib.Path(name) for name in args.schematics]
    else:
        sources = sorted(folder.glob("*.sch"))
        if not sources:
            _error(f"no schematics in {folder}")
            return 1

    build = pathlib.Path(args.out)
    out = build / "design" / args.kit
    home = xschem_home(build)

    failures = 0
    for schematic in sources:
        try:
            path = netlist(schematic, out, rcfile, home)
            offences = own_multipliers(path)
        except SchematicError as error:
            _error(str(error))
            failures += 1
            continue
        for offence in offences:
            _error(f"{path}:{offence.number}: instance of own subcircuit {offence.subcircuit} "
                   f"carries a multiplier, which ngspice can drop; repeat the instance "
                   f"instead: {offence.line}")
        if offences:
            failures += 1
            continue
        print(f"{args.kit} {schematic.stem}: {path}")

    if failures:
        _error(f"{failures} of {len(sources)} schematic(s) failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
